* Two-tone records for the IM3 measurement's tests: tones of 50 mV at 2.0 and 2.2 MHz.
* v(planted): the tones plus products planted in series, 0.5 mV at 1.8 MHz (-40 dBc against
* the 2.0 MHz tone) and 0.158114 mV at 2.4 MHz (-50 dBc against the 2.2 MHz tone).
* v(cubic): the tones through y = x + k*x^3; both products sit at 0.75*k*a^3 against tones
* of a + 2.25*k*a^3. The tests rewrite the .param line.
.param a=50m k=5.3333333 alow=0.5m ahigh=0.158114m
V1 t1 0 sin(0 {a} 2meg)
V2 tones t1 sin(0 {a} 2.2meg)
V3 p1 tones sin(0 {alow} 1.8meg)
V4 planted p1 sin(0 {ahigh} 2.4meg)
* v(x)^3 in ngspice-45 is |v(x)|^3 for negative v(x), so the cube is written as a product.
B1 cubic 0 v = v(tones) + {k}*v(tones)*v(tones)*v(tones)
R1 cubic 0 1k
.control
set num_threads=1
tran 1n 52u 0 2n
write two_tone.raw v(planted) v(cubic)
.endc
.end
