* ==========================================================================
* cell.inc  core read of row 0 after row 1, kit drivers
* ==========================================================================

.include ../../top/column.sp
.include ../../top/replica_column.sp
.include ../../top/slice.sp
.include ../../top/core.sp

* supplies
VBENCH vdd_bench 0 {vdd}
VTIM   vdd_timer 0 {vdd}
VSLICE vdd_slice 0 {vdd}
VLOAD  vdd_load  0 {vdd}

* read phases: row 1 from 1 ns, precharge from 6 ns, row 0 from 11 ns
VPRE pre_in  0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0 11n 0 11.1n {vdd})
VEN  en_in   0 pwl(0 0 1.3n 0 1.4n {vdd} 6n {vdd} 6.1n 0 11.3n 0 11.4n {vdd})
VS0  sel0_in 0 pwl(0 0 6n 0 6.1n {vdd})
VS1  sel1_in 0 pwl(0 0 0.5n 0 0.6n {vdd} 6n {vdd} 6.1n 0)

* drivers built as the sequencer's
XTIE  hi vdd_bench 0 sg13g2_tiehi
XBS0  sel0 sel0_in vdd_bench 0 sg13g2_buf_2
XBS1  sel1 sel1_in vdd_bench 0 sg13g2_buf_2
XPRE  pre_n pre_in vdd_bench 0 sg13g2_buf_8
XSEL0 sel0_n 0  vdd_bench 0 sg13g2_buf_4
XSEL1 sel1_n hi vdd_bench 0 sg13g2_buf_4
XTDI  tdone_n tdone vdd_bench 0 sg13g2_inv_1
XENG  enable_n en_in tdone_n hi vdd_bench 0 sg13g2_nand3_1
XEND  enable enable_n vdd_bench 0 sg13g2_inv_4
XWG0  wl_n0 sel0 enable vdd_bench 0 sg13g2_nand2_1
XWD0  wl0 wl_n0 vdd_bench 0 sg13g2_inv_4
XWG1  wl_n1 sel1 enable vdd_bench 0 sg13g2_nand2_1
XWD1  wl1 wl_n1 vdd_bench 0 sg13g2_inv_4
XTSG  tstart_n hi enable vdd_bench 0 sg13g2_nand2_1
XTSD  tstart tstart_n vdd_bench 0 sg13g2_inv_4

* rows 2 to 15 held low
XWLO  wl_low 0 vdd_bench 0 sg13g2_buf_8

XCORE wl0 wl1 wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low wl_low
+ pre_n sel0_n sel1_n tstart tdone dout vdd_timer vdd_slice vdd_load 0 core

* DOUT load: flip-flop D pin and 20 um of wire
XFF   q_ff 0 dout hi vdd_bench 0 sg13g2_dfrbpq_1
XCOUT dout 0 cparasitic c=4f

