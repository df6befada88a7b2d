// ==========================================================================
// seq.sv  read sequencer of the bank
// ==========================================================================

module seq (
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

  logic        clk_buf;
  logic [3:0]  row_high;
  logic [3:0]  row_low;
  logic        col_sel;
  logic        read_latched;
  logic        read_phase;
  logic        read_delayed;
  logic        tdone_n;
  logic        enable_n;
  logic        enable;
  logic        tie_high;
  logic [15:0] wl_n;
  logic        tstart_n;

  // --------------------------------------------------------------------------
  // Address registers
  // --------------------------------------------------------------------------

  // address flop clock
  (* keep *) sg13g2_buf_4 u_clk_buf (.X(clk_buf), .A(CLK));

  // Two one-hot predecodes ahead of the registers, merged by each wordline's
  // first gate, so the row path after the clock is as short as with one
  // register a row. The address is held between reads.
  always_ff @(posedge clk_buf or negedge RST_N) begin
    if (!RST_N) begin
      row_high <= '0;
      row_low  <= '0;
      col_sel  <= 1'b0;
    end else if (REN) begin
      row_high <= 4'b1 << A[4:3];
      row_low  <= 4'b1 << A[2:1];
      col_sel  <= A[0];
    end
  end

  // --------------------------------------------------------------------------
  // Read phase
  // --------------------------------------------------------------------------

  // REN is held by a latch open while CLK is low, so the gated clock cannot
  // glitch. The latch reset keeps PRE_N low when reset is released mid-cycle.
  (* keep *) sg13g2_dllr_1 u_ren_latch (
    .Q(read_latched), .Q_N(), .D(REN), .GATE_N(CLK), .RESET_B(RST_N)
  );
  (* keep *) sg13g2_and2_1 u_read_gate (.X(read_phase), .A(CLK), .B(read_latched));

  (* keep *) sg13g2_buf_8 u_pre_drv (.X(PRE_N), .A(read_phase));

  // The array's source footer follows the latched REN, so the bank wakes in
  // the low half before a read and sleeps after the last one.
  (* keep *) sg13g2_buf_4 u_wake_drv (.X(WAKE), .A(read_latched));

  // --------------------------------------------------------------------------
  // Wordline enable
  // --------------------------------------------------------------------------

  // The delay cell holds the enable back until the old row select has
  // fallen and the new one has risen. The undelayed read phase clears the
  // enable as soon as CLK falls.
  (* keep *) sg13g2_dlygate4sd1_1 u_enable_delay (.X(read_delayed), .A(read_phase));

  (* keep *) sg13g2_inv_1  u_tdone_inv (.Y(tdone_n), .A(TDONE));
  (* keep *) sg13g2_nand3_1 u_enable_gate (
    .Y(enable_n), .A(read_delayed), .B(read_phase), .C(tdone_n)
  );
  (* keep *) sg13g2_inv_4  u_enable_drv (.Y(enable), .A(enable_n));

  // --------------------------------------------------------------------------
  // Wordline and replica start drivers
  // --------------------------------------------------------------------------
  // TDONE comes straight from the timer's detector into the last gate of
  // every wordline and of TSTART, so the wordline ends three gates after
  // the replica bitline trips and the split is frozen there.

  (* keep *) sg13g2_tiehi u_tie_high (.L_HI(tie_high));

  for (genvar row = 0; row < 16; row++) begin : g_wordline
    (* keep *) sg13g2_nand3_1 u_gate (
      .Y(wl_n[row]), .A(row_high[row / 4]), .B(row_low[row % 4]), .C(enable)
    );
    (* keep *) sg13g2_nor2_2  u_drv  (.Y(WL[row]), .A(wl_n[row]), .B(TDONE));
  end

  // same gate and driver as a wordline, so TSTART tracks WL
  (* keep *) sg13g2_nand3_1 u_tstart_gate (.Y(tstart_n), .A(tie_high), .B(tie_high), .C(enable));
  (* keep *) sg13g2_nor2_2  u_tstart_drv  (.Y(TSTART), .A(tstart_n), .B(TDONE));

  // --------------------------------------------------------------------------
  // Column select drivers
  // --------------------------------------------------------------------------

  (* keep *) sg13g2_buf_4 u_sel0_drv (.X(SEL0_N), .A(col_sel));
  (* keep *) sg13g2_inv_4 u_sel1_drv (.Y(SEL1_N), .A(col_sel));

endmodule
