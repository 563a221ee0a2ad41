tiny deck for the raw reader and netlist flattener tests
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

.subckt inner a b vss
r1 b gate 1k
r2 gate vss 1k
xm1 a gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.3p ad=0.3p ps=2.6u pd=2.6u ; gate swings -0.2 to 0.8 V against a drain at 0.8 V
.ends inner

.subckt outer p g vss
xcore p g vss inner
.ends outer

vdrain drain 0 0.8
vgate g 0 sin(0.6 1 1g)
xdut drain g 0 outer

.control
tran 20p 3.3n 0 20p
write tiny.raw
.endc
.end
