* .ac response of an ideal differential Gm-C biquad, for the .ac measurement's tests.
* (v(outp) - v(outn)) / (v(inp) - v(inn)) = g / (s^2/w0^2 + s/(q*w0) + 1), w0 = gm/c.
* The tests rewrite the .param line.
.param gm=1m c=15.915494p q=0.7071068 g=1
Vinp inp 0 dc 0 ac 0.5
Vinn inn 0 dc 0 ac 0.5 180
Ein in 0 inp inn 1
* first integrator: c*dv(a)/dt = gm*(v(in) - v(out)) - v(a)*gm/q
G1 0 a in out {gm}
Rq a 0 {q/gm}
C1 a 0 {c}
* second integrator: c*dv(out)/dt = gm*v(a)
G2 0 out a 0 {gm}
C2 out 0 {c}
Eoutp outp 0 out 0 {g/2}
Eoutn outn 0 out 0 {-g/2}
.control
set num_threads=1
ac dec 200 10k 1g
write ac.raw v(inp) v(inn) v(outp) v(outn)
write ac_reversed.raw v(outn) v(outp) v(inn) v(inp)
set filetype=ascii
write ac_ascii.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
