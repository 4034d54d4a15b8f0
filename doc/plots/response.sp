Essquad frequency response at a fixed code, for the datasheet
.include ../../spice/essquad.spice
.include ../../benches/fixed_code.spice
.param code=32

vsup vdd 0 {vdd}

* INPUT AROUND VCM
vinp insp vcm dc 0 ac 0.5
vinn insn vcm dc 0 ac 0.5 180
rinp insp inp 200
rinn insn inn 200

* DEVICE UNDER TEST AND ITS NEXT STAGE
xdut inp inn outp outn vcm vdd 0 essquad_fixed code={code}
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

.control
set num_threads=1
save v(outp) v(outn)
ac dec 100 100k 100meg
let gain_db = db(v(outp) - v(outn))
let below = gain_db - gain_db[0] + 3
meas ac corner when below=0 fall=1
let fc_mhz = corner / 1e6
print fc_mhz
wrdata response.txt gain_db
.endc
