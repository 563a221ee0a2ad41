.subckt gantank_bank_unit p n b bn vss

* Plates of 9.9 by 10.6 um give a 66 fF differential step once the off-state plate load is
* taken off. That is just under half the varactor swing, so adjacent bands still overlap by
* 40 % at 1.08 V, where the varactor swing is least.
xcp p bp cap_cmim w=9.9u l=10.6u
xcn n bm cap_cmim w=9.9u l=10.6u

* SWITCHES
* The main switch carries the tank current and sets the on-state Q (about 55 at 2.5 GHz).
* Odd fingers put equal diffusion on both plates. The shunts only hold the plates at vss.
xmain bp b bm vss sg13_lv_nmos w=40u l=0.13u ng=5 as=7.2p ad=7.2p ps=49.8u pd=49.8u
xshp bp b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xshn bm b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* PLATE BIAS
* Off plates are pulled to vdd by the inverted bit, so the switch junctions are reverse-biased
* and add the least capacitance. About 66 kOhm with the plate load settles in about 13.5 ns.
xrp bp bn vss rppd w=0.5u l=128u b=0
xrn bm bn vss rppd w=0.5u l=128u b=0
.ends gantank_bank_unit

.subckt gantank_bank p n b2 b1 b0 b2n b1n b0n vss

* Each bit is made of whole units, so its resistors and parasitics scale with its weight.

* BIT 0
xbit0_0 p n b0 b0n vss gantank_bank_unit

* BIT 1
xbit1_0 p n b1 b1n vss gantank_bank_unit
xbit1_1 p n b1 b1n vss gantank_bank_unit

* BIT 2
xbit2_0 p n b2 b2n vss gantank_bank_unit
xbit2_1 p n b2 b2n vss gantank_bank_unit
xbit2_2 p n b2 b2n vss gantank_bank_unit
xbit2_3 p n b2 b2n vss gantank_bank_unit

.ends gantank_bank
