gantank loop stability: code 7 at vtune 0.1 V from the running operating point, tank loss of a coil going from Q 10 to Q 8 switched in at 50 ns and out at 90 ns
.include ../netlist/gantank.spice
.include fixture.spice
.include pins.spice
.option method=trap reltol=1e-4 klu
.param code=7 tune=0.1

* Differential conductance that takes the specification's coil from Q 10 to Q 8 at 2.6 GHz,
* 1/(8 w L) - 1/(10 w L) with w L of 65.3 Ohm
.param loss=0.383m

* CONTROLS
vpd pdsrc 0 0
rpd pdsrc pd 1k
vtn tunesrc 0 {tune}
rtn tunesrc vtune 1k
vsb sbsrc 0 0
rsb sbsrc sb 1k
ven2f en2fsrc 0 0
ren2f en2fsrc en2f 1k

xdut vdd 0 pd sb en2f band2 band1 band0 vtune iref outip outin outqp outqn out2p out2n gantank
xloadi outip outin 0 bench_load
xloadq outqp outqn 0 bench_load

* SEED
* pd is low for the operating point, where the loop sees no swing and holds full boost, so the run
* also shows the loop pulling back from its limit before the first step.
.ic v(xdut.ip)={vdd-0.02} v(xdut.qp)={vdd-0.02}

* COIL LOSS STEP
* Each tank's coil loses Q through a conductance across its pins, ramped over 0.5 ns.
vstep step 0 pwl(0 0 50n 0 50.5n 1 90n 1 90.5n 0)
blossi xdut.ip xdut.in i={loss}*v(xdut.ip,xdut.in)*v(step)
blossq xdut.qp xdut.qn i={loss}*v(xdut.qp,xdut.qn)*v(step)

.control
save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.xbias.boost_gate) v(xdut.xbias.control)
tran 10p 130n 0 10p
write loop_stability.raw
.endc
.end
