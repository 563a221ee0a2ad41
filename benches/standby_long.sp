gantank long standby: code 0 at vtune 1.1 V, running from pd falling, sb high for 6 us, then the restart
.include ../netlist/gantank.spice
.include fixture.spice
.include pins.spice
.option method=trap reltol=1e-4 klu
.param code=0 tune=1.1

* CONTROLS
vpd pdsrc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rpd pdsrc pd 1k
vtn tunesrc 0 {tune}
rtn tunesrc vtune 1k
vsb sbsrc 0 pwl(0 0 160n 0 160.1n {vdd} 6160n {vdd} 6160.1n 0)
rsb sbsrc sb 1k
ven2f en2fsrc 0 0
ren2f en2fsrc en2f 1k

xdut vdd 0 pd sb en2f band2 band1 band0 vtune iref outip outin outqp outqn out2p out2n gantank
xloadi outip outin 0 bench_load
xloadq outqp outqn 0 bench_load
xload2 out2p out2n 0 bench_load

* The step is left to the truncation error up to 1 ns, so that the standby, where nothing moves, takes
* few steps. Tank noise would set a breakpoint every hold, so the restart grows from the pre-charge alone.
.control
tran 10p 6220n 0 1n
meas tran control_1us find v(xdut.xbias.control) at=1160n
meas tran control_6us find v(xdut.xbias.control) at=6155n
write standby_long.raw
.endc
.end
