* bitcell bench

* ==========================================================================
* cell.sp  bitcell read current, read disturb and leakage
* ==========================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/bitcell.sp

.param vdd=1.2
.option method=gear reltol=1e-4

* --------------------------------------------------------------------------
* read cell
* --------------------------------------------------------------------------
* Both bitlines are held at VDD for the whole wordline pulse, which is a
* harder disturb than a precharged floating pair or a half-selected column.

VDDR vddr 0 {vdd}
VBLR blr  0 {vdd}
VBBR bbr  0 {vdd}
VSSR vssr 0 0
VWIN wl_in 0 pwl(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0)
XBWL wlr wl_in vddr 0 sg13g2_buf_2
XREAD blr bbr wlr vddr vssr 0 bitcell
.ic v(xread.q)=0

* --------------------------------------------------------------------------
* idle cell
* --------------------------------------------------------------------------

VDDI vddi 0 {vdd}
VBLI bli  0 {vdd}
VBBI bbi  0 {vdd}
VSSI vssi 0 0
XIDLE bli bbi 0 vddi vssi 0 bitcell
.ic v(xidle.q)=0

* --------------------------------------------------------------------------
* measurement
* --------------------------------------------------------------------------

.control
set num_threads=1
save v(wlr) v(xread.q) v(xread.qb) i(vblr) i(vssi) v(vddr)
tran 10p 2.2u 0 1n

meas tran i_read  avg i(vblr) from=14n to=15n
meas tran q_peak  max v(xread.q) from=10n to=16n
meas tran q_end   find v(xread.q) at=20n
meas tran qb_end  find v(xread.qb) at=20n
meas tran i_1us   avg i(vssi) from=0.95u to=1.05u
meas tran i_2us   avg i(vssi) from=2.05u to=2.15u

let i_read_ua = -i_read * 1e6
let q_bump_mv = q_peak * 1e3
let i_leak_na = i_2us * 1e9
let leak_drift_pct = 100 * abs(i_2us - i_1us) / abs(i_2us)
let read_flips = 0
if q_end > qb_end
  let read_flips = 1
end

echo "i_read_ua = $&i_read_ua"
echo "q_bump_mv = $&q_bump_mv"
echo "read_flips = $&read_flips"
echo "i_leak_na = $&i_leak_na"
echo "leak_drift_pct = $&leak_drift_pct"
.endc

.end
