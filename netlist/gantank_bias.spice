.subckt gantank_bias iref pd band2 tail_i tail_q btail_i btail_q pre vdd vss

* POWER-DOWN INVERTERS
xinv_pd1_n pd_bar pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinv_pd1_p pd_bar pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_pd2_n pd_buf pd_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_pd2_p pd_buf pd_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* drives 245 um of footer gates
xinv_run_n run pd_buf vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
xinv_run_p run pd_buf vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u

* REFERENCE SWITCH
* The pin is left open in power-down and rises to the bench supply, which can sit above vdd.
* The switch well is therefore tied to the pin, so no junction conducts from the pin into vdd.
* 70 mV drop running, 0.12 uA off with the pin at 1.44 V
xswitch_p mirror pd_buf iref iref sg13_lv_pmos w=12u l=0.3u ng=2 as=3.6p ad=1.8p ps=25.2u pd=12.6u

* MIRROR GATE PULL-DOWN
* The pull-down lets go about 2.5 ns after the switch closes, so the charge held on the pin goes to vss first.
* The RC shrinks at the ss corners with the bcs passives, and the slower gates there make up part of it.
* about 7.3 kOhm
xdelay_r run delay vss rppd w=1u l=28u b=0
xdelay_c delay vss cap_cmim w=15u l=15u
xinv_hold1_n hold_bar delay vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinv_hold1_p hold_bar delay vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_hold2_n hold_buf hold_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinv_hold2_p hold_buf hold_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_hold3_n hold hold_buf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinv_hold3_p hold hold_buf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* holds the gate under 0.15 V while the pin discharges
xpulldown mirror hold vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* DIODE AND TAILS
* Every leg has a footer of the same density, because a tail with its gate at vss still leaks
* 1 to 1.5 uA at ff_hot. The footers drop about 20 mV and keep the legs matched.
* 2 units of 1.3 um, Vov 0.21 V at the cold corners
xdiode mirror mirror source_ref vss sg13_lv_nmos w=2.6u l=0.5u ng=2 as=0.78p ad=0.39p ps=6.4u pd=3.2u
xfoot_ref source_ref run vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Codes 0 to 3 sit highest, where the tank's parallel resistance is largest, so their tails
* drop the band2 leg. That holds the swing within the 1.6 V device limit at 1.32 V with bcs
* capacitors and still leaves codes 4 to 7 their full 1.5 mA for the slow corners.
* 46 units, 1.15 mA
xtail_i tail_i mirror source_tail_i vss sg13_lv_nmos w=59.8u l=0.5u ng=46 as=9.36p ad=8.97p ps=76.7u pd=73.6u
xfoot_tail_i source_tail_i release vss vss sg13_lv_nmos w=46u l=0.13u ng=23 as=7.2p ad=6.6p ps=56.6u pd=52.9u
* 14 units, 0.35 mA with band2
xtail_band_i tail_i mirror source_band_i vss sg13_lv_nmos w=18.2u l=0.5u ng=14 as=3.12p ad=2.73p ps=24.2u pd=22.4u
xfoot_band_i source_band_i boost vss vss sg13_lv_nmos w=14u l=0.13u ng=7 as=2.4p ad=1.8p ps=17.8u pd=16.1u
xtail_q tail_q mirror source_tail_q vss sg13_lv_nmos w=59.8u l=0.5u ng=46 as=9.36p ad=8.97p ps=76.7u pd=73.6u
xfoot_tail_q source_tail_q release vss vss sg13_lv_nmos w=46u l=0.13u ng=23 as=7.2p ad=6.6p ps=56.6u pd=52.9u
xtail_band_q tail_q mirror source_band_q vss sg13_lv_nmos w=18.2u l=0.5u ng=14 as=3.12p ad=2.73p ps=24.2u pd=22.4u
xfoot_band_q source_band_q boost vss vss sg13_lv_nmos w=14u l=0.13u ng=7 as=2.4p ad=1.8p ps=17.8u pd=16.1u

xbtail_i btail_i mirror source_btail_i vss sg13_lv_nmos w=78u l=0.5u ng=60 as=12.09p ad=11.7p ps=99.2u pd=96u
xfoot_btail_i source_btail_i run vss vss sg13_lv_nmos w=60u l=0.13u ng=30 as=9.6p ad=9p ps=73.6u pd=69u
xbtail_q btail_q mirror source_btail_q vss sg13_lv_nmos w=78u l=0.5u ng=60 as=12.09p ad=11.7p ps=99.2u pd=96u
xfoot_btail_q source_btail_q run vss vss sg13_lv_nmos w=60u l=0.13u ng=30 as=9.6p ad=9p ps=73.6u pd=69u

* RELEASE TIMER
* The sense PMOS works against a mirrored sink instead of an NMOS, so it trips one PMOS Vgs below vdd.
* That step grows at the ss corners, where the bcs MIM shrinks, and the release stays near 60 ns.
* 25 uA
xtimer_leg timer mirror source_timer vss sg13_lv_nmos w=1.3u l=0.5u ng=1 as=0.39p ad=0.39p ps=3.2u pd=3.2u
xfoot_timer source_timer run vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* about 1.6 pF
xtimer_c vdd timer cap_cmim w=33u l=33u
xtimer_reset timer run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

xsense_p expired timer vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* 1 unit, keeps 30 uA after the release
xsense_n expired mirror vss vss sg13_lv_nmos w=1.3u l=0.5u ng=1 as=0.39p ad=0.39p ps=3.2u pd=3.2u
xsense_reset expired pd_buf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinv_expired1_n expired_bar expired vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinv_expired1_p expired_bar expired vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_expired2_n expired_buf expired_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_expired2_p expired_buf expired_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* CORE TAIL ENABLE
* The core tails stay off until the release, so no core can start from noise while its mirror
* settles. Their footers and the pre-charge command both follow the timer edge, two and three
* gate delays after it.
xinv_release1_n release_bar expired_buf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_release1_p release_bar expired_buf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* drives 92 um of footer gates and the band2 gate
xinv_release2_n release release_bar vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
xinv_release2_p release release_bar vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u

* band2 leg enable, release and band2
xnand_boost_n1 boost_bar release boost_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnand_boost_n2 boost_mid band2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnand_boost_p1 boost_bar release vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnand_boost_p2 boost_bar band2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* drives 28 um of footer gates
xinv_boost_n boost boost_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xinv_boost_p boost boost_bar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.9p ad=0.6p ps=6.9u pd=4.6u

* PRE-CHARGE COMMAND
xpre_n1 pre_bar pd_buf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpre_n2 pre_bar expired_buf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpre_p1 pre_mid pd_buf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xpre_p2 pre_bar expired_buf pre_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xinv_pre1_n pre_buf pre_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_pre1_p pre_buf pre_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* fall under 60 ps into the core's switch gates
xinv_pre2_n pre pre_buf vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xinv_pre2_p pre pre_buf vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

.ends gantank_bias
