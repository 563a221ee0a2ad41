.subckt gantank_bias iref pd sb en2f band2 ip in qp qn tail_i tail_q btail_i btail_q btail_2f twof_enable pre vdd vss

* POWER-DOWN INVERTERS
xinv_pd1_n pd_bar pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinv_pd1_p pd_bar pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_pd2_n pd_buf pd_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_pd2_p pd_buf pd_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* drives the mirror's footers and the parks
xinv_run_n run pd_buf vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
xinv_run_p run pd_buf vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u

* STANDBY INPUT
xinv_sb1_n sb_bar sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinv_sb1_p sb_bar sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_sb2_n sb_buf sb_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinv_sb2_p sb_buf sb_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* BUFFER ENABLE, pd and sb low
xnand_active_n1 active_bar run active_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnand_active_n2 active_mid sb_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnand_active_p1 active_bar run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnand_active_p2 active_bar sb_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* drives 120 um of buffer footers
xinv_active_n active active_bar vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
xinv_active_p active active_bar vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u

* SECOND-HARMONIC ENABLE, buffers enabled and en2f high
xnand_twof_n1 twof_enable_bar active twof_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnand_twof_n2 twof_mid en2f vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnand_twof_p1 twof_enable_bar active vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnand_twof_p2 twof_enable_bar en2f vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* drives 64 um of footer and the tap's own enable
xinv_twof_n twof_enable twof_enable_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xinv_twof_p twof_enable twof_enable_bar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.9p ad=0.6p ps=6.9u pd=4.6u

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

* Each core tail is a fixed base from the mirror and a boost leg set by the amplitude loop.
* The base and the held boost together (0.65 mA at codes 0 to 3, 0.9 mA at codes 4 to 7) are
* what the tank grows on after the release. They keep the device voltage under the 1.6 V limit
* at 1.32 V and -40 C with bcs capacitors, 60 uA and a coil of Q 16, where the envelope reaches
* its final amplitude before the loop is let go. The band2 leg still lifts codes 4 to 7, whose
* tank resistance is lowest.
* 18 units, 0.45 mA
xtail_i tail_i mirror source_tail_i vss sg13_lv_nmos w=23.4u l=0.5u ng=18 as=3.9p ad=3.51p ps=32u pd=28.8u
xfoot_tail_i source_tail_i release vss vss sg13_lv_nmos w=18u l=0.13u ng=9 as=3p ad=3p ps=23u pd=23u
* 10 units, 0.25 mA with band2
xtail_band_i tail_i mirror source_band_i vss sg13_lv_nmos w=13u l=0.5u ng=10 as=2.34p ad=1.95p ps=19.2u pd=16u
xfoot_band_i source_band_i band_enable vss vss sg13_lv_nmos w=10u l=0.13u ng=5 as=1.8p ad=1.8p ps=13.8u pd=13.8u
* 64 units, 16 times the boost diode
xtail_boost_i tail_i boost_gate source_boost_i vss sg13_lv_nmos w=83.2u l=0.5u ng=64 as=12.87p ad=12.48p ps=105.6u pd=102.4u
xfoot_boost_i source_boost_i release vss vss sg13_lv_nmos w=64u l=0.13u ng=32 as=10.2p ad=9.6p ps=78.2u pd=73.6u
xtail_q tail_q mirror source_tail_q vss sg13_lv_nmos w=23.4u l=0.5u ng=18 as=3.9p ad=3.51p ps=32u pd=28.8u
xfoot_tail_q source_tail_q release vss vss sg13_lv_nmos w=18u l=0.13u ng=9 as=3p ad=3p ps=23u pd=23u
xtail_band_q tail_q mirror source_band_q vss sg13_lv_nmos w=13u l=0.5u ng=10 as=2.34p ad=1.95p ps=19.2u pd=16u
xfoot_band_q source_band_q band_enable vss vss sg13_lv_nmos w=10u l=0.13u ng=5 as=1.8p ad=1.8p ps=13.8u pd=13.8u
xtail_boost_q tail_q boost_gate source_boost_q vss sg13_lv_nmos w=83.2u l=0.5u ng=64 as=12.87p ad=12.48p ps=105.6u pd=102.4u
xfoot_boost_q source_boost_q release vss vss sg13_lv_nmos w=64u l=0.13u ng=32 as=10.2p ad=9.6p ps=78.2u pd=73.6u

