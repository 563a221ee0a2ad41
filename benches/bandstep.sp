gantank bandstep: code 3 at vtune 0.6 V, band code stepped to 4 at 150 ns and back to 3 at 300 ns
.include ../netlist/gantank.spice
.include fixture.spice
.option method=trap reltol=1e-4 klu
.param up=150n down=300n edge=0.1n

* SUPPLIES
vvdd vdd 0 {vdd}
vref vref 0 {vdd+reference_step}
xref irefm vref 0 bench_iref
viref irefm iref 0

* CONTROLS
vpd pdsrc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rpd pdsrc pd 1k
vb2 b2src 0 pwl(0 0 {up} 0 {up+edge} {vdd} {down} {vdd} {down+edge} 0)
rb2 b2src band2 1k
vb1 b1src 0 pwl(0 {vdd} {up} {vdd} {up+edge} 0 {down} 0 {down+edge} {vdd})
rb1 b1src band1 1k
vb0 b0src 0 pwl(0 {vdd} {up} {vdd} {up+edge} 0 {down} 0 {down+edge} {vdd})
rb0 b0src band0 1k
vtn tunesrc 0 0.6
rtn tunesrc vtune 1k
vsb sbsrc 0 0
rsb sbsrc sb 1k
ven2f en2fsrc 0 0
ren2f en2fsrc en2f 1k

xdut vdd 0 pd sb en2f band2 band1 band0 vtune iref outip outin outqp outqn out2p out2n gantank
xloadi outip outin 0 bench_load
xloadq outqp outqn 0 bench_load

.control
save v(outip) v(outin) v(outqp) v(outqn) v(band2) v(band1) v(band0)
tran 10p 450n 0 10p
write bandstep.raw v(outip) v(outin) v(outqp) v(outqn) v(band2) v(band1) v(band0)
.endc
.end
