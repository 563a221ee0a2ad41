# gantank

gantank is a quadrature LC VCO hard macro for 2.40 to 2.80 GHz on IHP SG13G2, built from sg13_lv devices on a
1.2 V supply. It serves the clock-recovery PLL of a burst-mode optical-link receiver. The macro powers down between
bursts and restarts from a set phase, with I leading Q by 90 degrees. For short gaps between bursts it has a
standby state (sb) that keeps the reference, the mirror and the amplitude loop's state and restarts within
30 ns, and en2f turns on a CML output at twice the frequency, taken from the cores' common-mode nodes.

Two NMOS cross-coupled cores are coupled in quadrature by pairs that share each core's tail. Each tank is a
center-tapped lumped inductor, a 3-bit binary band bank of MIM units and a pair of MOS varactors. The band bank
carries the technique of this design. An off band switch would normally leave its drain floating near ground,
and that junction capacitance eats tuning range. Here every off bottom plate is held at vdd through an rppd
resistor returned to the inverted band bit, so the junction is reverse-biased, and an on switch draws no current
because its resistors then see 0 V.

The core tails follow the tank amplitude. Each tail is a fixed base from the reference mirror and a boost leg,
and a peak detector on all four tank nodes sets the boost through an error amplifier, so the swing holds over
the reference current, the coil and the corners that the integrator controls only loosely. Until the loop is
let go after the release, the tanks grow on a held current that is safe at the strong end.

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
        |  iref switch, mirror, tails,    |<---- iref, pd, sb, en2f
        |  amplitude loop, pd and sb      |<---- ip in qp qn (detector)
        |  logic, release timer           |
        +---------------------------------+
           tail_i, tail_q ---> gantank_twof (npn gain stages, CML) ---> out2p out2n
