* ==========================================================================
* cell.inc  core read of row 0 from the sequencer
* ==========================================================================
* The sequencer's cells from CLK to WL0, TSTART and PRE_N are its own,
* with the rest of it as loads. The bank is awake (WAKE high).

.include ../../top/column.sp
.include ../../top/replica_column.sp
.include ../../top/slice.sp
.include ../../top/core.sp
.include ../../top/bank_loads.sp

* supplies
VBENCH vdd_bench 0 {vdd}
VSEQ   vdd_seq   0 {vdd}
VTIM   vdd_timer 0 {vdd}
VSLICE vdd_slice 0 {vdd}
VAMP   vdd_amp   0 {vdd}
VLATCH vdd_latch 0 {vdd}
VLOAD  vdd_load  0 {vdd}

* --------------------------------------------------------------------------
* Clock and sequencer
* --------------------------------------------------------------------------

.include sequencer.inc

* the other fifteen wordlines held low, column 0 selected
XBOFF wl_off 0         vdd_seq 0 sg13g2_buf_4
XSEL0 sel0_n 0         vdd_seq 0 sg13g2_buf_4
XSEL1 sel1_n vdd_bench vdd_seq 0 sg13g2_buf_4

* --------------------------------------------------------------------------
* Core
* --------------------------------------------------------------------------

* WAKE tied high, so the bank is awake
XCORE wl0 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pre_n sel0_n sel1_n tstart tdone vdd_seq dout vdd_timer vdd_slice vdd_amp vdd_latch vdd_load 0 core

* DOUT load: flip-flop D pin and 20 um of wire
XFF   q_ff 0 dout vdd_bench vdd_bench 0 sg13g2_dfrbpq_1
XCOUT dout 0 cparasitic c=4f

* inverse checkerboard, so row 0 holds 0 in column 0 and the read pulls BL0
* down, as the whole read's measured read does. The drawn mux, precharge
* and amplifier load the two sides unequally: at ss_cold the whole read's
* split was 9% lower with BL0 falling than with BLB0 (run AQ).
.ic v(xcore.xslice.xcol0.xcell0.q)={vdd*0} v(xcore.xslice.xcol0.xcell0.qb)={vdd*1}
.ic v(xcore.xslice.xcol0.xcell1.q)={vdd*1} v(xcore.xslice.xcol0.xcell1.qb)={vdd*0}
.ic v(xcore.xslice.xcol0.xcell2.q)={vdd*0} v(xcore.xslice.xcol0.xcell2.qb)={vdd*1}
.ic v(xcore.xslice.xcol0.xcell3.q)={vdd*1} v(xcore.xslice.xcol0.xcell3.qb)={vdd*0}
.ic v(xcore.xslice.xcol0.xcell4.q)={vdd*0} v(xcore.xslice.xcol0.xcell4.qb)={vdd*1}
.ic v(xcore.xslice.xcol0.xcell5.q)={vdd*1} v(xcore.xslice.xcol0.xcell5.qb)={vdd*0}
.ic v(xcore.xslice.xcol0.xcell6.q)={vdd*0} v(xcore.xslice.xcol0.xcell6.qb)={vdd*1}
.ic v(xcore.xslice.xcol0.xcell7.q)={vdd*1} v(xcore.xslice.xcol0.xcell7.qb)={vdd*0}
.ic v(xcore.xslice.xcol0.xcell8.q)={vdd*0} v(xcore.xslice.xcol0.xcell8.qb)={vdd*1}
.ic v(xcore.xslice.xcol0.xcell9.q)={vdd*1} v(xcore.xslice.xcol0.xcell9.qb)={vdd*0}
.ic v(xcore.xslice.xcol0.xcell10.q)={vdd*0} v(xcore.xslice.xcol0.xcell10.qb)={vdd*1}
.ic v(xcore.xslice.xcol0.xcell11.q)={vdd*1} v(xcore.xslice.xcol0.xcell11.qb)={vdd*0}
.ic v(xcore.xslice.xcol0.xcell12.q)={vdd*0} v(xcore.xslice.xcol0.xcell12.qb)={vdd*1}
.ic v(xcore.xslice.xcol0.xcell13.q)={vdd*1} v(xcore.xslice.xcol0.xcell13.qb)={vdd*0}
.ic v(xcore.xslice.xcol0.xcell14.q)={vdd*0} v(xcore.xslice.xcol0.xcell14.qb)={vdd*1}
.ic v(xcore.xslice.xcol0.xcell15.q)={vdd*1} v(xcore.xslice.xcol0.xcell15.qb)={vdd*0}
.ic v(xcore.xslice.xcol1.xcell0.q)={vdd*0} v(xcore.xslice.xcol1.xcell0.qb)={vdd*1}
.ic v(xcore.xslice.xcol1.xcell1.q)={vdd*1} v(xcore.xslice.xcol1.xcell1.qb)={vdd*0}
.ic v(xcore.xslice.xcol1.xcell2.q)={vdd*0} v(xcore.xslice.xcol1.xcell2.qb)={vdd*1}
.ic v(xcore.xslice.xcol1.xcell3.q)={vdd*1} v(xcore.xslice.xcol1.xcell3.qb)={vdd*0}
.ic v(xcore.xslice.xcol1.xcell4.q)={vdd*0} v(xcore.xslice.xcol1.xcell4.qb)={vdd*1}
.ic v(xcore.xslice.xcol1.xcell5.q)={vdd*1} v(xcore.xslice.xcol1.xcell5.qb)={vdd*0}
.ic v(xcore.xslice.xcol1.xcell6.q)={vdd*0} v(xcore.xslice.xcol1.xcell6.qb)={vdd*1}
.ic v(xcore.xslice.xcol1.xcell7.q)={vdd*1} v(xcore.xslice.xcol1.xcell7.qb)={vdd*0}
.ic v(xcore.xslice.xcol1.xcell8.q)={vdd*0} v(xcore.xslice.xcol1.xcell8.qb)={vdd*1}
.ic v(xcore.xslice.xcol1.xcell9.q)={vdd*1} v(xcore.xslice.xcol1.xcell9.qb)={vdd*0}
.ic v(xcore.xslice.xcol1.xcell10.q)={vdd*0} v(xcore.xslice.xcol1.xcell10.qb)={vdd*1}
.ic v(xcore.xslice.xcol1.xcell11.q)={vdd*1} v(xcore.xslice.xcol1.xcell11.qb)={vdd*0}
.ic v(xcore.xslice.xcol1.xcell12.q)={vdd*0} v(xcore.xslice.xcol1.xcell12.qb)={vdd*1}
.ic v(xcore.xslice.xcol1.xcell13.q)={vdd*1} v(xcore.xslice.xcol1.xcell13.qb)={vdd*0}
.ic v(xcore.xslice.xcol1.xcell14.q)={vdd*0} v(xcore.xslice.xcol1.xcell14.qb)={vdd*1}
.ic v(xcore.xslice.xcol1.xcell15.q)={vdd*1} v(xcore.xslice.xcol1.xcell15.qb)={vdd*0}
