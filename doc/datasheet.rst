gantank datasheet
=================

gantank is a quadrature LC VCO hard macro for 2.40 to 2.80 GHz on IHP SG13G2, built from sg13_lv devices on
one 1.2 V supply. Two NMOS cross-coupled cores are locked in quadrature by coupling pairs, so the Q output lags
the I output by 90 degrees. A 3-bit band code selects one of eight overlapping bands and vtune tunes within
the band. The macro powers down between bursts, and after pd falls it restarts from a set phase with I leading
Q. An amplitude loop sets the core tails from a peak detector on the tanks, so the swing holds over the
reference current and the coil. It is meant for the clock-recovery PLL of a burst-mode receiver.

Every figure below names its source and its run:

- extracted: the drawn core's merged extraction, with the bias block and the buffers from their netlists and
  estimated wire loads on the nets between blocks, in the sign-off run named in the results;
- schematic: every block from its netlist;
- model: the real-number model (model/gantank.sv) with the parameters that the model bench took from block
  runs at the same corner.

Ports
-----

=============  =========  ==================  ===========================================================
Port           Direction  Level               Use
=============  =========  ==================  ===========================================================
vdd, vss       supply     1.08 to 1.32 V      one supply and one ground
pd             in         CMOS                high powers down; the falling edge starts the oscillator
sb             in         CMOS                high puts the running macro in standby; the falling edge restarts it
en2f           in         CMOS                high turns the second-harmonic output on
band2..band0   in         CMOS                band code; code 0 is the highest band
vtune          in         0.1 to 1.1 V        fine tuning, from the loop filter; frequency rises with vtune
iref           in         40 to 60 uA sunk    from a mirror on its own supply; left open in power-down
outip, outin   out        CML                 I output, for 100 fF per side
outqp, outqn   out        CML                 Q output, for 100 fF per side; lags I by 90 degrees
out2p, out2n   out        CML                 second harmonic, 4.5 to 6.1 GHz, for 100 fF per side
=============  =========  ==================  ===========================================================

States
------

pd has priority over sb, and sb over en2f. Each figure names its source, and every run is a `signoff sim` run
of 2026-12-24 of the extracted core with the other blocks from their netlists.

====  ====  ====  ===========================================  ============================  ==============================
pd    sb    en2f  State                                        Current, tt                   Back to 90 % amplitude
====  ====  ====  ===========================================  ============================  ==============================
1     any   any   off, leakage only                            1.244 uA at ff_hot (worst)    start-up from pd falling, below
0     1     any   standby: reference, mirror, release timer    277.4 uA (standby bench)      11.6 ns at tt, 14.0 ns at
                  and the loop's state held; core tails,                                     ss_hot after sb falls (standby
                  buffers and tap off; pre-charge held at                                    bench); model: its block run's
                  about 60 uA a tank                                                         delay (7.98 ns at tt)
0     0     0     running, I and Q outputs                     7.233 mW at code 3            -
0     0     1     running, with the second-harmonic output     10.78 mW (code 0), 12.26 mW   the 2f output within 13 to 14
                                                               (code 7), twof bench          ns of en2f rising, tt
====  ====  ====  ===========================================  ============================  ==============================

A restart is timed from the standby's own entry. Standby entered straight from pd, with sb high as pd falls,
holds the loop's held boost instead of a running state, and its restart after sb falls took 35.2 ns at tt and
41.9 ns at ss_hot (`make sbpulse`). sb pulsed for 3 ns while running, sb held high through a pd pulse and sb
pulsed inside a pd pulse each ended in the running state with I leading Q (`make sbpulse`).

Second-harmonic output
----------------------

The output is the difference of the two core tails' second harmonics, which are half a period apart, so it runs
at exactly twice the I frequency. The tap's two gain stages are npn13G2 common-emitter stages and its output stage
is CML like the I and Q buffers. Least differential swing into 100 fF per side with en2f high, twof bench:

=========  ==========================  =====================
Corner     least swing, codes 7 and 0  frequency ratio
=========  ==========================  =====================
tt         708.2 to 842.4 mVpp         1.9999 to 2.0000
ss_hot     320.5 to 404.6 mVpp         2.0000
ss_cold    374.4 to 491.5 mVpp         2.0000 to 2.0004
ff_hot     793.5 to 953.0 mVpp         1.9999 to 2.0000
=========  ==========================  =====================

Turning the tap on moved the Q lag by at most 0.058 degree at these corners.

Operating conditions
--------------------

===========================  ========================================================
Condition                    Range
===========================  ========================================================
supply vdd                   1.08 to 1.32 V
temperature                  -40 to 95 C
process                      tt, ss and ff sg13_lv devices; bcs and wcs passives
vtune                        0.1 to 1.1 V
load                         100 fF per output side (bcs), 111 fF typical
reference current            40 to 60 uA into iref (50 uA nominal)
iref pin capacitance         at most 5 pF (`make irefcap`, extracted)
coil, each tank              4 nH +- 4 %, Q 8 to 16 at 2.6 GHz, centre tap to vdd
===========================  ========================================================

Results
-------

The figures come from the sign-off run `signoff run signoff/gantank.toml` that `.ci/run` made on 2026-12-24
in a clean clone of commit d0c92fc, at the five locked corners and the two crossings kept as corners
(ff_cold_bcs and ss_cold_1v32, 1.32 V and -40 C with bcs capacitors), with 50 uA into iref and the
specification's coil (4 nH, Q 10) unless a row says otherwise. The worst figure over those corners is given,
and the corner where it falls.

===================================  ===================  ====================  ========================  ==============
Row                                  Limit                Figure                Where                     Bench
===================================  ===================  ====================  ========================  ==============
coverage_low                         at most 2.4 GHz      2.3367 GHz            ss_cold                   tuning
coverage_high                        at least 2.8 GHz     2.8746 GHz            ff_hot                    tuning
coverage_overlap                     at least 25 %        48.15 %               ss_cold                   tuning
startup_time                         at most 150 ns       104.3 ns              ff_hot                    startup
startup_quadrature                   85 to 95 deg         89.55 to 90.23 deg    every corner              startup
quadrature_typical                   88 to 92 deg         89.98 deg             tt                        quadrature
quadrature_mismatch                  85 to 95 deg         87.66 to 92.40 deg    tt, 3sigma of 30 samples  quadrature
swing                                at least 300 mVpp    382.1 mVpp            ss_cold                   startup
power                                at most 20 mW        7.234 mW              tt                        quadrature
powerdown_current                    at most 5 uA         1.246 uA              ff_hot                    powerdown
device_voltage                       at most 1.6 V        1.549 V               ff_hot                    startup
model_agreement                      at most 1 %          0.77 %                ff_cold_bcs               model
function_typical                     2.4 to 2.8 GHz       2.6121 GHz            tt                        quadrature
function                             2.4 to 2.8 GHz       2.4916 to 2.7087 GHz  every corner              quadrature
phase_noise (stretch, estimate)      at most -112 dBc/Hz  -106.1 dBc/Hz         tt                        noise
model_agreement_typical              at most 1 %          0.6439 %              tt                        model
twof_ratio                           1.999 to 2.001       1.99988 to 2.00038    ss_cold, ff_hot           twof
twof_swing                           at least 200 mVpp    319.7 mVpp            ss_hot                    twof
twof_loading                         at most 0.5 deg      0.054 deg             ff_hot                    twof
restart_time                         at most 30 ns        14.00 ns              ss_hot                    standby
restart_quadrature                   85 to 95 deg         89.91 to 90.03 deg    ff_cold_bcs, ss_hot       standby
restart_device_voltage               at most 1.6 V        1.500 V               ff_cold_bcs               standby
standby_current (stretch)            at most 300 uA       250.4 uA              tt                        standby
coverage_low_margin                  at most 2.352 GHz    2.3367 GHz            ss_cold                   tuning
coverage_high_margin                 at least 2.856 GHz   2.8746 GHz            ff_hot                    tuning
coverage_overlap_margin              at least 40 %        48.15 %               ss_cold                   tuning
swing_reference                      at least 300 mVpp    350.8 mVpp            ss_hot 40 uA              startup
startup_time_reference               at most 150 ns       92.00 ns              ss_hot 40 uA              startup
device_voltage_reference             at most 1.6 V        1.561 V               ff_hot 60 uA              startup
loop_overshoot                       at most 20 %         2.325 %               ff_cold                   loop_stability
loop_settling                        at most 30 ns        24.16 ns              ss_hot                    loop_stability
loop_startup_settling                at most 130 ns       108.8 ns              ff_hot                    loop_startup
loop_startup_overshoot               at most 25 %         14.41 %               ss_hot                    loop_startup
===================================  ===================  ====================  ========================  ==============

