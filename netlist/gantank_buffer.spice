.subckt gantank_buffer inp inn outp outn tail vdd vss
* loads
* 200 ohm, 4 um wide for the full 1.5 mA
xr1 vdd outp vss rppd w=4u l=2.8u b=0
xr2 vdd outn vss rppd w=4u l=2.8u b=0

* input pair
* L 0.2 um for offset, W held to 25 fF on the tank
xm1 outn inp tail vss sg13_lv_nmos w=11u l=0.2u ng=4 as=2.475p ad=1.65p ps=18.3u pd=12.2u
xm2 outp inn tail vss sg13_lv_nmos w=11u l=0.2u ng=4 as=2.475p ad=1.65p ps=18.3u pd=12.2u
.ends gantank_buffer
