Essquad transistor response at a fixed code, for the model's corner
.include ../spice/essquad.spice
.include fixed_code.spice

.param code=32
vsup vdd 0 {vdd}

* INPUT AROUND VCM
vdiff vdiff 0 dc 0 ac 1
binp insp 0 v = v(vcm) + 0.5*v(vdiff)
binn insn 0 v = v(vcm) - 0.5*v(vdiff)
rinp insp inp 200
rinn insn inn 200

* DEVICE UNDER TEST AND ITS NEXT STAGE
xdut inp inn outp outn vcm vdd 0 essquad_fixed code={code}
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

.control
set num_threads=1
save v(outp) v(outn)
ac dec 200 100k 100meg
let response = v(outp) - v(outn)
write model_transistors.raw response
.endc
