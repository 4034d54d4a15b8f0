Essquad bank capacitance at the node, full code over empty code
.include ../spice/essquad.spice

.param code=0
vsup vdd 0 {vdd}
vb0 b0 0 {vdd * (floor(code / 1) % 2)}
vbb0 bb0 0 {vdd * (1 - floor(code / 1) % 2)}
vb1 b1 0 {vdd * (floor(code / 2) % 2)}
vbb1 bb1 0 {vdd * (1 - floor(code / 2) % 2)}
vb2 b2 0 {vdd * (floor(code / 4) % 2)}
vbb2 bb2 0 {vdd * (1 - floor(code / 4) % 2)}
vb3 b3 0 {vdd * (floor(code / 8) % 2)}
vbb3 bb3 0 {vdd * (1 - floor(code / 8) % 2)}
vb4 b4 0 {vdd * (floor(code / 16) % 2)}
vbb4 bb4 0 {vdd * (1 - floor(code / 16) % 2)}
vb5 b5 0 {vdd * (floor(code / 32) % 2)}
vbb5 bb5 0 {vdd * (1 - floor(code / 32) % 2)}
vnode node 0 dc {0.43 * vdd} ac 1
xdut b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 0 node vdd 0 bank

.control
set num_threads=1
ac lin 1 10meg 10meg
let cempty = imag(-i(vnode)) / (2 * pi * 10meg)
alterparam code=63
reset
ac lin 1 10meg 10meg
let cfull = imag(-i(vnode)) / (2 * pi * 10meg)
let c_empty_pf = 1e12 * ac1.cempty
let c_full_pf = 1e12 * cfull
let range_ratio = cfull / ac1.cempty
print c_empty_pf c_full_pf
print range_ratio
.endc
