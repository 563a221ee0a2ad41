gantank quadrature: code 3, vtune 0.6 V, running from the operating point, measured from 30 to 50 ns
.include ../netlist/gantank.spice
.include fixture.spice
.include pins.spice
* Trapezoidal at a fixed 10 ps reads the frequency of gear at 5 ps in about 60 % of its time.
* KLU solves the extracted core's coupling capacitors about six times faster than the default solver.
.option method=trap reltol=1e-4 klu
.param code=3

* CONTROLS
vpd pdsrc 0 0
rpd pdsrc pd 1k
vtn tunesrc 0 0.6
rtn tunesrc vtune 1k
vsb sbsrc 0 0
rsb sbsrc sb 1k
ven2f en2fsrc 0 0
ren2f en2fsrc en2f 1k

xdut vdd 0 pd sb en2f band2 band1 band0 vtune iref outip outin outqp outqn out2p out2n gantank
xloadi outip outin 0 bench_load
xloadq outqp outqn 0 bench_load

* SEED
* The operating point is taken with pd low, so the release has passed and the tails run. The
* positive tank nets are held 20 mV low for it, as the pre-charge pulls them, and the cores grow
* from there. The start-up itself, from pd falling, is the startup bench's.
.ic v(xdut.ip)={vdd-0.02} v(xdut.qp)={vdd-0.02}

.control
save v(outip) v(outin) v(outqp) v(outqn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(vdd) i(vvdd) v(iref) i(viref)
tran 10p 50n 0 10p
let supply = -v(vdd)*i(vvdd) + v(iref)*i(viref)
meas tran power_avg avg supply from=30n to=50n
let power_mw = power_avg*1e3
echo "power_mw = $&power_mw"
write quadrature.raw v(outip) v(outin) v(outqp) v(outqn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
.endc
.end
