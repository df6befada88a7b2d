Trasens drawn sense amplifier input offset search
* ==========================================================================
* core_offset.sp  offset of the drawn sense amplifier alone
* ==========================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../cells/sense_amp.sp

* vdd comes from the corner
.csparam vsupply={vdd}
.option method=gear reltol=1e-4

* --------------------------------------------------------------------------
* Supplies and inputs
* --------------------------------------------------------------------------

VDD  VDD  0 {vdd}
VSS  VSS  0 0
VBL  BLS  0 {vdd}
VBLB BLBS 0 {vdd}
VEN  EN   0 pwl(0 0 1n 0 1.05n {vdd})

* bitline through about 1 kOhm of rppd, the mux held closed
XRBL  BLS  DL  VSS rppd w=0.5u l=2u
XRBLB BLBS DLB VSS rppd w=0.5u l=2u
XCBL  DL   VSS cparasitic c=22f
XCBLB DLB  VSS cparasitic c=22f

* --------------------------------------------------------------------------
* Enables from kit cells, each with 20 fF of wire
* --------------------------------------------------------------------------

XBSAE  SAE   EN  VDD VSS sg13g2_buf_4
XISAEN SAE_N SAE VDD VSS sg13g2_inv_2
XCSAE  SAE   VSS cparasitic c=20f
XCSAEN SAE_N VSS cparasitic c=20f

* --------------------------------------------------------------------------
* Amplifier and its latch's input inverters
* --------------------------------------------------------------------------

XSA  DL DLB SAE SAE_N SO SOB VDD VSS sense_amp
XLS  SN  SO  VDD VSS sg13g2_inv_1
XLR  RN  SOB VDD VSS sg13g2_inv_1

* --------------------------------------------------------------------------
* Search
* --------------------------------------------------------------------------
* vos_mv is the input (DL minus DLB) at which the call turns to 1. Each step
* alters the two sources and runs tran again without reset, so the whole
* search sees one mismatch draw.

.control
set num_threads=1
save v(so) v(sob)

set low = -0.12
set high = 0.12
set step = 0
set fail = 0

while $step < 14
  if $step = 0
    set input = $low
  end
  if $step = 1
    set input = $high
  end
  if $step > 1
    let middle = ($low + $high) / 2
    set input = "$&middle"
  end
  let level = vsupply - abs($input)
  if $input > 0
    alter vbl  dc = $&vsupply
    alter vblb dc = $&level
  else
    alter vbl  dc = $&level
    alter vblb dc = $&vsupply
  end

  set call = 0
  destroy all
  tran 10p 3n
  if time[length(time) - 1] < 2.99e-9
    echo "error: transient failed at step $step, input $input V"
    set fail = 1
    break
  end
  let swing = (v(so)[length(time) - 1] - v(sob)[length(time) - 1]) / vsupply
  if swing > 0.5
    set call = 1
  end
  if swing < -0.5
    set call = -1
  end

  * still balanced 2 ns after SAE, so this input is the trip point
  if $call = 0
    if $step < 2
      echo "error: no decision at the search limit, input $input V"
      set fail = 1
      break
    end
    set low = $input
    set high = $input
    break
  end
  if $step = 0
    if $call > 0
      echo "error: offset below -120 mV"
      set fail = 1
      break
    end
  end
  if $step = 1
    if $call < 0
      echo "error: offset above 120 mV"
      set fail = 1
      break
    end
  end
  if $step > 1
    if $call > 0
      set high = $input
    else
      set low = $input
    end
  end

  let width = $high - $low
  if width < 0.1e-3
    break
  end
  let next = $step + 1
  set step = "$&next"
end

if $fail = 0
  let vos = 1e3 * ($low + $high) / 2
  echo "vos_mv = $&vos"
end
.endc

.end
