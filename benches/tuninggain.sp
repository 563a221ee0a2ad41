gantank tuninggain: every band code with vtune 50 mV either side of 0.1, 0.35, 0.6, 0.85 and 1.1 V, then vdd 30 mV either side at vtune 0.6 V
.include ../netlist/gantank.spice
.include fixture.spice
.option method=trap reltol=1e-4 klu
.param code=0

* SUPPLIES
* vdd steps only after 103 ns, which codes 0, 3 and 7 alone reach. vref is the reference's own supply and stays.
vvdd vdd 0 pwl(0 {vdd} 103n {vdd} 103.2n {vdd-0.03} 118n {vdd-0.03} 118.2n {vdd+0.03})
vref vref 0 {vdd+reference_step}
xref irefm vref 0 bench_iref
viref irefm iref 0

* CONTROLS
* The band bits follow vdd, as logic on the same supply drives them.
vpd pdsrc 0 0
rpd pdsrc pd 1k
eb2 b2src 0 vdd 0 {floor(code/4)}
rb2 b2src band2 1k
eb1 b1src 0 vdd 0 {floor(code/2)-2*floor(code/4)}
rb1 b1src band1 1k
eb0 b0src 0 vdd 0 {code-2*floor(code/2)}
rb0 b0src band0 1k

* Levels of 9 ns with 0.2 ns ramps, the first held 22 ns while the cores grow and the supply levels
* 14 to 15 ns. The post script finds each level from vtune and vdd, so the times are written here only.
* vtune is driven without the tuning bench's 1 kOhm, which with the varactor wells settles with about
* 1.4 ns and left a 0.1 V step short by a few mV at the end of a level.
vtn vtune 0 pwl(0 0.05 22n 0.05 22.2n 0.15 31n 0.15 31.2n 0.3 40n 0.3 40.2n 0.4 49n 0.4 49.2n 0.55
+ 58n 0.55 58.2n 0.65 67n 0.65 67.2n 0.8 76n 0.8 76.2n 0.9 85n 0.9 85.2n 1.05 94n 1.05 94.2n 1.15
+ 103n 1.15 103.2n 0.6)
vsb sbsrc 0 0
rsb sbsrc sb 1k
ven2f en2fsrc 0 0
ren2f en2fsrc en2f 1k

xdut vdd 0 pd sb en2f band2 band1 band0 vtune iref outip outin outqp outqn out2p out2n gantank
xloadi outip outin 0 bench_load
xloadq outqp outqn 0 bench_load

* SEED
.ic v(xdut.ip)={vdd-0.02} v(xdut.qp)={vdd-0.02}

.control
save v(outip) v(outin) v(vtune) v(vdd)
let k = 0
while k < 8
  alterparam code = $&k
  set kk = "$&k"
  reset
  if (k = 0) | (k = 3) | (k = 7)
    tran 10p 132n 0 10p
  else
    tran 10p 103n 0 10p
  end
  write tuninggain_c{$kk}.raw v(outip) v(outin) v(vtune) v(vdd)
  let k = k + 1
end
.endc
.end
