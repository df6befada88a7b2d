* ==========================================================================
* timer.inc  wordline window: sequencer, replica and timer
* ==========================================================================
* The sequencer's cells from CLK to WL0, TSTART and PRE_N are its own,
* with the rest of it as loads. The bank is awake (WAKE high).

.include ../../top/replica_column.sp

* supplies
VBENCH vdd_bench 0 {vdd}
VSEQ   vdd_seq   0 {vdd}
VTIM   vdd_timer 0 {vdd}
VLOAD  vdd_load  0 {vdd}

* --------------------------------------------------------------------------
* Clock and sequencer
* --------------------------------------------------------------------------

.include sequencer.inc

* --------------------------------------------------------------------------
* Replica column, timer and array source
* --------------------------------------------------------------------------

XREP rbl rwl vdd_timer vssa 0 replica_column
XTIM tstart pre_n rwl rbl sae sae_n tdone vdd_timer 0 timer
XSLP vssa vdd_seq 0 array_sleep

* --------------------------------------------------------------------------
* Loads as in the core
* --------------------------------------------------------------------------

.include ../../top/bank_loads.sp

* the other columns and the wires on the timer's lines, and wordline 0's
XLOAD pre_n sae sae_n tstart tdone vdd_seq vssa vdd_load 0 timer_loads
XROW0 wl0 0 row_load

* the slice's own cells on those lines
XPRE0 vdd_load vdd_load pre_n vdd_load precharge
XPRE1 vdd_load vdd_load pre_n vdd_load precharge
XSA   vdd_load vdd_load sae sae_n so sob vdd_load 0 sense_amp
XWLC0 0 wl0 0 0 sg13_lv_nmos w=0.8u l=0.13u
