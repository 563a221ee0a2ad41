gantank model block run: both tanks driven in quadrature, inductors out
.include $ROOT/netlist/gantank_wires.spice
.include $ROOT/benches/fixture.spice
.include drive.spice
.include loop_state.spice
.option method=trap reltol=1e-4 klu
.param code=0 tune=0.6 supply_step=0 amplitude={drive_amplitude} q_phase=-90

* SUPPLIES
* A supply step moves vtune with it, so the varactors keep their bias across it.
vvdd vdd 0 {vdd+supply_step}
vref vref 0 {vdd+supply_step}
xref irefm vref 0 bench_iref
viref irefm iref 0

* CONTROLS
vpd pd 0 0
vb2 b2src 0 {(vdd+supply_step)*floor(code/4)}
rb2 b2src band2 1k
vb1 b1src 0 {(vdd+supply_step)*(floor(code/2)-2*floor(code/4))}
rb1 b1src band1 1k
vb0 b0src 0 {(vdd+supply_step)*(code-2*floor(code/2))}
rb0 b0src band0 1k
vtn tunesrc 0 {tune+supply_step}
rtn tunesrc vtune 1k

* BLOCKS
xcore ip in qp qn tail_i tail_q pre band2 band1 band0 vtune vdd 0 gantank_core
xwires ip in qp qn tail_i tail_q 0 gantank_wires
xbias iref pd 0 0 band2 ip in qp qn tail_i tail_q btail_i btail_q btail_2f twof_enable pre vdd 0 gantank_bias
xbufi ip in outip outin btail_i vdd 0 gantank_buffer
xbufq qp qn outqp outqn btail_q vdd 0 gantank_buffer
xtwof tail_i tail_q out2p out2n twof_enable btail_2f vdd 0 gantank_twof
xloadi outip outin 0 bench_load
xloadq outqp outqn 0 bench_load

* DRIVE
* Each tank is held to a sine about vdd, Q at q_phase from I, and the source currents give
* each tank's admittance at the drive frequency. The inductors are left out because the
* sources hold the bias.
vip ip 0 sin({vdd+supply_step} {amplitude/2} {drive_frequency} 0 0 0)
vin in 0 sin({vdd+supply_step} {-amplitude/2} {drive_frequency} 0 0 0)
vqp qp 0 sin({vdd+supply_step} {amplitude/2} {drive_frequency} 0 0 {q_phase})
vqn qn 0 sin({vdd+supply_step} {-amplitude/2} {drive_frequency} 0 0 {q_phase})
.end
