* Block-bench records for the model fit's tests, with planted values.
* gm_diff = g (v + a3 v^3) with g = 436 uS and a3 = -2.5 /V^2, gm_sum = g a2 v^2 / 2 with
* a2 = 0.3 /V, go_diff = go v with go = 8 uS. Loads: self 450 uS with a square law of 0.33 /V
* and a cubic of -0.15 /V^2, cross 470 uS with 0.29 /V and -0.22 /V^2 (load 1); 890 uS and
* 260 uS with 0.34 and 0.3 /V and -0.16 and -0.2 /V^2 (load 2). Trip point 0.52 V. At speed
* the transconductance lags by 0.29 ns, each gate is 0.35 pF and the vcm port is 90 uS beside
* 0.6 pF. The tests rewrite the .param line.
.param g=436u a2=0.3 a3=-2.5 go=8u tau=0.29n cin=0.35p s1=450u c1=-0.15 x1=470u d1=-0.22 s2=890u c2=-0.16 x2=260u d2=-0.2
.param q1=0.33 r1=0.29 q2=0.34 r2=0.3
vx x 0 dc 0 ac 1
* v(x)^3 in ngspice-45 is |v(x)|^3 for negative v(x), so each cube is written as a product.
bgm gm 0 v = {g} * (v(x) + {a3} * v(x) * v(x) * v(x))
bsum sum 0 v = {g * a2 / 2} * v(x) * v(x)
bgo go 0 v = {go} * v(x)
bs1 s1 0 v = {s1} * (v(x) + {q1} * v(x) * v(x) + {c1} * v(x) * v(x) * v(x))
bx1 x1 0 v = {x1} * (v(x) + {r1} * v(x) * v(x) + {d1} * v(x) * v(x) * v(x))
bs2 s2 0 v = {s2} * (v(x) + {q2} * v(x) * v(x) + {c2} * v(x) * v(x) * v(x))
bx2 x2 0 v = {x2} * (v(x) + {r2} * v(x) * v(x) + {d2} * v(x) * v(x) * v(x))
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
dc vx -0.3 0.3 0.005
let input = v(x)
let gm_diff = v(gm)
let gm_sum = v(sum)
let load1_self = v(s1)
let load1_cross = v(x1)
let load2_self = v(s2)
let load2_cross = v(x2)
let trip_v = v(trip)
write model_input.raw input gm_diff gm_sum load1_self load1_cross load2_self load2_cross trip_v
let output = v(x)
let go_diff = v(go)
write model_output.raw output go_diff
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
