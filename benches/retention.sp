Trasens cell retention asleep, array source at its highest level
* ==========================================================================
* retention.sp  whole array asleep on the clamp
* ==========================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.option method=gear reltol=1e-4 klu

* blocks
.include ../cells/bitcell.sp
.include ../cells/replica_cell.sp
.include ../cells/precharge.sp
.include ../cells/array_sleep.sp
.include ../top/column.sp
.include ../top/replica_column.sp
.include array_load.inc

.param vdd=1.2 pattern=0
VPAT pat 0 {pattern}

* supplies
VDDA   vdd       0 {vdd}
VBENCH vdd_bench 0 {vdd}

* idle controls from kit cells
* WAKE low, wordlines low, precharge on, so the access devices see the
* bitlines at VDD
XTIELO lo    vdd_bench 0 sg13g2_tielo
XTIEHI hi    vdd_bench 0 sg13g2_tiehi
XTIEWK wake  vdd_bench 0 sg13g2_tielo
XWLI   wl    hi vdd_bench 0 sg13g2_inv_2
XPRE   pre_n lo vdd_bench 0 sg13g2_buf_2

* whole array on the array source
XCOL14 bl14 blb14 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl vdd vssa 0 column
XPC14  bl14 blb14 pre_n vdd precharge
XCOL15 bl15 blb15 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl vdd vssa 0 column
XPC15  bl15 blb15 pre_n vdd precharge
XLOAD  wl pre_n vdd vssa array_load
XREP   vdd wl vdd vssa 0 replica_column
XSLP   vssa wake 0 array_sleep
XCVSA  vssa 0 cparasitic c=7.6f

* ------------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------------
* Only the high node of each cell is set, and VSSA is left free, so the
* transient's operating point is the DC level of the clamp under the whole
* array's leakage. Charged in time, VSSA would take milliseconds at cold
* corners.

.include pair_contents.inc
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
