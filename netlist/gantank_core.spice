.include gantank_bank.spice
.include gantank_varactor.spice

.subckt gantank_core ip in qp qn tail_i tail_q pre band2 band1 band0 vtune vdd vss

* SWITCHING PAIRS
* Wide enough for a start-up margin at ff_hot, code 7. L of 0.2 um for quadrature matching.
* The coupling pairs are as wide as the switching pairs, which about halves the lag's sensitivity
* to tank and switch mismatch against a coupling of half the switching width.
xsip ip in tail_i vss sg13_lv_nmos w=120u l=0.2u ng=30 as=19.2p ad=18p ps=137.6u pd=129u
xsin in ip tail_i vss sg13_lv_nmos w=120u l=0.2u ng=30 as=19.2p ad=18p ps=137.6u pd=129u
xsqp qp qn tail_q vss sg13_lv_nmos w=120u l=0.2u ng=30 as=19.2p ad=18p ps=137.6u pd=129u
xsqn qn qp tail_q vss sg13_lv_nmos w=120u l=0.2u ng=30 as=19.2p ad=18p ps=137.6u pd=129u

* COUPLING PAIRS
* I takes Q straight and Q takes I crossed, and the gate resistors
* delay the coupling by about 25 degrees at mid band (22 to 28 over the range). The lag makes
* the mode with I leading Q grow faster, so the phase sequence does not depend on the seed.
* The gate resistors are 3 um wide for matching, so they keep the RC of the wider gates.
xcip ip gqp tail_i vss sg13_lv_nmos w=120u l=0.2u ng=30 as=19.2p ad=18p ps=137.6u pd=129u
xcin in gqn tail_i vss sg13_lv_nmos w=120u l=0.2u ng=30 as=19.2p ad=18p ps=137.6u pd=129u
xcqp qp gin tail_q vss sg13_lv_nmos w=120u l=0.2u ng=30 as=19.2p ad=18p ps=137.6u pd=129u
xcqn qn gip tail_q vss sg13_lv_nmos w=120u l=0.2u ng=30 as=19.2p ad=18p ps=137.6u pd=129u
xrgqp qp gqp vss rppd w=3u l=2.1u b=0
xrgqn qn gqn vss rppd w=3u l=2.1u b=0
xrgin in gin vss rppd w=3u l=2.1u b=0
xrgip ip gip vss rppd w=3u l=2.1u b=0

* PRE-CHARGE
* About 0.1 mA through one half of each inductor while pre is high. The resistor sits on the
* tank side so that the switch keeps its full gate drive.
xrpi ip prei vss rppd w=0.5u l=20u b=0
xpi prei pre vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xrpq qp preq vss rppd w=0.5u l=20u b=0
xpq preq pre vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* BAND INVERTERS
* Minimum size is enough because they only drive the plate resistors.
xinvn2 band2n band2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinvp2 band2n band2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xinvn1 band1n band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinvp1 band1n band1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xinvn0 band0n band0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinvp0 band0n band0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* TANK CAPACITORS
xbanki ip in band2 band1 band0 band2n band1n band0n vss gantank_bank
xbankq qp qn band2 band1 band0 band2n band1n band0n vss gantank_bank
xvari ip in vtune gantank_varactor
xvarq qp qn vtune gantank_varactor

* The fixed capacitor sets the top of the range. It is split into anti-parallel halves so
* that its bottom-plate parasitic loads both tank nodes equally. Halves of 9.4 by 9.8 um take off
* what the wider varactor and the detector taps add at vtune 1.1 V, where the regulated swing is
* largest at ff_hot. The narrow side keeps the TopMetal1 bridges clear of the plates.
xfixip ip in cap_cmim w=9.4u l=9.8u
xfixin in ip cap_cmim w=9.4u l=9.8u
xfixqp qp qn cap_cmim w=9.4u l=9.8u
xfixqn qn qp cap_cmim w=9.4u l=9.8u
.ends gantank_core
