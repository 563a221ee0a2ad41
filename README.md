# gantank

gantank is a quadrature LC VCO hard macro for 2.40 to 2.80 GHz on IHP SG13G2, built from sg13_lv devices on a
1.2 V supply. It serves the clock-recovery PLL of a burst-mode optical-link receiver. The macro powers down between
bursts and restarts from a set phase, with I leading Q by 90 degrees. For short gaps between bursts it has a
standby state (sb) that keeps the reference and the mirror up, sets the amplitude loop to a standby level and
restarts within 30 ns at the sign-off corners, and en2f turns on a CML output at twice the frequency, taken from
the cores' common-mode nodes.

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
made on 2026-12-25 in a clean clone of commit a6b3357, at the five locked corners and at two crossings kept as
corners (ff_cold_bcs and ss_cold_1v32: 1.32 V, -40 C, bcs capacitors). The bias block and the buffers are not
drawn, so they are simulated from their netlists with estimated wire loads on the nets between blocks
(inductor leads, buffer inputs, detector taps, tail lines), and signoff labels these rows "schematic". Each
run's cells.spice names gantank_core "extracted by the project". Both configurations ended in SIGNOFF PASS:
signoff/gantank.toml with spec 33 of 33 (the phase-noise stretch row missed and printed) and all three planted
faults caught, and signoff/gantank_core.toml with DRC, LVS, pex, core_function and its fault. signoff/pending
lists what stays open, with its reason.

| Row | Limit | Extracted core, worst | Where | Bench |
|---|---|---|---|---|
| coverage_low | at most 2.4 GHz | 2.3361 GHz | ss_cold | tuning |
| coverage_high | at least 2.8 GHz | 2.8721 GHz | ff_hot | tuning |
| coverage_overlap | at least 25 % | 48.35 % | ss_cold | tuning |
| startup_time | at most 150 ns | 104.4 ns | ff_hot | startup |
| startup_quadrature | 85 to 95 deg | 89.72 to 90.23 deg | every corner | startup |
| quadrature_typical | 88 to 92 deg | 89.98 deg | tt | quadrature |
| quadrature_mismatch | 85 to 95 deg | 87.14 to 92.89 deg | tt, 3sigma of 30 samples | quadrature |
| swing | at least 300 mVpp | 382.1 mVpp | ss_cold | startup |
| power | at most 20 mW | 7.235 mW | tt | quadrature |
| powerdown_current | at most 5 uA | 1.260 uA | ff_hot | powerdown |
| device_voltage | at most 1.6 V | 1.549 V | ff_hot | startup |
| model_agreement | at most 1 % | 0.82 % | ss_cold_1v32 | tuning |
| function_typical | 2.4 to 2.8 GHz | 2.6121 GHz | tt | quadrature |
| function | 2.4 to 2.8 GHz | 2.4915 to 2.7087 GHz | every corner | quadrature |
| phase_noise (stretch, estimate) | at most -112 dBc/Hz | -106.1 dBc/Hz | tt | noise |
| model_agreement_typical | at most 1 % | 0.6528 % | tt | tuning |
| twof_ratio | 1.999 to 2.001 | 1.99996 to 2.00030 | ss_cold, ff_hot | twof |
| twof_swing | at least 200 mVpp | 319.6 mVpp | ss_hot | twof |
| twof_loading | at most 0.5 deg | 0.054 deg | ff_hot | twof |
| restart_time | at most 30 ns | 28.67 ns | ff_hot | standby |
| restart_quadrature | 85 to 95 deg | 89.93 to 89.98 deg | ff_cold_bcs, ss_hot | standby |
| restart_swing | at least 300 mVpp | 421.5 mVpp | ss_hot | standby |
| restart_device_voltage | at most 1.6 V | 1.527 V | ff_cold_bcs | standby |
| restart_device_voltage_reference | at most 1.6 V | 1.584 V | ff_hot 60 uA | standby |
| coverage_low_margin | at most 2.352 GHz | 2.3361 GHz | ss_cold | tuning |
| coverage_high_margin | at least 2.856 GHz | 2.8721 GHz | ff_hot | tuning |
| coverage_overlap_margin | at least 40 % | 48.35 % | ss_cold | tuning |
| swing_reference | at least 300 mVpp | 350.9 mVpp | ss_hot 40 uA | startup |
| startup_time_reference | at most 150 ns | 92.15 ns | ss_hot 40 uA | startup |
| device_voltage_reference | at most 1.6 V | 1.561 V | ff_hot 60 uA | startup |
| loop_overshoot | at most 20 % | 2.332 % | ff_cold | loop_stability |
| loop_settling | at most 30 ns | 24.17 ns | ss_hot | loop_stability |
| loop_startup_settling | at most 130 ns | 109.0 ns | ff_hot | loop_startup |
| loop_startup_overshoot | at most 25 % | 14.38 % | ss_hot | loop_startup |
| core_function | 2.40 to 2.80 GHz | 2.5185 to 2.7202 GHz | every corner | core |

