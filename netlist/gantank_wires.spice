.subckt gantank_wires ip in qp qn tail_i tail_q vss
* estimated routing outside the drawn core, whose own wiring comes with its extraction
* tank nets: inductor leads, the buffer gates and the detector taps
xc1 ip vss cparasitic c=14f
xc2 in vss cparasitic c=14f
xc3 qp vss cparasitic c=14f
xc4 qn vss cparasitic c=14f

* tail nets from the bias block
xc5 tail_i vss cparasitic c=10f
xc6 tail_q vss cparasitic c=10f
.ends gantank_wires
