Essquad model fit: gm_cell, load_int and load_damp about the trip point, vcm_ref's admittance

vsup vdd 0 {vdd}

* TRIP POINT
* vcm_ref's shorted unit sets the trip point, and an ideal copy of it feeds every
* sweep so that the swept sources draw nothing from vcm_ref. A second vcm_ref, on its
* own, takes the port's AC drive.
xref vcm vdd 0 vcm_ref
ecopy trip 0 vcm 0 1
xport port vdd 0 vcm_ref
iport 0 port dc 0 ac 1

* NOISE READ-OUT
* Each block's differential output current as a voltage on 1 ohm, for .noise.
bngm ngm 0 v = i(vmgp) - i(vmgn)
bnl1 nl1 0 v = i(vmd1p) - i(vmd1n)
bnl2 nl2 0 v = i(vmd2p) - i(vmd2n)

* SWEEP SOURCES
vswing swing 0 dc 0 ac 1
vhold hold 0 dc 0

* GM_CELL
bgip gips 0 v = v(trip) + 0.5 * v(swing)
bgin gins 0 v = v(trip) - 0.5 * v(swing)
vmip gips gip 0
vmin gins gin 0
bgop gop 0 v = v(trip) + 0.5 * v(hold)
bgon gon 0 v = v(trip) - 0.5 * v(hold)
vmgp gop gp 0
vmgn gon gn 0
xgm gip gin gp gn vdd 0 gm_cell

* LOADS, COMMON MODE: both sides swept together
bc1p c1ps 0 v = v(trip) + v(swing)
bc1n c1ns 0 v = v(trip) + v(swing)
vmc1p c1ps c1p 0
vmc1n c1ns c1n 0
xloadc1 c1p c1n vdd 0 load_int
bc2p c2ps 0 v = v(trip) + v(swing)
bc2n c2ns 0 v = v(trip) + v(swing)
vmc2p c2ps c2p 0
vmc2n c2ns c2n 0
xloadc2 c2p c2n vdd 0 load_damp

* LOADS, DIFFERENTIAL MODE: the sides swept apart about the trip point
bd1p d1ps 0 v = v(trip) + 0.5 * v(swing)
bd1n d1ns 0 v = v(trip) - 0.5 * v(swing)
vmd1p d1ps d1p 0
vmd1n d1ns d1n 0
xloadd1 d1p d1n vdd 0 load_int
bd2p d2ps 0 v = v(trip) + 0.5 * v(swing)
bd2n d2ns 0 v = v(trip) - 0.5 * v(swing)
vmd2p d2ps d2p 0
vmd2n d2ns d2n 0
xloadd2 d2p d2n vdd 0 load_damp

.control
set num_threads=1

* INPUT SWEEP
dc vswing -0.45 0.45 0.005
let input = v(swing)
let gm_diff = i(vmgp) - i(vmgn)
let gm_sum = i(vmgp) + i(vmgn)
let load1_common = 0.5 * (i(vmc1p) + i(vmc1n))
let load1_diff = i(vmd1p) - i(vmd1n)
let load2_common = 0.5 * (i(vmc2p) + i(vmc2n))
let load2_diff = i(vmd2p) - i(vmd2n)
let trip_v = v(trip)
write model_input.raw input gm_diff gm_sum load1_common load1_diff load2_common load2_diff trip_v

* OUTPUT SWEEP
* At input levels from -0.4 to 0.4 V, since the output conductance follows each side's
* current, which the input moves.
dc vhold -0.3 0.3 0.005 vswing -0.4 0.4 0.05
let output = v(hold)
let level = v(swing)
let go_diff = i(vmgp) - i(vmgn)
write model_output.raw output level go_diff

* GM_CELL AT SPEED
ac lin 10 2meg 20meg
let gm_ac = i(vmgp) - i(vmgn)
let gate_ac = 2 * i(vmip)
let vcm_z = v(port)
write model_ac.raw gm_ac gate_ac vcm_z

* NOISE OF THE BLOCKS, OUTPUTS HELD AT THE TRIP POINT
* Differential output current noise in A^2/Hz, as V^2/Hz on 1 ohm.
noise v(ngm) vswing dec 5 10k 100meg
setplot previous
let density = onoise_spectrum^2
write model_noise_gm.raw density
noise v(nl1) vswing dec 5 10k 100meg
setplot previous
let density = onoise_spectrum^2
write model_noise_load1.raw density
noise v(nl2) vswing dec 5 10k 100meg
setplot previous
let density = onoise_spectrum^2
write model_noise_load2.raw density
.endc
