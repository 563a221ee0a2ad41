gantank loop start-up: pd falls at 10 ns, code 7 at vtune 0.1 V, the boost gate followed until it settles
.include ../netlist/gantank.spice
.include fixture.spice
.include pins.spice
.option method=trap reltol=1e-4 klu
.param code=7 tune=0.1
.param tank_noise=23.7p noise_hold=80p

* CONTROLS
vpd pdsrc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rpd pdsrc pd 1k
vtn tunesrc 0 {tune}
rtn tunesrc vtune 1k
vsb sbsrc 0 0
rsb sbsrc sb 1k
ven2f en2fsrc 0 0
ren2f en2fsrc en2f 1k

xdut vdd 0 pd sb en2f band2 band1 band0 vtune iref outip outin outqp outqn out2p out2n gantank

* TANK NOISE
* The startup bench's stand-in for device noise, so that the loop meets the same seed.
inoisei xdut.in xdut.ip dc 0 trrandom(2 {noise_hold} 0 {tank_noise/sqrt(2*noise_hold)} 0)
inoiseq xdut.qn xdut.qp dc 0 trrandom(2 {noise_hold} 0 {tank_noise/sqrt(2*noise_hold)} 0)
xloadi outip outin 0 bench_load
xloadq outqp outqn 0 bench_load

* The post's stress figure needs every device terminal, but none of the devices' internal nodes.
.control
save nointernals
tran 10p 150n 0 10p
write loop_startup_c7.raw
.endc
.end
