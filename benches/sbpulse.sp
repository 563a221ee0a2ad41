gantank sbpulse: sb pulsed for 3 ns while running, sb held high through a pd pulse and released, then sb pulsed inside a pd pulse
.include ../netlist/gantank.spice
.include fixture.spice
.include pins.spice
.option method=trap reltol=1e-4 klu
.param code=7
.param tank_noise=23.7p noise_hold=80p

* CONTROLS
* sb high for 3 ns at 40 ns; high from 90 to 240 ns with pd high from 100 to 130 ns; high from 345 to 355 ns
* inside a pd pulse from 330 to 380 ns
vpd pdsrc 0 pwl(0 0 100n 0 100.1n {vdd} 130n {vdd} 130.1n 0 330n 0 330.1n {vdd} 380n {vdd} 380.1n 0)
rpd pdsrc pd 1k
vtn tunesrc 0 0.1
rtn tunesrc vtune 1k
vsb sbsrc 0 pwl(0 0 40n 0 40.1n {vdd} 43n {vdd} 43.1n 0 90n 0 90.1n {vdd} 240n {vdd} 240.1n 0
+ 345n 0 345.1n {vdd} 355n {vdd} 355.1n 0)
rsb sbsrc sb 1k
ven2f en2fsrc 0 0
ren2f en2fsrc en2f 1k

xdut vdd 0 pd sb en2f band2 band1 band0 vtune iref outip outin outqp outqn out2p out2n gantank
xloadi outip outin 0 bench_load
xloadq outqp outqn 0 bench_load
xload2 out2p out2n 0 bench_load

* TANK NOISE
inoisei xdut.in xdut.ip dc 0 trrandom(2 {noise_hold} 0 {tank_noise/sqrt(2*noise_hold)} 0)
inoiseq xdut.qn xdut.qp dc 0 trrandom(2 {noise_hold} 0 {tank_noise/sqrt(2*noise_hold)} 0)

* SEED
.ic v(xdut.ip)={vdd-0.02} v(xdut.qp)={vdd-0.02}

.control
save v(outip) v(outin) v(outqp) v(outqn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(pd) v(sb) v(xdut.pre)
tran 10p 530n 0 10p
write sbpulse.raw v(outip) v(outin) v(outqp) v(outqn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(pd) v(sb) v(xdut.pre)
.endc
.end
