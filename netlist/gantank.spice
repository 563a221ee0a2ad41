.include gantank_inductor.spice
.include gantank_wires.spice
.include gantank_core.spice
.include gantank_bias.spice
.include gantank_buffer.spice

.subckt gantank vdd vss pd band2 band1 band0 vtune iref outip outin outqp outqn
* tanks
xli ip in vdd vss gantank_inductor
xlq qp qn vdd vss gantank_inductor

xcore ip in qp qn tail_i tail_q pre band2 band1 band0 vtune vdd vss gantank_core
xwires ip in qp qn tail_i tail_q vss gantank_wires
xbias iref pd band2 ip in qp qn tail_i tail_q btail_i btail_q pre vdd vss gantank_bias

* outputs
xbufi ip in outip outin btail_i vdd vss gantank_buffer
xbufq qp qn outqp outqn btail_q vdd vss gantank_buffer
.ends gantank
