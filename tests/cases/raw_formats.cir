* An RC low-pass written in every form the raw reader must take: binary and ASCII, vectors in
* two orders, a let vector, a scalar, a complex AC plot and a file of two plots.
V1 in 0 pulse(0 1 10n 1n 1n 100n 200n) ac 1
R1 in a 1k
C1 a 0 10p
.control
set num_threads=1
tran 0.5n 100n
let vd = v(in) - v(a)
let gain = 2.5
write tran.raw v(a) v(in) vd
write tran_reversed.raw vd v(in) v(a)
write scalar.raw v(a) gain
set filetype=ascii
write tran_ascii.raw v(a) v(in) vd
write tran_reversed_ascii.raw vd v(in) v(a)
ac dec 10 1meg 1g
write ac_ascii.raw v(a)
write two_plots_ascii.raw tran1.v(a) ac1.v(a)
set filetype=binary
write ac.raw v(a)
write two_plots.raw tran1.v(a) ac1.v(a)
.endc
.end
