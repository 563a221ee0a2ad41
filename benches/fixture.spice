* BENCH PARTS
* not part of the macro

.subckt bench_iref out vref vss
* compliance-limited PMOS mirror on its own supply; the ideal 50 uA sits
* behind the bench diode, outside the macro
iset ref vss 50u
xm1 ref ref vref vref sg13_lv_pmos w=8u l=1u ng=4 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xm2 out ref vref vref sg13_lv_pmos w=8u l=1u ng=4 as=2.4p ad=2.4p ps=12.8u pd=12.8u
.ends bench_iref

.subckt bench_load p n vss
* stated load, 100 fF per side at the bcs corner (111 fF typical)
xc1 p vss cap_cmim w=8.55u l=8.55u
xc2 n vss cap_cmim w=8.55u l=8.55u
.ends bench_load