xbtail_i btail_i mirror source_btail_i vss sg13_lv_nmos w=78u l=0.5u ng=60 as=12.09p ad=11.7p ps=99.2u pd=96u
xfoot_btail_i source_btail_i active vss vss sg13_lv_nmos w=60u l=0.13u ng=30 as=9.6p ad=9p ps=73.6u pd=69u
xbtail_q btail_q mirror source_btail_q vss sg13_lv_nmos w=78u l=0.5u ng=60 as=12.09p ad=11.7p ps=99.2u pd=96u
xfoot_btail_q source_btail_q active vss vss sg13_lv_nmos w=60u l=0.13u ng=30 as=9.6p ad=9p ps=73.6u pd=69u
* 64 units, 1.6 mA for the second-harmonic output stage
xbtail_2f btail_2f mirror source_btail_2f vss sg13_lv_nmos w=83.2u l=0.5u ng=64 as=12.87p ad=12.48p ps=105.6u pd=102.4u
xfoot_btail_2f source_btail_2f twof_enable vss vss sg13_lv_nmos w=64u l=0.13u ng=32 as=10.2p ad=9.6p ps=78.2u pd=73.6u

* AMPLITUDE DETECTOR
* Four followers share one source, so peak rides about one Vgs below the highest of the four
* tank nodes, and I and Q see the same load. The replica sits at vdd, the tanks' common mode,
* at a lower current density, and the loop settles where peak meets level. Setting the point by a
* density ratio keeps it off iref and rppd, and its rise with temperature follows the buffers'
* need for swing. Both sinks are off in standby, and they settle again within the resume delay.
xdetect_ip vdd ip peak vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdetect_in vdd in peak vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdetect_qp vdd qp peak vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdetect_qn vdd qn peak vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* about 0.18 pF, and 12.5 uA lets peak follow a falling envelope at 70 mV/ns
xpeak_c peak vss cap_cmim w=11u l=11u
xpeak_sink peak mirror source_peak vss sg13_lv_nmos w=0.65u l=0.5u ng=1 as=0.2p ad=0.2p ps=2u pd=2u
xfoot_peak source_peak active vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlevel vdd vdd level vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xlevel_c level vss cap_cmim w=8u l=8u
* about 5 uA
xlevel_sink level mirror source_level vss sg13_lv_nmos w=1.3u l=2.5u ng=1 as=0.39p ad=0.39p ps=3.2u pd=3.2u
xfoot_level source_level active vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* In power-down both followers are parked at vdd, as are the error amplifier's nodes, the held level
* and the boost gate below. Left to leakage, those nodes float, and at ss and -40 C the operating point
* then needed more Newton iterations than ngspice allows by default, or converged only by device order.
xpeak_park peak run vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xlevel_park level run vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* ERROR AMPLIFIER
* peak and level sit only a Vgs below vdd, so the pair is NMOS. Both its drains end in PMOS diodes
* and the output is built from mirrors of each side, because a pair drain at the output drops into
* triode when the amplitude overshoots and then holds the boost at full. The 2 kOhm source resistors
* keep the gain from rising at -40 C as a bare pair's does, since the loop's gain is highest there.
* The tail is off until regulate, and in standby (resume, below).
* 2 units, 50 uA
xamp_tail amp_source mirror source_amp vss sg13_lv_nmos w=2.6u l=0.5u ng=2 as=0.78p ad=0.39p ps=6.4u pd=3.2u
xfoot_amp source_amp regulate foot_amp vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
xfoot_amp_resume foot_amp resume vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
xdegen_peak degen_peak amp_source vss rppd w=1u l=8u b=0
xdegen_level degen_level amp_source vss rppd w=1u l=8u b=0
xpair_peak amp_peak peak degen_peak vss sg13_lv_nmos w=16u l=0.5u ng=4 as=3.6p ad=2.4p ps=25.8u pd=17.2u
xpair_level amp_level level degen_level vss sg13_lv_nmos w=16u l=0.5u ng=4 as=3.6p ad=2.4p ps=25.8u pd=17.2u
xload_peak amp_peak amp_peak vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=6p ad=4.8p ps=43u pd=34.4u
xload_level amp_level amp_level vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=6p ad=4.8p ps=43u pd=34.4u
xsource_out control amp_peak vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=6p ad=4.8p ps=43u pd=34.4u
xturn_p amp_turn amp_level vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=6p ad=4.8p ps=43u pd=34.4u
xturn_n amp_turn amp_turn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.4p ad=1.2p ps=17.2u pd=8.6u
xsink_out control amp_turn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.4p ad=1.2p ps=17.2u pd=8.6u
* parked in power-down like the followers
xamp_park amp_source run vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpeak_load_park amp_peak run vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xlevel_load_park amp_level run vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xturn_park amp_turn pd_buf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* In standby and through the resume delay each load diode keeps 3 to 5 uA of its own, so the output
* mirrors stay biased and cancel. With the tail alone off, the diodes' decaying charge currents reached
* control for microseconds, and an amplifier parked at its rails kicked control up on resume.
xkeep_peak amp_peak mirror source_keep_peak vss sg13_lv_nmos w=0.3u l=1.5u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xfoot_keep_peak source_keep_peak resume_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xkeep_level amp_level mirror source_keep_level vss sg13_lv_nmos w=0.3u l=1.5u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xfoot_keep_level source_keep_level resume_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* LOOP FILTER
* The series resistor puts a zero near 4.5 ns, so the loop answers the weak end's missing amplitude
* at once and settles without ringing at the cold corners, where its gain is highest.
* about 5.7 kOhm and 0.8 pF
xfilter_r control filter vss rppd w=1u l=22u b=0
xfilter_c filter vdd cap_cmim w=23u l=23u

