// ==========================================================================
// seq_ref.sv  cycle reference model of the read sequencer
// ==========================================================================

module seq_ref (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        REN,
  input  logic [4:0]  A,
  input  logic        TDONE,
  output logic        PRE_N,
  output logic [15:0] WL,
  output logic        SEL0_N,
  output logic        SEL1_N,
  output logic        TSTART,
  output logic        WAKE
);

  logic       reading;
  logic [3:0] row;
  logic       column;
  logic       enable;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      reading <= 1'b0;
      row     <= '0;
      column  <= 1'b0;
    end else begin
      reading <= REN;
      if (REN)
        row <= A[4:1];
    end
  end

  // the column follows A[0] in the low half of a read cycle and holds otherwise
  always_latch begin
    if (!RST_N)
      column = 1'b0;
    else if (!CLK && REN)
      column = A[0];
  end

  // high half of a read cycle, cut short by TDONE
  assign PRE_N  = reading & CLK;
  assign enable = PRE_N & ~TDONE;

  // REN seen through the low half, held through the high half
  assign WAKE   = CLK ? reading : REN & RST_N;

  assign TSTART = enable;
  assign WL     = enable ? 16'b1 << row : '0;
  assign SEL0_N = column;
  assign SEL1_N = ~column;

endmodule