Every figure in the table is extracted: the drawn core's extraction with the bias block, the buffers and the
second-harmonic tap from their netlists, which signoff labels "schematic" because those blocks are not drawn. model_agreement compares the
model with those runs, and phase_noise is an estimate.
The locked row core_function, the drawn core alone between its inductor models at code 3, vtune 0.6 V
(`signoff run signoff/gantank_core.toml`, same CI run), reads 2.5185 to 2.7201 GHz over the corners against 2.40 to
2.80 GHz. The rows from model_agreement_typical down are the project's own.

The phase-noise figure is a Leeson estimate from `.noise` of the tank and the active devices, for one tank.
ngspice has no periodic noise analysis, so it is not a phase-noise simulation. The amplitude loop's control node is
held at its running value for the `.noise` run, so the tails carry their running currents. It misses the stretch
goal by 5.9 dB. A narrower coupling pair with longer switching pairs met the goal on the schematic with the
quadrature spread kept (design notes, Phase noise against the quadrature spread), but was not taken into the
drawn core, since it raised the device voltage at the strong crossings to about the limit.

Integrator's range
------------------

The reference current, the coil, the iref pin's load and the crossings of process, passives, supply and
temperature that the corners leave out were run as make targets outside CI (doc/runs_outside_ci.rst,
`signoff sim` runs of 2026-12-24 of the circuit of commit f8eb476).

=====================  ===========================  ====================================================  =========
Condition              Range                        Figures                                                Source
=====================  ===========================  ====================================================  =========
reference current      40 to 60 uA                  at the crossings that bound a row: start at most       extracted
                                                    126.3 ns and swing at least 342.0 mVpp with 40 uA,
                                                    device voltage at most 1.571 V (40 uA) and 1.560 V
                                                    (60 uA), both at ff, 95 C, 1.32 V, bcs
coil                   4 nH +- 4 %, Q 8 to 16       code 7 at vtune 0.1 V at most 2.3900 GHz (3.84 nH,     extracted
                                                    Q 8, ss_cold), code 0 at vtune 1.1 V at least 2.8074
                                                    GHz (4.16 nH, Q 16, ff_hot); with 40 uA and Q 8
                                                    swing at least 335.0 mVpp and start at most 136.3
                                                    ns; with 60 uA and Q 16 device voltage at most
                                                    1.567 V
crossings              ss, ff, sf, fs; bcs, wcs,    every row at all 60 crossings and reference ends;      extracted
                       res bcs with cap wcs;        slowest start 126.3 ns, least swing 342.0 mVpp,
                       1.08 and 1.32 V; -40, 95 C   largest device voltage 1.573 V (ff, 95 C, 1.32 V,
                                                    bcs), code 7 at most 2.3380 GHz, code 0 at least
                                                    2.8863 GHz
iref pin capacitance   2 and 5 pF                   every row at ff_hot, ff_cold_bcs and ss, 95 C,         extracted
                                                    1.08 V, wcs; the mirror settles 40.6 to 52.0 ns
                                                    after pd with 5 pF, before the release
=====================  ===========================  ====================================================  =========

At 95 C the held boost does not start the tanks, so every hot start waits for the amplitude loop to be let
go, and the slowest start is at ss, 1.08 V, 95 C with wcs passives: 118.1 ns at 50 uA, 126.3 ns at 40 uA and
136.3 ns at 40 uA with a coil of Q 8, against 150 ns. The coil range is covered with under 0.4 % to spare at
each band edge, so a coil outside 4 nH +- 4 % or with a Q outside 8 to 16 can leave a gap at the band edges.
More than 5 pF on the iref pin was not run; the mirror would then still be settling at the release.

