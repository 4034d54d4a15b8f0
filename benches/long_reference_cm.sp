Essquad replica and comparator trip threshold: the step at which the second decision flips
.include replica_sequence.spice

.csparam nominal_step={vstep}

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
let low = 0.8 * nominal_step
let high = 1.2 * nominal_step
let trial = 0
let decided = 1
let latch_flips = 0

* BRACKET, THEN BISECT THE STEP
* q is high when the ramp passed the reference, so a higher step must end high. The
* decision is read 10 ns after the second strobe edge, where the output latch holds it, and
* again 10 ns before the next rising clock edge, where the search reads it. The choppers
* swap back in between.
while trial < 16
  if trial = 0
    let amplitude = low
  else
    if trial = 1
      let amplitude = high
    else
      let amplitude = (low + high) / 2
    end
  end
  alterparam vstep = $&amplitude
  reset
  save v(q) v(strobe) v(vdd)
  tran 1n 700n 0 $&step_cap
  meas tran strobe_time when v(strobe)=0.6 rise=2
  let read_time = strobe_time + 10n
  let late_time = strobe_time + const.period_seconds - 10n
  meas tran decision find v(q) at=read_time
  meas tran decision_late find v(q) at=late_time
  let rail = v(vdd)[length(v(vdd)) - 1]
  let stop = time[length(time) - 1]
  set qnow = $&decision
  set vsupply = $&rail
  set stopnow = $&stop
  set readnow = $&read_time
  set latenow = $&decision_late
  destroy $curplot
  setplot const
  if $stopnow < 699.9n | $readnow > $stopnow
    let decided = 0
  end
  if ($qnow > 0.5 * $vsupply) ne ($latenow > 0.5 * $vsupply)
    let latch_flips = latch_flips + 1
  end
  if trial = 0 & $qnow > 0.2 * $vsupply
    let decided = 0
  end
  if trial = 1 & $qnow < 0.8 * $vsupply
    let decided = 0
  end
  if trial > 1
    if $qnow > 0.5 * $vsupply
      let high = amplitude
    else
      let low = amplitude
    end
  end
  let trial = trial + 1
end

if decided
  let threshold_mv = 500 * (low + high)
  print threshold_mv
  print latch_flips
else
  echo error: no clean decision, the step did not bracket the threshold or a run stopped early
end
.endc
