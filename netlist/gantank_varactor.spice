.subckt gantank_varactor p n vtune

* Well, source and drain sit on vtune and the gates on the tank. 81.2 um by 0.5 um per side
* gives about 145 fF of differential swing over vtune 0.1 to 1.1 V with the gates at vdd,
* which with the wider bank units puts the band edges at least 2 % beyond 2.40 and 2.80 GHz.
xvp vtune p vtune vtune sg13_lv_pmos w=81.2u l=0.5u ng=28 as=13.05p ad=12.18p ps=96u pd=89.6u
xvn vtune n vtune vtune sg13_lv_pmos w=81.2u l=0.5u ng=28 as=13.05p ad=12.18p ps=96u pd=89.6u
.ends gantank_varactor
