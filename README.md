# gantank

gantank is a quadrature LC VCO hard macro for 2.40 to 2.80 GHz on IHP SG13G2, built from sg13_lv devices on a
1.2 V supply. It serves the clock-recovery PLL of a burst-mode optical-link receiver. The macro powers down between
bursts and restarts from a set phase, with I leading Q by 90 degrees.

Two NMOS cross-coupled cores are coupled in quadrature by pairs that share each core's tail. Each tank is a
center-tapped lumped inductor, a 3-bit binary band bank of MIM units and a pair of MOS varactors. The band bank
carries the technique of this design. An off band switch would normally leave its drain floating near ground,
and that junction capacitance eats tuning range. Here every off bottom plate is held at vdd through an rppd
resistor returned to the inverted band bit, so the junction is reverse-biased, and an on switch draws no current
because its resistors then see 0 V.

```
             vdd                 vdd
              |                   |
        +-----+------+      +-----+------+
        | inductor I |      | inductor Q |        lumped model, not drawn
        +--+------+--+      +--+------+--+
           ip     in           qp     qn
        +--+------+------------+------+--+
        |  gantank_core                   |<---- band2..band0, vtune
        |  switching and coupling pairs   |
        |  pre-charge, band banks,        |----> ip in qp qn ----+
        |  varactors, band inverters      |                      |
        +--+------------+-----------+-----+            +---------+---------+
         tail_i       tail_q       pre                 | gantank_buffer I  |--> outip outin
        +--+------------+-----------+-----+            | gantank_buffer Q  |--> outqp outqn
        |  gantank_bias                   |-- btail -->+-------------------+
        |  iref switch, mirror, tails,    |<---- iref, pd
        |  pd logic, release timer        |
        +---------------------------------+
```

## Results

Every row is judged with the drawn core's extraction in the `signoff run signoff/gantank.toml` that `.ci/run`
made on 2026-12-23 in a clean clone of commit ade75fa, at the five locked corners and at two crossings kept as
corners (ff_cold_bcs and ss_cold_1v32: 1.32 V, -40 C, bcs capacitors). The bias block and the buffers are not
drawn, so they are simulated from their netlists with estimated wire loads on the nets between blocks
(inductor leads, buffer inputs, tail lines), and signoff labels these rows "schematic". Each run's cells.spice
names gantank_core "extracted by the project". The schematic column comes from `signoff sim
signoff/gantank.toml BENCH --schematic` runs of every bench at every corner on 2026-12-23, with the netlists of
the same commit. Its wire estimates cover only the nets outside the drawn core, so it carries no wiring inside
the core and reads about 1 % higher in frequency than the extracted column. The model that the model_agreement row needs is not built.

| Row | Limit | Extracted core, worst | Where | Schematic, worst | Where | Bench |
|---|---|---|---|---|---|---|
| coverage_low | at most 2.40 GHz | 2.380 GHz | ss_cold | 2.383 GHz | ss_hot | tuning |
| coverage_high | at least 2.80 GHz | 2.882 GHz | ff_cold | 2.928 GHz | ff_cold | tuning |
| coverage_overlap | at least 25 % | 44.0 % | ss_cold | 44.2 % | ss_cold | tuning |
| startup_time | at most 150 ns | 87.2 ns | ss_hot | 87.8 ns | ss_hot | startup |
| startup_quadrature | 85 to 95 deg | 89.83 to 90.09 deg | every corner | 89.81 to 90.14 deg | every corner | startup |
| quadrature_typical | 88 to 92 deg | 89.98 deg | tt | 90.00 deg | tt | quadrature |
| quadrature_mismatch | mean +- 3 sigma in 85 to 95 deg | 87.48 to 92.66 deg | tt, 30 samples | 87.59 to 92.37 deg | tt, 30 samples | quadrature |
| swing | at least 300 mVpp | 347 mVpp | ss_hot | 345 mVpp | ss_hot | startup |
| power | at most 20 mW | 6.54 mW | tt | 6.54 mW | tt | quadrature |
| powerdown_current | at most 5 uA | 0.77 uA | ff_hot | 0.78 uA | ff_hot | powerdown |
| device_voltage | at most 1.6 V | 1.520 V | ff_cold_bcs | 1.523 V | ss_cold_1v32 | startup |
| function_typical | 2.40 to 2.80 GHz | 2.635 GHz | tt | 2.660 GHz | tt | quadrature |
| function | 2.40 to 2.80 GHz | 2.527 to 2.730 GHz | every corner | 2.544 to 2.763 GHz | every corner | quadrature |
| phase_noise (stretch, estimate) | at most -112 dBc/Hz | -105.5 dBc/Hz | tt | -105.7 dBc/Hz | tt | noise |
| core_function | 2.40 to 2.80 GHz | 2.536 to 2.735 GHz | every corner | | | core |
| model_agreement | at most 1 % | not measured | | not measured | | model (not built) |

