Essquad gm_core alone: switched capacitance of the replica bank over node 1's, full code over empty code
.include code_source.spice

.param code=0
vsup vdd 0 {vdd}
vcm vcm 0 {0.43 * vdd}
xcode b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vdd 0 code_source code={code}

* NODES
* Node 1 p and the replica p carry the AC sources; the n sides sit at the same bias.
vn1p n1p 0 dc {0.43 * vdd} ac 1
vrbp rbp 0 dc {0.43 * vdd} ac 1
vn1n n1n 0 {0.43 * vdd}
vrbn rbn 0 {0.43 * vdd}

* CORE
* Every transconductor input at the bias. Gm_in and Gm_fb drive node 1 inside the core; the
* replica's outputs reach the replica bank as through the output chopper in its straight state.
xcore vcm vcm vcm vcm vcm vcm b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 n1p n1n rbp rbn rbp rbn vdd 0 gm_core

.control
set num_threads=1
ac lin 1 10meg 10meg
let cn_empty = imag(-i(vn1p)) / (2 * pi * 10meg)
let cr_empty = imag(-i(vrbp)) / (2 * pi * 10meg)
alterparam code=63
reset
ac lin 1 10meg 10meg
let n1p_switched_pf = 1e12 * (imag(-i(vn1p)) / (2 * pi * 10meg) - ac1.cn_empty)
let rbp_switched_pf = 1e12 * (imag(-i(vrbp)) / (2 * pi * 10meg) - ac1.cr_empty)
let switched_ratio = rbp_switched_pf / n1p_switched_pf
print n1p_switched_pf rbp_switched_pf
print switched_ratio
.endc
