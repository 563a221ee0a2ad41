gantank standby: code 7 at vtune 0.1 V, running from the operating point, sb high from 60 to 90 ns, then the restart
.include ../netlist/gantank.spice
.include fixture.spice
.include pins.spice
.option method=trap reltol=1e-4 klu
.param code=7 tune=0.1 rise=60n fall=90n
.param tank_noise=23.7p noise_hold=80p

* CONTROLS
vpd pdsrc 0 0
rpd pdsrc pd 1k
vtn tunesrc 0 {tune}
rtn tunesrc vtune 1k
vsb sbsrc 0 pwl(0 0 {rise} 0 {rise+0.1n} {vdd} {fall} {vdd} {fall+0.1n} 0)
rsb sbsrc sb 1k
ven2f en2fsrc 0 0
ren2f en2fsrc en2f 1k

xdut vdd 0 pd sb en2f band2 band1 band0 vtune iref outip outin outqp outqn out2p out2n gantank
xloadi outip outin 0 bench_load
xloadq outqp outqn 0 bench_load
xload2 out2p out2n 0 bench_load

* TANK NOISE
* as the startup bench, so that the restart grows from the pre-charge and noise, not from what is left of the swing
inoisei xdut.in xdut.ip dc 0 trrandom(2 {noise_hold} 0 {tank_noise/sqrt(2*noise_hold)} 0)
inoiseq xdut.qn xdut.qp dc 0 trrandom(2 {noise_hold} 0 {tank_noise/sqrt(2*noise_hold)} 0)

* SEED
* as the quadrature bench, from the operating point with the positive tank nets held 20 mV low
.ic v(xdut.ip)={vdd-0.02} v(xdut.qp)={vdd-0.02}

* Code 7 at vtune 0.1 V grows slowest. The loop starts from full boost and has settled by 60 ns at the
* strong crossings (make standby). The post takes the final amplitude from the last 20 % of the run, 46 to
* 80 ns after sb falls, and the device voltage from sb rising on.
.control
tran 10p 170n 0 10p
* supply current in the last 10 ns of standby, every pin counted as in the powerdown bench
meas tran ivdd avg i(vvdd) from=80n to=90n
meas tran iref_pin avg i(viref) from=80n to=90n
meas tran ipd_pin avg i(vpd) from=80n to=90n
meas tran isb_pin avg i(vsb) from=80n to=90n
meas tran ien2f_pin avg i(ven2f) from=80n to=90n
meas tran iband2_pin avg i(vb2) from=80n to=90n
meas tran iband1_pin avg i(vb1) from=80n to=90n
meas tran iband0_pin avg i(vb0) from=80n to=90n
meas tran ivtune_pin avg i(vtn) from=80n to=90n
let pins = abs(ipd_pin) + abs(isb_pin) + abs(ien2f_pin) + abs(iband2_pin) + abs(iband1_pin) + abs(iband0_pin) + abs(ivtune_pin)
let standby_ua = (abs(ivdd) + abs(iref_pin) + pins)*1e6
echo "standby_ua = $&standby_ua"
write standby.raw
.endc
.end
