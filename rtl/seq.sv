// ============================================================================
// seq.sv   Readout sequencer: start-up, calibration, frame phases, status
// ============================================================================
//
// Cycle 0 is the CLK cycle in which EN_BIAS rises.
//   cycles   0..31   start-up reset       PHR_RAW, HOLD, PRESET
//   cycles  32..39   static hold          PHS_RAW, HOLD
//   cycles  40..69   calibration frames   six frames c0..c4
//   cycle   70 on    frames               READY
// A frame is c0-c2 PHR_RAW, c3-c4 PHT_RAW and PHS_RAW.
//
// Calibration searches CMCODE by successive approximation, MSB first, one bit
// a frame. The comparator is clocked (CMCLK) through c4 of each calibration
// frame; its latch holds CMDEC until the edge that ends the next c0, which
// keeps or clears the bit under test and sets the next one. The bit under test
// is always the lowest set bit of CMCODE, so it needs no register of its own.
// The sixth decision sets CMHALF, which lifts the balance by half a step. The
// code then stays frozen until EN falls.
//
// VALID rises at the edge that ends c0, once the sampler has opened, in every
// frame that follows a transfer made with the final code; it falls at c3.
// Every output is a flop: each is loaded with its value for the next cycle.

module seq (
    input  logic       CLK,
    input  logic       RSTN,
    input  logic       EN,
    input  logic       CMDEC,
    output logic       PHR_RAW,
    output logic       PHT_RAW,
    output logic       PHS_RAW,
    output logic       HOLD,
    output logic       PRESET,
    output logic       EN_BIAS,
    output logic       EN_AMP,
    output logic       READY,
    output logic       VALID,
    output logic       CMCLK,
    output logic [5:0] CMCODE,
    output logic       CMHALF
);

  localparam int unsigned ResetCycles = 32;
  localparam int unsigned HoldCycles  = 8;
  localparam int unsigned CalFrames   = 6;
  localparam int unsigned FrameCycles = 5;
  localparam int unsigned ResetPhase  = 3;  // c0-c2 reset, c3-c4 transfer
  localparam int unsigned CalStart    = ResetCycles + HoldCycles;
  localparam int unsigned ReadyCycle  = CalStart + CalFrames * FrameCycles;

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

  // ---- counters: cycle from EN_BIAS up to READY, then frame cycle ----
  logic [6:0] cycle;  // cycle of the present outputs, up to ReadyCycle
  logic [2:0] phase;  // frame cycle c0..c4 of the present outputs
  logic [6:0] cycle_next;
  logic [2:0] phase_next;
  logic       frames_next;

  always_comb begin
    cycle_next  = 7'd0;
    phase_next  = 3'd0;
    frames_next = 1'b0;
    if (en_bias_q) begin
      cycle_next  = (cycle == 7'(ReadyCycle)) ? cycle : cycle + 7'd1;
      frames_next = (cycle_next >= 7'(CalStart));
      if (frames_next && cycle >= 7'(CalStart))
        phase_next = (phase == 3'(FrameCycles - 1)) ? 3'd0 : phase + 3'd1;
    end
  end

  // ---- calibration: bit under test, decision pending ----
  logic [5:0] trial;    // one-hot bit under test; 0 once the search is done
  logic       pending;  // a decision waits in the comparator's latch

  assign trial = CMHALF ? 6'd0 : (CMCODE & (~CMCODE + 6'd1));

  // ---- outputs ----
  always_ff @(posedge CLK or negedge RSTN)
    if (!RSTN) begin
      cycle   <= 7'd0;
      phase   <= 3'd0;
      READY   <= 1'b0;
      PHR_RAW <= 1'b0;
      PHT_RAW <= 1'b0;
      PHS_RAW <= 1'b0;
      HOLD    <= 1'b0;
      PRESET  <= 1'b0;
      VALID   <= 1'b0;
      CMCLK   <= 1'b0;
      CMCODE  <= 6'd0;
      CMHALF  <= 1'b0;
      pending <= 1'b0;
    end else if (!en_sync) begin
      cycle   <= 7'd0;
      phase   <= 3'd0;
      READY   <= 1'b0;
      PHR_RAW <= 1'b0;
      PHT_RAW <= 1'b0;
      PHS_RAW <= 1'b0;
      HOLD    <= 1'b0;
      PRESET  <= 1'b0;
      VALID   <= 1'b0;
      CMCLK   <= 1'b0;
      CMCODE  <= 6'd0;
      CMHALF  <= 1'b0;
      pending <= 1'b0;
    end else if (!frames_next) begin
      // start-up; cycle_next is 0 in the cycle in which EN_BIAS rises
      cycle   <= cycle_next;
      phase   <= 3'd0;
      READY   <= 1'b0;
      PHR_RAW <= (cycle_next < 7'(ResetCycles));
      PHT_RAW <= 1'b0;
      PHS_RAW <= (cycle_next >= 7'(ResetCycles));
      HOLD    <= 1'b1;
      PRESET  <= (cycle_next < 7'(ResetCycles));
      VALID   <= 1'b0;
      CMCLK   <= 1'b0;
      CMCODE  <= 6'b100000;
      CMHALF  <= 1'b0;
      pending <= 1'b0;
    end else begin
      // frames, the first six of them calibrating
      cycle   <= cycle_next;
      phase   <= phase_next;
      READY   <= (cycle_next == 7'(ReadyCycle));
      PHR_RAW <= (phase_next < 3'(ResetPhase));
      PHT_RAW <= (phase_next >= 3'(ResetPhase));
      PHS_RAW <= (phase_next >= 3'(ResetPhase));
      HOLD    <= 1'b0;
      PRESET  <= 1'b0;
      CMCLK   <= (phase_next == 3'(FrameCycles - 1)) && (trial != 6'd0);
      if (phase_next == 3'd0) pending <= CMCLK;

      // the edge that ends c0: read the decision of the last transfer
      if (phase_next == 3'd1) begin
        VALID <= CMHALF;
        if (pending) begin
          CMCODE  <= (CMCODE & ~trial) | (CMDEC ? trial : 6'd0) | (trial >> 1);
          pending <= 1'b0;
          if (trial == 6'b000001) CMHALF <= 1'b1;
        end
      end else if (phase_next == 3'(ResetPhase)) begin
        VALID <= 1'b0;
      end
    end

endmodule
