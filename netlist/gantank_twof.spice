.subckt gantank_twof tail_i tail_q out2p out2n enable tail vdd vss

* ENABLE
xinv_enable_n enable_bar enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinv_enable_p enable_bar enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* BIAS
* Both gain stages are npn13G2 mirrors of one diode fed by rppd, so each stage's gain, Ic/VT times an rppd
* load, follows a ratio of rppd values. sg13_lv stages reach a gain of only 1 to 1.5 a stage at 6 GHz at the
* slow hot corner, where the tails carry 15 mV of second harmonic. With enable low every base sits at vss.
* Self-heating is off in every npn. Its thermal node went to NaN in the operating point with pd high at ff,
* 1.32 V, 95 C after the band code changed, and ngspice then found no operating point. The devices dissipate
* at most about 0.5 mW each.
* about 85 uA
xheader bias_top enable_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbias_r bias_top bias vss rppd w=0.5u l=8u b=0
xdiode bias bias vss vss npn13G2 Nx=1 selft=0
xpark bias enable_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* FIRST STAGE
* The tails sit one Vgs below the tank common mode, 0.5 to 1 V over the corners, so the stage is AC
* coupled. Bottom plates on the tails, whose own capacitance absorbs them. The stage is pseudo-differential
* because the two tails' second harmonics are already in antiphase.
xcouple_i base_i tail_i cap_cmim w=14u l=14u
xcouple_q base_q tail_q cap_cmim w=14u l=14u
xbase_r_i bias base_i vss rppd w=0.5u l=5u b=0
xbase_r_q bias base_q vss rppd w=0.5u l=5u b=0
* 8 emitters, about 0.6 mA a side
xfirst_i first_i base_i vss vss npn13G2 Nx=8 selft=0
xfirst_q first_q base_q vss vss npn13G2 Nx=8 selft=0
xload_first_i vdd first_i vss rppd w=2u l=6u b=0
xload_first_q vdd first_q vss rppd w=2u l=6u b=0

* SECOND STAGE
xcouple_second_i base_second_i first_i cap_cmim w=10u l=10u
xcouple_second_q base_second_q first_q cap_cmim w=10u l=10u
xbase_second_r_i bias base_second_i vss rppd w=0.5u l=5u b=0
xbase_second_r_q bias base_second_q vss rppd w=0.5u l=5u b=0
* 2 emitters, about 0.15 mA a side
xsecond_i second_i base_second_i vss vss npn13G2 Nx=2 selft=0
xsecond_q second_q base_second_q vss vss npn13G2 Nx=2 selft=0
xload_second_i vdd second_i vss rppd w=2u l=6u b=0
xload_second_q vdd second_q vss rppd w=2u l=6u b=0

* OUTPUT STAGE
* CML on the 1.6 mA tail from the bias block, into 100 fF a side
xout_i out2n second_i tail vss sg13_lv_nmos w=32u l=0.13u ng=16 as=5.4p ad=4.8p ps=41.4u pd=36.8u
xout_q out2p second_q tail vss sg13_lv_nmos w=32u l=0.13u ng=16 as=5.4p ad=4.8p ps=41.4u pd=36.8u
xload_out_p vdd out2p vss rppd w=4u l=5.6u b=0
xload_out_n vdd out2n vss rppd w=4u l=5.6u b=0
.ends gantank_twof
