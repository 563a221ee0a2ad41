.include gantank_inductor.spice
.include gantank_wires.spice
.include gantank_core.spice
.include gantank_bias.spice
.include gantank_buffer.spice
.include gantank_twof.spice

.subckt gantank vdd vss pd sb en2f band2 band1 band0 vtune iref outip outin outqp outqn out2p out2n
* tanks
xli ip in vdd vss gantank_inductor
xlq qp qn vdd vss gantank_inductor

xcore ip in qp qn tail_i tail_q pre band2 band1 band0 vtune vdd vss gantank_core
xwires ip in qp qn tail_i tail_q vss gantank_wires
xbias iref pd sb en2f band2 ip in qp qn tail_i tail_q btail_i btail_q btail_2f twof_enable pre vdd vss gantank_bias

* outputs
xbufi ip in outip outin btail_i vdd vss gantank_buffer
xbufq qp qn outqp outqn btail_q vdd vss gantank_buffer

* second harmonic from the tails
xtwof tail_i tail_q out2p out2n twof_enable btail_2f vdd vss gantank_twof
.ends gantank
