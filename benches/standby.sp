gantank standby: code 7 at vtune 0.1 V, standby entered straight from pd, from running and 5 ns after the regulation edge
.include ../netlist/gantank.spice
.include fixture.spice
.include pins.spice
.option method=trap reltol=1e-4 klu
.param code=7 tune=0.1

* CONTROLS
* First run: sb rises just before pd falls and stays high past the regulation edge, falls at 120 ns, and
* rises again from running at 180 ns for 30 ns. Second run: pd falls at 10 ns with sb low, and sb rises
* 5 ns after the regulation edge that the first run found, for 30 ns.
.param pd_fall=10n sb_rise=9n sb_fall=120n sb_again=180n sb_last=210n
vpd pdsrc 0 pwl(0 {vdd} {pd_fall} {vdd} {pd_fall+0.1n} 0)
rpd pdsrc pd 1k
vtn tunesrc 0 {tune}
rtn tunesrc vtune 1k
vsb sbsrc 0 pwl(0 0 {sb_rise} 0 {sb_rise+0.1n} {vdd} {sb_fall} {vdd} {sb_fall+0.1n} 0
+ {sb_again} 0 {sb_again+0.1n} {vdd} {sb_last} {vdd} {sb_last+0.1n} 0)
rsb sbsrc sb 1k
ven2f en2fsrc 0 0
ren2f en2fsrc en2f 1k
vhalf half 0 {vdd/2}

xdut vdd 0 pd sb en2f band2 band1 band0 vtune iref outip outin outqp outqn out2p out2n gantank
xloadi outip outin 0 bench_load
xloadq outqp outqn 0 bench_load
xload2 out2p out2n 0 bench_load

* Each restart is judged over the 60 ns after sb falls, whose last 20 % the post takes as the final
* amplitude. The supply current is that of the last 10 ns of the standby from running, every pin
* counted as in the powerdown bench. The restart grows from the pre-charge seed, and the truncation error
* sets the step, up to 1 ns where nothing moves. Tank noise would set a breakpoint at every hold.
.control
tran 10p 270n 0 1n
meas tran regulation_edge when v(xdut.xbias.regulate)=v(half) rise=1
meas tran ivdd avg i(vvdd) from=200n to=210n
meas tran iref_pin avg i(viref) from=200n to=210n
meas tran ipd_pin avg i(vpd) from=200n to=210n
meas tran isb_pin avg i(vsb) from=200n to=210n
meas tran ien2f_pin avg i(ven2f) from=200n to=210n
meas tran iband2_pin avg i(vb2) from=200n to=210n
meas tran iband1_pin avg i(vb1) from=200n to=210n
meas tran iband0_pin avg i(vb0) from=200n to=210n
meas tran ivtune_pin avg i(vtn) from=200n to=210n
let pins = abs(ipd_pin) + abs(isb_pin) + abs(ien2f_pin) + abs(iband2_pin) + abs(iband1_pin) + abs(iband0_pin) + abs(ivtune_pin)
let standby_ua = (abs(ivdd) + abs(iref_pin) + pins)*1e6
echo "standby_ua = $&standby_ua"
write standby_pd.raw
let edge_rise = regulation_edge + 5e-9
let edge_fall = regulation_edge + 35e-9
let edge_end = regulation_edge + 95e-9
alterparam sb_rise = $&edge_rise
alterparam sb_fall = $&edge_fall
alterparam sb_again = 1
alterparam sb_last = 1.1
alterparam pd_fall = 10n
reset
tran 10p $&edge_end 0 1n
write standby_edge.raw
.endc
.end
