* offset.sp  sense amplifier input offset by binary search
* ==========================================================================
* offset.sp  sense amplifier input offset search
* ==========================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../cells/colmux.sp
.include ../cells/sense_amp.sp
.include ../cells/outlatch.sp

.param vdd=1.2
.csparam vsupply={vdd}
.option method=gear reltol=1e-4

* --------------------------------------------------------------------------
* Supplies and bitlines
* --------------------------------------------------------------------------
* The search moves VBL and VBLB by alter, behind about 1 kOhm of rppd.

VDD  VDD  0 {vdd}
VSS  VSS  0 0
VLD  VLD  0 {vdd}
VBL  BLS  0 {vdd}
VBLB BLBS 0 {vdd}

XRBL0  BLS  BL0  VSS rppd w=0.5u l=2u
XRBLB0 BLBS BLB0 VSS rppd w=0.5u l=2u
XRBL1  VDD  BL1  VSS rppd w=0.5u l=2u
XRBLB1 VDD  BLB1 VSS rppd w=0.5u l=2u

* bitline loads, 16 cells and 61 um at 0.2 fF/um plus junctions
XCBL0  BL0  VSS cparasitic c=20f
XCBLB0 BLB0 VSS cparasitic c=20f
XCBL1  BL1  VSS cparasitic c=20f
XCBLB1 BLB1 VSS cparasitic c=20f

* --------------------------------------------------------------------------
* Column mux, column 0 selected
* --------------------------------------------------------------------------

VSEL0 SEL0_IN 0 0
VSEL1 SEL1_IN 0 {vdd}
XBSEL0 SEL0_N SEL0_IN VDD VSS sg13g2_buf_2
XBSEL1 SEL1_N SEL1_IN VDD VSS sg13g2_buf_2
XMUX BL0 BLB0 BL1 BLB1 SEL0_N SEL1_N DL DLB VDD colmux

* data lines, 10 um at 0.2 fF/um
XCDL  DL  VSS cparasitic c=2f
XCDLB DLB VSS cparasitic c=2f

* --------------------------------------------------------------------------
* Sense enable
* --------------------------------------------------------------------------

VSAE  SAE_IN  0 pwl(0 0       1n 0       1.1n {vdd})
VSAEN SAEN_IN 0 pwl(0 {vdd}   1n {vdd}   1.1n 0)
XBSAE  SAE   SAE_IN  VDD VSS sg13g2_buf_4
XBSAEN SAE_N SAEN_IN VDD VSS sg13g2_buf_4

* seven more amplifiers on the drivers, as gates of the same area
XMLT  VSS SAE   VSS VSS sg13_lv_nmos w=10.5u l=0.13u ng=7
XMLR  VLD SAE   VLD VLD sg13_lv_pmos w=7u    l=0.13u ng=14
XMLS  VLD SAE_N VLD VLD sg13_lv_pmos w=14u   l=0.13u ng=7

* enable wires, 8 amplifiers at 4.8 um pitch
XCSAE  SAE   VSS cparasitic c=8f
XCSAEN SAE_N VSS cparasitic c=8f

* --------------------------------------------------------------------------
* Amplifier, latch and flip-flop load
* --------------------------------------------------------------------------

XSA  DL DLB SAE SAE_N SO SOB VDD VSS sense_amp
XOL  SO SOB DOUT VDD VSS outlatch

* DOUT wire, 20 um at 0.2 fF/um
XCDOUT DOUT VSS cparasitic c=4f
VCLK CLK 0 0
XFF  Q CLK DOUT VDD VDD VSS sg13g2_dfrbpq_1

* --------------------------------------------------------------------------
* Search
* --------------------------------------------------------------------------
* vos_mv is the input (DL minus DLB) at which the call turns to 1, so a
* positive offset needs DL above DLB to read a 1. Every step alters the two
* sources and runs tran again, without reset, so that the whole search sees
* one mismatch draw.

.control
set num_threads=1
save v(so) v(sob)

set low = -0.04
set high = 0.04
set step = 0
set fail = 0

* two endpoint calls, then halving down to 0.1 mV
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

  * call stays 0 unless this step's own transient reaches its end
  set ran = 0
  set call = 0
  destroy all
  tran 10p 4n
  if time[length(time) - 1] > 3.99e-9
    set ran = 1
    let swing = (v(so)[length(time) - 1] - v(sob)[length(time) - 1]) / vsupply
    if swing > 0.5
      set call = 1
    end
    if swing < -0.5
      set call = -1
    end
  end

  if $ran = 0
    echo "error: transient failed at step $step, input $input V"
    set fail = 1
    break
  end

  * still balanced 3 ns after SAE, so this input is the trip point
  if $call = 0
    if $step < 2
      echo "error: no decision at the search limit, input $input V"
      set fail = 1
      break
    end
    echo "note: undecided at input $input V, taken as the trip point"
    set low = $input
    set high = $input
    break
  end
  if $step = 0
    if $call > 0
      echo "error: offset below -40 mV"
      set fail = 1
      break
    end
  end
  if $step = 1
    if $call < 0
      echo "error: offset above 40 mV"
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
