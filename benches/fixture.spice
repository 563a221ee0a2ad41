* BENCH PARTS
* not part of the macro

* A corner may set reference_current and iref_capacitance. signoff writes a corner's .param after a
* deck's body, and the last one counts. The model bench's own decks take the header first, so these
* defaults win there.
.param reference_current=50u iref_capacitance=0 reference_step=0

.subckt bench_iref out vref vss
* compliance-limited PMOS mirror on its own supply; the ideal reference sits
* behind the bench diode, outside the macro
iset ref vss {reference_current}
xm1 ref ref vref vref sg13_lv_pmos w=8u l=1u ng=4 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xm2 out ref vref vref sg13_lv_pmos w=8u l=1u ng=4 as=2.4p ad=2.4p ps=12.8u pd=12.8u
* the integrator's wiring on the iref pin, none unless a corner sets it (make irefcap)
cpin out vss {iref_capacitance}
.ends bench_iref

.subckt bench_load p n vss
* stated load, 100 fF per side at the bcs corner (111 fF typical)
xc1 p vss cap_cmim w=8.55u l=8.55u
xc2 n vss cap_cmim w=8.55u l=8.55u
.ends bench_load

.subckt bench_tail out enable vss
* core tail sink for the core's own bench, 1.15 mA, switched by a footer as in the bias block
iset vss ref 1.15m
xd ref ref vss vss sg13_lv_nmos w=59.8u l=0.5u ng=46 as=9.36p ad=8.97p ps=76.7u pd=73.6u
xm out ref foot vss sg13_lv_nmos w=59.8u l=0.5u ng=46 as=9.36p ad=8.97p ps=76.7u pd=73.6u
xf foot enable vss vss sg13_lv_nmos w=46u l=0.13u ng=23 as=7.2p ad=6.6p ps=56.6u pd=52.9u
.ends bench_tail

.subckt bench_buffer_tail out vdd vss
* buffer tail sink for the core's own bench, 1.5 mA
iset vss ref 1.5m
xd ref ref vss vss sg13_lv_nmos w=78u l=0.5u ng=60 as=12.09p ad=11.7p ps=99.2u pd=96u
xm out ref vss vss sg13_lv_nmos w=78u l=0.5u ng=60 as=12.09p ad=11.7p ps=99.2u pd=96u
.ends bench_buffer_tail
