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
  output logic        TSTART
);

  logic        clk_buf;
  logic [15:0] row_next;
  logic [15:0] row_sel;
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

  // row decode ahead of the register, all zero when idle
  assign row_next = REN ? 16'b1 << A[4:1] : '0;

  always_ff @(posedge clk_buf or negedge RST_N) begin
    if (!RST_N) begin
      row_sel <= '0;
      col_sel <= 1'b0;
    end else begin
      row_sel <= row_next;
      if (REN) col_sel <= A[0];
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

  (* keep *) sg13g2_tiehi u_tie_high (.L_HI(tie_high));

  for (genvar row = 0; row < 16; row++) begin : g_wordline
    (* keep *) sg13g2_nand2_1 u_gate (.Y(wl_n[row]), .A(row_sel[row]), .B(enable));
    (* keep *) sg13g2_inv_4   u_drv  (.Y(WL[row]), .A(wl_n[row]));
  end

  // same gate and driver as a wordline, so TSTART tracks WL
  (* keep *) sg13g2_nand2_1 u_tstart_gate (.Y(tstart_n), .A(tie_high), .B(enable));
  (* keep *) sg13g2_inv_4   u_tstart_drv  (.Y(TSTART), .A(tstart_n));

  // --------------------------------------------------------------------------
  // Column select drivers
  // --------------------------------------------------------------------------

  (* keep *) sg13g2_buf_4 u_sel0_drv (.X(SEL0_N), .A(col_sel));
  (* keep *) sg13g2_inv_4 u_sel1_drv (.Y(SEL1_N), .A(col_sel));

endmodule
