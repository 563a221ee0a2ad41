gantank tuning: every band code at vtune 0.1 then 1.1 V, running from each operating point
.include ../netlist/gantank.spice
.include fixture.spice
.include pins.spice
.option method=trap reltol=1e-4 klu
.param code=0

* CONTROLS
vpd pdsrc 0 0
rpd pdsrc pd 1k
* vtune steps once the low end is measured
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
* pd is low for the operating point, and the positive tank nets are held 20 mV low for it.
.ic v(xdut.ip)={vdd-0.02} v(xdut.qp)={vdd-0.02}

.control
save v(outip) v(outin)
let k = 0
while k < 8
  alterparam code = $&k
  set kk = "$&k"
  reset
  tran 10p 35n 0 10p
  write tuning_c{$kk}.raw v(outip) v(outin)
  let k = k + 1
end
.endc
.end
