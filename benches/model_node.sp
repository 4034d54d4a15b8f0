Essquad model fit: admittance of node 1 and node 2 over a set of codes
.include ../spice/biquad.spice
.include code_source.spice

.param code=0 code_step=9
.csparam stride={code_step}
vsup vdd 0 {vdd}
xcode b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vdd 0 code_source code={code}

* TRIP POINT
xref vcm vdd 0 vcm_ref
ecopy trip 0 vcm 0 1

* NODE 1 DRIVEN, NODE 2 HELD
* Node 1 is the core's n1 with Load 1, the comparator copy, the switch copies and
* Gm_2's gates, as in the filter.
va1p a1p trip dc 0 ac 0.5
va1n a1n trip dc 0 ac 0.5 180
xcorea trip trip trip trip trip trip b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5
+ a1p a1n trip trip trip trip vdd 0 gm_core
xfilta a1p a1n trip trip trip b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vdd 0 biquad

* NODE 2 DRIVEN, NODE 1 HELD
* Node 2 also carries Gm_fb's gates, which sit in the core.
vb2p b2p trip dc 0 ac 0.5
vb2n b2n trip dc 0 ac 0.5 180
xcoreb trip trip b2n b2p trip trip b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5
+ trip trip trip trip trip trip vdd 0 gm_core
xfiltb trip trip b2p b2n trip b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vdd 0 biquad

.control
set num_threads=1
set appendwrite
let now = 0
while now <= 63
  alterparam code = $&now
  reset
  ac lin 10 2meg 20meg
  let node1 = -2 * i(va1p)
  let node2 = -2 * i(vb2p)
  write model_node.raw node1 node2
  echo node_code = $&now
  destroy $curplot
  setplot const
  let now = now + stride
end
.endc
