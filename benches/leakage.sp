Trasens column leakage, wordlines low
* ==========================================================================
* leakage.sp  idle current of one column and its periphery
* ==========================================================================

.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.include sg13g2_stdcell.spice
.option method=gear reltol=1e-4 klu

* blocks
.include ../cells/bitcell.sp
.include ../cells/precharge.sp
.include ../cells/colmux.sp
.include ../cells/sense_amp.sp
.include ../cells/outlatch.sp
.include ../top/column.sp

.param vdd=1.32

* supplies
* Only VCOL is measured: the column's cells, its precharge, the mux, and
* the amplifier and latch that the column pair shares.
VCOL   vdd_col   0 {vdd}
VBENCH vdd_bench 0 {vdd}

* idle controls from kit cells
* wordlines low, precharge on, column 0 selected, SAE low
XTIELO lo vdd_bench 0 sg13g2_tielo
XTIEHI hi vdd_bench 0 sg13g2_tiehi
XWLI wl hi vdd_bench 0 sg13g2_inv_2
XPRE pre_n lo vdd_bench 0 sg13g2_buf_2
XSL0 sel0_n lo vdd_bench 0 sg13g2_buf_2
XSL1 sel1_n hi vdd_bench 0 sg13g2_buf_2
XSAE sae lo vdd_bench 0 sg13g2_buf_2
XSAN sae_n hi vdd_bench 0 sg13g2_buf_2

* column 0 with its periphery
XCOL bl blb wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl vdd_col 0 column
XPC  bl blb pre_n vdd_col precharge
* column 1 of the pair is held at its precharged level
XMUX bl blb vdd_col vdd_col sel0_n sel1_n dl dlb vdd_col colmux
XCDL  dl  0 cparasitic c=2f
XCDLB dlb 0 cparasitic c=2f
XSA  dl dlb sae sae_n so sob vdd_col 0 sense_amp
XOL  so sob dout vdd_col 0 outlatch
XFF  q_ff lo dout hi vdd_bench 0 sg13g2_dfrbpq_1
XCOUT dout 0 cparasitic c=4f

* checkerboard contents
.ic v(xcol.xcell0.q)=0 v(xcol.xcell1.q)={vdd} v(xcol.xcell2.q)=0 v(xcol.xcell3.q)={vdd}
.ic v(xcol.xcell4.q)=0 v(xcol.xcell5.q)={vdd} v(xcol.xcell6.q)=0 v(xcol.xcell7.q)={vdd}
.ic v(xcol.xcell8.q)=0 v(xcol.xcell9.q)={vdd} v(xcol.xcell10.q)=0 v(xcol.xcell11.q)={vdd}
.ic v(xcol.xcell12.q)=0 v(xcol.xcell13.q)={vdd} v(xcol.xcell14.q)=0 v(xcol.xcell15.q)={vdd}

.tran 1n 2.1u

.control
set num_threads=1
save i(vcol)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata leakage.dat i(vcol)
.endc

.end
