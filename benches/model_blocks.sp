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
bnl1 nl1 0 v = i(vm1p) - i(vm1n)
bnl2 nl2 0 v = i(vm2p) - i(vm2n)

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

* LOAD 1, ONE SIDE SWEPT
b1p l1p 0 v = v(trip) + v(swing)
vm1p l1p p1 0
vm1n trip n1 0
xload1 p1 n1 vdd 0 load_int

* LOAD 2, ONE SIDE SWEPT
b2p l2p 0 v = v(trip) + v(swing)
vm2p l2p p2 0
vm2n trip n2 0
xload2 p2 n2 vdd 0 load_damp

.control
set num_threads=1

* INPUT SWEEP
dc vswing -0.3 0.3 0.005
let input = v(swing)
let gm_diff = i(vmgp) - i(vmgn)
let gm_sum = i(vmgp) + i(vmgn)
let load1_self = i(vm1p)
let load1_cross = i(vm1n)
let load2_self = i(vm2p)
let load2_cross = i(vm2n)
let trip_v = v(trip)
write model_input.raw input gm_diff gm_sum load1_self load1_cross load2_self load2_cross trip_v

* OUTPUT SWEEP
dc vhold -0.3 0.3 0.005
let output = v(hold)
let go_diff = i(vmgp) - i(vmgn)
write model_output.raw output go_diff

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
