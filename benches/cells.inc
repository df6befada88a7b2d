* ==========================================================================
* cells.inc  leaf blocks and the synthesised sequencer
* ==========================================================================

.include ../cells/bitcell.sp
.include ../cells/replica_cell.sp
.include ../cells/precharge.sp
.include ../cells/colmux.sp
.include ../cells/sense_amp.sp
.include ../cells/outlatch.sp
.include ../cells/timer.sp
.include ../cells/array_sleep.sp
.include ../build/seq.spice
