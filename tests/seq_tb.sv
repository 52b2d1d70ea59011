// ============================================================================
// seq_tb.sv   Sequencer bench: reset, start-up, calibration, frames, disable
// ============================================================================
//
// Checks every output in every cycle against a reference schedule built from
// the cycle index since EN_BIAS rose. A comparator model answers each
// calibration decision for a common-mode error that a code of `target` would
// cancel, so the search must end on the largest code below it, within 0..63. Exits
// through $fatal on the first mismatch.

`timescale 1ns / 1ps

module seq_tb;

  localparam real Period   = 20.0;  // 50 MHz
  localparam int  Frames   = 12;    // frames checked from the first calibration frame
  localparam int  CalStart = 40;

  logic       CLK = 1'b0, RSTN = 1'b0, EN = 1'b0;
  logic       CMDEC = 1'b0;
  logic       PHR_RAW, PHT_RAW, PHS_RAW, HOLD, PRESET, EN_BIAS, EN_AMP, READY, VALID, CMCLK, CMHALF;
  logic [5:0] CMCODE;
  real        target;
  int         checks = 0;

  seq dut (.*);

  always #(Period / 2) CLK = ~CLK;

  // comparator: decides at the rise of its clock, holds until the next one;
  // 1 when the common mode is still above VCM, i.e. the code is too small
  always @(posedge CMCLK) CMDEC <= #2 (real'(CMCODE) < target);

  // outputs as one vector: PHR PHT PHS HOLD PRESET EN_BIAS EN_AMP READY VALID CMCLK
  function automatic logic [9:0] outputs();
    return {PHR_RAW, PHT_RAW, PHS_RAW, HOLD, PRESET, EN_BIAS, EN_AMP, READY, VALID, CMCLK};
  endfunction

  // expected outputs in cycle n counted from the rise of EN_BIAS
  function automatic logic [9:0] expected(int n);
    int f, c;
    if (n < 32) return 10'b1001_1_1100_0;
    if (n < CalStart) return 10'b0011_0_1100_0;
    f = (n - CalStart) / 5;
    c = (n - CalStart) % 5;
    if (c < 3) return {3'b100, 2'b00, 2'b11, (f >= 6), (f >= 7 && c > 0), 1'b0};
    return {3'b011, 2'b00, 2'b11, (f >= 6), 1'b0, (c == 4 && f < 6)};
  endfunction

  // answer of the search: the largest code below target, within 0..63
  function automatic int answer();
    if (target <= 0.0) return 0;
    if (target > 63.0) return 63;
    return int'($ceil(target)) - 1;
  endfunction

  // number of decisions applied in cycle n, and the code they give
  function automatic int decided(int n);
    int f, c, k;
    if (n < CalStart) return 0;
    f = (n - CalStart) / 5;
    c = (n - CalStart) % 5;
    if (f == 0) return 0;
    k = f - 1 + ((c >= 1) ? 1 : 0);
    return (k > 6) ? 6 : k;
  endfunction

  function automatic logic [6:0] expected_code(int n);
    int k, known;
    k = decided(n);
    known = (answer() >> (6 - k)) << (6 - k);
    if (k == 6) return {1'b1, 6'(answer())};
    return {1'b0, 6'(known | (1 << (5 - k)))};
  endfunction

  task automatic check(string what, logic [9:0] want);
    checks++;
    if (outputs() !== want)
      $fatal(1, "%s at %t: outputs %b, expected %b (PHR PHT PHS HOLD PRESET EN_BIAS EN_AMP READY VALID CMCLK)",
             what, $time, outputs(), want);
  endtask

  // CMHALF in the top bit, CMCODE below
  task automatic check_code(string what, logic [6:0] want);
    checks++;
    if ({CMHALF, CMCODE} !== want)
      $fatal(1, "%s at %t: CMHALF, CMCODE %b %b, expected %b %b (target %.2f)",
             what, $time, CMHALF, CMCODE, want[6], want[5:0], target);
  endtask

  task automatic run_from_enable(real cancel_at);
    int rise;
    target = cancel_at;
    EN = 1'b1;
    rise = 0;
    while (!EN_BIAS) begin
      @(posedge CLK);
      #1;
      rise++;
      if (rise > 4) $fatal(1, "EN_BIAS did not rise within 4 cycles of EN");
    end
    for (int n = 0; n < CalStart + 5 * Frames; n++) begin
      check($sformatf("cycle %0d early", n), expected(n));
      check_code($sformatf("cycle %0d early", n), expected_code(n));
      #(Period - 2.0);
      check($sformatf("cycle %0d late", n), expected(n));
      check_code($sformatf("cycle %0d late", n), expected_code(n));
      @(posedge CLK);
      #1;
    end
    $display("target %6.2f: code %0d after six calibration frames, half step set: ok", target, CMCODE);
    EN = 1'b0;
    repeat (3) @(posedge CLK);
    #1;
    check("disabled", 10'b0);
    check_code("disabled", 7'b0);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    // reset: all low, also with EN high
    EN = 1'b1;
    #(3.3 * Period);
    check("reset", 10'b0);
    check_code("reset", 7'b0);
    EN = 1'b0;
    #(0.4 * Period) RSTN = 1'b1;
    repeat (3) @(posedge CLK);
    #1 check("idle", 10'b0);

    // enable asynchronously, between clock edges, for several balances
    #(7.3);
    run_from_enable(42.6);
    $display("start-up: cycles 0-31 reset (PHR_RAW, HOLD, PRESET), 32-39 hold (PHS_RAW, HOLD): ok");
    $display("calibration: frames from cycle 40, CMCLK in c4, code at the end of the next c0: ok");
    $display("READY from cycle 70; VALID c1-c2 from the second frame after READY: ok");
    $display("EN low: all outputs 0 within 3 edges: ok");
    run_from_enable(18.3);
    run_from_enable(31.5);
    run_from_enable(32.0);
    run_from_enable(0.4);
    run_from_enable(-5.0);
    run_from_enable(63.2);
    run_from_enable(80.0);

    // re-enable, then an asynchronous reset in the middle of a frame
    EN = 1'b1;
    repeat (140) @(posedge CLK);
    #3 RSTN = 1'b0;
    #1 check("reset in a frame", 10'b0);
    check_code("reset in a frame", 7'b0);
    $display("RSTN low in a frame: all outputs 0 at once: ok");

    $display("seq_tb: %0d checks passed", checks);
    $finish;
  end

endmodule
