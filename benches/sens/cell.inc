* ==========================================================================
* cell.inc  core read of row 0, sequencer tail
* ==========================================================================
* The sequencer's last gates as in timer.inc, for all sixteen rows. The
* read is in column 0 with the select lines static, and the bank is awake
* (WAKE high).

.include ../../top/column.sp
.include ../../top/replica_column.sp
.include ../../top/slice.sp
.include ../../top/core.sp

* supplies
VBENCH vdd_bench 0 {vdd}
VSEQ   vdd_seq   0 {vdd}
VTIM   vdd_timer 0 {vdd}
VSLICE vdd_slice 0 {vdd}
VLOAD  vdd_load  0 {vdd}

* --------------------------------------------------------------------------
* Stimulus
* --------------------------------------------------------------------------

* clock edge at 0.05 ns, row predecodes registered on it
VCLK clk_in 0 pwl(0 0 0.05n 0 0.15n {vdd})
VROW row_in 0 pwl(0 0 0.2n 0 0.3n {vdd})

XBCLK clk       clk_in vdd_bench 0 sg13g2_buf_2
XBRWH row_high0 row_in vdd_bench 0 sg13g2_buf_2
XBRWL row_low0  row_in vdd_bench 0 sg13g2_buf_2

* --------------------------------------------------------------------------
* Sequencer tail
* --------------------------------------------------------------------------

XTIE hi vdd_seq 0 sg13g2_tiehi
XTLO lo vdd_seq 0 sg13g2_tielo

* read phase, precharge and delayed enable
XRG  read_phase   clk hi     vdd_seq 0 sg13g2_and2_1
XPRE pre_n        read_phase vdd_seq 0 sg13g2_buf_8
XDLY read_delayed read_phase vdd_seq 0 sg13g2_dlygate4sd1_1

* enable, cleared by TDONE
XTDI tdone_n  tdone                           vdd_seq 0 sg13g2_inv_1
XENG enable_n read_delayed read_phase tdone_n vdd_seq 0 sg13g2_nand3_1
XEND enable   enable_n                        vdd_seq 0 sg13g2_inv_4

* column 0 selected
XSEL0 sel0_n lo vdd_seq 0 sg13g2_buf_4
XSEL1 sel1_n lo vdd_seq 0 sg13g2_inv_4

* wordlines and TSTART
XWG0  wl_n0  row_high0 row_low0 enable vdd_seq 0 sg13g2_nand3_1
XWG1  wl_n1  row_high0 lo       enable vdd_seq 0 sg13g2_nand3_1
XWG2  wl_n2  row_high0 lo       enable vdd_seq 0 sg13g2_nand3_1
XWG3  wl_n3  row_high0 lo       enable vdd_seq 0 sg13g2_nand3_1
XWG4  wl_n4  lo        row_low0 enable vdd_seq 0 sg13g2_nand3_1
XWG5  wl_n5  lo        lo       enable vdd_seq 0 sg13g2_nand3_1
XWG6  wl_n6  lo        lo       enable vdd_seq 0 sg13g2_nand3_1
XWG7  wl_n7  lo        lo       enable vdd_seq 0 sg13g2_nand3_1
XWG8  wl_n8  lo        row_low0 enable vdd_seq 0 sg13g2_nand3_1
XWG9  wl_n9  lo        lo       enable vdd_seq 0 sg13g2_nand3_1
XWG10 wl_n10 lo        lo       enable vdd_seq 0 sg13g2_nand3_1
XWG11 wl_n11 lo        lo       enable vdd_seq 0 sg13g2_nand3_1
XWG12 wl_n12 lo        row_low0 enable vdd_seq 0 sg13g2_nand3_1
XWG13 wl_n13 lo        lo       enable vdd_seq 0 sg13g2_nand3_1
XWG14 wl_n14 lo        lo       enable vdd_seq 0 sg13g2_nand3_1
XWG15 wl_n15 lo        lo       enable vdd_seq 0 sg13g2_nand3_1
XWD0  wl0    wl_n0     tdone    vdd_seq 0 sg13g2_nor2_2
XWD1  wl1    wl_n1     tdone    vdd_seq 0 sg13g2_nor2_2
XWD2  wl2    wl_n2     tdone    vdd_seq 0 sg13g2_nor2_2
XWD3  wl3    wl_n3     tdone    vdd_seq 0 sg13g2_nor2_2
XWD4  wl4    wl_n4     tdone    vdd_seq 0 sg13g2_nor2_2
XWD5  wl5    wl_n5     tdone    vdd_seq 0 sg13g2_nor2_2
XWD6  wl6    wl_n6     tdone    vdd_seq 0 sg13g2_nor2_2
XWD7  wl7    wl_n7     tdone    vdd_seq 0 sg13g2_nor2_2
XWD8  wl8    wl_n8     tdone    vdd_seq 0 sg13g2_nor2_2
XWD9  wl9    wl_n9     tdone    vdd_seq 0 sg13g2_nor2_2
XWD10 wl10   wl_n10    tdone    vdd_seq 0 sg13g2_nor2_2
XWD11 wl11   wl_n11    tdone    vdd_seq 0 sg13g2_nor2_2
XWD12 wl12   wl_n12    tdone    vdd_seq 0 sg13g2_nor2_2
XWD13 wl13   wl_n13    tdone    vdd_seq 0 sg13g2_nor2_2
XWD14 wl14   wl_n14    tdone    vdd_seq 0 sg13g2_nor2_2
XWD15 wl15   wl_n15    tdone    vdd_seq 0 sg13g2_nor2_2
XTSG  tstart_n hi        hi       enable vdd_seq 0 sg13g2_nand3_1
XTSD  tstart tstart_n  tdone    vdd_seq 0 sg13g2_nor2_2

* --------------------------------------------------------------------------
* Core
* --------------------------------------------------------------------------

* WAKE tied high, so the bank is awake
XCORE wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sel0_n sel1_n tstart tdone vdd_seq dout vdd_timer vdd_slice vdd_load 0 core

* DOUT load: flip-flop D pin and 20 um of wire
XFF   q_ff 0 dout hi vdd_bench 0 sg13g2_dfrbpq_1
XCOUT dout 0 cparasitic c=4f

* checkerboard, so row 0 holds 1 in column 0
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
