gantank bandedges: code 7 at vtune 0.1 V, then code 0 stepped from vtune 0.1 to 1.1 V, as the tuning bench runs them
.include ../netlist/gantank.spice
.include fixture.spice
.include pins.spice
.option method=trap reltol=1e-4 klu
.param code=7

* CONTROLS
vpd pdsrc 0 0
rpd pdsrc pd 1k
vtn tunesrc 0 pwl(0 0.1 20n 0.1 21n 1.1)
rtn tunesrc vtune 1k
vsb sbsrc 0 0
rsb sbsrc sb 1k
ven2f en2fsrc 0 0
ren2f en2fsrc en2f 1k

xdut vdd 0 pd sb en2f band2 band1 band0 vtune iref outip outin outqp outqn out2p out2n gantank
xloadi outip outin 0 bench_load
xloadq outqp outqn 0 bench_load

* SEED
.ic v(xdut.ip)={vdd-0.02} v(xdut.qp)={vdd-0.02}

* The band edges only, each with the tuning bench's history up to its window, so code 7 stops
* before vtune steps.
.control
save v(outip) v(outin)
tran 10p 20n 0 10p
write tuning_c7.raw v(outip) v(outin)
alterparam code = 0
reset
tran 10p 35n 0 10p
write tuning_c0.raw v(outip) v(outin)
.endc
.end
