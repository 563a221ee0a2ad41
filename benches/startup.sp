gantank startup: pd falls at 10 ns, code 7 at vtune 0.1 V, then code 0 at vtune 1.1 V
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
* Transient runs leave device noise out, so a seeded random current across each tank stands in
* for it, at the density that the noise bench finds across a tank at tt. Each value is held for
* 80 ps, whose hold spectrum is 0.7 dB down at 2.8 GHz. A 40 ps hold gave the same figures at tt
* to five digits and took 19 % more CPU time; a 10 ps hold cut every time step and took 2.5 times
* as long as 40 ps.
inoisei xdut.in xdut.ip dc 0 trrandom(2 {noise_hold} 0 {tank_noise/sqrt(2*noise_hold)} 0)
inoiseq xdut.qn xdut.qp dc 0 trrandom(2 {noise_hold} 0 {tank_noise/sqrt(2*noise_hold)} 0)
xloadi outip outin 0 bench_load
xloadq outqp outqn 0 bench_load

* RUN LENGTH
* The post takes the last 20 % of the run as the final amplitude. Every CI corner reaches 90 % within
* 105 ns of pd falling, but at ff_hot with 60 uA the envelope still rises by 0.4 % over the last 20 %
* of a 180 ns run, which moves the start-up time by 0.26 %, so the run is 190 ns. The slowest start
* seen, 136 ns at ss, 1.08 V, 95 C with wcs passives, 40 uA and a coil of Q 8, needs 200 ns, which the
* runs outside CI set as startup_stop in their start-up file.
* Only the posts' vectors and the device terminals are needed, so the internal nodes of the devices,
* two thirds of the vectors, are not saved. A reset drops the save list, so it is given again.
.control
save nointernals
set stop = 190n
if $?startup_stop
  set stop = $startup_stop
end
tran 10p $stop 0 10p
write startup_c7.raw
alterparam code=0
alterparam tune=1.1
reset
save nointernals
tran 10p $stop 0 10p
write startup_c0.raw
.endc
.end
