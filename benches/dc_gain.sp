Essquad DC differential gain
.include ../spice/essquad.spice
.include fixed_code.spice

vsup vdd 0 {vdd}

* INPUT AROUND VCM
vdiff vdiff 0 0
binp insp 0 v = v(vcm) + 0.5*v(vdiff)
binn insn 0 v = v(vcm) - 0.5*v(vdiff)
rinp insp inp 200
rinn insn inn 200

* DEVICE UNDER TEST AND ITS NEXT STAGE
xdut inp inn outp outn vcm vdd 0 essquad_fixed code=32
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

.control
set num_threads=1
dc vdiff -0.02 0.02 0.02
let vout = v(outp) - v(outn)
let gain = (vout[2] - vout[0]) / 0.04
let gain_db = 20 * log10(gain)
print gain_db
.endc
