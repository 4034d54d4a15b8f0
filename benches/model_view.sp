Essquad Verilog-A view at a fixed code: response and two tones
.param code=32 tone=0.05
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
vsup vdd 0 {vdd}

* TWO TONES AROUND VCM
* Each tone is 100 mVpp differential. The record from 3 to 8 us holds whole periods of
* both tones and both products, so it is read without a window.
vtone1 tone1 0 dc 0 ac 1 sin(0 {tone} 2meg)
vtone2 vdiff tone1 dc 0 sin(0 {tone} 2.2meg)
binp insp 0 v = v(vcm) + 0.5*v(vdiff)
binn insn 0 v = v(vcm) - 0.5*v(vdiff)
rinp insp inp 200
rinn insn inn 200

* MODEL AND ITS NEXT STAGE
ndut inp inn outp outn vcm vcm vcm vcm vcm 0 0 done c0 c1 c2 c3 c4 c5 vdd 0 essquad_fit code={code}
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

.control
pre_osdi essquad.osdi
set num_threads=1
save v(outp) v(outn) v(vcm) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(done)
op
print v(vcm) v(outp) v(outn) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(done)
ac dec 200 100k 100meg
let response = v(outp) - v(outn)
write model_response.raw response
tran 1n 8u 0 1n
let vout = v(outp) - v(outn)
write model_tones.raw vout
.endc