```

## Results

Every row is judged with the drawn core's extraction in the `signoff run signoff/gantank.toml` that `.ci/run`
made on 2026-12-24 in a clean clone of commit d0c92fc, at the five locked corners and at two crossings kept as
corners (ff_cold_bcs and ss_cold_1v32: 1.32 V, -40 C, bcs capacitors). The bias block and the buffers are not
drawn, so they are simulated from their netlists with estimated wire loads on the nets between blocks
(inductor leads, buffer inputs, detector taps, tail lines), and signoff labels these rows "schematic". Each
run's cells.spice names gantank_core "extracted by the project". Both configurations ended in SIGNOFF PASS: signoff/gantank.toml with spec 31 of 31 (the phase-noise stretch row missed and printed) and all three planted faults caught, and signoff/gantank_core.toml with DRC, LVS, pex, core_function and its fault.
signoff/pending lists what stays open, with its reason.

| Row | Limit | Extracted core, worst | Where | Bench |
|---|---|---|---|---|
| coverage_low | at most 2.4 GHz | 2.3367 GHz | ss_cold | tuning |
| coverage_high | at least 2.8 GHz | 2.8746 GHz | ff_hot | tuning |
| coverage_overlap | at least 25 % | 48.15 % | ss_cold | tuning |
| startup_time | at most 150 ns | 104.3 ns | ff_hot | startup |
| startup_quadrature | 85 to 95 deg | 89.55 to 90.23 deg | every corner | startup |
| quadrature_typical | 88 to 92 deg | 89.98 deg | tt | quadrature |
| quadrature_mismatch | 85 to 95 deg | 87.66 to 92.40 deg | tt, 3sigma of 30 samples | quadrature |
| swing | at least 300 mVpp | 382.1 mVpp | ss_cold | startup |
| power | at most 20 mW | 7.234 mW | tt | quadrature |
| powerdown_current | at most 5 uA | 1.246 uA | ff_hot | powerdown |
| device_voltage | at most 1.6 V | 1.549 V | ff_hot | startup |
| model_agreement | at most 1 % | 0.77 % | ff_cold_bcs | model |
| function_typical | 2.4 to 2.8 GHz | 2.6121 GHz | tt | quadrature |
| function | 2.4 to 2.8 GHz | 2.4916 to 2.7087 GHz | every corner | quadrature |
| phase_noise (stretch, estimate) | at most -112 dBc/Hz | -106.1 dBc/Hz | tt | noise |
| model_agreement_typical | at most 1 % | 0.6439 % | tt | model |
| twof_ratio | 1.999 to 2.001 | 1.99988 to 2.00038 | ss_cold, ff_hot | twof |
| twof_swing | at least 200 mVpp | 319.7 mVpp | ss_hot | twof |
| twof_loading | at most 0.5 deg | 0.054 deg | ff_hot | twof |
| restart_time | at most 30 ns | 14.00 ns | ss_hot | standby |
| restart_quadrature | 85 to 95 deg | 89.91 to 90.03 deg | ff_cold_bcs, ss_hot | standby |
| restart_device_voltage | at most 1.6 V | 1.500 V | ff_cold_bcs | standby |
| standby_current (stretch) | at most 300 uA | 250.4 uA | tt | standby |
| coverage_low_margin | at most 2.352 GHz | 2.3367 GHz | ss_cold | tuning |
| coverage_high_margin | at least 2.856 GHz | 2.8746 GHz | ff_hot | tuning |
| coverage_overlap_margin | at least 40 % | 48.15 % | ss_cold | tuning |
| swing_reference | at least 300 mVpp | 350.8 mVpp | ss_hot 40 uA | startup |
| startup_time_reference | at most 150 ns | 92.00 ns | ss_hot 40 uA | startup |
| device_voltage_reference | at most 1.6 V | 1.561 V | ff_hot 60 uA | startup |
| loop_overshoot | at most 20 % | 2.325 % | ff_cold | loop_stability |
| loop_settling | at most 30 ns | 24.16 ns | ss_hot | loop_stability |
| loop_startup_settling | at most 130 ns | 108.8 ns | ff_hot | loop_startup |
| loop_startup_overshoot | at most 25 % | 14.41 % | ss_hot | loop_startup |
| core_function | 2.40 to 2.80 GHz | 2.5185 to 2.7202 GHz | every corner | core |

The rows below the locked ones are the project's own. The twof rows come from the second-harmonic bench, which
raises en2f at 40 ns in steady oscillation, and the restart rows from the standby bench, which holds sb high
from 60 to 90 ns. Each runs at the corners that bound it, named with its reason in signoff/gantank.toml. The stretch row standby_current gates nothing. model_agreement_typical is model_agreement at tt alone,
which the fault coupling_polarity is judged by, so that its rerun takes one corner. The margin rows keep both band edges 2 % beyond the
specification's with the specification's coil, so that a coil 4 % off its value still covers the band. The
reference rows run the startup bench once more with 40 uA (ss_hot) and 60 uA (ff_hot) into iref. The loop rows
come from two benches of their own at the corners that bound them, each named with its reason in
signoff/gantank.toml.

The quadrature spread over the 30 fixed-seed mismatch samples at tt has a sigma of 0.79 degrees. The drawn core
alone (`signoff run signoff/gantank_core.toml`, same CI run) reads 2.6258 GHz at tt, 2.7201 at ss_cold, 2.7187 at ss_hot, 2.5319 at ff_cold and 2.5185 at ff_hot at code 3, vtune 0.6 V, with a lag of
89.83 to 89.98 degrees at the tank nodes. Its extracted tank nets carry 120.58 fF (ip), 119.65 fF (in), 120.55 fF (qp)
and 119.65 fF (qn), so the I and Q tanks differ by 0.03 fF or less.

The phase-noise figure is a Leeson estimate from `.noise` at the operating point of the noise deck, and counts
one tank only. ngspice has no periodic noise analysis, so it is no phase-noise simulation. The deck first runs
the oscillator for 50 ns and then holds the amplitude loop's control node at its running value (0.648 V at tt)
for the `.noise` run, so the tails carry their running currents; at full boost, as the operating point with pd
low would have it, the estimate read -101.9 dBc/Hz in the CI run of ad069cc. The startup bench adds a seeded random current across each tank, sized from
the noise bench, in place of the device noise that transient runs leave out.

The powerdown current is the sum of the magnitudes of the currents into vdd, iref, pd, band2..band0 and vtune,
with the bench reference supply 0.24 V below and 0.12 V above vdd.

The quadrature, tuning and noise benches take their operating point with pd low, with the positive tank nets
held 20 mV low as the pre-charge holds them, and let the cores grow from there. The loop then starts from full
boost and pulls back within about 25 ns. In a 100 ns run of the quadrature deck at tt the frequency over the
tuning bench's first window (17 to 25 ns) read 0.13 % below that of 80 to 100 ns, its second window (32 to 40 ns)
0.03 % below, and the quadrature window (30 to 50 ns) 0.02 % below, with 1.5 % more power. A run of the tuning
deck at tt started from the loop's settled state read code 7 and code 0 at vtune 0.1 V 0.045 and 0.021 % higher
than the tuning bench; signoff/pending lists this. The startup bench
covers the start from pd falling. The transient benches integrate with the trapezoidal rule at a fixed 10 ps step
and solve with KLU, except the noise bench, since ngspice refuses .noise with KLU.

### Margin against the integrator's parts

The integrator controls the reference current, the coil and the supply only loosely. The runs outside CI below
are make targets, with their tables in doc/runs_outside_ci.rst (`signoff sim` runs of 2026-12-24 of the
circuit of commit f8eb476).

| Condition | Range | Held | Shown by |
|---|---|---|---|
| reference current | 40 to 60 uA | every row at the crossings that bound one with 40 and 60 uA: start at most 126.3 ns and swing at least 342.0 mVpp with 40 uA, device voltage at most 1.571 V with 40 uA and 1.560 V with 60 uA (ff_hot_1v32_bcs, where the start-up overshoot sets it) | rows *_reference; `make crossings` |
| coil | 4 nH +- 4 %, Q 8 to 16 at 2.6 GHz | code 7 at vtune 0.1 V at most 2.3900 GHz with 3.84 nH at Q 8, code 0 at vtune 1.1 V at least 2.8074 GHz with 4.16 nH at Q 16; with 40 uA and Q 8 swing at least 335.0 mVpp and start at most 136.3 ns, with 60 uA and Q 16 device voltage at most 1.567 V | `make coils` |
| crossings | ss, ff, sf, fs with bcs, wcs and res bcs with cap wcs, 1.08 and 1.32 V, -40 and 95 C | every row at all 60 crossings and reference ends; device voltage at most 1.573 V (ff_hot_1v32_bcs), code 7 at vtune 0.1 V at most 2.3380 GHz, code 0 at vtune 1.1 V at least 2.8863 GHz | `make crossings` |
| iref pin capacitance | 2 and 5 pF | every row at ff_hot, ff_cold_bcs and ss_hot_1v08_wcs; the mirror settles before the release (40.6 to 52.0 ns after pd with 5 pF) | `make irefcap` |
| tuning gain | goal: largest over least at most 3 | 11.7 to 12.3 at tt, 19.2 to 20.8 at ss_cold, 10.9 to 11.8 at ff_cold | `make tuninggain` |
| supply pushing at code 3, vtune 0.6 V | goal: at most a third of the tuning gain | 0.98 of the gain at tt (-171 MHz/V), 0.93 at ss_cold, 0.97 at ff_cold | `make tuninggain` |

- At 95 C the held boost does not start the tanks, so every hot start waits for the amplitude loop to be let
  go. The regulation delay is about 14 to 20 ns after the release, and the slowest start, at ss with wcs
  passives, 1.08 V and 95 C, takes 118.1 ns at 50 uA, 126.3 ns with 40 uA and 136.3 ns with 40 uA and the coil of Q 8, against
  150 ns.
- The tuning-gain and pushing goals were missed after three recorded attempts, and a ratio of 3 is out of reach
  with sg13_lv MOS varactors whose gates sit at or below vdd (design notes, Varactor curve and supply pushing).
  Their figures are of commit 6b825ec, whose steady circuit is this one's.

### Amplitude loop

Each core tail is a base of 18 units (0.45 mA at 50 uA) and 10 more with band2, and a boost leg of 64 units on a
gate set by the loop. Four followers on the tank nodes share one source and are compared with a replica
follower at vdd at a lower current density, so the set point follows neither iref nor the rppd corner. An error
amplifier with mirrors of both sides integrates the difference on 5.7 kOhm and 0.8 pF, and a degenerated PMOS
converter drives the boost mirror. Until the loop is let go, about 14 to 20 ns after the release, the control is held
at a replica level that passes a boost of 0.2 mA, so the tanks grow on 0.65 mA (codes 0 to 3) or 0.9 mA
(codes 4 to 7), which is safe at the strong end. The release timer is an RC sensed at half the supply, so the
release (40.4 to 58.8 ns after pd over the corners) does not follow iref. The design notes give the attempts.

### Model

model/gantank.sv is a real-number SystemVerilog model of the macro for simulating the PLL around it. It takes
pd, sb, en2f, band[2:0], vtune, vdd and the temperature, and gives the four outputs and out2p and out2n as logic,
with I leading Q and the second-harmonic output at twice the frequency, and the amplitude and frequency as reals.
In standby every output sits high, and after sb falls the outputs resume after the restart delay that the model
bench's block run measured at the corner. Its frequency solves the tank's phase condition with the coupling current
in quadrature, its amplitude follows the tail current and the inductor's parallel resistance, and after pd
falls its envelope grows from the pre-charge seed once the release delay has passed. An unknown or
out-of-range input is reported and drives the outputs unknown. model/gantank_tb.sv is its self-checking
testbench (`make model_tb`, run by the tests), which fails on any unknown output while the model runs. It checks
both output modes, and a pd or sb edge in the off, waiting, standby and running states.

The model bench (`model` in signoff/gantank.toml, the command benches/model.py) takes every parameter from
block runs at its corner and then compares. At each corner it runs:

- the inductor model (AC), for its inductance, series resistance and winding capacitance;
- the bias block from pd falling, for the release delay and the tail-current ratio of band2;
- the extracted core with the bias block from pd falling at code 3, vtune 0.6 V, for 175 ns, for the final
  amplitude, the reference frequency, the loop's settled state, and the seed and growth rate of the steepest
  stage of the envelope, and then sb high for 10 ns, for the restart delay to 90 % of that amplitude;
- the extracted core with the bias block and buffers, started from that loop state, both tanks driven by sines
  at that amplitude and 2.6 GHz, with Q behind and then ahead of I, at 11 settings (code 0 at five vtune points,
  codes 1, 2 and 4, a 25 % larger amplitude, vdd 60 mV higher and 20 C warmer), for the tank capacitances and
  the coupling pairs' transconductance, delay and amplitude exponent;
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
| tt | 0.68 % | code 7, vtune 0.1 V | -0.19 to +0.68 % | 5.04 to 5.90 % |
| ss_cold | 0.48 % | code 7, vtune 0.1 V | -0.14 to +0.48 % | 4.79 to 5.56 % |
| ss_hot | 0.74 % | code 7, vtune 0.1 V | -0.10 to +0.74 % | 5.14 to 6.01 % |
| ff_cold | 0.54 % | code 3, vtune 0.1 V | -0.28 to +0.54 % | 4.93 to 5.38 % |
| ff_hot | 0.75 % | code 0, vtune 0.1 V | +0.38 to +0.75 % | 5.67 to 5.84 % |
| ff_cold_bcs | 0.80 % | code 7, vtune 0.1 V | -0.37 to +0.80 % | 4.78 to 5.76 % |
| ss_cold_1v32 | 0.79 % | code 7, vtune 0.1 V | -0.25 to +0.79 % | 4.83 to 5.92 % |

The band2 codes read about 0.2 % higher at tt than in the CI run of ad069cc (code 7 at vtune 0.1 V: +0.68
against +0.48 %). The bias block run takes the band2 tail ratio at 145 and 195 ns, while its loop, seeing no
swing, is still raising the boost. Let go sooner, the boost is further up at the first sample (3.49 against
3.25 mA at tt), so the ratio falls (1.164 against 1.246 at tt, plain ngspice runs of the CI run's bias deck with
the new and the old bias block), and the model's band2 amplitude and coupling follow. The ratio therefore
depends on the sampling time, which signoff/pending lists.

The loop holds the transistors' amplitude near its set point, while the model's amplitude still follows the
tail current, and the transistors grow on the held boost to a plateau at some corners before the loop lifts
them. The model's start-up therefore misses the startup bench's by up to about 21 ns (tt, code 7: 97.3 against
85.4 ns; ss_hot, code 7: 106.0 against 84.6 ns; ff_cold, code 0: 70.1 against 90.9 ns), which no row judges and
signoff/pending lists. Compared once at
tt, code 3, vtune 0.6 V with the supply and the temperature at their ends (`make modelterms`, commit 6b825ec),
the model reads +1.07 % at 1.08 V, -0.72 % at 1.32 V, +0.58 % at -40 C and +0.35 % at 95 C against +0.31 % at
1.2 V and 27 C. Its supply term is a first-order coefficient from driven runs, which miss the loop's own move
with the supply, so the model is held to 1 % only at each corner's own supply, as model_agreement asks, and
signoff/pending lists the supply term.

The planted fault coupling_polarity reverses the cross of the Q core's coupling pair in the schematic and the
layout alike. The cores then lock 180 degrees apart at the tank's own resonance, and the model, which keeps the
quadrature lock, misses by 6.28 % at tt in the faults check of the same CI run, which judges the fault by the
row model_agreement_typical at tt alone. In the CI run of ad069cc, which judged it at all seven corners, it missed
by 5.68 to 9.82 %, past the 1 % limit at every corner.

### Cost

The clean-clone `.ci/run` of commit d0c92fc on 2026-12-24 took 10438 s user and 132 s system time (176.2
CPU-minutes) and 30.4 minutes on the 8-core machine. That is over the budget of 150 CPU-minutes, and 52 more
than the run of f8eb476 (123.7), against the 20 that this step was allowed, so signoff/pending lists it. The
new rows cost the twof bench at three corners, the standby bench at three, the twof fault and the model
bench's longer start-up block run. The run of the commit before it, 38a734c, took 149.3 CPU-minutes with its
startup run at ff_hot stopped early by the operating-point failure that d0c92fc fixes. Each simulation is one
single-threaded ngspice process, so no run's CPU time exceeds its wall time. The standby bench took about 107
CPU-seconds a corner (`make standby`), and no run came near 10 CPU-minutes. On a 2-core machine the same run
would take about 90 minutes.

Runs outside CI are make targets (`make crossings`, `coils`, `irefcap`, `tuninggain`, `modelterms`, `bandstep`,
`pdpulse`, `precharge`, `standby`, `sbpulse`), and their results are in doc/runs_outside_ci.rst.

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
