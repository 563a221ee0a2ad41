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

Every figure below is from the schematic, with estimated wire loads, in the `signoff run signoff/gantank.toml`
that `.ci/run` made on 2026-12-23 in a clean clone of commit 789109d. It ran at the five locked corners and at two crossings kept as
corners (ff_cold_bcs and ss_cold_1v32: 1.32 V, -40 C, bcs capacitors). No layout is drawn yet, so no figure is
extracted, and the model that the model_agreement row needs is not built.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| coverage_low | at most 2.40 GHz | 2.352 GHz | ss_cold | tuning |
| coverage_high | at least 2.80 GHz | 2.877 GHz | ff_hot | tuning |
| coverage_overlap | at least 25 % | 42.9 % | ss_cold | tuning |
| startup_time | at most 150 ns | 79.3 ns | ss_hot, code 7 | startup |
| startup_quadrature | 85 to 95 deg | 89.61 deg | ff_cold_bcs, code 0 | startup |
| quadrature_typical | 88 to 92 deg | 90.00 deg | tt | quadrature |
| quadrature_mismatch | mean +- 3 sigma in 85 to 95 deg | 86.02 to 94.02 deg | tt, 30 samples | quadrature |
| swing | at least 300 mVpp | 362 mVpp | ss_hot, code 7 | startup |
| power | at most 20 mW | 6.46 mW | tt | quadrature |
| powerdown_current | at most 5 uA | 0.78 uA | ff_hot, code 7 | powerdown |
| device_voltage | at most 1.6 V | 1.580 V | ss_cold_1v32, code 0 | startup |
| function_typical | 2.40 to 2.80 GHz | 2.620 GHz | tt | quadrature |
| function | 2.40 to 2.80 GHz | 2.501 to 2.727 GHz | every corner | quadrature |
| model_agreement | at most 1 % | not measured | | model (not built) |
| phase_noise (stretch, estimate) | at most -112 dBc/Hz | -110.5 dBc/Hz | tt | noise |

The phase-noise figure is a Leeson estimate from `.noise` at the running operating point and counts one tank
only. ngspice has no periodic noise analysis, so it is no phase-noise simulation. The startup bench adds a seeded
random current across each tank, sized from the noise bench, in place of the device noise that transient runs
leave out.

The powerdown current is the sum of the magnitudes of the currents into vdd, iref, pd, band2..band0 and vtune,
with the bench reference supply 0.24 V below and 0.12 V above vdd.

## Commands

The main bench (the whole circuit at the typical corner, code 3, vtune 0.6 V) prints frequency, Q lag and power:

    make quadrature

The tests run the sign-off on every configuration in signoff/ and the project's own tests:

    make test

Both need the tool `signoff`, which is the project's sign-off and is installed on the machine, together with
ngspice 45 and the IHP SG13G2 kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.
`make test` installs pytest and numpy with pip where they are missing.

## Files

| Path | Contents |
|---|---|
| netlist/ | one SPICE subcircuit a block, and the top level gantank |
| benches/ | ngspice decks, the bench reference and loads, and the measurement scripts run after each deck |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | tests of the measurement scripts, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review, design notes and datasheet |
