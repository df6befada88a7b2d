* ==========================================================================
* read_path.inc  whole read path with split supplies and DOUT load
* ==========================================================================

.include ../top/column.sp
.include ../top/replica_column.sp
.include ../top/slice.sp
.include ../top/core.sp
.include ../top/bank_loads.sp
.include ../top/trasens.sp

* supplies
VBENCH vdd_bench 0 {vdd}
VSEQ   vdd_seq   0 {vdd}
VTIM   vdd_timer 0 {vdd}
VSLICE vdd_slice 0 {vdd}
VAMP   vdd_amp   0 {vdd}
VLATCH vdd_latch 0 {vdd}
VLOAD  vdd_load  0 {vdd}

* circuit
XTOP clk rst ren a4 a3 a2 a1 a0 dout vdd_seq vdd_timer vdd_slice vdd_amp vdd_latch vdd_load 0 trasens

* DOUT load: flip-flop D pin and 20 um of wire
XFF   q_ff clk dout rst vdd_bench 0 sg13g2_dfrbpq_1
XCOUT dout 0 cparasitic c=4f
