* Node records for the model fit's tests: C = c_fix + (bank0 + code cu), the bank behind
* tau / (bank0 + code cu) of switch, beside the node's conductance. Node 1: 1.9 pF fixed,
* 1.5 pF of bank at code 0, 120 fF a code, 0.33 ns, 20 uS. Node 2: 1.4 pF, 1.5 pF, 121 fF,
* 0.32 ns, 640 uS. The tests rewrite the .param line.
.param code=0 fix1=1.9p bank1=1.5p cu1=120f tau1=0.33n g1=20u fix2=1.4p bank2=1.5p cu2=121f tau2=0.32n g2=640u
v1 n1 0 dc 0 ac 0.5
r1 n1 0 {1 / g1}
cf1 n1 0 {fix1}
rs1 n1 s1 {tau1 / (bank1 + code * cu1)}
cb1 s1 0 {bank1 + code * cu1}
v2 n2 0 dc 0 ac 0.5
r2 n2 0 {1 / g2}
cf2 n2 0 {fix2}
rs2 n2 s2 {tau2 / (bank2 + code * cu2)}
cb2 s2 0 {bank2 + code * cu2}
.control
set num_threads=1
set appendwrite
let now = 0
while now <= 63
  alterparam code = $&now
  reset
  ac lin 10 2meg 20meg
  let node1 = -2 * i(v1)
  let node2 = -2 * i(v2)
  write model_node.raw node1 node2
  destroy $curplot
  setplot const
  let now = now + 9
end
.endc
.end
