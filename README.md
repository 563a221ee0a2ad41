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

The whole-circuit rows are judged on the schematic, with estimated wire loads, in the `signoff run
signoff/gantank.toml` that `.ci/run` made on 2026-12-23 in a clean clone of commit db04501. It ran at the five
locked corners and at two crossings kept as corners (ff_cold_bcs and ss_cold_1v32: 1.32 V, -40 C, bcs
capacitors). The core is drawn, DRC and LVS clean, and its extracted netlist is judged on its own in
`signoff run signoff/gantank_core.toml` of the same CI run. The whole circuit is not yet simulated with the
extracted core, because that netlist runs about 13 times slower than the schematic core (the core bench at tt: 225 against 17
CPU-seconds). The model that the
model_agreement row needs is not built.

| Row | Limit | Schematic worst | Where | Extracted core | Bench |
|---|---|---|---|---|---|
| coverage_low | at most 2.40 GHz | 2.352 GHz | ss_cold | | tuning |
| coverage_high | at least 2.80 GHz | 2.877 GHz | ff_hot | | tuning |
| coverage_overlap | at least 25 % | 42.9 % | ss_cold | | tuning |
| startup_time | at most 150 ns | 79.5 ns | ss_hot | | startup |
| startup_quadrature | 85 to 95 deg | 89.53 deg | ff_cold_bcs | | startup |
| quadrature_typical | 88 to 92 deg | 90.00 deg | tt | | quadrature |
| quadrature_mismatch | mean +- 3 sigma in 85 to 95 deg | 86.02 to 94.02 deg | tt, 30 samples | | quadrature |
| swing | at least 300 mVpp | 365 mVpp | ss_hot | | startup |
| power | at most 20 mW | 6.46 mW | tt | | quadrature |
| powerdown_current | at most 5 uA | 0.78 uA | ff_hot | | powerdown |
| device_voltage | at most 1.6 V | 1.583 V | ss_cold_1v32 | | startup |
| function_typical | 2.40 to 2.80 GHz | 2.620 GHz | tt | | quadrature |
| function | 2.40 to 2.80 GHz | 2.501 to 2.727 GHz | every corner | | quadrature |
| phase_noise (stretch, estimate) | at most -112 dBc/Hz | -110.5 dBc/Hz | tt | | noise |
| core_function | 2.40 to 2.80 GHz | | | 2.500 to 2.710 GHz, every corner | core |
| model_agreement | at most 1 % | not measured | | | model (not built) |

The extracted core alone, between its inductor models with bench tails and the buffers as its load, reads
2.611 GHz at tt, 2.710 at ss_cold, 2.700 at ss_hot, 2.523 at ff_cold and 2.500 at ff_hot (code 3, vtune
0.6 V). Its extracted tank nets carry 122.2 fF (ip), 124.6 fF (in), 122.9 fF (qp) and 124.9 fF (qn), so the
I and Q tanks differ by under 1 fF.

The phase-noise figure is a Leeson estimate from `.noise` at the running operating point and counts one tank
only. ngspice has no periodic noise analysis, so it is no phase-noise simulation. The startup bench adds a seeded
random current across each tank, sized from the noise bench, in place of the device noise that transient runs
leave out.

The powerdown current is the sum of the magnitudes of the currents into vdd, iref, pd, band2..band0 and vtune,
with the bench reference supply 0.24 V below and 0.12 V above vdd.

The transient benches integrate with the trapezoidal rule at a fixed 10 ps step. At tt, code 3, vtune 0.6 V
the quadrature bench reads 2.61959 GHz, 0.17 % below a run with half the step (2.62407 GHz), and within
0.01 % of the gear method at 5 ps that the benches used before.

### Cost

A clean-clone `.ci/run` of commit c91b26c on 2026-12-23, with nothing else running on the 8-core machine, took
8855 s user and 75 s system time (148.8 CPU-minutes) and 22.8 minutes. The same run of commit db04501, made
while other simulations shared the machine, took 164 CPU-minutes and 30.5 minutes, so the budget of 150
CPU-minutes is met only on an idle machine (listed in signoff/pending). The costliest runs, read from the ngspice processes
of the idle run, were the tuning bench (7.1 to 7.8 CPU-minutes a corner, worst at ff_cold_bcs), the extracted core bench (3.5 to 3.7)
and the startup bench (4.1 to 4.8). No run passed 10 CPU-minutes.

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
