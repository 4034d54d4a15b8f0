Essquad bank capacitance at the node, full code over empty code
.include ../spice/essquad.spice
.include code_source.spice

.param code=0
vsup vdd 0 {vdd}
xcode b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vdd 0 code_source code={code}
vnode node 0 dc {0.43 * vdd} ac 1
xdut b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 node vdd 0 bank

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
