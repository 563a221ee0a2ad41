.subckt core ip in pre vss
xrpi ip prei vss rppd w=0.5u l=20u b=0
+ m=1
xrpq qp preq vss rppd w=0.5u l=20u b=0 ; l=20u is 0.1 mA
xpi prei pre vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtwin1 a b vss rppd w=1u l=2u
xtwin1 c d vss rppd w=1u l=2u
.ends core
