* Differential step into an ideal fourth-order Gm-C Butterworth low-pass, for the corner
* measurement's tests. Two biquads with q = 1/(2 cos(pi/8)) and 1/(2 cos(3 pi/8)); the -3 dB
* corner is w0 = gm/c exactly. The tests rewrite the .param line.
.param gm=1m c=15.915494p q1=0.5411961 q2=1.3065630 vd=40m t0=20n tr=1n
Vcm cm 0 0.6
Vp inp cm pwl(0 0 {t0} 0 {t0+tr} {vd/2})
Vn inn cm pwl(0 0 {t0} 0 {t0+tr} {-vd/2})
* first biquad, driven by v(inp) - v(inn)
G1 0 a1 inp inn {gm}
G1f a1 0 o1 0 {gm}
R1 a1 0 {q1/gm}
C1a a1 0 {c}
G2 0 o1 a1 0 {gm}
C1b o1 0 {c}
* second biquad
G3 0 a2 o1 o2 {gm}
R2 a2 0 {q2/gm}
C2a a2 0 {c}
G4 0 o2 a2 0 {gm}
C2b o2 0 {c}
* differential outputs around the common mode
Ep outp cm o2 0 0.5
En outn cm o2 0 -0.5
.control
set num_threads=1
tran 0.05n 1.2u 0 0.1n
write step.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
