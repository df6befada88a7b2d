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

  * still balanced 2 ns after SAE, so this input is the trip point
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