The rows below the locked ones are the project's own. The twof rows come from the second-harmonic bench, which
raises en2f at 40 ns in steady oscillation, and the restart rows from the standby bench, which enters standby
straight from pd, from running and 5 ns after the regulation edge (Standby, below). Each runs at the corners
that bound it, named with its reason in signoff/gantank.toml. The standby current's stretch row runs in `make
standby` at tt. model_agreement_typical is model_agreement at tt alone,
which the fault coupling_polarity is judged by, so that its rerun takes one corner. The margin rows keep both band edges 2 % beyond the
specification's with the specification's coil, so that a coil 4 % off its value still covers the band. The
reference rows run the startup bench once more with 40 uA (ss_hot) and 60 uA (ff_hot) into iref. The loop rows
come from two benches of their own at the corners that bound them, each named with its reason in
signoff/gantank.toml.

The quadrature spread over the 30 fixed-seed mismatch samples at tt has a sigma of 0.96 degrees, against
0.79 degrees in the CI run of d0c92fc. The core did not change in this step, and the bias block gained the
standby level and the error amplifier's keep currents, which are off while running. Why the spread moved has
not been analysed. The drawn core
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
former tuning windows (17 to 25 ns, 32 to 40 ns) read 0.13 and 0.03 % below that of 80 to 100 ns, and the
quadrature window (30 to 50 ns) 0.02 % below, with 1.5 % more power. A run of the 40 ns tuning deck at tt
started from the loop's settled state read code 7 and code 0 at vtune 0.1 V 0.045 and 0.021 % higher than the
tuning bench. The tuning deck now measures from 15 to 20 ns and from 28 to 35 ns, which reads 0.018 to 0.030 %
lower at tt and 0.09 % lower at ff_hot, code 0, vtune 1.1 V (design notes, Bench cost); signoff/pending lists
this. The startup bench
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

### Standby

With sb high the core tails, the buffers and the tap are off, the pre-charge holds, and the reference, the
mirror, the release timer and the boost converter stay up. The error amplifier stops and keeps a few uA in each
of its load diodes, and once the loop has been let go a transmission gate ties its control node to a standby
level: a half-size replica of the converter on about the mirror diode's overdrive over rppd, which gives a
boost of about 0.7 to 0.85 mA a core and more hot than cold. The control node settles to the level with a time
constant of about 16 ns, so a standby of more than about 60 ns restarts from the same state whether it was
entered from running, straight from pd or just after the regulation edge, and however long it lasts. When sb
falls the tanks regrow from the pre-charge seed on that level, and the loop resumes about 15 ns later.

The standby bench enters standby in all three ways at code 7, vtune 0.1 V: sb high as pd falls until 120 ns,
then from running for 30 ns, and in a second run 5 ns after the regulation edge for 30 ns. It leaves the tank
noise out and lets the truncation error set the step up to 1 ns, which moved its restarts by -1.6 to +1.3 ns
against a fixed 10 ps step with tank noise (design notes, Standby). A standby entered straight from pd that ends
before the regulation edge (54 to 79 ns after pd falls) restarts as a start from pd, within the 150 ns of the
startup bench.

The longest standby run is 6 us at ff, 1.32 V, 95 C, bcs, 60 uA with code 0 at vtune 1.1 V (`make standby`,
2026-12-25). The control node read 0.79858 V 1 us after sb rose and 0.79859 V at 6 us, the current into the
filter was -0.005 nA at 0.5 us and +0.0006 nA at 5 us, and the restart took 8.70 ns with 1.581 V, as after a
100 ns standby. The restart figures therefore hold for any standby longer than about 60 ns.

The level gives the least boost where the tanks need the most. At the hot crossings at 1.08 V with wcs
passives the restart misses 30 ns, from pd at every one of them (up to 56.83 ns with 40 uA), and at
ff, 1.32 V, 95 C, bcs, 60 uA the entry from running puts 1.603 V on a pre-charge switch 0.3 ns after sb rises
(`make standby`, doc/runs_outside_ci.rst). Both are open in signoff/pending after three recorded attempts.
The standby current at tt is 262.0 uA (`make standby`, 2026-12-25) against the goal of 300 uA.

### Model

model/gantank.sv is a real-number SystemVerilog model of the macro for simulating the PLL around it. It takes
pd, sb, en2f, band[2:0], vtune, vdd and the temperature, and gives the four outputs and out2p and out2n as logic,
with I leading Q and the second-harmonic output at twice the frequency, and the amplitude and frequency as reals.
In standby every output sits high, and after sb falls the outputs resume after the restart delay that the tuning
bench's block run measured at the corner. Its frequency solves the tank's phase condition with the coupling current
in quadrature, its amplitude follows the tail current and the inductor's parallel resistance, and after pd
falls its envelope grows from the pre-charge seed once the release delay has passed. An unknown or
out-of-range input is reported and drives the outputs unknown. model/gantank_tb.sv is its self-checking
testbench (`make model_tb`, run by the tests), which fails on any unknown output while the model runs. It checks
both output modes, and a pd or sb edge in the off, waiting, standby and running states.

The tuning bench (`tuning` in signoff/gantank.toml, the command benches/tuning.py over benches/model.py) runs
the tuning deck once a corner for the coverage rows, takes every parameter of the model from block runs at the
same corner and then compares the two. At each corner it runs:

- the inductor model (AC), for its inductance, series resistance and winding capacitance;
- the bias block from pd falling, for the release delay and the tail-current ratio of band2;
- the tuning deck, which is the whole circuit with the extracted core at every band code, vtune 0.1 V measured
  from 15 to 20 ns and 1.1 V from 28 to 35 ns, beside the block runs below;
- the extracted core with the bias block from pd falling at code 3, vtune 0.6 V, for 175 ns, for the final
  amplitude, the reference frequency, the loop's settled state, and the seed and growth rate of the steepest
  stage of the envelope, and then sb high for 10 ns, for the restart delay to 90 % of that amplitude;
- the extracted core with the bias block and buffers, started from that loop state, both tanks driven by sines
  at that amplitude and 2.6 GHz for three cycles, with Q behind and then ahead of I, at 11 settings (code 0 at five vtune points,
  codes 1, 2 and 4, a 25 % larger amplitude, vdd 60 mV higher and 20 C warmer), for the tank capacitances and
  the coupling pairs' transconductance, delay and amplitude exponent;
- the model in Icarus at every band code over vtune, and its start-up at the two band edges.

It prints the coverage figures, model_error_pct, the largest relative error of the model against the transistors over the 16 points, and
each point's two frequencies. The transistor side is the whole circuit, not the core alone. Its 10 ps step reads
0.13 to 0.22 % below a 5 ps step at tt (codes 0 and 7, both ends, plain ngspice runs of the tuning deck on
2026-12-23), which accounts for much of the model's lead over the transistors.

The tuning bench of the same CI run gave these errors (model less transistors, over the transistor frequency)
and coupling offsets (the model's frequency above its tank's own resonance):

| Corner | Largest error | At | Errors | Coupling offset |
|---|---|---|---|---|
| tt | 0.65 % | code 7, vtune 0.1 V | -0.17 to +0.65 % | 5.00 to 5.82 % |
| ss_cold | 0.46 % | code 7, vtune 0.1 V | -0.12 to +0.46 % | 4.75 to 5.47 % |
| ss_hot | 0.75 % | code 7, vtune 0.1 V | -0.07 to +0.75 % | 5.10 to 5.97 % |
| ff_cold | 0.53 % | code 3, vtune 0.1 V | -0.26 to +0.53 % | 4.88 to 5.30 % |
| ff_hot | 0.74 % | code 0, vtune 0.1 V | +0.30 to +0.74 % | 5.65 to 5.79 % |
| ff_cold_bcs | 0.77 % | code 7, vtune 0.1 V | -0.35 to +0.77 % | 4.72 to 5.69 % |
| ss_cold_1v32 | 0.82 % | code 7, vtune 0.1 V | -0.22 to +0.82 % | 4.78 to 5.85 % |

The band2 codes read about 0.2 % higher at tt than in the CI run of ad069cc (code 7 at vtune 0.1 V: +0.68
against +0.48 %). The bias block run takes the band2 tail ratio at 145 and 195 ns, while its loop, seeing no
swing, is still raising the boost. Let go sooner, the boost is further up at the first sample (3.49 against
3.25 mA at tt), so the ratio falls (1.164 against 1.246 at tt, plain ngspice runs of the CI run's bias deck with
the new and the old bias block), and the model's band2 amplitude and coupling follow. The ratio therefore
depends on the sampling time, which signoff/pending lists.

The loop holds the transistors' amplitude near its set point, while the model's amplitude still follows the
tail current, and the transistors grow on the held boost to a plateau at some corners before the loop lifts
them. The model's start-up therefore misses the startup bench's by up to about 22 ns (tt, code 7: 96.9 against
85.7 ns; ss_hot, code 7: 107.9 against 85.9 ns; ff_cold, code 0: 70.1 against 91.4 ns), which no row judges and
signoff/pending lists. Compared once at
tt, code 3, vtune 0.6 V with the supply and the temperature at their ends (`make modelterms`, commit 6b825ec),
the model reads +1.07 % at 1.08 V, -0.72 % at 1.32 V, +0.58 % at -40 C and +0.35 % at 95 C against +0.31 % at
1.2 V and 27 C. Its supply term is a first-order coefficient from driven runs, which miss the loop's own move
with the supply, so the model is held to 1 % only at each corner's own supply, as model_agreement asks, and
signoff/pending lists the supply term.

The planted fault coupling_polarity reverses the cross of the Q core's coupling pair in the schematic and the
layout alike. The cores then lock 180 degrees apart at the tank's own resonance, and the model, which keeps the
quadrature lock, misses by 6.23 % at tt in the faults check of the same CI run, which judges the fault by the
row model_agreement_typical at tt alone. In the CI run of ad069cc, which judged it at all seven corners, it missed
by 5.68 to 9.82 %, past the 1 % limit at every corner.

### Cost

The clean-clone `.ci/run` of commit a6b3357 on 2026-12-25 took 21578 s user and 127 s system time (361.8
CPU-minutes) and 56.3 minutes on this 8-core machine, against the goal of 120 CPU-minutes and 25 minutes, and
left 1.6 GB of build output. The time of each run folder, from its first file to its last, with the runs side
by side as signoff starts them:

| Bench | Runs | Slowest run (min) | All runs (min) |
|---|---|---|---|
| tuning (deck and model, two ngspice processes a run) | 7 | 20.3 | 131.0 |
| startup | 9 | 20.5 | 109.5 |
| quadrature | 37 | 1.6 | 53.4 |
| standby | 4 | 3.9 | 14.3 |
| twof | 3 | 5.2 | 13.6 |
| loop_startup | 2 | 3.6 | 6.9 |
| loop_stability | 2 | 3.3 | 6.6 |
| noise | 1 | 5.5 | 5.5 |
| powerdown | 1 | 0.8 | 0.8 |
| faults (tuning at tt, twof at ss_hot, powerdown at ff_hot) | 3 | 6.7 | 10.6 |

The spec check took 2832 s and the faults 417 s of wall time, and the core's configuration, the extraction
and the tests about 3 minutes. The quadrature bench, whose deck did not change, took 53.4 minutes of run-folder
time here against 21.4 in the clean-clone run of 678190b (190.0 CPU-minutes, 31.9 minutes), and its deck at tt
alone took 63 CPU-seconds here with one other run on the machine against about 35 in the earlier runs. This
machine therefore ran about 2.5 times slower under CI's load, and the whole run scaled by that comes to about
145 CPU-minutes on the machine of the earlier runs (an estimate, not a run). The cuts and their figures are
in the design notes (Bench cost): one tuning bench in place of the tuning and model benches, a shorter
tuning deck, three drive cycles in the tank runs, the startup deck at 190 ns without the devices' internal
nodes, the twof deck at 75 ns, the power-down deck at 1 ns steps and the core deck at 36 ns. The later start
of the tank noise, a 40 ns quadrature deck and a 30 ns tuning deck moved figures by more than the step-size
tolerance and were not kept. The goal is not met, and signoff/pending lists it. The tuning bench runs its
deck beside its block runs, so its wall time stays under signoff's 30-minute limit for a run. On a 2-core
machine the same run would take about three hours.

Runs outside CI are make targets (`make crossings`, `coils`, `irefcap`, `tuninggain`, `tuningdeck`, `modelterms`, `bandstep`,
`pdpulse`, `precharge`, `standby`, `sbpulse`), and their results are in doc/runs_outside_ci.rst.

## Commands

The main bench (the whole circuit at the typical corner, code 3, vtune 0.6 V) prints frequency, Q lag and power:

    make quadrature

The tests build the core's layout and its extraction, run the sign-off on every configuration in signoff/ and
the project's own tests:

    make test

The model's testbench runs on its own with `make model_tb`, and the tuning bench, with the model's fit and
comparison, at one corner with `make bench BENCH=tuning CORNER=tt`.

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
| tests/ | tests of the measurement scripts, the tuning bench and the model, their inputs in tests/cases/, planted faults in tests/faults/ |
| model/ | the real-number SystemVerilog model and its testbench |
| doc/ | datasheet with its plots and their script (doc/plots.py), design review, design notes, runs outside CI and the picture of the core layout |
