gantank powerdown: pd held high with en2f high, codes 0 and 7, bench reference supply below and above vdd
.include ../netlist/gantank.spice
.include fixture.spice
.include pins.spice
.option method=gear reltol=1e-4 klu
.param code=0

* CONTROLS
vpd pdsrc 0 {vdd}
rpd pdsrc pd 1k
vtn tunesrc 0 1.1
rtn tunesrc vtune 1k
vsb sbsrc 0 0
rsb sbsrc sb 1k
ven2f en2fsrc 0 {vdd}
ren2f en2fsrc en2f 1k

xdut vdd 0 pd sb en2f band2 band1 band0 vtune iref outip outin outqp outqn out2p out2n gantank
xloadi outip outin 0 bench_load
xloadq outqp outqn 0 bench_load

.control
save v(iref) i(vvdd) i(viref) i(vpd) i(vsb) i(ven2f) i(vb2) i(vb1) i(vb0) i(vtn)
foreach codes 0 7
  foreach step -0.24 0.12
    alterparam code = $codes
    alterparam reference_step = $step
    reset
    * Nothing switches with pd high, so a 1 ns step reads the same currents as 100 ps in under half the time.
    tran 1n 300n
    * Every input pin counts, since the band and pd drivers draw from the same supply, and the
    * magnitudes add, so current between vdd and the reference supply cannot cancel.
    meas tran ivdd avg i(vvdd) from=200n to=300n
    meas tran iref_pin avg i(viref) from=200n to=300n
    meas tran ipd_pin avg i(vpd) from=200n to=300n
    meas tran isb_pin avg i(vsb) from=200n to=300n
    meas tran ien2f_pin avg i(ven2f) from=200n to=300n
    meas tran iband2_pin avg i(vb2) from=200n to=300n
    meas tran iband1_pin avg i(vb1) from=200n to=300n
    meas tran iband0_pin avg i(vb0) from=200n to=300n
    meas tran ivtune_pin avg i(vtn) from=200n to=300n
    meas tran iref_pin_v avg v(iref) from=200n to=300n
    let pins = abs(ipd_pin) + abs(isb_pin) + abs(ien2f_pin) + abs(iband2_pin) + abs(iband1_pin) + abs(iband0_pin) + abs(ivtune_pin)
    let current_ua = (abs(ivdd) + abs(iref_pin) + pins)*1e6
    echo "code $codes, reference supply step $step V"
    echo "current_ua = $&current_ua"
    echo "iref_pin_v = $&iref_pin_v"
  end
end
.endc
.end
