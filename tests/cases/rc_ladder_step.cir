* Step response of a passive second-order RC ladder, for the corner measurement's tests.
* H(s) = 1 / (s^2 r1 c1 r2 c2 + s (r1 c1 + r2 c2 + r1 c2) + 1). The tests rewrite the .param line.
.param r1=1k c1=10p r2=2k c2=2p v0=0 v1=50m t0=20n tr=1n
Vin in 0 pwl(0 {v0} {t0} {v0} {t0+tr} {v1})
R1 in mid {r1}
C1 mid 0 {c1}
R2 mid out {r2}
C2 out 0 {c2}
.control
set num_threads=1
tran 0.05n 1.2u 0 0.1n
write step.raw v(in) v(out)
.endc
.end
