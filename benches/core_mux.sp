Trasens drawn column mux pass and isolation
* ==========================================================================
* core_mux.sp  drawn column mux, selected and unselected columns
* ==========================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../cells/colmux.sp

* vdd comes from the corner
.param split=0.15
.option method=gear reltol=1e-4

* --------------------------------------------------------------------------
* Bitlines
* --------------------------------------------------------------------------
* Column 0 develops a read split from 0.2 ns. Column 1 is driven to ground,
* the worst level an unselected column can hold, and must not reach DL.

VDD  VDD  0 {vdd}
VSS  VSS  0 0
VBL0  BLS0  0 pwl(0 {vdd} 0.2n {vdd} 0.25n {vdd - split})
VBLB0 BLBS0 0 {vdd}
VBL1  BLS1  0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
VBLB1 BLBS1 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)

* source impedance, about 1 kOhm, and 16 cells of bitline
XRBL0  BLS0  BL0  VSS rppd w=0.5u l=2u
XRBLB0 BLBS0 BLB0 VSS rppd w=0.5u l=2u
XRBL1  BLS1  BL1  VSS rppd w=0.5u l=2u
XRBLB1 BLBS1 BLB1 VSS rppd w=0.5u l=2u
XCBL0  BL0  VSS cparasitic c=20f
XCBLB0 BLB0 VSS cparasitic c=20f
XCBL1  BL1  VSS cparasitic c=20f
XCBLB1 BLB1 VSS cparasitic c=20f

* --------------------------------------------------------------------------
* Selects from kit cells, column 0 selected, isolation pair closed
* --------------------------------------------------------------------------

XTHI  HI VDD VSS sg13g2_tiehi
XTLO  LO VDD VSS sg13g2_tielo
XBS0  SEL0_N LO VDD VSS sg13g2_buf_4
XBS1  SEL1_N HI VDD VSS sg13g2_buf_4
XBISO ISO    LO VDD VSS sg13g2_buf_4

* --------------------------------------------------------------------------
* Mux and the amplifier's input pair as load
* --------------------------------------------------------------------------

XMUX BL0 BLB0 BL1 BLB1 SEL0_N SEL1_N ISO DL DLB VDD colmux
XCDL  DL  VSS cparasitic c=25f
XCDLB DLB VSS cparasitic c=25f

.control
set num_threads=1
save v(dl) v(dlb) v(bl0) v(blb0)
tran 5p 1.2n
meas tran dl_end  find v(dl)   at=1.2n
meas tran dlb_end find v(dlb)  at=1.2n
meas tran bl_end  find v(bl0)  at=1.2n
meas tran blb_end find v(blb0) at=1.2n
let pass_pct = 100 * (dlb_end - dl_end) / (blb_end - bl_end)
let dlb_drop_mv = 1000 * (blb_end - dlb_end)
echo "mux_pass_pct = $&pass_pct"
echo "mux_off_drop_mv = $&dlb_drop_mv"
.endc

.end