Tuning
------

.. image:: frequency_vtune.png

The lines are the model at every band code over vtune, and the points are the transistors (extracted core)
at both ends of vtune, at ss_cold (the highest bands), tt and ff_hot (the lowest). The grey band is 2.40 to
2.80 GHz. Every code tunes upward with vtune, and adjacent bands overlap by at least 48.1 % of a band's
fine range (ss_cold, extracted). At tt the fine range of a band is 0.121 to 0.235 GHz (code 7 and code 0, transistors).

The local tuning gain falls steeply over vtune within every band, and the supply moves the frequency by about
as much as vtune does, since the varactor gates sit at vdd (`make tuninggain`, extracted, commit 6b825ec):

=======  ====  =====================================  ============  ===============================
Corner   Code  Gain at vtune 0.1, 0.35, 0.6, 0.85,    Largest over  Pushing at vtune 0.6 V
               1.1 V (MHz/V)                          least
=======  ====  =====================================  ============  ===============================
tt       0     271, 440, 245, 83, 38                  11.7          -228 MHz/V, 0.93 of the gain
tt       3     203, 322, 174, 59, 26                  12.1          -171 MHz/V, 0.98 of the gain
tt       7     149, 230, 122, 41, 19                  12.3          -127 MHz/V, 1.04 of the gain
ss_cold  0     457, 360, 106, 48, 24                  19.2          -83 MHz/V, 0.78 of the gain
ss_cold  3     346, 265, 77, 34, 17                   20.1          -72 MHz/V, 0.93 of the gain
ss_cold  7     257, 191, 55, 25, 12                   20.8          -62 MHz/V, 1.12 of the gain
ff_cold  0     203, 449, 327, 95, 41                  10.9          -309 MHz/V, 0.94 of the gain
ff_cold  3     151, 323, 229, 66, 28                  11.4          -223 MHz/V, 0.97 of the gain
ff_cold  7     110, 228, 159, 45, 19                  11.8          -161 MHz/V, 1.01 of the gain
=======  ====  =====================================  ============  ===============================

A PLL around the macro sees its loop bandwidth move by the same ratio over vtune. The goals of a ratio of 3 and
of pushing at a third of the gain were missed after three recorded attempts (design notes).

The band step below was run on the first drawn core, before the margin step, and has not been run again.
A band step from code 3 to 4, which changes every bit, settles to 0.1 % of the new frequency within 3.7 ns,
and the step back within 20 ns, since bit 2 then turns off and its plates rise through the plate resistors
(band-step bench at ss_hot and ff_hot, extracted core, run outside CI on 2026-12-23, doc/runs_outside_ci.rst).
The envelope dips by 15 to 22 % during a step and the oscillation never stops.

Start-up
--------

.. image:: startup.png

The oscillator stays silent with pd high. After pd falls the bias block waits for its mirror to settle and then
releases the pre-charge, and each core grows from the released inductor current with I leading Q. The
picture shows the startup bench at tt, code 7, vtune 0.1 V (extracted core, with the seeded tank noise that
stands in for device noise), and the time at which the model reaches 90 % of its amplitude at the same point
(dashed).

After the release the tanks grow on the base tail and a held boost that are safe at the strong end, and 14 to
20 ns later (ss_hot and ff_hot, loop start-up bench) the amplitude loop is let go and sets the boost. At 95 C the
held boost does not start the tanks, so there they wait for the loop. From pd falling, 90 % of the final
amplitude is reached within 104.3 ns at every corner (ff_hot, code 7, extracted), against 150 ns, with Q lagging I
by 89.55 to 90.23 degrees at that point. The release follows pd by 40.4 to 58.8 ns over the corners (model bench,
bias block from its netlist), and the loop's control settles within 108.8 ns of pd falling (loop start-up bench). After a
step of the coil's loss from Q 10 to Q 8 and back the envelope settles to 2 % within 24.2 ns with 2.3 %
overshoot of the boost gate (loop stability bench at ss_hot and ff_cold).

