* ==========================================================================
* sequencer.inc  clock and sequencer tail of the block fixtures
* ==========================================================================

* clock edge at 0.05 ns, with the row and REN latches holding a read of row 0
VCLK clk_in 0 pwl(0 0 0.05n 0 0.15n {vdd})

XBCLK clk  clk_in    vdd_bench 0 sg13g2_buf_2
XBHLD held vdd_bench vdd_bench 0 sg13g2_buf_2

* seq_tail is written by the sensitivity bench from the sequencer's netlist
XSEQ wl0 tstart pre_n tdone clk held vdd_seq 0 seq_tail
