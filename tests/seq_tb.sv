// ============================================================================
// seq_tb.sv   Sequencer bench: reset, start-up, frames, disable
// ============================================================================
//
// Checks every output in every cycle against a reference schedule built from
// the cycle index since EN_BIAS rose, then drops EN and checks that all clears.
// Exits through $fatal on the first mismatch.

`timescale 1ns / 1ps

module seq_tb;

  localparam real Period = 20.0;  // 50 MHz
  localparam int  Frames = 6;     // frames checked after READY

  logic CLK = 1'b0, RSTN = 1'b0, EN = 1'b0;
  logic PHR_RAW, PHT_RAW, PHS_RAW, HOLD, EN_BIAS, EN_AMP, READY, VALID;
  int   checks = 0;

  seq dut (.*);

  always #(Period / 2) CLK = ~CLK;

  // outputs as one vector: PHR PHT PHS HOLD EN_BIAS EN_AMP READY VALID
  function automatic logic [7:0] outputs();
    return {PHR_RAW, PHT_RAW, PHS_RAW, HOLD, EN_BIAS, EN_AMP, READY, VALID};
  endfunction

  // expected outputs in cycle n counted from the rise of EN_BIAS
  function automatic logic [7:0] expected(int n);
    int c;
    if (n < 32) return 8'b1001_1100;
    if (n < 128) return 8'b0011_1100;
    c = (n - 128) % 5;
    if (c < 3) return {3'b100, 1'b0, 3'b111, (n >= 133)};
    return 8'b0110_1110;
  endfunction

  task automatic check(string what, logic [7:0] want);
    checks++;
    if (outputs() !== want)
      $fatal(1, "%s at %t: outputs %b, expected %b (PHR PHT PHS HOLD EN_BIAS EN_AMP READY VALID)",
             what, $time, outputs(), want);
  endtask

  initial begin
    int rise;
    $timeformat(-9, 1, " ns", 0);
    // reset: all low, also with EN high
    EN = 1'b1;
    #(3.3 * Period);
    check("reset", 8'b0);
    EN = 1'b0;
    #(0.4 * Period) RSTN = 1'b1;
    repeat (3) @(posedge CLK);
    #1 check("idle", 8'b0);

    // enable asynchronously, between clock edges
    #(7.3) EN = 1'b1;
    rise = 0;
    while (!EN_BIAS) begin
      @(posedge CLK);
      #1;
      rise++;
      if (rise > 4) $fatal(1, "EN_BIAS did not rise within 4 cycles of EN");
    end
    $display("EN_BIAS rose %0d clock edges after EN (two-flop synchroniser and output flop)", rise);

    // start-up and frames, sampled 1 ns after each edge and just before the next
    for (int n = 0; n < 128 + 5 * Frames; n++) begin
      check($sformatf("cycle %0d early", n), expected(n));
      #(Period - 2.0);
      check($sformatf("cycle %0d late", n), expected(n));
      @(posedge CLK);
      #1;
    end
    $display("start-up: cycles 0-31 reset (PHR_RAW, HOLD), 32-127 hold (PHS_RAW, HOLD): ok");
    $display("frames: %0d frames from cycle 128, c0-c2 PHR_RAW, c3-c4 PHT_RAW and PHS_RAW: ok", Frames);
    $display("READY from cycle 128; VALID c0-c2 from the second frame, 0 in the first: ok");

    // disable: everything clears on the second edge after the synchroniser sees EN low
    EN = 1'b0;
    repeat (3) @(posedge CLK);
    #1 check("disabled", 8'b0);
    $display("EN low: all outputs 0 within 3 edges: ok");

    // re-enable, then an asynchronous reset in the middle of a frame
    EN = 1'b1;
    repeat (140) @(posedge CLK);
    #3 RSTN = 1'b0;
    #1 check("reset in a frame", 8'b0);
    $display("RSTN low in a frame: all outputs 0 at once: ok");

    $display("seq_tb: %0d checks passed", checks);
    $finish;
  end

endmodule
