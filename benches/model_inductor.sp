gantank model block run: the inductor model driven across its ends
.include $ROOT/netlist/gantank_inductor.spice

vct ct 0 0
vp p 0 dc 0 ac 0.5
vn n 0 dc 0 ac 0.5 180
xl p n ct 0 gantank_inductor

.control
* The low point gives the series L and R, the high one the winding capacitance.
ac lin 1 100meg 100meg
let admittance = -(i(vp) - i(vn))/2/(v(p) - v(n))
let conductance = real(admittance)
let susceptance = imag(admittance)
echo "inductor_low_g = $&conductance"
echo "inductor_low_b = $&susceptance"
ac lin 1 2.6g 2.6g
let admittance = -(i(vp) - i(vn))/2/(v(p) - v(n))
let conductance = real(admittance)
let susceptance = imag(admittance)
echo "inductor_high_g = $&conductance"
echo "inductor_high_b = $&susceptance"
.endc
.end
