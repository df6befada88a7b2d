Trasens sense amplifier input offset search
* ==========================================================================
* offset.sp  sense amplifier input offset search
* ==========================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../cells/replica_cell.sp
.include ../cells/colmux.sp
.include ../cells/sense_amp.sp
.include ../cells/outlatch.sp
.include ../cells/timer.sp

.param vdd=1.2
.csparam vsupply={vdd}
.option method=gear reltol=1e-4

* amplifier, mux, timer, loads and latch
.include amp_fixture.inc

* --------------------------------------------------------------------------
* Search, +-40 mV down to 0.31 mV, each call read 3.3 ns into its run
* (2.9 ns after the enable)
* --------------------------------------------------------------------------
* The time step is held to 30 ps at most, and ngspice's truncation-error
* control resolves the regeneration within it. Against 10 ps, 6 of 16
* samples at ss_cold and ff_hot moved by one 0.08 mV halving step (or half
* of one). The search stops at 0.31 mV, eight transients a sample: the
* last interval's width adds 0.09 mV in quadrature to a sigma of 4 to 9 mV,
* under 0.03 mV, and a ninth halving cost a ninth of the bench's time on
* the extracted core. A call read 2 ns after the enable was still
* undecided in most samples at ss_cold, so the runs stay 2.9 ns past it.

.csparam search_v=0.04
.csparam call_s=3.3n
.csparam max_step_s=30p
.csparam step_v=0.4m
.include offset_search.inc

.end
