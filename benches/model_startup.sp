gantank model block run: the core and the bias block from pd falling, code 3, vtune 0.6 V, then sb high from 175 to 185 ns
.include $ROOT/netlist/gantank_inductor.spice
.include $ROOT/netlist/gantank_wires.spice
.include $ROOT/benches/fixture.spice
.option method=trap reltol=1e-4 klu

* SUPPLIES
vvdd vdd 0 {vdd}
vref vref 0 {vdd}
xref irefm vref 0 bench_iref
viref irefm iref 0

* CONTROLS
vpd pdsrc 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rpd pdsrc pd 1k
vb2 b2src 0 0
rb2 b2src band2 1k
vb1 b1src 0 {vdd}
rb1 b1src band1 1k
vb0 b0src 0 {vdd}
rb0 b0src band0 1k
vtn tunesrc 0 0.6
rtn tunesrc vtune 1k
vsb sbsrc 0 pwl(0 0 175n 0 175.1n {vdd} 185n {vdd} 185.1n 0)
rsb sbsrc sb 1k

* BLOCKS
xli ip in vdd 0 gantank_inductor
xlq qp qn vdd 0 gantank_inductor
xcore ip in qp qn tail_i tail_q pre band2 band1 band0 vtune vdd 0 gantank_core
xwires ip in qp qn tail_i tail_q 0 gantank_wires
xbias iref pd sb 0 band2 ip in qp qn tail_i tail_q btail_i btail_q btail_2f twof_enable pre vdd 0 gantank_bias
xbufi ip in outip outin btail_i vdd 0 gantank_buffer
xbufq qp qn outqp outqn btail_q vdd 0 gantank_buffer
xtwof tail_i tail_q out2p out2n twof_enable btail_2f vdd 0 gantank_twof
xloadi outip outin 0 bench_load
xloadq outqp outqn 0 bench_load

.control
save v(ip) v(in) v(qp) v(qn) v(pd) v(sb) v(pre) v(xbias.filter) v(xbias.control) v(xbias.peak)
tran 10p 215n 0 10p
write startup.raw

* The driven tank runs start from this settled loop state, since from their own operating point the
* loop would see no swing and run the tails at full boost.
meas tran filter_end avg v(xbias.filter) from=165n to=175n
meas tran control_end avg v(xbias.control) from=165n to=175n
meas tran peak_end avg v(xbias.peak) from=165n to=175n
echo ".ic v(xbias.filter)=$&filter_end v(xbias.control)=$&control_end v(xbias.peak)=$&peak_end" > loop_state.spice
.endc
.end
