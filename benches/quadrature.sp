gantank quadrature: code 3, vtune 0.6 V, pd falls at 10 ns
.include ../netlist/gantank.spice
.include fixture.spice
* Trapezoidal at a fixed 10 ps reads the frequency of gear at 5 ps in about 60 % of its time.
.option method=trap reltol=1e-4

* SUPPLIES
vvdd vdd 0 {vdd}
vref vref 0 {vdd}
xref irefm vref 0 bench_iref
viref irefm iref 0

* CONTROLS
vpd pdsrc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rpd pdsrc pd 1k
vb2 b2src 0 0
rb2 b2src band2 1k
vb1 b1src 0 {vdd}
rb1 b1src band1 1k
vb0 b0src 0 {vdd}
rb0 b0src band0 1k
vtn tunesrc 0 0.6
rtn tunesrc vtune 1k

xdut vdd 0 pd band2 band1 band0 vtune iref outip outin outqp outqn gantank
xloadi outip outin 0 bench_load
xloadq outqp outqn 0 bench_load

.control
save v(outip) v(outin) v(outqp) v(outqn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(vdd) i(vvdd) v(iref) i(viref)
tran 10p 150n 0 10p
let supply = -v(vdd)*i(vvdd) + v(iref)*i(viref)
meas tran power_avg avg supply from=110n to=150n
let power_mw = power_avg*1e3
echo "power_mw = $&power_mw"
write quadrature.raw v(outip) v(outin) v(outqp) v(outqn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
.endc
.end
