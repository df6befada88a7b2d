Trasens column read, checkerboard and its inverse
* ==========================================================================
* column.sp  whole read path reading all 32 addresses
* ==========================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
* trtol=20, ngspice's allowance for its overestimate of the truncation
* error (default 7): against the default, at every corner and pattern,
* clock to data came out 7 to 17 ps later, the wordline-SAE skew up to 2.2 ps
* and PRE_N's lead up to 4.8 ps shorter, every read right, in about 0.7 of
* the run time.
.option method=gear reltol=1e-4 klu trtol=20

* blocks and read path
.include cells.inc
.include read_path.inc

.param vdd=1.2 pattern=0
VPAT pat 0 {pattern}

* stimulus and initial cell contents
.include column_stimulus.inc

.tran 100p {tstop}

.control
set num_threads=1
save v(clk_in) v(dout) v(pat) v(vdd_slice) v(xtop.pre_n) v(xtop.xcore.rwl) v(xtop.xcore.sae) v(xtop.xcore.sae_n) v(xtop.xcore.xslice.bl0) v(xtop.xcore.xslice.blb0) v(xtop.xcore.xslice.bl1) v(xtop.xcore.xslice.blb1)
save v(xtop.xcore.xslice.so) v(xtop.xcore.xslice.sob) v(xtop.xcore.xslice.dl) v(xtop.xcore.xslice.dlb) i(vslice) i(vamp) i(vlatch) v(xtop.xcore.xslice.xsa.di) v(xtop.xcore.xslice.xsa.dib) v(xtop.xcore.xslice.iso)
save v(xtop.wl0) v(xtop.wl1) v(xtop.wl2) v(xtop.wl3) v(xtop.wl4) v(xtop.wl5) v(xtop.wl6) v(xtop.wl7) v(xtop.wl8) v(xtop.wl9) v(xtop.wl10) v(xtop.wl11) v(xtop.wl12) v(xtop.wl13) v(xtop.wl14) v(xtop.wl15)
save v(xtop.xcore.xslice.xcol0.xcell0.q) v(xtop.xcore.xslice.xcol0.xcell1.q) v(xtop.xcore.xslice.xcol0.xcell2.q) v(xtop.xcore.xslice.xcol0.xcell3.q) v(xtop.xcore.xslice.xcol0.xcell4.q) v(xtop.xcore.xslice.xcol0.xcell5.q) v(xtop.xcore.xslice.xcol0.xcell6.q) v(xtop.xcore.xslice.xcol0.xcell7.q) v(xtop.xcore.xslice.xcol0.xcell8.q) v(xtop.xcore.xslice.xcol0.xcell9.q) v(xtop.xcore.xslice.xcol0.xcell10.q) v(xtop.xcore.xslice.xcol0.xcell11.q) v(xtop.xcore.xslice.xcol0.xcell12.q) v(xtop.xcore.xslice.xcol0.xcell13.q) v(xtop.xcore.xslice.xcol0.xcell14.q) v(xtop.xcore.xslice.xcol0.xcell15.q) v(xtop.xcore.xslice.xcol1.xcell0.q) v(xtop.xcore.xslice.xcol1.xcell1.q) v(xtop.xcore.xslice.xcol1.xcell2.q) v(xtop.xcore.xslice.xcol1.xcell3.q) v(xtop.xcore.xslice.xcol1.xcell4.q) v(xtop.xcore.xslice.xcol1.xcell5.q) v(xtop.xcore.xslice.xcol1.xcell6.q) v(xtop.xcore.xslice.xcol1.xcell7.q) v(xtop.xcore.xslice.xcol1.xcell8.q) v(xtop.xcore.xslice.xcol1.xcell9.q) v(xtop.xcore.xslice.xcol1.xcell10.q) v(xtop.xcore.xslice.xcol1.xcell11.q) v(xtop.xcore.xslice.xcol1.xcell12.q) v(xtop.xcore.xslice.xcol1.xcell13.q) v(xtop.xcore.xslice.xcol1.xcell14.q) v(xtop.xcore.xslice.xcol1.xcell15.q)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata column.dat v(clk_in) v(dout) v(pat) v(vdd_slice) v(xtop.pre_n) v(xtop.xcore.rwl) v(xtop.xcore.sae) v(xtop.xcore.sae_n) v(xtop.xcore.xslice.bl0) v(xtop.xcore.xslice.blb0) v(xtop.xcore.xslice.bl1) v(xtop.xcore.xslice.blb1) v(xtop.xcore.xslice.so) v(xtop.xcore.xslice.sob) v(xtop.xcore.xslice.dl) v(xtop.xcore.xslice.dlb) i(vslice) i(vamp) i(vlatch) v(xtop.xcore.xslice.xsa.di) v(xtop.xcore.xslice.xsa.dib) v(xtop.xcore.xslice.iso) v(xtop.wl0) v(xtop.wl1) v(xtop.wl2) v(xtop.wl3) v(xtop.wl4) v(xtop.wl5) v(xtop.wl6) v(xtop.wl7) v(xtop.wl8) v(xtop.wl9) v(xtop.wl10) v(xtop.wl11) v(xtop.wl12) v(xtop.wl13) v(xtop.wl14) v(xtop.wl15) v(xtop.xcore.xslice.xcol0.xcell0.q) v(xtop.xcore.xslice.xcol0.xcell1.q) v(xtop.xcore.xslice.xcol0.xcell2.q) v(xtop.xcore.xslice.xcol0.xcell3.q) v(xtop.xcore.xslice.xcol0.xcell4.q) v(xtop.xcore.xslice.xcol0.xcell5.q) v(xtop.xcore.xslice.xcol0.xcell6.q) v(xtop.xcore.xslice.xcol0.xcell7.q) v(xtop.xcore.xslice.xcol0.xcell8.q) v(xtop.xcore.xslice.xcol0.xcell9.q) v(xtop.xcore.xslice.xcol0.xcell10.q) v(xtop.xcore.xslice.xcol0.xcell11.q) v(xtop.xcore.xslice.xcol0.xcell12.q) v(xtop.xcore.xslice.xcol0.xcell13.q) v(xtop.xcore.xslice.xcol0.xcell14.q) v(xtop.xcore.xslice.xcol0.xcell15.q) v(xtop.xcore.xslice.xcol1.xcell0.q) v(xtop.xcore.xslice.xcol1.xcell1.q) v(xtop.xcore.xslice.xcol1.xcell2.q) v(xtop.xcore.xslice.xcol1.xcell3.q) v(xtop.xcore.xslice.xcol1.xcell4.q) v(xtop.xcore.xslice.xcol1.xcell5.q) v(xtop.xcore.xslice.xcol1.xcell6.q) v(xtop.xcore.xslice.xcol1.xcell7.q) v(xtop.xcore.xslice.xcol1.xcell8.q) v(xtop.xcore.xslice.xcol1.xcell9.q) v(xtop.xcore.xslice.xcol1.xcell10.q) v(xtop.xcore.xslice.xcol1.xcell11.q) v(xtop.xcore.xslice.xcol1.xcell12.q) v(xtop.xcore.xslice.xcol1.xcell13.q) v(xtop.xcore.xslice.xcol1.xcell14.q) v(xtop.xcore.xslice.xcol1.xcell15.q)
.endc

.end
