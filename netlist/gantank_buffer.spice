.subckt gantank_buffer inp inn outp outn tail vdd vss
* loads
* 200 ohm, 4 um wide for the full 1.5 mA
xr1 vdd outp vss rppd w=4u l=2.8u b=0
xr2 vdd outn vss rppd w=4u l=2.8u b=0

* input pair
* 22 um / 0.3 um holds the offset part of the quadrature spread near 0.6 deg
xm1 outn inp tail vss sg13_lv_nmos w=22u l=0.3u ng=8 as=4.125p ad=3.3p ps=30.5u pd=24.4u
xm2 outp inn tail vss sg13_lv_nmos w=22u l=0.3u ng=8 as=4.125p ad=3.3p ps=30.5u pd=24.4u
.ends gantank_buffer
