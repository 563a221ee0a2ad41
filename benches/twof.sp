gantank twof: code 7 at vtune 0.1 V, then code 0 at vtune 1.1 V, running from the operating point, en2f raised at 40 ns
.include ../netlist/gantank.spice
.include fixture.spice
.include pins.spice
.option method=trap reltol=1e-4 klu
.param code=7 tune=0.1

* CONTROLS
vpd pdsrc 0 0
rpd pdsrc pd 1k
vtn tunesrc 0 {tune}
rtn tunesrc vtune 1k
vsb sbsrc 0 0
rsb sbsrc sb 1k
ven2f en2fsrc 0 pwl(0 0 40n 0 40.1n {vdd})
ren2f en2fsrc en2f 1k

xdut vdd 0 pd sb en2f band2 band1 band0 vtune iref outip outin outqp outqn out2p out2n gantank
xloadi outip outin 0 bench_load
xloadq outqp outqn 0 bench_load
xload2 out2p out2n 0 bench_load

* SEED
* as the quadrature bench, from the operating point with the positive tank nets held 20 mV low
.ic v(xdut.ip)={vdd-0.02} v(xdut.qp)={vdd-0.02}

* The post takes the Q lag from 25 to 40 ns with the tap off, and every figure from 60 to 75 ns with it on.
.control
save v(outip) v(outin) v(outqp) v(outqn) v(out2p) v(out2n) v(xdut.tail_i) v(xdut.tail_q) v(vdd) i(vvdd) v(iref) i(viref)
tran 10p 75n 0 10p
let supply = -v(vdd)*i(vvdd) + v(iref)*i(viref)
meas tran power_c7 avg supply from=60n to=75n
let power_twof_mw = power_c7*1e3
echo "power_twof_mw = $&power_twof_mw"
write twof_c7.raw v(outip) v(outin) v(outqp) v(outqn) v(out2p) v(out2n) v(xdut.tail_i) v(xdut.tail_q)
alterparam code=0
alterparam tune=1.1
reset
tran 10p 75n 0 10p
let supply = -v(vdd)*i(vvdd) + v(iref)*i(viref)
meas tran power_c0 avg supply from=60n to=75n
let power_twof_mw = power_c0*1e3
echo "power_twof_mw = $&power_twof_mw"
write twof_c0.raw v(outip) v(outin) v(outqp) v(outqn) v(out2p) v(out2n) v(xdut.tail_i) v(xdut.tail_q)
.endc
.end
