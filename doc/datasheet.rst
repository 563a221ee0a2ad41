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
- model: the real-number model (model/gantank.sv) with the parameters that the tuning bench took from block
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

pd has priority over sb, and sb over en2f. Each figure names its source and its run, a `signoff sim` run of the
extracted core with the other blocks from their netlists unless it says otherwise.

====  ====  ====  ===========================================  ============================  ==============================
pd    sb    en2f  State                                        Current, tt                   Back to 90 % amplitude
====  ====  ====  ===========================================  ============================  ==============================
1     any   any   off, leakage only                            1.260 uA at ff_hot (worst)    start-up from pd falling, below
0     1     any   standby: reference, mirror, release timer    262.0 uA (`make standby`,     after sb falls, slowest of the
                  and converter up, loop's control at the      2026-12-25)                   three ways in: 20.9 ns at tt
                  standby level; core tails, buffers and                                     (make standby), 24.8 ns at
                  tap off; pre-charge held at about 60 uA                                    ss_hot and 28.7 ns at ff_hot
                  a tank                                                                     (standby bench, CI run of
                                                                                             a6b3357); model: its block
                                                                                             run's delay
0     0     0     running, I and Q outputs                     7.235 mW at code 3            -
0     0     1     running, with the second-harmonic output     10.78 mW (code 0), 12.26 mW   the 2f output within 13 to 14
                                                               (code 7), twof bench          ns of en2f rising, tt
====  ====  ====  ===========================================  ============================  ==============================

Once the amplitude loop has been let go (the regulation edge, 54 to 79 ns after pd falls at the standby bench's
corners), standby sets the loop's control node to a standby level, so the restart does not depend on how
standby was entered or on how long it lasted, past about 60 ns. The restart figures hold for any length of
standby past that: the longest run, 6 us at ff, 1.32 V, 95 C, bcs, 60 uA with code 0 at vtune 1.1 V, restarted
in 8.70 ns with 1.581 V across the worst device, as a 100 ns standby did, and its control node moved by 0.01 mV
from 1 to 6 us (`make standby`, 2026-12-25). A standby entered straight from pd that ends before the regulation
edge restarts as a start from pd, within the start-up time below.

The restart is not met at the hot 1.08 V crossings with wcs passives, where the level gives the least boost:
from pd it takes 33.7 to 56.8 ns there, and with 40 uA 31.9 ns from running (`make standby`, 2026-12-25,
doc/runs_outside_ci.rst). At ff, 1.32 V, 95 C, bcs, 60 uA entering standby from running puts 1.603 V on a
pre-charge switch for a moment. Both are open.

sb pulsed for 3 ns while running, sb held high through a pd pulse and sb pulsed inside a pd pulse each ended
in the running state with I leading Q, at tt and ss_hot (`make sbpulse` of 2026-12-25, commit 926f1c7).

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

The figures come from the sign-off run `signoff run signoff/gantank.toml` that `.ci/run` made on 2026-12-25
in a clean clone of commit a6b3357, at the five locked corners and the two crossings kept as corners
(ff_cold_bcs and ss_cold_1v32, 1.32 V and -40 C with bcs capacitors), with 50 uA into iref and the
specification's coil (4 nH, Q 10) unless a row says otherwise. The worst figure over those corners is given,
and the corner where it falls.

===================================  ===================  ====================  ========================  ==============
Row                                  Limit                Figure                Where                     Bench
===================================  ===================  ====================  ========================  ==============
coverage_low                         at most 2.4 GHz      2.3361 GHz            ss_cold                   tuning
coverage_high                        at least 2.8 GHz     2.8721 GHz            ff_hot                    tuning
coverage_overlap                     at least 25 %        48.35 %               ss_cold                   tuning
startup_time                         at most 150 ns       104.4 ns              ff_hot                    startup
startup_quadrature                   85 to 95 deg         89.72 to 90.23 deg    every corner              startup
quadrature_typical                   88 to 92 deg         89.98 deg             tt                        quadrature
quadrature_mismatch                  85 to 95 deg         87.14 to 92.89 deg    tt, 3sigma of 30 samples  quadrature
swing                                at least 300 mVpp    382.1 mVpp            ss_cold                   startup
power                                at most 20 mW        7.235 mW              tt                        quadrature
powerdown_current                    at most 5 uA         1.260 uA              ff_hot                    powerdown
device_voltage                       at most 1.6 V        1.549 V               ff_hot                    startup
model_agreement                      at most 1 %          0.82 %                ss_cold_1v32              tuning
function_typical                     2.4 to 2.8 GHz       2.6121 GHz            tt                        quadrature
function                             2.4 to 2.8 GHz       2.4915 to 2.7087 GHz  every corner              quadrature
phase_noise (stretch, estimate)      at most -112 dBc/Hz  -106.1 dBc/Hz         tt                        noise
model_agreement_typical              at most 1 %          0.6528 %              tt                        tuning
twof_ratio                           1.999 to 2.001       1.99996 to 2.00030    ss_cold, ff_hot           twof
twof_swing                           at least 200 mVpp    319.6 mVpp            ss_hot                    twof
twof_loading                         at most 0.5 deg      0.054 deg             ff_hot                    twof
restart_time                         at most 30 ns        28.67 ns              ff_hot                    standby
restart_quadrature                   85 to 95 deg         89.93 to 89.98 deg    ff_cold_bcs, ss_hot       standby
restart_swing                        at least 300 mVpp    421.5 mVpp            ss_hot                    standby
restart_device_voltage               at most 1.6 V        1.527 V               ff_cold_bcs               standby
restart_device_voltage_reference     at most 1.6 V        1.584 V               ff_hot 60 uA              standby
coverage_low_margin                  at most 2.352 GHz    2.3361 GHz            ss_cold                   tuning
coverage_high_margin                 at least 2.856 GHz   2.8721 GHz            ff_hot                    tuning
coverage_overlap_margin              at least 40 %        48.35 %               ss_cold                   tuning
swing_reference                      at least 300 mVpp    350.9 mVpp            ss_hot 40 uA              startup
startup_time_reference               at most 150 ns       92.15 ns              ss_hot 40 uA              startup
device_voltage_reference             at most 1.6 V        1.561 V               ff_hot 60 uA              startup
loop_overshoot                       at most 20 %         2.332 %               ff_cold                   loop_stability
loop_settling                        at most 30 ns        24.17 ns              ss_hot                    loop_stability
loop_startup_settling                at most 130 ns       109.0 ns              ff_hot                    loop_startup
loop_startup_overshoot               at most 25 %         14.38 %               ss_hot                    loop_startup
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

A band step that turns a bit off settles to 0.1 % only as that bit's plates rise through their plate
resistors. The step from code 3 to 4 turns bits 0 and 1 off and the step back turns bit 2 off, so neither
direction settles fast. The band-step bench has not been run on this core and no settling time is given for
it, so a band search must allow for the plates' settling after a step that turns any bit off. The step
figures in the runs outside CI, Band step, are those of the first drawn core.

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
amplitude is reached within 104.4 ns at every corner (ff_hot, code 7, extracted), against 150 ns, with Q lagging I
by 89.72 to 90.23 degrees at that point. The release follows pd by 40.5 to 58.9 ns over the corners (the tuning
bench's bias block run, from its netlist), and the loop's control settles within 109.0 ns of pd falling (loop start-up bench). After a
step of the coil's loss from Q 10 to Q 8 and back the envelope settles to 2 % within 24.2 ns with 2.3 %
overshoot of the boost gate (loop stability bench at ss_hot and ff_cold).

The model reaches 90 % at 96.9 ns at tt, code 7, vtune 0.1 V, where the startup bench reads 85.7 ns, and at
107.9 ns at ss_hot, where it reads 85.9 ns. Its envelope is one growth from a seed, taken from the steepest
stage of the transistors' start at code 3, so it does not follow the plateau that the held boost gives at some
corners, and its start-up is good to about 22 ns only (ff_cold, code 0: 70.1 against 91.4 ns).

Outputs
-------

.. image:: outputs.png

In steady state at tt, code 3, vtune 0.6 V, Q lags I by 89.98 degrees (quadrature bench, extracted core). Each
output swings at least 382.1 mVpp differential into 100 fF per side (ss_cold, startup bench), and 504 to
508 mVpp at tt at the band edges. Over 30 fixed-seed mismatch samples at tt the lag has a sigma of 0.96
degrees, so the mean plus and minus three sigma spans 87.66 to 92.40 degrees, with no trim.

Model
-----

model/gantank.sv is a real-number SystemVerilog model of the macro. It follows the states table above. In standby
every output sits high, and after sb falls the outputs resume after RESTART_DELAY, which the tuning bench takes
from a block run of the core and the bias block at the same corner (10.0 ns at tt, code 3, vtune 0.6 V, after a
10 ns standby from running). With
en2f high out2p and out2n toggle at every quarter period, so they run at twice the frequency. The model leaves
out the 13 to 14 ns that the tap takes to build up, and its restart is that after a short standby from running
where the transistors restart from the standby level after a longer one, which signoff/pending lists. Its frequency comes from the tank's phase condition, with the coupling current
in quadrature:

.. math::

   \omega (C + C_L) - \frac{\omega L}{R^2 + \omega^2 L^2} = G_c \cos(\arctan \omega \tau_c)

where C is the tank capacitance built from the fixed and parasitic part, the bank bits and the varactor
against vdd - vtune, L, R and C_L are the inductor's, and G_c and tau_c the coupling pairs' transconductance
and delay. The amplitude follows the tail current and the inductor's parallel resistance, and the start-up
envelope grows from the pre-charge seed after the release delay. With pd high the outputs rest high, and an
unknown or out-of-range input is reported and drives the outputs unknown.

The tuning bench takes every parameter from block runs at the same corner, then compares the model with the
whole circuit at every band code at vtune 0.1 and 1.1 V (tuning bench of the CI run above). The largest error at each corner is:

============  ===============  =====================  ======================
Corner        Largest error    At                     Coupling offset
============  ===============  =====================  ======================
tt            0.65 %           code 7, vtune 0.1 V    5.00 to 5.82 %
ss_cold       0.46 %           code 7, vtune 0.1 V    4.75 to 5.47 %
ss_hot        0.75 %           code 7, vtune 0.1 V    5.10 to 5.97 %
ff_cold       0.53 %           code 3, vtune 0.1 V    4.88 to 5.30 %
ff_hot        0.74 %           code 0, vtune 0.1 V    5.65 to 5.79 %
ff_cold_bcs   0.77 %           code 7, vtune 0.1 V    4.72 to 5.69 %
ss_cold_1v32  0.82 %           code 7, vtune 0.1 V    4.78 to 5.85 %
============  ===============  =====================  ======================

The coupling offset is the model's frequency above its tank's own resonance. Every point, as the model's
error in percent of the transistor frequency:

====  =====  ============  ============  ============  ============  ============  ============  ============
Code  vtune  tt            ss_cold       ss_hot        ff_cold       ff_hot        ff_cold_bcs   ss_cold_1v32
====  =====  ============  ============  ============  ============  ============  ============  ============
0     0.1    +0.29         +0.24         +0.37         +0.22         +0.74         +0.22         +0.33
0     1.1    -0.17         -0.12         -0.07         -0.26         +0.49         -0.35         -0.22
1     0.1    +0.38         +0.31         +0.42         +0.34         +0.71         +0.34         +0.42
1     1.1    +0.01         +0.02         +0.06         -0.03         +0.55         -0.13         -0.04
2     0.1    +0.45         +0.37         +0.46         +0.45         +0.67         +0.44         +0.48
2     1.1    +0.15         +0.14         +0.15         +0.15         +0.58         +0.04         +0.10
3     0.1    +0.51         +0.43         +0.49         +0.53         +0.62         +0.53         +0.54
3     1.1    +0.26         +0.23         +0.23         +0.29         +0.59         +0.19         +0.22
4     0.1    +0.57         +0.37         +0.72         +0.11         +0.48         +0.60         +0.71
4     1.1    +0.32         +0.15         +0.47         -0.13         +0.52         +0.25         +0.36
5     0.1    +0.61         +0.41         +0.74         +0.16         +0.42         +0.67         +0.75
5     1.1    +0.40         +0.22         +0.52         -0.03         +0.49         +0.37         +0.45
6     0.1    +0.63         +0.43         +0.75         +0.20         +0.36         +0.72         +0.79
6     1.1    +0.46         +0.27         +0.56         +0.05         +0.46         +0.46         +0.53
7     0.1    +0.65         +0.46         +0.75         +0.23         +0.30         +0.77         +0.82
7     1.1    +0.50         +0.32         +0.59         +0.11         +0.41         +0.54         +0.59
====  =====  ============  ============  ============  ============  ============  ============  ============

At tt the block runs give these parameters (model_parameters.csv in the tuning bench's run folder):

================================================  ===================  ==========================================
Parameter                                         Value                Block run
================================================  ===================  ==========================================
inductance and series resistance                  4.000 nH, 6.54 ohm   inductor model, AC
tank capacitance at code 0, vtune 1.1 V           781.4 fF             tanks driven in quadrature
bank bits 0, 1 and 2, on less off                 64.5, 129.0, 263.3   tanks driven in quadrature
                                                  fF
varactor at vtune 0.1 V, above its value at 1.1   135.4 fF             tanks driven in quadrature
coupling transconductance and delay               1.80 mS, 30.5 ps     tanks with Q behind and then ahead of I
final amplitude and growth rate at code 3         338 mV, 0.69 per ns  core and bias block from pd falling
release delay                                     49.4 ns              bias block from pd falling
================================================  ===================  ==========================================

The transistor frequencies carry the step error of their 10 ps step, which at tt reads 0.13 to 0.22 % below a
5 ps step, so part of the model's lead is the transistor side's. The model misses by 6.23 % at tt when one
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

The macro draws 7.235 mW at tt, 1.2 V and 27 C while oscillating (quadrature bench, the loop still pulling back
from full boost over its window, about 1.5 % above the settled figure), and at most 1.260 uA from vdd, iref and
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
