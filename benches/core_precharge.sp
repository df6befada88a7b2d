Trasens drawn precharge restore time
* ==========================================================================
* core_precharge.sp  drawn precharge, bitline restore after a read
* ==========================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/precharge.sp

* vdd comes from the corner
.param swing=0.3
.csparam vsupply={vdd}
.option method=gear reltol=1e-4

VDD  VDD  0 {vdd}
VSS  VSS  0 0
VPRE PRE_IN 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)

* 16 cells and their wire on each bitline
XCBL  BL  VSS cparasitic c=25f
XCBLB BLB VSS cparasitic c=25f

* the sequencer's driver
XPRE PRE_N PRE_IN VDD VSS sg13g2_buf_8
XPC  BL BLB PRE_N VDD precharge

* BL left at the end of a read with the full swing
.ic v(bl)={vdd - swing} v(blb)={vdd}

.control
set num_threads=1
save v(bl) v(blb) v(pre_n)
tran 5p 3n
let bl_gap = abs(v(bl) - vsupply)
let half = vsupply / 2
meas tran t_start when v(pre_n)=half fall=1 td=0.1n
meas tran t_restored when bl_gap=0.01 fall=1
let restore_ns = 1e9 * (t_restored - t_start)
echo "pre_restore_ns = $&restore_ns"
.endc

.end
