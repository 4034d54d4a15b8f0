Essquad filter -3 dB corner at one fixed code, for mismatch runs
.include replica_sequence.spice

.control
set num_threads=1
save v(outp) v(outn)
ac dec 400 1meg 40meg
let gain_db = db(v(outp) - v(outn))
let below = gain_db - gain_db[0] + 3
meas ac corner when below=0 fall=1
let fc_mhz = corner / 1e6
print fc_mhz
.endc
