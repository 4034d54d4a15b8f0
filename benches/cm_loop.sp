Essquad common-mode loop gain, broken at Gm_fb's gates
.include ../spice/essquad.spice
.include code_source.spice

.param code=32
vsup vdd 0 {vdd}
xvcm vcm vdd 0 vcm_ref
rinp vcm inp 200
rinn vcm inn 200
xcode b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vdd 0 code_source code={code}

* COMMON-MODE INJECTION
* Gm_fb's inputs are gates, so a series source breaks the loop with no loading error.
vinjp fbp outn dc 0 ac 1
vinjn fbn outp dc 0 ac 1

* FILTER
xcore inp inn fbp fbn vcm vcm b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 n1p n1n rop ron rop ron vdd 0 gm_core
xfilter n1p n1n outp outn vcm b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vdd 0 biquad
xrload rop ron vdd 0 load_int
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

.control
set num_threads=1
ac dec 20 10k 1g
let loop = (v(outp) + v(outn)) / (v(fbp) + v(fbn))
let loop_db = db(loop)
meas ac peak_db max loop_db
let gain_margin_db = -peak_db
print gain_margin_db
meas ac loop_dc_db find loop_db at=10k
.endc
