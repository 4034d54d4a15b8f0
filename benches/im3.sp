Essquad two-tone IM3 after calibration
.include whole_circuit.spice

.param t_release=0.5u t_clock=0.55u clock_cycles=24
.param tone=0.05 t_tones=3u

* TWO TONES
* Each tone is 100 mVpp differential. The record from 3.8 to 8.8 us holds whole
* periods of both tones and both products, so it is read without a window.
vtone1 tone1 0 sin(0 {tone} 2meg {t_tones})
vtone2 vdiff tone1 sin(0 {tone} 2.2meg {t_tones})

.control
set num_threads=1
save v(outp) v(outn) v(done)
tran 2n 8.8u
let vout = v(outp) - v(outn)
write im3.raw vout
meas tran t_done when v(done)=0.6 rise=1
.endc
