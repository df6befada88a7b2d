* ==========================================================================
* timer.inc  replica column and timer with eight amplifiers' load
* ==========================================================================

.include ../../top/replica_column.sp

* supplies
VBENCH vdd_bench 0 {vdd}
VTIM   vdd_timer 0 {vdd}
VLOAD  vdd_load  0 {vdd}

* precharge off at 1 ns, enable from 1.3 ns
VPRE pre_in 0 pwl(0 0 1n 0 1.1n {vdd})
VEN  en_in  0 pwl(0 0 1.3n 0 1.4n {vdd})

* drivers built as the sequencer's
XTIE  hi vdd_bench 0 sg13g2_tiehi
XPRE  pre_n pre_in vdd_bench 0 sg13g2_buf_8
XTDI  tdone_n tdone vdd_bench 0 sg13g2_inv_1
XENG  enable_n en_in tdone_n hi vdd_bench 0 sg13g2_nand3_1
XEND  enable enable_n vdd_bench 0 sg13g2_inv_4
XTSG  tstart_n hi enable vdd_bench 0 sg13g2_nand2_1
XTSD  tstart tstart_n vdd_bench 0 sg13g2_inv_4

* replica timer
XREP rbl rwl vdd_timer 0 replica_column
XTIM tstart pre_n rwl rbl sae sae_n tdone vdd_timer 0 timer

* eight amplifiers and 38 um of wire on SAE and SAE_N
XSA1 vdd_load vdd_load sae sae_n so1 sob1 vdd_load 0 sense_amp
XSA2 vdd_load vdd_load sae sae_n so2 sob2 vdd_load 0 sense_amp
XSA3 vdd_load vdd_load sae sae_n so3 sob3 vdd_load 0 sense_amp
XSA4 vdd_load vdd_load sae sae_n so4 sob4 vdd_load 0 sense_amp
XSA5 vdd_load vdd_load sae sae_n so5 sob5 vdd_load 0 sense_amp
XSA6 vdd_load vdd_load sae sae_n so6 sob6 vdd_load 0 sense_amp
XSA7 vdd_load vdd_load sae sae_n so7 sob7 vdd_load 0 sense_amp
XSA8 vdd_load vdd_load sae sae_n so8 sob8 vdd_load 0 sense_amp
XCSAE  sae   0 cparasitic c=7.6f
XCSAEN sae_n 0 cparasitic c=7.6f
XCTST  tstart 0 cparasitic c=4f
XCTDN  tdone  0 cparasitic c=4f
