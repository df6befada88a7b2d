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
  wire  [3:0]  row_high;
  wire  [3:0]  row_low;
  wire         col_sel;
  logic        read_latched;
  logic        read_phase;
  logic        tdone_n;
  logic        enable_n;
  logic [2:0]  enable;
  logic        tie_high;
  logic [15:0] wl_n;
  logic        tstart_n;

  // --------------------------------------------------------------------------
  // Address latches
  // --------------------------------------------------------------------------

  // Every latch and register takes its clock from this buffer, and the read
  // gate takes CLK itself, so the clock tree built behind the buffer is not
  // in the path from CLK to the wordlines.
  (* keep *) sg13g2_buf_4 u_clk_buf (.X(clk_buf), .A(CLK));

  // Two one-hot row predecodes, merged by each wordline's first gate. Their
  // latches are open while CLK is low, so the row selects settle in the
  // precharge half and the enable needs no delay behind them at the edge.
  wire [3:0] high_decoded = 4'b1 << A[4:3];
  wire [3:0] low_decoded  = 4'b1 << A[2:1];

  for (genvar index = 0; index < 4; index++) begin : g_row
    (* keep *) sg13g2_dllr_1 u_high (
      .Q(row_high[index]), .Q_N(), .D(high_decoded[index]), .GATE_N(clk_buf), .RESET_B(RST_N)
    );
    (* keep *) sg13g2_dllr_1 u_low (
      .Q(row_low[index]), .Q_N(), .D(low_decoded[index]), .GATE_N(clk_buf), .RESET_B(RST_N)
    );
  end

  // The column select is latched in the low half too, so the select lines
  // have settled before any wordline rises. It is held between reads.
  wire col_next = REN ? A[0] : col_sel;

  (* keep *) sg13g2_dllr_1 u_col (
    .Q(col_sel), .Q_N(), .D(col_next), .GATE_N(clk_buf), .RESET_B(RST_N)
  );

  // --------------------------------------------------------------------------
  // Read phase
  // --------------------------------------------------------------------------

  // REN is held by a latch open while CLK is low, so the gated clock cannot
  // glitch. The latch reset keeps PRE_N low when reset is released mid-cycle.
  (* keep *) sg13g2_dllr_1 u_ren_latch (
    .Q(read_latched), .Q_N(), .D(REN), .GATE_N(clk_buf), .RESET_B(RST_N)
  );
  (* keep *) sg13g2_and2_1 u_read_gate (.X(read_phase), .A(CLK), .B(read_latched));

  (* keep *) sg13g2_buf_8 u_pre_drv (.X(PRE_N), .A(read_phase));

  // The array's source footer follows the latched REN, so the bank wakes in
  // the low half before a read and sleeps after the last one.
  (* keep *) sg13g2_buf_4 u_wake_drv (.X(WAKE), .A(read_latched));

  // --------------------------------------------------------------------------
  // Wordline enable
  // --------------------------------------------------------------------------

  // Three enable drivers of at most seven loads each, within the library's
  // fanout limit, so the flow adds no buffer on the enable. Row 0 and
  // TSTART share one driver.
  (* keep *) sg13g2_inv_1   u_tdone_inv (.Y(tdone_n), .A(TDONE));
  (* keep *) sg13g2_nand2_2 u_enable_gate (.Y(enable_n), .A(read_phase), .B(tdone_n));
  for (genvar group = 0; group < 3; group++) begin : g_enable
    (* keep *) sg13g2_inv_4 u_drv (.Y(enable[group]), .A(enable_n));
  end

  // --------------------------------------------------------------------------
  // Wordline and replica start drivers
  // --------------------------------------------------------------------------
  // TDONE comes straight from the timer's detector into the last gate of
  // every wordline and of TSTART, so the wordline ends three gates after
  // the replica bitline trips and the split is frozen there.

  (* keep *) sg13g2_tiehi u_tie_high (.L_HI(tie_high));

  for (genvar row = 0; row < 16; row++) begin : g_wordline
    // enable drivers: rows 0 to 5 with TSTART, 6 to 10, 11 to 15
    localparam int GROUP = row < 6 ? 0 : (row < 11 ? 1 : 2);
    (* keep *) sg13g2_nand3_1 u_gate (
      .Y(wl_n[row]), .A(row_high[row / 4]), .B(row_low[row % 4]), .C(enable[GROUP])
    );
    (* keep *) sg13g2_nor2_2  u_drv  (.Y(WL[row]), .A(wl_n[row]), .B(TDONE));
  end

  // same gate and driver as a wordline, so TSTART tracks WL
  (* keep *) sg13g2_nand3_1 u_tstart_gate (.Y(tstart_n), .A(tie_high), .B(tie_high), .C(enable[0]));
  (* keep *) sg13g2_nor2_2  u_tstart_drv  (.Y(TSTART), .A(tstart_n), .B(TDONE));

  // --------------------------------------------------------------------------
  // Column select drivers
  // --------------------------------------------------------------------------

  (* keep *) sg13g2_buf_4 u_sel0_drv (.X(SEL0_N), .A(col_sel));
  (* keep *) sg13g2_inv_4 u_sel1_drv (.Y(SEL1_N), .A(col_sel));

endmodule
