Essquad replica and comparator trip threshold: the step at which the decision flips, searched window by window
.include replica_sequence.spice

.param centre_step=0 bracket=0.05 bits=12
.csparam nominal_step={vstep}
.csparam centre_given={centre_step}
.csparam half_width={bracket}
.csparam bit_count={bits}
.csparam first_window={t_first}

* TOLERANCE
* reltol 1e-4, tighter than the header's, because at 1e-3 the flip at ff 85C moved by 0.09%
* with no change to the circuit, more than a path delay may move it. At 1e-5 it moved by
* 0.02% from the figure at 1e-4. rshunt adds 1e12 ohm from every node to ground, because at
* ss 0C with -50 mV of reference common mode one trial stopped on a time step of 6e-22 s in the
* preset buffer. That trial ran through with it.
.option reltol=1e-4 rshunt=1e12

.control
set num_threads=1
alterparam supply_ramp=0
let period = const.period_seconds
let centre = centre_given
if centre <= 0
  let centre = nominal_step
end
let width = half_width
let windows = bit_count + 1
let attempt = 0
let found = 0
let decided = 1
let latch_flips = 0

* SEARCH, ONE DECISION A WINDOW
* Each window presets, integrates and compares as the search does, three clock periods
* from t_first on. The transient stops halfway through each preset phase, and the step for
* the next window is set there. The first window runs at the centre and its decision is
* not used, so that every decision follows an earlier window, as the search's second and
* later decisions do. Each later window tests the middle of the bracket that the decisions
* before it left, so bits windows halve the bracket bits times. q is high when the ramp
* passed the reference, so a higher step must end high. The decision is read 10 ns after
* the strobe edge, where the output latch holds it, and again 10 ns before the next rising
* clock edge, where the search reads it. The step above vstep goes on the series sources
* of the fixture's step pins, half a side, so its common mode does not move.
while attempt < 4 & found = 0 & decided = 1
  let low = centre * (1 - width)
  let high = centre * (1 + width)
  let low_moved = 0
  let high_moved = 0
  alterparam vstep = $&centre
  reset
  delete all

  * MORE WINDOWS THAN THE FIXTURE'S THREE
  let shape = @vpre[pulse]
  let shape[7] = windows + 1
  alter @vpre[pulse] = shape
  let shape = @vwin[pulse]
  let shape[7] = windows + 1
  alter @vwin[pulse] = shape
  let shape = @vchop[pulse]
  let shape[7] = windows + 1
  alter @vchop[pulse] = shape
  let shape = @vstb[pulse]
  let shape[7] = windows + 1
  alter @vstb[pulse] = shape
  alter @vacp[dc] = 0
  alter @vacn[dc] = 0

  let window = 2
  while window < windows
    let pause_time = first_window + 3 * period * (window - 1) + 2.5 * period
    stop when time = $&pause_time
    let window = window + 1
  end
  let end_time = first_window + 3 * period * (windows - 1) + 2 * period
  save v(q) v(strobe) v(vdd)
  tran 1n $&end_time 0 $&step_cap

  let window = 1
  while window <= windows & decided = 1
    let rail = v(vdd)[length(v(vdd)) - 1]
    let middle = 0.5 * rail
    let opened = first_window + 3 * period * (window - 1)
    meas tran strobe_time when v(strobe)=$&middle rise=$&window
    let read_time = strobe_time + 10n
    let late_time = strobe_time + period - 10n
    let reached = time[length(time) - 1]
    if strobe_time < opened + period | strobe_time > opened + 2 * period | late_time > reached
      let decided = 0
    else
      meas tran decision find v(q) at=$&read_time
      meas tran decision_late find v(q) at=$&late_time
      if decision > 0.2 * rail & decision < 0.8 * rail
        let decided = 0
      end
      if (decision > middle) ne (decision_late > middle)
        let latch_flips = latch_flips + 1
      end
    end
    if window > 1 & decided = 1
      let tested = (low + high) / 2
      if decision > middle
        let high = tested
        let high_moved = 1
      else
        let low = tested
        let low_moved = 1
      end
    end
    if window > 1 & window < windows & decided = 1
      let offset = (low + high) / 2 - centre
      let offset_side = offset / 2
      alter @vacp[dc] = $&offset_side
      let offset_side = -offset / 2
      alter @vacn[dc] = $&offset_side
      resume
    end
    let window = window + 1
  end
  let reached = time[length(time) - 1]
  if reached < end_time - 1n
    let decided = 0
  end
  destroy $curplot
  setplot const

  * BRACKET CHECK
  * A bracket whose one end never moved may not hold the flip: the search starts again
  * at that end with a bracket twice as wide.
  if decided = 1
    if low_moved = 1 & high_moved = 1
      let found = 1
    else
      if high_moved = 0
        let centre = high
      else
        let centre = low
      end
      let width = 2 * width
    end
  end
  let attempt = attempt + 1
end

if decided = 1 & found = 1
  let threshold_mv = 500 * (low + high)
  let resolution_mv = 1000 * (high - low)
  print threshold_mv
  print latch_flips
  print resolution_mv
else
  echo error: no clean decision or no bracket, a run stopped early or the flip lies outside every bracket tried
end
.endc
