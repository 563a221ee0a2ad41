.subckt gantank_varactor p n vtune

* Well, source and drain sit on vtune and the gates on the tank. 70 um by 0.5 um per side
* gives about 125 fF of differential swing over vtune 0.1 to 1.1 V with the gates at vdd.
xvp vtune p vtune vtune sg13_lv_pmos w=70u l=0.5u ng=28 as=11.25p ad=10.5p ps=84u pd=78.4u
xvn vtune n vtune vtune sg13_lv_pmos w=70u l=0.5u ng=28 as=11.25p ad=10.5p ps=84u pd=78.4u
.ends gantank_varactor
