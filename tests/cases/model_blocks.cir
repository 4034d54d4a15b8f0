* Block-bench records for the model fit's tests, with planted values.
* gm_diff = g (v + a3 v^3 + a5 v^5) with g = 436 uS, a3 = -2.5 /V^2 and a5 = 4 /V^4, gm_sum = g a2 v^2 / 2 with
* a2 = 0.3 /V, go_diff = go (v + ao v^3 / 4) (1 + kg u^2 / 4 + kg4 u^4 / 16) at input level u, with
* go = 8 uS, ao = 1.6 /V^2, kg = -12 /V^2 and kg4 = 30 /V^4. Loads in common mode: 920 uS with a square law of 0.31 /V
* and a cubic of -0.18 /V^2 (load 1), 1150 uS with 0.32 /V and -0.17 /V^2 (load 2); in
* differential mode gd v + kd v^3 + kd5 v^5 with -16 uS, 34 uA/V^3 and 50 uA/V^5 (load 1),
* 630 uS, -6 uA/V^3 and -20 uA/V^5 (load 2). Trip point 0.52 V. At speed
* the transconductance lags by 0.29 ns, each gate is 0.35 pF and the vcm port is 90 uS beside
* 0.6 pF. The tests rewrite the .param line.
.param g=436u a2=0.3 a3=-2.5 a5=4 go=8u ao=1.6 kg=-12 kg4=30 tau=0.29n cin=0.35p c1g=920u c1b=0.31 c1a=-0.18 d1g=-16u d1k=34u d1f=50u
.param c2g=1150u c2b=0.32 c2a=-0.17 d2g=630u d2k=-6u d2f=-20u
vx x 0 dc 0 ac 1
vlev lev 0 dc 0
* v(x)^3 in ngspice-45 is |v(x)|^3 for negative v(x), so each cube is written as a product.
bgm gm 0 v = {g} * (v(x) + {a3} * v(x) * v(x) * v(x) + {a5} * v(x) * v(x) * v(x) * v(x) * v(x))
bsum sum 0 v = {g * a2 / 2} * v(x) * v(x)
bgo go 0 v = {go} * (v(x) + {ao / 4} * v(x) * v(x) * v(x)) * (1 + {kg / 4} * v(lev) * v(lev) + {kg4 / 16} * v(lev) * v(lev) * v(lev) * v(lev))
bc1 c1 0 v = {c1g} * (v(x) + {c1b} * v(x) * v(x) + {c1a} * v(x) * v(x) * v(x))
bd1 d1 0 v = {d1g} * v(x) + {d1k} * v(x) * v(x) * v(x) + {d1f} * v(x) * v(x) * v(x) * v(x) * v(x)
bc2 c2 0 v = {c2g} * (v(x) + {c2b} * v(x) * v(x) + {c2a} * v(x) * v(x) * v(x))
bd2 d2 0 v = {d2g} * v(x) + {d2k} * v(x) * v(x) * v(x) + {d2f} * v(x) * v(x) * v(x) * v(x) * v(x)
vtrip trip 0 0.52

* AT SPEED
* A lag of 1 kohm into tau / 1 kohm, a gate capacitance on its own source, and the vcm port
* on an AC current.
vlag lagin 0 dc 0 ac 1
rlag lagin lag 1k
clag lag 0 {tau / 1k}
egm gmac 0 lag 0 {g}
vgate gate 0 dc 0 ac 1
cgate gate 0 {cin}
iport 0 port dc 0 ac 1
rport port 0 {1 / 90u}
cport port 0 0.6p
* NOISE
* Three resistors of 1k, 2k and 500 ohm held at 0 V, whose current noise is 4kT/R at 27 C.
vna na 0 dc 0 ac 1
rna na 0 1k
vnb nb 0 dc 0
rnb nb 0 2k
vnc nc 0 dc 0
rnc nc 0 500
bna ona 0 v = i(vna)
bnb onb 0 v = i(vnb)
bnc onc 0 v = i(vnc)
.control
set num_threads=1
dc vx -0.45 0.45 0.005
let input = v(x)
let gm_diff = v(gm)
let gm_sum = v(sum)
let load1_common = v(c1)
let load1_diff = v(d1)
let load2_common = v(c2)
let load2_diff = v(d2)
let trip_v = v(trip)
write model_input.raw input gm_diff gm_sum load1_common load1_diff load2_common load2_diff trip_v
dc vx -0.3 0.3 0.005 vlev -0.4 0.4 0.05
let output = v(x)
let level = v(lev)
let go_diff = v(go)
write model_output.raw output level go_diff
ac lin 10 2meg 20meg
let gm_ac = v(gmac)
let gate_ac = -i(vgate)
let vcm_z = v(port)
write model_ac.raw gm_ac gate_ac vcm_z
noise v(ona) vna dec 5 10k 100meg
setplot previous
let density = onoise_spectrum^2
write model_noise_gm.raw density
noise v(onb) vna dec 5 10k 100meg
setplot previous
let density = onoise_spectrum^2
write model_noise_load1.raw density
noise v(onc) vna dec 5 10k 100meg
setplot previous
let density = onoise_spectrum^2
write model_noise_load2.raw density
.endc
.end
