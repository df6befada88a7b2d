Trasens cell retention asleep, array source at its highest level
* ==========================================================================
* retention.sp  whole array asleep on the clamp
* ==========================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.option method=gear reltol=1e-4 klu

.param vdd=1.2 pattern=0
VPAT pat 0 {pattern}

* supplies
VCOL   vdd_col   0 {vdd}
VLOAD  vdd_load  0 {vdd}
VBENCH vdd_bench 0 {vdd}

* whole array asleep
.include sleep_array.inc

.include array_nodes.inc
.save v(pat)

.tran 1n 200n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata retention.dat all
.endc

.end