The quadrature spread over the 30 fixed-seed mismatch samples at tt has a sigma of 0.86 degrees with the
extracted core (0.80 on the schematic). Its tank-node part is 0.51 degrees and the buffers' part
0.61 degrees. The drawn core alone (`signoff run signoff/gantank_core.toml`, same CI run, SIGNOFF PASS), between
its inductor models with bench tails and the buffers as its load, reads 2.642 GHz at tt, 2.735 at ss_cold,
2.735 at ss_hot, 2.548 at ff_cold and 2.536 at ff_hot, with a lag of 89.85 to 89.98 degrees at the tank
nodes, at code 3, vtune 0.6 V.
Its extracted tank nets carry 117.41 fF (ip), 117.66 fF (in), 117.38 fF (qp) and 117.66 fF (qn), so the I and
Q tanks differ by 0.03 fF or less.

The phase-noise figure is a Leeson estimate from `.noise` at the running operating point and counts one tank
only. ngspice has no periodic noise analysis, so it is no phase-noise simulation. The startup bench adds a seeded
random current across each tank, sized from the noise bench, in place of the device noise that transient runs
leave out.

The powerdown current is the sum of the magnitudes of the currents into vdd, iref, pd, band2..band0 and vtune,
with the bench reference supply 0.24 V below and 0.12 V above vdd.

The quadrature, tuning and noise benches take their operating point with pd low, the running state after the release,
with the positive tank nets held 20 mV low as the pre-charge holds them, and let the cores grow from there. The
startup bench covers the start from pd falling. The transient benches integrate with the trapezoidal rule at a
fixed 10 ps step and solve with KLU, except the noise bench, since ngspice refuses .noise with KLU. At tt, code 3, vtune 0.6 V the quadrature bench read 2.61959 GHz on the
first circuit's schematic, 0.17 % below a run with half the step (2.62407 GHz), and within 0.01 % of the gear
method at 5 ps that the benches used before. The design notes give each bench change with its figures.

### Cost

The clean-clone `.ci/run` of commit ade75fa on 2026-12-23 took 3765 s user and 64 s system time (63.8
CPU-minutes) and 11.7 minutes on the otherwise idle 8-core machine, against the budget of 150 CPU-minutes.
Each simulation is one single-threaded ngspice process, so its CPU time is at most its wall time, which the
run folders give. The longest runs were the startup bench at ff_cold_bcs and ss_cold_1v32 (188 and 187 s), the
tuning bench at ss_cold_1v32 and ff_cold (186 s each) and the noise bench at tt (185 s), with the runs
sharing the cores, so no run came near 10 CPU-minutes. The drawn core's own configuration took 21 s for its
five core benches.

Runs outside CI (crossings, band step, pd pulses, pre-charge sweep) are make targets. Their results are in
doc/runs_outside_ci.rst.

## Commands

The main bench (the whole circuit at the typical corner, code 3, vtune 0.6 V) prints frequency, Q lag and power:

    make quadrature

The tests build the core's layout and its extraction, run the sign-off on every configuration in signoff/ and
the project's own tests:

    make test

Both need the tool `signoff`, which is the project's sign-off and is installed on the machine, together with
ngspice 45, KLayout, Magic, Netgen and the IHP SG13G2 kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.
`make test` installs pytest and numpy with pip where they are missing.

## Files

| Path | Contents |
|---|---|
| netlist/ | one SPICE subcircuit a block, and the top level gantank |
| layout/ | the core's layout script (`make gds`), its picture and the finger merge of its extraction (`make extract`) |
| benches/ | ngspice decks, the bench reference and loads, and the measurement scripts run after each deck |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | tests of the measurement scripts, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review, design notes, runs outside CI and the picture of the core layout |
