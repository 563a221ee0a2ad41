gantank tuning: every band code at vtune 0.1 and 1.1 V, code set before each operating point
.include ../netlist/gantank.spice
.include fixture.spice
.option method=gear reltol=1e-4
.param code=0 tune=0.1

* SUPPLIES
vvdd vdd 0 {vdd}
vref vref 0 {vdd}
xref irefm vref 0 bench_iref
viref irefm iref 0

* CONTROLS
vpd pdsrc 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rpd pdsrc pd 1k
vb2 b2src 0 {vdd*floor(code/4)}
rb2 b2src band2 1k
vb1 b1src 0 {vdd*(floor(code/2)-2*floor(code/4))}
rb1 b1src band1 1k
vb0 b0src 0 {vdd*(code-2*floor(code/2))}
rb0 b0src band0 1k
vtn tunesrc 0 {tune}
rtn tunesrc vtune 1k

xdut vdd 0 pd band2 band1 band0 vtune iref outip outin outqp outqn gantank
xloadi outip outin 0 bench_load
xloadq outqp outqn 0 bench_load

.control
save v(outip) v(outin)
let k = 0
while k < 8
  alterparam code = $&k
  set kk = "$&k"
  alterparam tune = 0.1
  reset
  tran 5p 130n 0 5p
  write tuning_c{$kk}_lo.raw v(outip) v(outin)
  alterparam tune = 1.1
  reset
  tran 5p 130n 0 5p
  write tuning_c{$kk}_hi.raw v(outip) v(outin)
  let k = k + 1
end
.endc
.end