* checkerboard, so row 1 holds 0 and row 0 holds 1 in column 0
.ic v(xcore.xslice.xcol0.xcell0.q)={vdd*1} v(xcore.xslice.xcol0.xcell0.qb)={vdd*0}
.ic v(xcore.xslice.xcol0.xcell1.q)={vdd*0} v(xcore.xslice.xcol0.xcell1.qb)={vdd*1}
.ic v(xcore.xslice.xcol0.xcell2.q)={vdd*1} v(xcore.xslice.xcol0.xcell2.qb)={vdd*0}
.ic v(xcore.xslice.xcol0.xcell3.q)={vdd*0} v(xcore.xslice.xcol0.xcell3.qb)={vdd*1}
.ic v(xcore.xslice.xcol0.xcell4.q)={vdd*1} v(xcore.xslice.xcol0.xcell4.qb)={vdd*0}
.ic v(xcore.xslice.xcol0.xcell5.q)={vdd*0} v(xcore.xslice.xcol0.xcell5.qb)={vdd*1}
.ic v(xcore.xslice.xcol0.xcell6.q)={vdd*1} v(xcore.xslice.xcol0.xcell6.qb)={vdd*0}
.ic v(xcore.xslice.xcol0.xcell7.q)={vdd*0} v(xcore.xslice.xcol0.xcell7.qb)={vdd*1}
.ic v(xcore.xslice.xcol0.xcell8.q)={vdd*1} v(xcore.xslice.xcol0.xcell8.qb)={vdd*0}
.ic v(xcore.xslice.xcol0.xcell9.q)={vdd*0} v(xcore.xslice.xcol0.xcell9.qb)={vdd*1}
.ic v(xcore.xslice.xcol0.xcell10.q)={vdd*1} v(xcore.xslice.xcol0.xcell10.qb)={vdd*0}
.ic v(xcore.xslice.xcol0.xcell11.q)={vdd*0} v(xcore.xslice.xcol0.xcell11.qb)={vdd*1}
.ic v(xcore.xslice.xcol0.xcell12.q)={vdd*1} v(xcore.xslice.xcol0.xcell12.qb)={vdd*0}
.ic v(xcore.xslice.xcol0.xcell13.q)={vdd*0} v(xcore.xslice.xcol0.xcell13.qb)={vdd*1}
.ic v(xcore.xslice.xcol0.xcell14.q)={vdd*1} v(xcore.xslice.xcol0.xcell14.qb)={vdd*0}
.ic v(xcore.xslice.xcol0.xcell15.q)={vdd*0} v(xcore.xslice.xcol0.xcell15.qb)={vdd*1}
.ic v(xcore.xslice.xcol1.xcell0.q)={vdd*1} v(xcore.xslice.xcol1.xcell0.qb)={vdd*0}
.ic v(xcore.xslice.xcol1.xcell1.q)={vdd*0} v(xcore.xslice.xcol1.xcell1.qb)={vdd*1}
.ic v(xcore.xslice.xcol1.xcell2.q)={vdd*1} v(xcore.xslice.xcol1.xcell2.qb)={vdd*0}
.ic v(xcore.xslice.xcol1.xcell3.q)={vdd*0} v(xcore.xslice.xcol1.xcell3.qb)={vdd*1}
.ic v(xcore.xslice.xcol1.xcell4.q)={vdd*1} v(xcore.xslice.xcol1.xcell4.qb)={vdd*0}
.ic v(xcore.xslice.xcol1.xcell5.q)={vdd*0} v(xcore.xslice.xcol1.xcell5.qb)={vdd*1}
.ic v(xcore.xslice.xcol1.xcell6.q)={vdd*1} v(xcore.xslice.xcol1.xcell6.qb)={vdd*0}
.ic v(xcore.xslice.xcol1.xcell7.q)={vdd*0} v(xcore.xslice.xcol1.xcell7.qb)={vdd*1}
.ic v(xcore.xslice.xcol1.xcell8.q)={vdd*1} v(xcore.xslice.xcol1.xcell8.qb)={vdd*0}
.ic v(xcore.xslice.xcol1.xcell9.q)={vdd*0} v(xcore.xslice.xcol1.xcell9.qb)={vdd*1}
.ic v(xcore.xslice.xcol1.xcell10.q)={vdd*1} v(xcore.xslice.xcol1.xcell10.qb)={vdd*0}
.ic v(xcore.xslice.xcol1.xcell11.q)={vdd*0} v(xcore.xslice.xcol1.xcell11.qb)={vdd*1}
.ic v(xcore.xslice.xcol1.xcell12.q)={vdd*1} v(xcore.xslice.xcol1.xcell12.qb)={vdd*0}
.ic v(xcore.xslice.xcol1.xcell13.q)={vdd*0} v(xcore.xslice.xcol1.xcell13.qb)={vdd*1}
.ic v(xcore.xslice.xcol1.xcell14.q)={vdd*1} v(xcore.xslice.xcol1.xcell14.qb)={vdd*0}
.ic v(xcore.xslice.xcol1.xcell15.q)={vdd*0} v(xcore.xslice.xcol1.xcell15.qb)={vdd*1}