The model reaches 90 % at 97.3 ns at tt, code 7, vtune 0.1 V, where the startup bench reads 85.4 ns, and at
106.0 ns at ss_hot, where it reads 84.6 ns. Its envelope is one growth from a seed, taken from the steepest
stage of the transistors' start at code 3, so it does not follow the plateau that the held boost gives at some
corners, and its start-up is good to about 21 ns only (ff_cold, code 0: 70.1 against 90.9 ns).

Outputs
-------

.. image:: outputs.png

In steady state at tt, code 3, vtune 0.6 V, Q lags I by 89.98 degrees (quadrature bench, extracted core). Each
output swings at least 382.1 mVpp differential into 100 fF per side (ss_cold, startup bench), and 504 to
508 mVpp at tt at the band edges. Over 30 fixed-seed mismatch samples at tt the lag has a sigma of 0.79
degrees, so the mean plus and minus three sigma spans 87.66 to 92.40 degrees, with no trim.

Model
-----

model/gantank.sv is a real-number SystemVerilog model of the macro. It follows the states table above. In standby
every output sits high, and after sb falls the outputs resume after RESTART_DELAY, which the model bench takes
from a block run of the core and the bias block at the same corner (7.98 ns at tt, code 3, vtune 0.6 V). With
en2f high out2p and out2n toggle at every quarter period, so they run at twice the frequency. The model leaves
out the 13 to 14 ns that the tap takes to build up and the longer restart of a standby entered straight from
pd, which signoff/pending lists. Its frequency comes from the tank's phase condition, with the coupling current
in quadrature:

.. math::

   \omega (C + C_L) - \frac{\omega L}{R^2 + \omega^2 L^2} = G_c \cos(\arctan \omega \tau_c)

where C is the tank capacitance built from the fixed and parasitic part, the bank bits and the varactor
against vdd - vtune, L, R and C_L are the inductor's, and G_c and tau_c the coupling pairs' transconductance
and delay. The amplitude follows the tail current and the inductor's parallel resistance, and the start-up
envelope grows from the pre-charge seed after the release delay. With pd high the outputs rest high, and an
unknown or out-of-range input is reported and drives the outputs unknown.

The model bench takes every parameter from block runs at the same corner, then compares the model with the
whole circuit at every band code at vtune 0.1 and 1.1 V (model bench of the CI run above). The largest error at each corner is:

============  ===============  =====================  ======================
Corner        Largest error    At                     Coupling offset
============  ===============  =====================  ======================
tt            0.68 %           code 7, vtune 0.1 V    5.04 to 5.90 %
ss_cold       0.48 %           code 7, vtune 0.1 V    4.79 to 5.56 %
ss_hot        0.74 %           code 7, vtune 0.1 V    5.14 to 6.01 %
ff_cold       0.54 %           code 3, vtune 0.1 V    4.93 to 5.38 %
ff_hot        0.75 %           code 0, vtune 0.1 V    5.67 to 5.84 %
ff_cold_bcs   0.80 %           code 7, vtune 0.1 V    4.78 to 5.76 %
ss_cold_1v32  0.79 %           code 7, vtune 0.1 V    4.83 to 5.92 %
============  ===============  =====================  ======================

The coupling offset is the model's frequency above its tank's own resonance. Every point, as the model's
error in percent of the transistor frequency:

