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

* wordline 0: wire, fourteen cells as gates, and the slice's two cells
XCWL0  wl0 0 cparasitic c=7.6f
XWLL0  0 wl0 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=4
XWLC0  0 wl0 0 0 sg13_lv_nmos w=0.8u l=0.13u

* TSTART: a wordline's wire, no dummy cells, as in the core
XCTST  tstart 0 cparasitic c=7.6f

* PRE_N: the gates of the sixteen precharge units, channels at VDD
XPREL  vdd_load pre_n vdd_load vdd_load sg13_lv_pmos w=25.6u l=0.13u ng=16

* TDONE, PRE_N, SAE, SAE_N and VSSA wires
XCTDN  tdone 0 cparasitic c=16f
XCPRE  pre_n 0 cparasitic c=7.6f
XCSAE  sae   0 cparasitic c=7.6f
XCSAEN sae_n 0 cparasitic c=7.6f
XCVSA  vssa  0 cparasitic c=7.6f

* eight amplifiers on SAE and SAE_N
XSA1 vdd_load vdd_load sae sae_n so1 sob1 vdd_load 0 sense_amp
XSA2 vdd_load vdd_load sae sae_n so2 sob2 vdd_load 0 sense_amp
XSA3 vdd_load vdd_load sae sae_n so3 sob3 vdd_load 0 sense_amp
XSA4 vdd_load vdd_load sae sae_n so4 sob4 vdd_load 0 sense_amp
XSA5 vdd_load vdd_load sae sae_n so5 sob5 vdd_load 0 sense_amp
XSA6 vdd_load vdd_load sae sae_n so6 sob6 vdd_load 0 sense_amp
XSA7 vdd_load vdd_load sae sae_n so7 sob7 vdd_load 0 sense_amp
XSA8 vdd_load vdd_load sae sae_n so8 sob8 vdd_load 0 sense_amp
