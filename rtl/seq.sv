// ============================================================================
// seq.sv   Readout sequencer: start-up, frame phases, status
// ============================================================================
//
// Cycle 0 is the CLK cycle in which EN_BIAS rises.
//   cycles   0..31   start-up reset   PHR_RAW, HOLD
//   cycles  32..127  static hold      PHS_RAW, HOLD
//   cycle  128 on    frames c0..c4    c0-c2 PHR_RAW; c3-c4 PHT_RAW, PHS_RAW; READY
// VALID is high from c0 to c3 of every frame that follows a transfer.
// Every output is a flop: each is loaded with its value for the next cycle.

module seq (
    input  logic CLK,
    input  logic RSTN,
    input  logic EN,
    output logic PHR_RAW,
    output logic PHT_RAW,
    output logic PHS_RAW,
    output logic HOLD,
    output logic EN_BIAS,
    output logic EN_AMP,
    output logic READY,
    output logic VALID
);

  localparam int unsigned ResetCycles = 32;
  localparam int unsigned StartCycles = 128;
  localparam int unsigned FrameCycles = 5;
  localparam int unsigned ResetPhase  = 3;  // c0-c2 reset, c3-c4 transfer

  // ---- enable synchroniser ----
  logic en_meta, en_sync;

  always_ff @(posedge CLK or negedge RSTN)
    if (!RSTN) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= EN;
      en_sync <= en_meta;
    end

  // ---- enables: two flops, so that each output is a flop of its own ----
  // (tools/synth_seq.tcl keeps the pair from being merged)
  logic en_bias_q, en_amp_q;

  always_ff @(posedge CLK or negedge RSTN)
    if (!RSTN) begin
      en_bias_q <= 1'b0;
      en_amp_q  <= 1'b0;
    end else begin
      en_bias_q <= en_sync;
      en_amp_q  <= en_sync;
    end

  assign EN_BIAS = en_bias_q;
  assign EN_AMP  = en_amp_q;

  // ---- counters: start-up cycle, then frame cycle ----
  logic [6:0] cycle;  // cycle of the present outputs, start-up
  logic [2:0] phase;  // frame cycle c0..c4 of the present outputs
  logic [6:0] cycle_next;
  logic [2:0] phase_next;
  logic       ready_next;

  always_comb begin
    cycle_next = 7'd0;
    phase_next = 3'd0;
    ready_next = 1'b0;
    if (en_bias_q && !READY) begin
      if (cycle == 7'(StartCycles - 1)) ready_next = 1'b1;
      else cycle_next = cycle + 7'd1;
    end else if (READY) begin
      ready_next = 1'b1;
      phase_next = (phase == 3'(FrameCycles - 1)) ? 3'd0 : phase + 3'd1;
    end
  end

  // ---- phase outputs ----
  always_ff @(posedge CLK or negedge RSTN)
    if (!RSTN) begin
      cycle   <= 7'd0;
      phase   <= 3'd0;
      READY   <= 1'b0;
      PHR_RAW <= 1'b0;
      PHT_RAW <= 1'b0;
      PHS_RAW <= 1'b0;
      HOLD    <= 1'b0;
      VALID   <= 1'b0;
    end else if (!en_sync) begin
      cycle   <= 7'd0;
      phase   <= 3'd0;
      READY   <= 1'b0;
      PHR_RAW <= 1'b0;
      PHT_RAW <= 1'b0;
      PHS_RAW <= 1'b0;
      HOLD    <= 1'b0;
      VALID   <= 1'b0;
    end else if (!ready_next) begin
      // start-up; cycle_next is 0 in the cycle in which EN_BIAS rises
      cycle   <= cycle_next;
      phase   <= 3'd0;
      READY   <= 1'b0;
      PHR_RAW <= (cycle_next < 7'(ResetCycles));
      PHT_RAW <= 1'b0;
      PHS_RAW <= (cycle_next >= 7'(ResetCycles));
      HOLD    <= 1'b1;
      VALID   <= 1'b0;
    end else begin
      // frames; a frame's c0 follows a transfer only when READY was already high
      cycle   <= cycle;
      phase   <= phase_next;
      READY   <= 1'b1;
      PHR_RAW <= (phase_next < 3'(ResetPhase));
      PHT_RAW <= (phase_next >= 3'(ResetPhase));
      PHS_RAW <= (phase_next >= 3'(ResetPhase));
      HOLD    <= 1'b0;
      if (phase_next == 3'd0) VALID <= READY;
      else if (phase_next == 3'(ResetPhase)) VALID <= 1'b0;
    end

endmodule
