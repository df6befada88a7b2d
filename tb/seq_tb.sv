// ==========================================================================
// seq_tb.sv  self-checking testbench of the read sequencer
// ==========================================================================

`timescale 1ns/1ps

module seq_tb;

  localparam real PERIOD = 10.0;

  // TDONE after TSTART: early, nominal, and late (after CLK falls)
  localparam real TDONE_EARLY = 0.5;
  localparam real TDONE_NOM   = 2.0;
  localparam real TDONE_LATE  = 6.0;
  localparam real TDONE_FALL  = 1.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        ren;
  logic [4:0]  addr;
  logic        tdone;

  logic        pre_n,  pre_n_ref;
  logic [15:0] wl,     wl_ref;
  logic        sel0_n, sel0_n_ref;
  logic        sel1_n, sel1_n_ref;
  logic        tstart, tstart_ref;
  logic        wake,   wake_ref;

  real         tdone_delay = TDONE_NOM;
  string       case_name   = "power_up_reset";
  int          failures    = 0;
  int          unknowns    = 0;
  int          case_failures;
  int          case_unknowns;
  int          reported    = 0;
  logic [4:0]  cycle_miss  = '0;

  // --------------------------------------------------------------------------
  // Design and reference
  // --------------------------------------------------------------------------

  seq dut (
    .CLK(clk), .RST_N(rst_n), .REN(ren), .A(addr), .TDONE(tdone),
    .PRE_N(pre_n), .WL(wl), .SEL0_N(sel0_n), .SEL1_N(sel1_n), .TSTART(tstart),
    .WAKE(wake)
  );

  seq_ref ref_model (
    .CLK(clk), .RST_N(rst_n), .REN(ren), .A(addr), .TDONE(tdone),
    .PRE_N(pre_n_ref), .WL(wl_ref), .SEL0_N(sel0_n_ref), .SEL1_N(sel1_n_ref),
    .TSTART(tstart_ref), .WAKE(wake_ref)
  );

  // --------------------------------------------------------------------------
  // Clock and timer
  // --------------------------------------------------------------------------

  always #(PERIOD / 2) clk = ~clk;

  // The timer answers the design's own TSTART. It falls only once precharge
  // is back on, as the replica bitline would.
  always begin
    @(posedge tstart);
    #(tdone_delay) tdone = 1'b1;
    wait (pre_n === 1'b0);
    #(TDONE_FALL) tdone = 1'b0;
  end

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  // Outputs are sampled 0.125 ns off the 0.25 ns grid that every stimulus
  // edge sits on. Zero-delay cell models can leave a zero-width pulse where
  // two flops switch in the same time step, which no sample sees; the real
  // order of the row selects and the enable is measured in the transistor
  // bench.

  function automatic int unknown_count();
    return int'($isunknown(pre_n)) + int'($isunknown(wl)) + int'($isunknown(sel0_n))
         + int'($isunknown(sel1_n)) + int'($isunknown(tstart)) + int'($isunknown(wake));
  endfunction

  task automatic note_miss(input int group, input string name);
    cycle_miss[group] = 1'b1;
    if (reported < 20) begin
      reported++;
      $display("miss %0.3f ns %s: %s  design pre_n=%b wl=%h sel=%b%b tstart=%b wake=%b  reference pre_n=%b wl=%h sel=%b%b tstart=%b wake=%b",
               $realtime, case_name, name, pre_n, wl, sel1_n, sel0_n, tstart, wake,
               pre_n_ref, wl_ref, sel1_n_ref, sel0_n_ref, tstart_ref, wake_ref);
    end
  endtask

  initial begin
    #0.125;
    forever begin
      if (unknown_count() != 0) begin
        unknowns++;
        case_unknowns++;
        if (reported < 20) begin
          reported++;
          $display("unknown %0.3f ns %s: pre_n=%b wl=%b sel=%b%b tstart=%b wake=%b",
                   $realtime, case_name, pre_n, wl, sel1_n, sel0_n, tstart, wake);
        end
      end
      if (pre_n  !== pre_n_ref)  note_miss(0, "PRE_N");
      if (wl     !== wl_ref)     note_miss(1, "WL");
      if ({sel1_n, sel0_n} !== {sel1_n_ref, sel0_n_ref}) note_miss(2, "SEL_N");
      if (tstart !== tstart_ref) note_miss(3, "TSTART");
      if (wake   !== wake_ref)   note_miss(4, "WAKE");
      #0.25;
    end
  end

  // one failure for each output group that misses within a cycle
  always @(posedge clk) begin
    #0.01;
    failures      += $countones(cycle_miss);
    case_failures += $countones(cycle_miss);
    cycle_miss     = '0;
  end

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  // Inputs move 3 ns before a rising edge, in the low half of the cycle.

  task automatic to_setup_point();
    @(posedge clk);
    #(PERIOD - 3.0);
  endtask

  task automatic cycle(input logic read, input logic [4:0] address, input real delay);
    to_setup_point();
    ren         = read;
    addr        = address;
    tdone_delay = delay;
  endtask

  task automatic start_case(input string name);
    to_setup_point();
    case_name     = name;
    case_failures = 0;
    case_unknowns = 0;
  endtask

  task automatic end_case();
    // let the last cycle finish
    @(posedge clk);
    @(posedge clk);
    #1.0;
    failures      += $countones(cycle_miss);
    case_failures += $countones(cycle_miss);
    cycle_miss     = '0;
    $display("case %-24s failures %0d unknown %0d", case_name, case_failures, case_unknowns);
  endtask

  int unsigned seed = 32'd20240611;

  initial begin
    // power-up reset with every input unknown
    rst_n = 1'b0;
    ren   = 1'bx;
    addr  = 'x;
    tdone = 1'bx;
    case_failures = 0;
    case_unknowns = 0;
    repeat (3) @(posedge clk);
    #2.0;
    ren   = 1'b0;
    addr  = '0;
    tdone = 1'b0;
    #1.0;
    rst_n = 1'b1;
    end_case();

    start_case("every_address_nominal");
    for (int a = 0; a < 32; a++) cycle(1'b1, a[4:0], TDONE_NOM);
    end_case();

    start_case("every_address_early");
    for (int a = 31; a >= 0; a--) cycle(1'b1, a[4:0], TDONE_EARLY);
    end_case();

    start_case("every_address_late");
    for (int a = 0; a < 32; a++) cycle(1'b1, a[4:0] ^ 5'b10101, TDONE_LATE);
    end_case();

    start_case("same_address_twice");
    for (int a = 0; a < 32; a += 5) begin
      cycle(1'b1, a[4:0], TDONE_NOM);
      cycle(1'b1, a[4:0], TDONE_NOM);
    end
    end_case();

    // address moves while REN is low: SEL_N must hold
    start_case("ren_low_cycles");
    cycle(1'b1, 5'd3, TDONE_NOM);
    cycle(1'b0, 5'd12, TDONE_NOM);
    cycle(1'b0, 5'd31, TDONE_NOM);
    cycle(1'b1, 5'd31, TDONE_NOM);
    cycle(1'b0, 5'd0, TDONE_NOM);
    cycle(1'b1, 5'd0, TDONE_NOM);
    cycle(1'b0, 5'd1, TDONE_NOM);
    cycle(1'b0, 5'd1, TDONE_NOM);
    end_case();

    // REN on every other cycle, so the bank wakes and sleeps each cycle
    start_case("ren_toggling");
    for (int a = 0; a < 16; a++) cycle(a[0], 5'(a * 7), TDONE_NOM);
    end_case();

    start_case("random_mix");
    for (int n = 0; n < 300; n++) begin
      int unsigned pick;
      pick = $urandom(seed);
      seed = seed + 1;
      cycle(pick[0] | pick[1], pick[6:2],
            pick[9:8] == 2'd0 ? TDONE_EARLY : pick[9:8] == 2'd1 ? TDONE_LATE : TDONE_NOM);
    end
    end_case();

    // reset pulse in the middle of a read, released while CLK is high
    start_case("reset_during_read");
    cycle(1'b1, 5'd27, TDONE_LATE);
    @(posedge clk);
    #1.5 rst_n = 1'b0;
    #1.5 rst_n = 1'b1;
    ren  = 1'b1;
    addr = 5'd9;
    cycle(1'b1, 5'd9, TDONE_NOM);
    cycle(1'b1, 5'd10, TDONE_NOM);
    end_case();

    // reset held over a rising edge with REN high
    start_case("reset_over_edge");
    cycle(1'b1, 5'd14, TDONE_NOM);
    to_setup_point();
    rst_n = 1'b0;
    addr  = 5'd21;
    repeat (2) @(posedge clk);
    #7.0 rst_n = 1'b1;
    cycle(1'b1, 5'd21, TDONE_NOM);
    end_case();

    $display("SUMMARY failures %0d unknown_outputs %0d", failures, unknowns);
    $finish;
  end

endmodule