* HELD BOOST
* Until regulate the control node is held at the gate of a replica of the converter that carries
* half a unit, so the boost legs carry 0.2 mA. Holding it at vdd instead would leave a dead band of
* one PMOS threshold for the loop to cross. The replica's sink is off once the loop is let go.
xhold_sink hold_level mirror source_hold vss sg13_lv_nmos w=0.65u l=0.5u ng=1 as=0.2p ad=0.2p ps=2u pd=2u
xfoot_hold source_hold regulate_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhold_r vdd hold_degen vss rppd w=2u l=11u b=0
xhold_diode hold_level hold_level hold_degen vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=6p ad=4.8p ps=43u pd=34.4u
xhold_switch control regulate hold_level vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xhold_park hold_level run vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* STANDBY LEVEL
* Once the loop has been let go, standby sets the control node instead of holding it, so the tails
* restart on the same boost (0.7 to 0.85 mA) whatever sb captured and however long standby lasts. The
* level is a half-size replica of the converter on about the mirror's overdrive over 25 um of rppd,
* which rises with temperature and follows iref less than the base does.
xset_sink set_level mirror source_set vss sg13_lv_nmos w=5.2u l=0.5u ng=4 as=1.17p ad=0.78p ps=9.6u pd=6.4u
xset_r source_set set_low vss rppd w=1u l=25u b=0
xfoot_set set_low standby_hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xset_degen_r vdd set_degen vss rppd w=1u l=11u b=0
xset_diode set_level set_level set_degen vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=3p ad=2.4p ps=21.5u pd=17.2u
xset_park set_level standby_hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xset_switch_n control standby_hold set_level vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xset_switch_p control standby_hold_bar set_level vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* BOOST CONVERTER
* The 1.4 kOhm source resistor flattens the converter's gain, which for a bare PMOS rises steeply with
* the boost and again near its threshold at -40 C. It keeps running in standby, because a floating boost
* gate is lifted by the boost legs' sources as their footers open (to 1.18 V at ff, 1.32 V, 95 C).
xconvert_r vdd convert_degen vss rppd w=2u l=11u b=0
xconvert boost_gate control convert_degen vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=6p ad=4.8p ps=43u pd=34.4u
* 4 units
xboost_diode boost_gate boost_gate source_boost vss sg13_lv_nmos w=5.2u l=0.5u ng=4 as=1.17p ad=0.78p ps=9.6u pd=6.4u
xfoot_boost source_boost run vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
xboost_park boost_gate pd_buf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* REGULATION DELAY
* The loop is let go about 14 to 20 ns after the release. At -40 C the envelope has reached its plateau
* on the held boost by then (15 ns after the release at ff_cold_bcs), and the loop lifts it from there
* instead of pushing the boost up while the tanks are still growing. At 95 C the held boost does not
* start the tanks, and they wait for this delay: 21 to 32 ns (l = 110 um) gave 139 ns of start-up at ss,
* 1.08 V, 95 C, wcs, 40 uA, and this one 127 ns. Letting go 6 to 9 ns after the release (l = 35 um) gave
* 118 ns, but 1.582 V instead of 1.558 V across the devices at ff, 1.32 V, 95 C, bcs with a coil of Q 16.
* The delay runs from the timer, so standby leaves the loop regulating.
* about 36 kOhm and 0.6 pF
xregulate_r expired_buf regulate_delay vss rppd w=0.5u l=70u b=0
xregulate_c regulate_delay vss cap_cmim w=20u l=20u
xinv_regulate1_n regulate_bar regulate_delay vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinv_regulate1_p regulate_bar regulate_delay vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_regulate2_n regulate regulate_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinv_regulate2_p regulate regulate_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* LOOP HOLD IN STANDBY
* The error amplifier stops as soon as sb rises, and the standby level takes the control node. The amplifier
* starts again about 15 ns after sb falls, once the envelope is back, because at no swing its proportional
* kick would push the boost to full during the regrowth.
xresume_r sb_buf resume_delay vss rppd w=0.5u l=70u b=0
xresume_c resume_delay vss cap_cmim w=20u l=20u
xinv_resume1_n resume_delay_bar resume_delay vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinv_resume1_p resume_delay_bar resume_delay vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_resume2_n resume_late resume_delay_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinv_resume2_p resume_late resume_delay_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* resume, sb and its delayed copy both low
xnor_resume_n1 resume sb_buf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnor_resume_n2 resume resume_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnor_resume_p1 resume_mid sb_buf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnor_resume_p2 resume resume_late resume_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xinv_resume3_n resume_bar resume vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinv_resume3_p resume_bar resume vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* standby level enable, sb and regulate high
xnand_standby_hold_n1 standby_hold_bar sb_buf standby_hold_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnand_standby_hold_n2 standby_hold_mid regulate vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnand_standby_hold_p1 standby_hold_bar sb_buf vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnand_standby_hold_p2 standby_hold_bar regulate vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinv_standby_hold_n standby_hold standby_hold_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinv_standby_hold_p standby_hold standby_hold_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* RELEASE TIMER
* An RC sensed by an inverter at half the supply, so the delay follows neither iref nor vdd. A timer
* on a mirrored current releases 20 % later at 40 uA, which the weak end cannot spare. The bcs
* passives of the ss corners shorten it by about a fifth.
* about 57 kOhm and 1.3 pF
xtimer_c vdd timer cap_cmim w=29u l=29u
xtimer_reset timer run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtimer_r timer timer_low vss rppd w=0.5u l=110u b=0
xfoot_timer timer_low run vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsense_n expired timer vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsense_p expired timer vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_expired1_n expired_bar expired vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinv_expired1_p expired_bar expired vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_expired2_n expired_buf expired_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_expired2_p expired_buf expired_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* CORE TAIL ENABLE
* The core tails stay off until the release, so no core can start from noise while its mirror
* settles, and in standby. Their footers and the pre-charge command follow the timer edge or sb
* falling, two and three gate delays after it.
xnand_release_n1 release_bar expired_buf release_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnand_release_n2 release_mid sb_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnand_release_p1 release_bar expired_buf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnand_release_p2 release_bar sb_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* drives 164 um of footer gates and the band2 gate
xinv_release2_n release release_bar vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xinv_release2_p release release_bar vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.6p ad=2.4p ps=27.6u pd=18.4u

