gantank noise: Leeson estimate at 1 MHz offset, code 4 at vtune 0.6 V (about 2.5 GHz), from .noise of the tank and active devices
.include ../netlist/gantank.spice
.include fixture.spice
.include pins.spice
* .noise refuses KLU, so this deck keeps the default solver and a short transient.
.option method=trap reltol=1e-4
.param code=4 tune=0.6

* CONTROLS
vpd pdsrc 0 0
rpd pdsrc pd 1k
vtn tunesrc 0 {tune}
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

* test current across the I tank, zero in transient and at DC
iinj xdut.in xdut.ip dc 0 ac 1

* HELD LOOP
* The operating point of .noise has no swing, so the amplitude loop would sit at full boost there. For
* the noise run the loop's control node is held at its running value through 1 Ohm; in the transient
* the 1 TOhm leaves it free.
vhold held 0 dc 0
rhold xdut.xbias.control held 1e12

* lone rppd, to confirm the kit's resistors are noisy, and the run temperature for 4kTR
btemp tempnode 0 v=temper
xrn rnoise 0 0 rppd w=1u l=20u
itest 0 rnoise dc 0 ac 1

.control
* steady amplitude and frequency of the I tank
save v(xdut.ip) v(xdut.in) v(tempnode) v(xdut.xbias.control)
tran 10p 50n 0 10p
let kelvin = v(tempnode)[0] + 273.15
set kelvin_value = "$&kelvin"
let vtank = v(xdut.ip) - v(xdut.in)
meas tran vtop max vtank from=30n to=50n
meas tran vbottom min vtank from=30n to=50n
meas tran period40 trig vtank val=0 td=30n rise=1 targ vtank val=0 td=30n rise=41
let amplitude = (vtop - vbottom)/2
let f0 = 40/period40
set amplitude_value = "$&amplitude"
set f0_value = "$&f0"
meas tran control_end avg v(xdut.xbias.control) from=30n to=50n
set control_value = "$&control_end"

* noise current across the I tank, with the tails at their running currents
reset
alter vhold dc = $control_value
alter rhold = 1
noise v(xdut.ip, xdut.in) iinj lin 1 $f0_value $f0_value
set inoise_value = "$&inoise_spectrum"

* Leeson form, L = in^2 / (4 C^2 (2 pi offset)^2 A^2), one tank counted
* The coupled tanks make the driving-point admittance no simple LC, so the
* capacitance comes from the steady frequency and the inductor model's 4 nH.
let ctank = 1/((2*pi*$f0_value)^2*4e-9)
let inoise = $inoise_value
let amplitude = $amplitude_value
let offset = 2*pi*1e6
let pn = inoise^2/(4*ctank^2*offset^2*amplitude^2)
let pn_1mhz_dbc = 10*log10(pn)
let f0_ghz = $f0_value/1e9
let ctank_ff = ctank*1e15
let inoise_pa = inoise*1e12
let amplitude_mv = amplitude*1e3
echo "estimate from .noise, not a phase-noise simulation"
echo "pn_1mhz_dbc = $&pn_1mhz_dbc"
echo "f0_ghz = $&f0_ghz"
echo "ctank_ff = $&ctank_ff"
echo "tank_noise_pa = $&inoise_pa"
echo "tank_amplitude_mv = $&amplitude_mv"

* rppd noise against 4kTR
noise v(rnoise) itest lin 1 1e6 1e6
set rout_value = "$&onoise_spectrum"
ac lin 1 1e6 1e6
let rvalue = mag(v(rnoise))
let rout = $rout_value
let rppd_noise_ratio = rout^2/(4*1.380649e-23*$kelvin_value*rvalue)
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end
