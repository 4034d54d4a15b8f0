* Step response of an ideal Gm-C biquad, for the corner measurement's tests.
* H(s) = 1 / (s^2/w0^2 + s/(q*w0) + 1), w0 = gm/c. The tests rewrite the .param line.
.param gm=1m c=15.915494p q=1.0 v0=0 v1=50m t0=20n tr=1n
Vin in 0 pwl(0 {v0} {t0} {v0} {t0+tr} {v1})
* first integrator: c*dv(a)/dt = gm*(v(in) - v(out)) - v(a)*gm/q
G1 0 a in out {gm}
Rq a 0 {q/gm}
C1 a 0 {c}
* second integrator: c*dv(out)/dt = gm*v(a)
G2 0 out a 0 {gm}
C2 out 0 {c}
.control
set num_threads=1
tran 0.05n 1.2u 0 0.1n
write step.raw v(in) v(out)
write step_reversed.raw v(out) v(in)
set filetype=ascii
write step_ascii.raw v(in) v(out)
.endc
.end