* band2 leg enable, release and band2
xnand_band_n1 band_enable_bar release band_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnand_band_n2 band_mid band2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnand_band_p1 band_enable_bar release vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnand_band_p2 band_enable_bar band2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* drives 20 um of footer gates
xinv_band_n band_enable band_enable_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xinv_band_p band_enable band_enable_bar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.9p ad=0.6p ps=6.9u pd=4.6u

* PRE-CHARGE COMMAND
* on from pd falling to the release, and in standby
* Once in standby for the resume delay, the command's high level drops to the gate voltage of a replica of
* the core's pre-charge switch at a third of its width on about 19 uA, so each tank steers about 60 uA instead
* of 108 uA. Before a release from pd and on entering standby the level is vdd. A low level as the command
* rises leaves its last inverter too weak to hold the gate against its own Miller kick, which took the gate
* to -0.21 V against a tank node at 1.45 V (1.66 V across the switch) at ff, 1.32 V, -40 C, bcs.
xnand_standby_n1 standby_bar run standby_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnand_standby_n2 standby_mid sb_buf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnand_standby_p1 standby_bar run vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnand_standby_p2 standby_bar sb_buf vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpre_full pre_supply resume_late vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.9p ad=0.6p ps=6.9u pd=4.6u
xpre_header pre_level_top standby_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpre_level_r pre_level_top pre_supply vss rppd w=0.5u l=70u b=0
xpre_replica pre_supply pre_supply pre_replica_foot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xfoot_pre_replica pre_replica_foot resume_late vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpre_n1 pre_bar pd_buf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpre_n2 pre_bar release vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpre_p1 pre_mid pd_buf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xpre_p2 pre_bar release pre_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xinv_pre1_n pre_buf pre_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinv_pre1_p pre_buf pre_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* fall under 60 ps into the core's switch gates
xinv_pre2_n pre pre_buf vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xinv_pre2_p pre pre_buf pre_supply vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

.ends gantank_bias
