.subckt bias pre pre_buf vdd vss
xinv_pre2_n pre pre_buf vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u ; fast fall
xinv_pre2_p pre pre_buf vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
.ends bias
