* timer block bench

* ==========================================================================
* timer.sp  replica timer against one real column read
* ==========================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/bitcell.sp
.include ../cells/replica_cell.sp
.include ../cells/precharge.sp
.include ../cells/colmux.sp
.include ../cells/timer.sp
.include ../top/column.sp
.include ../top/replica_column.sp

.param vdd=1.2
.option method=gear reltol=1e-4

* --------------------------------------------------------------------------
* supplies
* --------------------------------------------------------------------------

* timer and replica column
VDDT vddt 0 {vdd}
* column, precharge, mux
VDDC vddc 0 {vdd}
* wordline drivers and PRE_N
VDDS vdds 0 {vdd}
* loads outside the block
VDDL vddl 0 {vdd}

* --------------------------------------------------------------------------
* stimulus
* --------------------------------------------------------------------------
* Clock edge at 2 ns, precharge released at 2.3 ns, wordline enable at 2.6 ns,
* precharge back on at 7.3 ns. The enable is cleared at a fixed 4 ns instead
* of by TDONE, so RBL swings to ground and the energy figure is an upper bound.

VPRE pre_in 0 pwl(0 0 2.3n 0 2.4n {vdd} 7.3n {vdd} 7.4n 0)
VEN  en     0 pwl(0 0 2.6n 0 2.7n {vdd} 4.0n {vdd} 4.1n 0)
VSEL rowsel 0 pwl(0 0 2.0n 0 2.1n {vdd})

XBPRE pre_n pre_in vdds 0 sg13g2_buf_4

* wordline, as the sequencer drives it
XAWL wl_en rowsel en vdds 0 sg13g2_and2_1
XBWL wl0 wl_en vdds 0 sg13g2_buf_4

* timer start, identical cells with one input tied high
XAST st_en vdds en vdds 0 sg13g2_and2_1
XBST tstart st_en vdds 0 sg13g2_buf_4

* --------------------------------------------------------------------------
* real column pair
* --------------------------------------------------------------------------

* column 0 is muxed to the data lines, column 1 is half-selected
XCOL0 bl0 blb0 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddc 0 column
XCOL1 bl1 blb1 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddc 0 column
XPRE0 bl0 blb0 pre_n vddc precharge
XPRE1 bl1 blb1 pre_n vddc precharge
XMUX  bl0 blb0 bl1 blb1 0 vddc dl dlb vddc colmux

* amplifier input load
XMLDL  0 dl  0 0 sg13_lv_nmos w=5u l=0.5u
XMLDLB 0 dlb 0 0 sg13_lv_nmos w=5u l=0.5u

* rest of the wordline: 14 cells and 38 um of wire
XWLC1  vddl vddl wl0 vddl 0 bitcell
XWLC2  vddl vddl wl0 vddl 0 bitcell
XWLC3  vddl vddl wl0 vddl 0 bitcell
XWLC4  vddl vddl wl0 vddl 0 bitcell
XWLC5  vddl vddl wl0 vddl 0 bitcell
XWLC6  vddl vddl wl0 vddl 0 bitcell
XWLC7  vddl vddl wl0 vddl 0 bitcell
XWLC8  vddl vddl wl0 vddl 0 bitcell
XWLC9  vddl vddl wl0 vddl 0 bitcell
XWLC10 vddl vddl wl0 vddl 0 bitcell
XWLC11 vddl vddl wl0 vddl 0 bitcell
XWLC12 vddl vddl wl0 vddl 0 bitcell
XWLC13 vddl vddl wl0 vddl 0 bitcell
XWLC14 vddl vddl wl0 vddl 0 bitcell
XCWL wl0 0 cparasitic c=7.6f

* stored data
* read cell holds 0 on BL, the other cells of column 0 hold the opposite
.ic v(xcol0.xcell0.q)=0
.ic v(xcol0.xcell1.qb)=0  v(xcol0.xcell2.qb)=0  v(xcol0.xcell3.qb)=0
.ic v(xcol0.xcell4.qb)=0  v(xcol0.xcell5.qb)=0  v(xcol0.xcell6.qb)=0
.ic v(xcol0.xcell7.qb)=0  v(xcol0.xcell8.qb)=0  v(xcol0.xcell9.qb)=0
.ic v(xcol0.xcell10.qb)=0 v(xcol0.xcell11.qb)=0 v(xcol0.xcell12.qb)=0
.ic v(xcol0.xcell13.qb)=0 v(xcol0.xcell14.qb)=0 v(xcol0.xcell15.qb)=0
* half-selected column holds a checkerboard
.ic v(xcol1.xcell0.qb)=0  v(xcol1.xcell1.q)=0   v(xcol1.xcell2.qb)=0
.ic v(xcol1.xcell3.q)=0   v(xcol1.xcell4.qb)=0  v(xcol1.xcell5.q)=0
.ic v(xcol1.xcell6.qb)=0  v(xcol1.xcell7.q)=0   v(xcol1.xcell8.qb)=0
.ic v(xcol1.xcell9.q)=0   v(xcol1.xcell10.qb)=0 v(xcol1.xcell11.q)=0
.ic v(xcol1.xcell12.qb)=0 v(xcol1.xcell13.q)=0  v(xcol1.xcell14.qb)=0
.ic v(xcol1.xcell15.q)=0

