.subckt gantank_wires ip in qp qn tail_i tail_q vss
* estimated routing to the core's ports, dropped once the core is extracted
* tank nets: inductor pins at the core edge to the pairs, banks and buffer gates
xc1 ip vss cparasitic c=20f
xc2 in vss cparasitic c=20f
xc3 qp vss cparasitic c=20f
xc4 qn vss cparasitic c=20f

* tail nets from the bias block
xc5 tail_i vss cparasitic c=10f
xc6 tail_q vss cparasitic c=10f
.ends gantank_wires
