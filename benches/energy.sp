Trasens read energy per 8-bit access
* ==========================================================================
* energy.sp  read energy from split supplies
* ==========================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
* trtol=20 (ngspice's default is 7), as the column bench: against the
* default, the read energy came out 0.03% lower and the wake-up charge
* 0.2% higher, at tt.
.option method=gear reltol=1e-4 klu trtol=20

* blocks and read path
.include cells.inc
.include read_path.inc

.param vdd=1.2 pattern=0

* stimulus and initial cell contents
.include energy_stimulus.inc

.tran 100p {tstop}

* charge over four whole cycles after the warm-up read
.meas tran q_seq      integ i(vseq)   from=20n to=60n
.meas tran q_timer    integ i(vtim)   from=20n to=60n
.meas tran q_bitlines integ i(vslice) from=20n to=60n
.meas tran q_amp      integ i(vamp)   from=20n to=60n
.meas tran q_latch    integ i(vlatch) from=20n to=60n
.meas tran q_load     integ i(vload)  from=20n to=60n

* sequencer and timer once, each slice supply eight times for the eight bits
.meas tran e_seq_pj      param='-q_seq*vdd/4*1e12'
.meas tran e_timer_pj    param='-q_timer*vdd/4*1e12'
.meas tran e_bitlines_pj param='-8*q_bitlines*vdd/4*1e12'
.meas tran e_amp_pj      param='-8*q_amp*vdd/4*1e12'
.meas tran e_latch_pj    param='-8*q_latch*vdd/4*1e12'
.meas tran e_slices_pj   param='e_bitlines_pj+e_amp_pj+e_latch_pj'
.meas tran e_read_pj     param='e_seq_pj+e_timer_pj+e_slices_pj'
.meas tran e_load_pj     param='-q_load*vdd/4*1e12'

* one wake-up, from REN rising in the low half to just before the first
* edge, with VSSA starting at the clamp's level
.meas tran qw_seq      integ i(vseq)   from=5n to=9.5n
.meas tran qw_timer    integ i(vtim)   from=5n to=9.5n
.meas tran qw_bitlines integ i(vslice) from=5n to=9.5n
.meas tran qw_amp      integ i(vamp)   from=5n to=9.5n
.meas tran qw_latch    integ i(vlatch) from=5n to=9.5n
.meas tran q_wake_fc param='-(qw_seq+qw_timer+qw_bitlines+qw_amp+qw_latch)*1e15'
.meas tran e_wake_pj param='q_wake_fc*vdd*1e-3'

.end
