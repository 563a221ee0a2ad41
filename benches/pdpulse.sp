gantank pdpulse: pd pulled back high before the release twice, then pd pulses of 3 ns and 30 ns while running
.include ../netlist/gantank.spice
.include fixture.spice
.include pins.spice
.option method=trap reltol=1e-4 klu
.param code=7
.param tank_noise=23.7p noise_hold=80p

* CONTROLS
* pd low for 30 ns and 50 ns, both under the release delay, then low for good at 110 ns
* high again for 3 ns at 260 ns and for 30 ns at 410 ns
vpd pdsrc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0
+ 260n 0 260.1n {vdd} 263n {vdd} 263.1n 0 410n 0 410.1n {vdd} 440n {vdd} 440.1n 0)
rpd pdsrc pd 1k
vtn tunesrc 0 0.1
rtn tunesrc vtune 1k
vsb sbsrc 0 0
rsb sbsrc sb 1k
ven2f en2fsrc 0 0
ren2f en2fsrc en2f 1k

xdut vdd 0 pd sb en2f band2 band1 band0 vtune iref outip outin outqp outqn out2p out2n gantank

* TANK NOISE
* as in the startup bench
inoisei xdut.in xdut.ip dc 0 trrandom(2 {noise_hold} 0 {tank_noise/sqrt(2*noise_hold)} 0)
inoiseq xdut.qn xdut.qp dc 0 trrandom(2 {noise_hold} 0 {tank_noise/sqrt(2*noise_hold)} 0)
xloadi outip outin 0 bench_load
xloadq outqp outqn 0 bench_load

.control
save v(outip) v(outin) v(outqp) v(outqn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(pd) v(xdut.pre)
tran 10p 590n 0 10p
write pdpulse.raw v(outip) v(outin) v(outqp) v(outqn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(pd) v(xdut.pre)
.endc
.end
