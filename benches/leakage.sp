Trasens column leakage asleep, array source on the clamp
* ==========================================================================
* leakage.sp  idle current of one column and its periphery, asleep
* ==========================================================================

.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.include sg13g2_stdcell.spice
.option method=gear reltol=1e-4 klu

* blocks
.include ../cells/colmux.sp
.include ../cells/sense_amp.sp
.include ../cells/outlatch.sp

.param vdd=1.32 pattern=0

* ------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------
* Four supplies are measured: bank column 14 with its cells and precharge,
* the mux, the amplifier and the output latch, the last three shared with
* column 15. The rest of the array is on VLOAD, with its sources on the
* same VSSA.

VCOL   vdd_col   0 {vdd}
VMUX   vdd_mux   0 {vdd}
VAMP   vdd_amp   0 {vdd}
VLATCH vdd_latch 0 {vdd}
VLOAD  vdd_load  0 {vdd}
VBENCH vdd_bench 0 {vdd}

* whole array asleep
.include sleep_array.inc

* ------------------------------------------------------------------------
* Periphery of the measured column
* ------------------------------------------------------------------------
* Column 14 selected and SAE low, as the sequencer and timer leave them
* between reads. The output latch holds ISO low.

XSL0 sel0_n lo vdd_bench 0 sg13g2_buf_2
XSL1 sel1_n hi vdd_bench 0 sg13g2_buf_2
XSAE sae    lo vdd_bench 0 sg13g2_buf_2
XSAN sae_n  hi vdd_bench 0 sg13g2_buf_2

XMUX   bl14 blb14 bl15 blb15 sel0_n sel1_n iso dl dlb vdd_mux colmux
XSA    dl dlb sae sae_n so sob vdd_amp 0 sense_amp
XOL    so sob dout iso vdd_latch 0 outlatch
XFF    q_ff lo dout hi vdd_bench 0 sg13g2_dfrbpq_1
XCOUT  dout 0 cparasitic c=4f

* DOUT low, the output latch's leakier state (by 1.4 nA at ff_hot)
.ic v(xol.q)=0 v(xol.qb)={vdd}

.control
set num_threads=1

save i(vcol) i(vmux) i(vamp) i(vlatch) v(vssa)
tran 1n 2.1u
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata leakage.dat i(vcol) i(vmux) i(vamp) i(vlatch) v(vssa)
.endc

.end
