Essquad filter response at one fixed code, for mismatch runs
.include replica_sequence.spice

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
ac dec 200 100k 100meg
write ac.raw v(inp) v(inn) v(outp) v(outn)
.endc
