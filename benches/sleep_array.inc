* ==========================================================================
* sleep_array.inc  whole array asleep on the clamp
* ==========================================================================
* The including deck drives vdd_col (bank column 14 and its precharge),
* vdd_load (the rest of the array) and vdd_bench (the kit cells), and sets
* the pattern parameter.

* blocks
.include ../cells/bitcell.sp
.include ../cells/replica_cell.sp
.include ../cells/precharge.sp
.include ../cells/array_sleep.sp
.include ../top/column.sp
.include ../top/replica_column.sp
.include array_load.inc

* ------------------------------------------------------------------------
* Idle controls from kit cells
* ------------------------------------------------------------------------
* WAKE low, wordlines low and precharge on, as the sequencer leaves them
* between reads, so the access devices see the bitlines at VDD

XTIELO lo    vdd_bench 0 sg13g2_tielo
XTIEHI hi    vdd_bench 0 sg13g2_tiehi
XTIEWK wake  vdd_bench 0 sg13g2_tielo
XWLI   wl    hi vdd_bench 0 sg13g2_inv_2
XPRE   pre_n lo vdd_bench 0 sg13g2_buf_2

* ------------------------------------------------------------------------
* Array on the array source
* ------------------------------------------------------------------------

XCOL14 bl14 blb14 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl vdd_col vssa 0 column
XPC14  bl14 blb14 pre_n vdd_col precharge
XCOL15 bl15 blb15 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl vdd_load vssa 0 column
XPC15  bl15 blb15 pre_n vdd_load precharge
XLOAD  wl pre_n vdd_load vssa array_load
* RBL is held at VDD as the timer's precharge does between reads
XREP   vdd_load wl vdd_load vssa 0 replica_column

XSLP   vssa wake 0 array_sleep
XCVSA  vssa 0 cparasitic c=7.6f

* ------------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------------
* Only the high node of each cell is set, and VSSA is left free, so the
* transient's operating point settles VSSA on the clamp under the whole
* array's leakage with every cell holding. Charged in time, VSSA would
* take milliseconds at cold corners.

.include pair_contents.inc
