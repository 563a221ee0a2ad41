gantank powerdown: pd held high, codes 0 and 7, bench reference supply below and above vdd
.include ../netlist/gantank.spice
.include fixture.spice
.option method=gear reltol=1e-4 klu
.param code=0 refstep=-0.24

* SUPPLIES
vvdd vdd 0 {vdd}
vref vref 0 {vdd+refstep}
xref irefm vref 0 bench_iref
viref irefm iref 0

* CONTROLS
vpd pdsrc 0 {vdd}
rpd pdsrc pd 1k
vb2 b2src 0 {vdd*floor(code/4)}
rb2 b2src band2 1k
vb1 b1src 0 {vdd*(floor(code/2)-2*floor(code/4))}
rb1 b1src band1 1k
vb0 b0src 0 {vdd*(code-2*floor(code/2))}
rb0 b0src band0 1k
vtn tunesrc 0 1.1
rtn tunesrc vtune 1k

xdut vdd 0 pd band2 band1 band0 vtune iref outip outin outqp outqn gantank
xloadi outip outin 0 bench_load
xloadq outqp outqn 0 bench_load

.control
save v(iref) i(vvdd) i(viref) i(vpd) i(vb2) i(vb1) i(vb0) i(vtn)
foreach codes 0 7
  foreach step -0.24 0.12
    alterparam code = $codes
    alterparam refstep = $step
    reset
    tran 100p 300n
    * Every input pin counts, since the band and pd drivers draw from the same supply, and the
    * magnitudes add, so current between vdd and the reference supply cannot cancel.
    meas tran ivdd avg i(vvdd) from=200n to=300n
    meas tran iref_pin avg i(viref) from=200n to=300n
    meas tran ipd_pin avg i(vpd) from=200n to=300n
    meas tran iband2_pin avg i(vb2) from=200n to=300n
    meas tran iband1_pin avg i(vb1) from=200n to=300n
    meas tran iband0_pin avg i(vb0) from=200n to=300n
    meas tran ivtune_pin avg i(vtn) from=200n to=300n
    meas tran iref_pin_v avg v(iref) from=200n to=300n
    let pins = abs(ipd_pin) + abs(iband2_pin) + abs(iband1_pin) + abs(iband0_pin) + abs(ivtune_pin)
    let current_ua = (abs(ivdd) + abs(iref_pin) + pins)*1e6
    echo "code $codes, reference supply step $step V"
    echo "current_ua = $&current_ua"
    echo "iref_pin_v = $&iref_pin_v"
  end
end
.endc
.end
