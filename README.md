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
made on 2026-12-23 in a clean clone of commit a790d20, at the five locked corners and at two crossings kept as
corners (ff_cold_bcs and ss_cold_1v32: 1.32 V, -40 C, bcs capacitors). The bias block and the buffers are not
drawn, so they are simulated from their netlists with estimated wire loads on the nets between blocks
(inductor leads, buffer inputs, tail lines), and signoff labels these rows "schematic". Each run's cells.spice
names gantank_core "extracted by the project". The schematic column comes from `signoff sim
signoff/gantank.toml BENCH --schematic` runs of every bench at every corner on 2026-12-23, with the netlists of
commit 5e4f0f2, which this design still uses, and that commit's tuning deck of 55 ns a code. Its wire estimates
cover only the nets outside the drawn core, so it carries no wiring inside the core and reads about 1 % higher in
frequency than the extracted column. The model is held to the extracted core only, so the model row has no
schematic figure. Both configurations ended in SIGNOFF PASS in that run: signoff/gantank.toml with every row
met, the phase-noise stretch row missed and printed, and both planted faults caught, and signoff/gantank_core.toml
with DRC, LVS, pex, core_function and its fault. doc/datasheet.rst gives the macro's figures with their curves.
signoff/pending holds one item, the second-harmonic tap at the cores' common-mode node, which the specification
names as later work. The tail nodes stay ports of the core for it.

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
| model_agreement | at most 1 % | 0.63 % | ff_cold_bcs (0.41 to 0.63 over the corners) | not run | | model |
| core_function | 2.40 to 2.80 GHz | 2.536 to 2.735 GHz | every corner | | | core |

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

### Model

model/gantank.sv is a real-number SystemVerilog model of the macro for simulating the PLL around it. It takes
pd, band[2:0], vtune, vdd and the temperature, and gives the four outputs as logic, with I leading Q, and the
amplitude and frequency as reals. Its frequency solves the tank's phase condition with the coupling current
in quadrature, its amplitude follows the tail current and the inductor's parallel resistance, and after pd
falls its envelope grows from the pre-charge seed once the release delay has passed. An unknown or
out-of-range input is reported and drives the outputs unknown. model/gantank_tb.sv is its self-checking
testbench (`make model_tb`, run by the tests), which fails on any unknown output while the model runs.

The model bench (`model` in signoff/gantank.toml, the command benches/model.py) takes every parameter from
block runs at its corner and then compares. At each corner it runs:

- the inductor model (AC), for its inductance, series resistance and winding capacitance;
- the bias block from pd falling, for the release delay and the tail-current ratio of band2;
- the extracted core with the bias block from pd falling at code 3, vtune 0.6 V, for the final amplitude, the
  seed, the growth rate and the reference frequency;
- the extracted core with the bias block and buffers, both tanks driven by sines at that amplitude and 2.6 GHz,
  with Q behind and then ahead of I, at 11 settings (code 0 at five vtune points, codes 1, 2 and 4, a 25 %
  larger amplitude, vdd 60 mV higher and 20 C warmer), for the tank capacitances and the coupling pairs'
  transconductance, delay and amplitude exponent;
- the model in Icarus at every band code over vtune, and its start-up at the two band edges;
- the tuning deck, which is the whole circuit with the extracted core at every band code and both vtune ends.

It prints error_pct, the largest relative error of the model against the transistors over the 16 points, and
each point's two frequencies. The transistor side is the whole circuit, not the core alone. Its 10 ps step reads
0.13 to 0.22 % below a 5 ps step at tt (codes 0 and 7, both ends, plain ngspice runs of the tuning deck on
2026-12-23), which accounts for much of the model's lead over the transistors.

The model bench of the same CI run gave these errors (model less transistors, over the transistor frequency)
and coupling offsets (the model's frequency above its tank's own resonance):

| Corner | Largest error | At | Errors | Coupling offset |
|---|---|---|---|---|
| tt | 0.51 % | code 7, vtune 0.1 V | -0.15 to +0.51 % | 4.97 to 5.78 % |
| ss_cold | 0.52 % | code 7, vtune 0.1 V | -0.27 to +0.52 % | 4.90 to 5.76 % |
| ss_hot | 0.41 % | code 6, vtune 0.1 V | 0.00 to +0.41 % | 5.01 to 5.68 % |
| ff_cold | 0.61 % | code 7, vtune 0.1 V | -0.27 to +0.61 % | 4.90 to 5.81 % |
| ff_hot | 0.48 % | code 4, vtune 0.1 V | +0.05 to +0.48 % | 5.02 to 5.64 % |
| ff_cold_bcs | 0.63 % | code 7, vtune 0.1 V | -0.41 to +0.63 % | 4.81 to 5.72 % |
| ss_cold_1v32 | 0.55 % | code 7, vtune 0.1 V | -0.36 to +0.55 % | 4.90 to 5.81 % |

doc/datasheet.rst gives every point.

The planted fault coupling_polarity reverses the cross of the Q core's coupling pair in the schematic and the
layout alike. The cores then lock 180 degrees apart at the tank's own resonance, and the model, which keeps the
quadrature lock, misses by 5.61 to 7.35 % (7.35 % at ff_hot) in the faults check of the same CI run, past the 1 % limit at
every corner.

### Cost

The clean-clone `.ci/run` of commit a790d20 on 2026-12-23 took 6164 s user and 97 s system time (104.4
CPU-minutes) and 18.6 minutes on the otherwise idle 8-core machine, against the budget of 150 CPU-minutes. Each
simulation is one single-threaded ngspice process, and the model bench runs its simulations one after another, so
a run's CPU time is at most its wall time, which the run folders give. The longest runs were the model bench
(235 to 248 s at each corner, and 220 to 227 s at each corner of the fault coupling_polarity), the startup bench
(144 to 156 s) and the noise bench (165 s), with the runs sharing the cores, so no run came near 10 CPU-minutes.
The model bench alone is about 4 CPU-minutes a corner, 14 runs with its fault. The tuning deck was cut from 55 to
40 ns a code for it (design notes, Bench cost). The drawn core's own configuration took 18 s for its five core
benches.

Runs outside CI (crossings, band step, pd pulses, pre-charge sweep) are make targets. Their results are in
doc/runs_outside_ci.rst.

## Commands

The main bench (the whole circuit at the typical corner, code 3, vtune 0.6 V) prints frequency, Q lag and power:

    make quadrature

The tests build the core's layout and its extraction, run the sign-off on every configuration in signoff/ and
the project's own tests:

    make test

The model's testbench runs on its own with `make model_tb`, and the model bench at one corner with
`make bench BENCH=model CORNER=tt`.

Both need the tool `signoff`, which is the project's sign-off and is installed on the machine, together with
ngspice 45, Icarus Verilog, KLayout, Magic, Netgen and the IHP SG13G2 kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.
`make test` installs pytest and numpy with pip where they are missing.

## Files

| Path | Contents |
|---|---|
| netlist/ | one SPICE subcircuit a block, and the top level gantank |
| layout/ | the core's layout script (`make gds`), its picture and the finger merge of its extraction (`make extract`) |
| benches/ | ngspice decks, the bench reference and loads, and the measurement scripts run after each deck |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | tests of the measurement scripts, the model bench and the model, their inputs in tests/cases/, planted faults in tests/faults/ |
| model/ | the real-number SystemVerilog model and its testbench |
| doc/ | datasheet with its plots and their script (doc/plots.py), design review, design notes, runs outside CI and the picture of the core layout |
