* ==========================================================================
* timer.inc  wordline window: sequencer tail, replica and timer
* ==========================================================================
* The sequencer's last gates are copied from its netlist with their pin
* order: the enable NAND3 and INV4, and a NAND3 and NOR2_2 for each
* wordline and for TSTART, with the enable on input C of every NAND3 and
* TDONE on input B of every NOR2_2. The read gate and delay cell in front
* of them are the kit's own cells on the bench clock, and kit buffers stand
* in for the two predecode flops. The bank is awake (WAKE high).

.include ../../top/replica_column.sp

* supplies
VBENCH vdd_bench 0 {vdd}
VSEQ   vdd_seq   0 {vdd}
VTIM   vdd_timer 0 {vdd}
VLOAD  vdd_load  0 {vdd}

* --------------------------------------------------------------------------
* Stimulus
* --------------------------------------------------------------------------

* clock edge at 0.05 ns, row predecodes registered on it
VCLK clk_in 0 pwl(0 0 0.05n 0 0.15n {vdd})
VROW row_in 0 pwl(0 0 0.2n 0 0.3n {vdd})

XBCLK clk      clk_in vdd_bench 0 sg13g2_buf_2
XBRWH row_high row_in vdd_bench 0 sg13g2_buf_2
XBRWL row_low  row_in vdd_bench 0 sg13g2_buf_2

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

* selected wordline and TSTART
XWG0 wl_n0    row_high row_low enable vdd_seq 0 sg13g2_nand3_1
XWD0 wl0      wl_n0    tdone           vdd_seq 0 sg13g2_nor2_2
XTSG tstart_n hi       hi      enable vdd_seq 0 sg13g2_nand3_1
XTSD tstart   tstart_n tdone           vdd_seq 0 sg13g2_nor2_2

* fifteen unselected rows as gate loads
* Their NAND3 C inputs load the enable and their NOR2_2 B inputs load
* TDONE. The NOR2_2's B-input PMOS sits between its off A-input PMOS and a
* low output, so its channel stays at ground and never inverts. The load
* takes the same bias. At tt the window then came within 3 ps of the one
* with fifteen real rows, for a third less run time.
XENLN 0        enable 0        0        sg13_lv_nmos w=11.1u l=0.13u ng=15
XENLP vdd_seq  enable vdd_seq  vdd_seq  sg13_lv_pmos w=16.8u l=0.13u ng=15
XTDLN 0        tdone  0        0        sg13_lv_nmos w=22.2u l=0.13u ng=30
XTDLP 0        tdone  0        vdd_seq  sg13_lv_pmos w=33.6u l=0.13u ng=30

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

* TSTART: a wordline's wire and cells
XCTST  tstart 0 cparasitic c=7.6f
XTSL   0 tstart 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=4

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