====  =====  ============  ============  ============  ============  ============  ============  ============
Code  vtune  tt            ss_cold       ss_hot        ff_cold       ff_hot        ff_cold_bcs   ss_cold_1v32
====  =====  ============  ============  ============  ============  ============  ============  ============
0     0.1    +0.25         +0.18         +0.31         +0.19         +0.75         +0.20         +0.19
0     1.1    -0.19         -0.14         -0.10         -0.28         +0.38         -0.37         -0.25
1     0.1    +0.35         +0.27         +0.38         +0.33         +0.73         +0.33         +0.30
1     1.1    -0.01         +0.00         +0.03         -0.05         +0.46         -0.15         -0.07
2     0.1    +0.43         +0.34         +0.43         +0.45         +0.70         +0.44         +0.38
2     1.1    +0.13         +0.12         +0.14         +0.14         +0.51         +0.03         +0.08
3     0.1    +0.49         +0.40         +0.47         +0.54         +0.66         +0.53         +0.45
3     1.1    +0.25         +0.22         +0.22         +0.29         +0.53         +0.19         +0.20
4     0.1    +0.59         +0.37         +0.70         +0.13         +0.55         +0.61         +0.64
4     1.1    +0.35         +0.18         +0.46         -0.10         +0.49         +0.26         +0.37
5     0.1    +0.63         +0.42         +0.72         +0.19         +0.50         +0.69         +0.70
5     1.1    +0.43         +0.25         +0.51         -0.00         +0.48         +0.38         +0.47
6     0.1    +0.66         +0.45         +0.73         +0.24         +0.45         +0.75         +0.75
6     1.1    +0.49         +0.31         +0.55         +0.08         +0.46         +0.49         +0.55
7     0.1    +0.68         +0.48         +0.74         +0.27         +0.39         +0.80         +0.79
7     1.1    +0.53         +0.36         +0.58         +0.14         +0.43         +0.57         +0.62
====  =====  ============  ============  ============  ============  ============  ============  ============

At tt the block runs give these parameters (model_parameters.csv in the model bench's run folder):

================================================  ===================  ==========================================
Parameter                                         Value                Block run
================================================  ===================  ==========================================
inductance and series resistance                  4.000 nH, 6.54 ohm   inductor model, AC
tank capacitance at code 0, vtune 1.1 V           782.0 fF             tanks driven in quadrature
bank bits 0, 1 and 2, on less off                 64.5, 129.1, 263.4   tanks driven in quadrature
                                                  fF
varactor at vtune 0.1 V, above its value at 1.1   135.4 fF             tanks driven in quadrature
coupling transconductance and delay               1.81 mS, 30.1 ps     tanks with Q behind and then ahead of I
final amplitude and growth rate at code 3         338 mV, 0.70 per ns  core and bias block from pd falling
release delay                                     49.2 ns              bias block from pd falling
================================================  ===================  ==========================================

The transistor frequencies carry the step error of their 10 ps step, which at tt reads 0.13 to 0.22 % below a
5 ps step, so part of the model's lead is the transistor side's. The model misses by 6.28 % at tt when one
coupling pair's cross is reversed (the planted fault coupling_polarity, judged at tt by model_agreement_typical;
5.68 to 9.82 % over the seven corners in the CI run of ad069cc), since the cores then lock 180 degrees apart at
the tank's own resonance. The model's own testbench is model/gantank_tb.sv.

The model's supply and temperature terms were compared once with the transistors at tt, code 3, vtune 0.6 V
(`make modelterms`, commit 6b825ec). Against +0.31 % at 1.2 V and 27 C, the model reads +1.07 % at 1.08 V,
-0.72 % at 1.32 V, +0.58 % at -40 C and +0.35 % at 95 C. The supply term, a first-order coefficient from
driven runs, does not follow the amplitude loop's move with the supply, so the model is good to 1 % only at
the supply its parameters were taken at.

Power
-----

The macro draws 7.27 mW at tt, 1.2 V and 27 C while oscillating (quadrature bench, the loop still pulling back
from full boost over its window, about 1.5 % above the settled figure), and at most 1.07 uA from vdd, iref and
its inputs in power-down (ff_hot, 1.32 V, 95 C), both from the extracted core runs above.

Layout
------

.. image:: gantank_core_layout.png

The drawn core is 320 um by 113 um, with DRC clean and LVS matched in `signoff run signoff/gantank_core.toml`
of the same CI run. The kit's antenna deck (run_drc.py with --antenna_only, run by hand on 2026-12-24 on the GDS
of commit ad069cc, whose core is this one's) found no violation. The inductors are lumped models and are not drawn. The bias block and the buffers are not
drawn yet.

The plots are made by doc/plots.py from the run folders of the sign-off run named above
(`python3 doc/plots.py build/signoff/gantank/spec`), and the layout picture by `make layout_png`.
