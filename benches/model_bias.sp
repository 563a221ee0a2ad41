gantank model block run: the bias block from pd falling, band2 raised once the tails run
.include $ROOT/benches/fixture.spice
.option method=trap reltol=1e-4

* SUPPLIES
vvdd vdd 0 {vdd}
vref vref 0 {vdd}
xref irefm vref 0 bench_iref
viref irefm iref 0

* CONTROLS
vpd pdsrc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rpd pdsrc pd 1k
vb2 b2src 0 pwl(0 0 150n 0 150.1n {vdd})
rb2 b2src band2 1k

* LOADS
* The core tails sit near 0.4 V in operation and the buffer tails near 0.6 V.
vtaili tail_i 0 0.4
vtailq tail_q 0 0.4
vbtaili btail_i 0 0.6
vbtailq btail_q 0 0.6
vbtail2f btail_2f 0 0.6
cpre pre 0 0.2p

* The detector inputs sit at vdd, the tanks' common mode, so the amplitude loop sees no swing and
* its boost legs run at full current. Their share makes the band2 ratio close to the loop's level
* amplitude across the codes.
xbias iref pd 0 0 band2 vdd vdd vdd vdd tail_i tail_q btail_i btail_q btail_2f twof_enable pre vdd 0 gantank_bias

.control
save v(pd) v(pre) i(vtaili) i(vtailq)
tran 20p 200n 0 20p
write bias.raw
.endc
.end
