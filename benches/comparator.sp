* StrongARM comparator, input offset at the calibration reference in use

.include reference.spice
.param vd={vref}
.csparam reference={vref}
.param rsource=500 t_stop=25n vin_cm=0
.csparam stop_time={t_stop}

* SUPPLY AND COMMON MODE
vvdd vdd 0 {vdd}
vvss vss 0 0
xcmn vcm vcm vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
xcmp vcm vcm vdd vdd sg13_lv_pmos w=3u l=2u ng=1 m=1
ecm cm 0 vcm 0 1

* INPUTS
* vin_cm moves the inputs' common mode against the reference's, as the replica's floating
* nodes do; it is zero in the row.
vincm cmi cm {vin_cm}
vinp sinp cmi {vd/2}
vinn cmi sinn {vd/2}
vrefp srefp cm {vref/2}
vrefn cm srefn {vref/2}
rinp sinp inp {rsource}
rinn sinn inn {rsource}
rrefp srefp refp {rsource}
rrefn srefn refn {rsource}

* CLOCK AND LOAD
vclk clkin 0 pulse(0 {vdd} 5n 100p 100p 45n 100n)
xclk clk clkin vdd vss sg13g2_buf_2
xdut inp inn refp refn clk q vdd vss strongarm
xload qbuf q vdd vss sg13g2_buf_1

.control
set num_threads=1
let vref = reference
let low = vref - 100m
let high = vref + 100m
let decided = 0

* BRACKET
alterparam vd = $&low
reset
tran 20p $&stop_time
let qfinal = v(q)[length(v(q)) - 1]
let rail = v(vdd)[length(v(vdd)) - 1]
let stop = time[length(time) - 1]
set qlow = $&qfinal
set vsupply = $&rail
set stoplow = $&stop
destroy $curplot
alterparam vd = $&high
reset
tran 20p $&stop_time
let qfinal = v(q)[length(v(q)) - 1]
let stop = time[length(time) - 1]
set qhigh = $&qfinal
set stophigh = $&stop
destroy $curplot
setplot const

* BINARY SEARCH
* A transient that stops early voids the search rather than count as a decision.
if $stoplow > 0.99 * stop_time & $stophigh > 0.99 * stop_time & $qlow < 0.2 * $vsupply & $qhigh > 0.8 * $vsupply
  let decided = 1
  let step = 0
  while step < 13
    let middle = (low + high) / 2
    alterparam vd = $&middle
    reset
    tran 20p $&stop_time
    let qfinal = v(q)[length(v(q)) - 1]
    let stop = time[length(time) - 1]
    set qmiddle = $&qfinal
    set stopmiddle = $&stop
    destroy $curplot
    setplot const
    if $stopmiddle < 0.99 * stop_time
      let decided = 0
    end
    if $qmiddle > 0.5 * $vsupply
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
end

if decided
  let offset = 1000 * ((low + high) / 2 - vref)
  echo offset_mv = $&offset
else
  echo error: no clean decision in the search with q = $qlow and $qhigh V at the bracket ends
end
.endc

.end
