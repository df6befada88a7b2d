Trasens sense amplifier delay, energy and idle current
* ==========================================================================
* amp.sp  sense amplifier delay, energy and idle current
* ==========================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../cells/colmux.sp
.include ../cells/sense_amp.sp
.include ../cells/outlatch.sp

.param vdd=1.2
.param split=0.1
.option method=gear reltol=1e-4

* --------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------
* The amplifier and its latch sit on VAMP alone, so their charge is read
* from one source.

VDD  VDD  0 {vdd}
VSS  VSS  0 0
VAMP VAMP 0 {vdd}
VLD  VLD  0 {vdd}

* --------------------------------------------------------------------------
* Bitlines
* --------------------------------------------------------------------------
* Reads alternate 1, 0, 1, 0 at 10 ns. Each read pulls one bitline down by
* the split from 0.5 to 1.5 ns and both return to VDD at 3 ns, while SAE is
* still high.

VBL  BLS  0 pwl(0 {vdd}
+  10.5n {vdd} 11.5n {vdd-split} 13n {vdd-split} 13.1n {vdd}
+  30.5n {vdd} 31.5n {vdd-split} 33n {vdd-split} 33.1n {vdd})
VBLB BLBS 0 pwl(0 {vdd}
+  0.5n {vdd} 1.5n {vdd-split} 3n {vdd-split} 3.1n {vdd}
+  20.5n {vdd} 21.5n {vdd-split} 23n {vdd-split} 23.1n {vdd})

* --------------------------------------------------------------------------
* Sense enable
* --------------------------------------------------------------------------
* SAE is high from 2 ns to 6 ns of each of the four reads, then idles low.

VSAE  SAE_IN  0 pwl(0 0
+  2n 0 2.1n {vdd}  6n {vdd}  6.1n 0  12n 0 12.1n {vdd} 16n {vdd} 16.1n 0
+ 22n 0 22.1n {vdd} 26n {vdd} 26.1n 0  32n 0 32.1n {vdd} 36n {vdd} 36.1n 0)
VSAEN SAEN_IN 0 pwl(0 {vdd}
+  2n {vdd} 2.1n 0  6n 0  6.1n {vdd}  12n {vdd} 12.1n 0 16n 0 16.1n {vdd}
+ 22n {vdd} 22.1n 0 26n 0 26.1n {vdd}  32n {vdd} 32.1n 0 36n 0 36.1n {vdd})

* --------------------------------------------------------------------------
* Mux, loads, drivers, amplifier and latch, on VAMP
* --------------------------------------------------------------------------

.include amp_load.inc

.control
set num_threads=1
save v(sae) v(so) v(sob) v(dout) v(vamp) i(vamp)
tran 10p 2.04u 0 0.5n
let half = v(vamp)[0]/2

* SAE to the rising output, each read
meas tran d0 trig v(sae) val=$&half rise=1 targ v(so)  val=$&half rise=1
meas tran d1 trig v(sae) val=$&half rise=2 targ v(sob) val=$&half rise=1
meas tran d2 trig v(sae) val=$&half rise=3 targ v(so)  val=$&half rise=2
meas tran d3 trig v(sae) val=$&half rise=4 targ v(sob) val=$&half rise=2

* SAE to DOUT, the first read leaves no edge
meas tran q0 trig v(sae) val=$&half td=20n rise=1 targ v(dout) val=$&half td=20n rise=1
meas tran q1 trig v(sae) val=$&half td=30n rise=1 targ v(dout) val=$&half td=30n fall=1

* outputs just before SAE falls, after the bitlines were equalised
meas tran w0 find v(so)  at=5.9n
meas tran w1 find v(sob) at=15.9n
meas tran w2 find v(so)  at=25.9n
meas tran w3 find v(sob) at=35.9n
meas tran x0 find v(sob) at=5.9n
meas tran x1 find v(so)  at=15.9n
meas tran x2 find v(sob) at=25.9n
meas tran x3 find v(so)  at=35.9n

* charge of two whole read cycles after warm-up
meas tran q_amp integ i(vamp) from=20n to=40n

* idle current, 1 us and 2 us after the last read
meas tran i_1us avg i(vamp) from=1.03u to=1.04u
meas tran i_2us avg i(vamp) from=2.03u to=2.04u

let t_so = 1e9 * max(max(d0, d1), max(d2, d3))
let t_dout = 1e9 * max(q0, q1)
let held = (w0 gt half) + (w1 gt half) + (w2 gt half) + (w3 gt half)
let lost = (x0 gt half) + (x1 gt half) + (x2 gt half) + (x3 gt half)
let energy = -1e12 * q_amp * v(vamp)[0] / 2
let leak = -1e9 * i_2us
let drift = 100 * abs(i_2us - i_1us) / abs(i_2us)
echo "t_sae_so_ns = $&t_so"
echo "t_sae_dout_ns = $&t_dout"
echo "held_reads = $&held"
echo "flipped_reads = $&lost"
echo "e_amp_pj = $&energy"
echo "i_leak_na = $&leak"
echo "leak_drift_pct = $&drift"
.endc

.end