* --------------------------------------------------------------------------
* timer and replica column
* --------------------------------------------------------------------------

XTIM tstart pre_n rwl rbl sae sae_n tdone vddt 0 timer
XREP rbl rwl vddt 0 replica_column

* SAE load: eight amplifier tails and 38 um of wire
XLS1 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
XLS2 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
XLS3 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
XLS4 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
XLS5 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
XLS6 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
XLS7 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
XLS8 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
XCSAE sae 0 cparasitic c=7.6f

* SAE_N load: eight second-stage tails and 38 um of wire
XLN1 vddt sae_n vddt vddt sg13_lv_pmos w=2u l=0.13u
XLN2 vddt sae_n vddt vddt sg13_lv_pmos w=2u l=0.13u
XLN3 vddt sae_n vddt vddt sg13_lv_pmos w=2u l=0.13u
XLN4 vddt sae_n vddt vddt sg13_lv_pmos w=2u l=0.13u
XLN5 vddt sae_n vddt vddt sg13_lv_pmos w=2u l=0.13u
XLN6 vddt sae_n vddt vddt sg13_lv_pmos w=2u l=0.13u
XLN7 vddt sae_n vddt vddt sg13_lv_pmos w=2u l=0.13u
XLN8 vddt sae_n vddt vddt sg13_lv_pmos w=2u l=0.13u
XCSAEN sae_n 0 cparasitic c=7.6f

* TDONE load: one sequencer input
XLTD tdone_b tdone vddl 0 sg13g2_inv_1

* --------------------------------------------------------------------------
* measurement
* --------------------------------------------------------------------------

.control
set num_threads=1
save v(wl0) v(rwl) v(rbl) v(sae) v(sae_n) v(tdone) v(pre_n) v(dl) v(dlb)
+ v(bl0) v(blb0) v(vddt) i(vddt)
+ v(xcol0.xcell0.q) v(xcol0.xcell0.qb) v(xcol1.xcell0.q) v(xcol1.xcell0.qb)
tran 2p 12.2n

let half = v(vddt)[0] / 2
let split = v(dlb) - v(dl)

meas tran t_wl  when v(wl0)=$&half rise=1
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_done when v(tdone)=$&half rise=1
meas tran t_pre when v(pre_n)=$&half fall=1
meas tran t_low when v(tdone)=$&half fall=1

let t_before = t_sae - 10p
let t_after = t_sae + 10p
meas tran s_sae   find split at=$&t_sae
meas tran s_before find split at=$&t_before
meas tran s_after  find split at=$&t_after
meas tran q_sel   find v(xcol0.xcell0.q)  at=12n
meas tran qb_sel  find v(xcol0.xcell0.qb) at=12n
meas tran q_half  find v(xcol1.xcell0.q)  at=12n
meas tran qb_half find v(xcol1.xcell0.qb) at=12n
meas tran q_timer integ i(vddt) from=2n to=12n

let t_wl_sae_ns = (t_sae - t_wl) * 1e9
let split_mv = s_sae * 1e3
let slope_mv_ns = (s_after - s_before) / 20p * 1e-6
let t_sae_tdone_ns = (t_done - t_sae) * 1e9
let rbl_restore_ns = (t_low - t_pre) * 1e9
let e_timer_pj = -q_timer * v(vddt)[0] * 1e12
let read_flips = 0
if q_sel > qb_sel
  let read_flips = read_flips + 1
end
if q_half < qb_half
  let read_flips = read_flips + 1
end

echo "t_wl_sae_ns = $&t_wl_sae_ns"
echo "split_mv = $&split_mv"
echo "slope_mv_ns = $&slope_mv_ns"
echo "t_sae_tdone_ns = $&t_sae_tdone_ns"
echo "rbl_restore_ns = $&rbl_restore_ns"
echo "e_timer_pj = $&e_timer_pj"
echo "read_flips = $&read_flips"
.endc

.end
