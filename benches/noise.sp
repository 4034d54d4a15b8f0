Essquad input-referred noise at a fixed code
.include ../spice/essquad.spice
.include fixed_code.spice

.param code=32
vsup vdd 0 {vdd}

* INPUT AROUND VCM
* The source resistors are the driver's, so they stay silent here.
vdiff vdiff 0 dc 0 ac 1
binp insp 0 v = v(vcm) + 0.5*v(vdiff)
binn insn 0 v = v(vcm) - 0.5*v(vdiff)
rinp insp inp 200 noisy=0
rinn insn inn 200 noisy=0

* DEVICE UNDER TEST AND ITS NEXT STAGE
xdut inp inn outp outn vcm vdd 0 essquad_fixed code={code}
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

.control
set num_threads=1
noise v(outp,outn) vdiff dec 20 10k 10meg
setplot noise2
let in_uvrms = 1e6 * inoise_total
print in_uvrms
.endc
