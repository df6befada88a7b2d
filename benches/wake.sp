Trasens read right after sleep
* ==========================================================================
* wake.sp  first reads after sleep, whole read path
* ==========================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
* trtol=20 (ngspice's default is 7), as the column bench: against the
* default, the first read's clock to data came out 8 to 16 ps later and
* VSSA at its edge within 7%, every read right, at every corner.
.option method=gear reltol=1e-4 klu trtol=20

* blocks and read path
.include cells.inc
.include read_path.inc
.include array_load.inc

.param vdd=1.2 pattern=0
VPAT pat 0 {pattern}

* rest of the array
* Bank columns 0 to 13 hold their data on the core's array source, so that
* VSSA sleeps at the level of the whole array and the footer discharges all
* of it. Their wordlines stay low, because the core already loads every
* wordline with the gates of the other columns' cells.
XLOAD 0 0 vdd_load xtop.xcore.vssa array_load

* stimulus and initial state
* VSSA has no .ic. The operating point at time zero, asleep and in reset,
* settles it on the clamp under the whole array's leakage.
.include wake_stimulus.inc

.tran 100p {tstop}

.control
set num_threads=1
save v(clk_in) v(dout) v(pat) v(vdd_slice) v(xtop.xcore.vssa) v(xtop.wake) v(xtop.wl5) v(xtop.wl14) v(xtop.xcore.sae) v(xtop.xcore.xslice.xcol0.xcell0.q) v(xtop.xcore.xslice.xcol0.xcell1.q) v(xtop.xcore.xslice.xcol0.xcell2.q) v(xtop.xcore.xslice.xcol0.xcell3.q) v(xtop.xcore.xslice.xcol0.xcell4.q) v(xtop.xcore.xslice.xcol0.xcell5.q) v(xtop.xcore.xslice.xcol0.xcell6.q) v(xtop.xcore.xslice.xcol0.xcell7.q) v(xtop.xcore.xslice.xcol0.xcell8.q) v(xtop.xcore.xslice.xcol0.xcell9.q) v(xtop.xcore.xslice.xcol0.xcell10.q) v(xtop.xcore.xslice.xcol0.xcell11.q) v(xtop.xcore.xslice.xcol0.xcell12.q) v(xtop.xcore.xslice.xcol0.xcell13.q) v(xtop.xcore.xslice.xcol0.xcell14.q) v(xtop.xcore.xslice.xcol0.xcell15.q) v(xtop.xcore.xslice.xcol1.xcell0.q) v(xtop.xcore.xslice.xcol1.xcell1.q) v(xtop.xcore.xslice.xcol1.xcell2.q) v(xtop.xcore.xslice.xcol1.xcell3.q) v(xtop.xcore.xslice.xcol1.xcell4.q) v(xtop.xcore.xslice.xcol1.xcell5.q) v(xtop.xcore.xslice.xcol1.xcell6.q) v(xtop.xcore.xslice.xcol1.xcell7.q) v(xtop.xcore.xslice.xcol1.xcell8.q) v(xtop.xcore.xslice.xcol1.xcell9.q) v(xtop.xcore.xslice.xcol1.xcell10.q) v(xtop.xcore.xslice.xcol1.xcell11.q) v(xtop.xcore.xslice.xcol1.xcell12.q) v(xtop.xcore.xslice.xcol1.xcell13.q) v(xtop.xcore.xslice.xcol1.xcell14.q) v(xtop.xcore.xslice.xcol1.xcell15.q)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake.dat v(clk_in) v(dout) v(pat) v(vdd_slice) v(xtop.xcore.vssa) v(xtop.wake) v(xtop.wl5) v(xtop.wl14) v(xtop.xcore.sae) v(xtop.xcore.xslice.xcol0.xcell0.q) v(xtop.xcore.xslice.xcol0.xcell1.q) v(xtop.xcore.xslice.xcol0.xcell2.q) v(xtop.xcore.xslice.xcol0.xcell3.q) v(xtop.xcore.xslice.xcol0.xcell4.q) v(xtop.xcore.xslice.xcol0.xcell5.q) v(xtop.xcore.xslice.xcol0.xcell6.q) v(xtop.xcore.xslice.xcol0.xcell7.q) v(xtop.xcore.xslice.xcol0.xcell8.q) v(xtop.xcore.xslice.xcol0.xcell9.q) v(xtop.xcore.xslice.xcol0.xcell10.q) v(xtop.xcore.xslice.xcol0.xcell11.q) v(xtop.xcore.xslice.xcol0.xcell12.q) v(xtop.xcore.xslice.xcol0.xcell13.q) v(xtop.xcore.xslice.xcol0.xcell14.q) v(xtop.xcore.xslice.xcol0.xcell15.q) v(xtop.xcore.xslice.xcol1.xcell0.q) v(xtop.xcore.xslice.xcol1.xcell1.q) v(xtop.xcore.xslice.xcol1.xcell2.q) v(xtop.xcore.xslice.xcol1.xcell3.q) v(xtop.xcore.xslice.xcol1.xcell4.q) v(xtop.xcore.xslice.xcol1.xcell5.q) v(xtop.xcore.xslice.xcol1.xcell6.q) v(xtop.xcore.xslice.xcol1.xcell7.q) v(xtop.xcore.xslice.xcol1.xcell8.q) v(xtop.xcore.xslice.xcol1.xcell9.q) v(xtop.xcore.xslice.xcol1.xcell10.q) v(xtop.xcore.xslice.xcol1.xcell11.q) v(xtop.xcore.xslice.xcol1.xcell12.q) v(xtop.xcore.xslice.xcol1.xcell13.q) v(xtop.xcore.xslice.xcol1.xcell14.q) v(xtop.xcore.xslice.xcol1.xcell15.q)
.endc

.end
