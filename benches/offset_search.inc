* ==========================================================================
* offset_search.inc  trip-point search of a sense amplifier's input offset
* ==========================================================================
* Shared by the offset bench and the drawn amplifier's offset deck. The deck
* that includes it gives the sources VBL and VBLB (DL and DLB through their
* resistors), the outputs SO and SOB, and three .csparam values:
*   vsupply    the supply, V
*   search_v   the search limit, V: the offset must lie within +-search_v
*   call_s     the transient's length, s; the call is read at its end
*   max_step_s the transient's largest time step, s
*   step_v     the search ends once its interval is narrower than this, V
*
* vos_mv is the input (DL minus DLB) at which the call turns to 1, so a
* positive offset needs DL above DLB to read a 1. Every step alters the two
* sources and runs tran again, without reset, so that the whole search sees
* one mismatch draw.
*
* The search halves the interval from -search_v to +search_v to below step_v.
* Each midpoint's call moves one end of the interval, so an end that has
* moved was set by a run of its own. A limit is run only when the search
* ends with that end never moved: it must give its own call, or the offset
* is outside the search or the amplifier never decides. This is the same
* sequence of midpoints and the same figure as running both limits first,
* with two transients fewer a sample.

.control
set num_threads=1
save v(so) v(sob)

let limit = search_v
let lowest = -search_v
set low = "$&lowest"
set high = "$&limit"
set low_run = 0
set high_run = 0
set fail = 0
set step = 0

* phase 0: halving, 1: lower limit, 2: upper limit, 3: done
set phase = 0
while $phase < 3
  if $step > 16
    echo "error: the search took more than 16 steps"
    set fail = 1
    break
  end
  if $phase = 0
    let middle = ($low + $high) / 2
    set input = "$&middle"
  end
  if $phase = 1
    set input = "$&lowest"
  end
  if $phase = 2
    set input = "$&limit"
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
  tran 10p $&call_s 0 $&max_step_s
  if time[length(time) - 1] > 0.999 * call_s
    set ran = 1
    let swing = (v(so)[length(time) - 1] - v(sob)[length(time) - 1]) / vsupply
    if swing > 0.5
      set call = 1
    end
    if swing < -0.5
      set call = -1
    end
  end
  let next = $step + 1
  set step = "$&next"

  if $ran = 0
    echo "error: transient failed at step $step, input $input V"
    set fail = 1
    break
  end

  set checked = 0
  if $phase = 0
    if $call = 0
      * still balanced at the end of the run: the trip point, once the
      * limits show that the amplifier decides
      echo "note: undecided at input $input V, taken as the trip point"
      set low = $input
      set high = $input
      set checked = 1
    else
      if $call > 0
        set high = $input
        set high_run = 1
      else
        set low = $input
        set low_run = 1
      end
      let width = $high - $low
      if width < step_v
        set checked = 1
      end
    end
  else
    if $call = 0
      echo "error: no decision at the search limit, input $input V"
      set fail = 1
      break
    end
    if $phase = 1
      if $call > 0
        echo "error: offset below the search limit, -$&limit V"
        set fail = 1
        break
      end
      set low_run = 1
    else
      if $call < 0
        echo "error: offset above the search limit, $&limit V"
        set fail = 1
        break
      end
      set high_run = 1
    end
    set checked = 1
  end

  * after the halving, each limit whose end never moved
  if $checked = 1
    set phase = 3
    if $high_run = 0
      set phase = 2
    end
    if $low_run = 0
      set phase = 1
    end
  end
end

if $fail = 0
  let vos = 1e3 * ($low + $high) / 2
  echo "vos_mv = $&vos"
  echo "note: the search took $step transients"
end
.endc
