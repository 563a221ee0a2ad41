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
band2..band0   in         CMOS                band code; code 0 is the highest band
vtune          in         0.1 to 1.1 V        fine tuning, from the loop filter; frequency rises with vtune
iref           in         40 to 60 uA sunk    from a mirror on its own supply; left open in power-down
outip, outin   out        CML                 I output, for 100 fF per side
outqp, outqn   out        CML                 Q output, for 100 fF per side; lags I by 90 degrees
=============  =========  ==================  ===========================================================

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
iref pin capacitance         at most 2 pF (first bias block, not measured again)
coil, each tank              4 nH +- 4 %, Q 8 to 16 at 2.6 GHz, centre tap to vdd
===========================  ========================================================

Results
-------

The figures come from the sign-off run `signoff run signoff/gantank.toml` that `.ci/run` made on 2026-12-24
in a clean clone of commit ad069cc, at the five locked corners and the two crossings kept as corners
(ff_cold_bcs and ss_cold_1v32, 1.32 V and -40 C with bcs capacitors), with 50 uA into iref and the
specification's coil (4 nH, Q 10) unless a row says otherwise. The worst figure over those corners is given,
and the corner where it falls.

===============================  ===================  ====================  ========================  ==============
Row                              Limit                Figure                Where                     Bench
===============================  ===================  ====================  ========================  ==============
coverage_low                     at most 2.4 GHz      2.3369 GHz            ss_cold                   tuning
coverage_high                    at least 2.8 GHz     2.8748 GHz            ff_hot                    tuning
coverage_overlap                 at least 25 %        48.1 %                ss_cold                   tuning
startup_time                     at most 150 ns       112.8 ns              ff_hot                    startup
startup_quadrature               85 to 95 deg         89.82 to 90.15 deg    every corner              startup
quadrature_typical               88 to 92 deg         89.98 deg             tt                        quadrature
quadrature_mismatch              85 to 95 deg         87.87 to 92.24 deg    tt, 3sigma of 30 samples  quadrature
swing                            at least 300 mVpp    381.3 mVpp            ss_cold                   startup
power                            at most 20 mW        7.269 mW              tt                        quadrature
powerdown_current                at most 5 uA         1.072 uA              ff_hot                    powerdown
device_voltage                   at most 1.6 V        1.545 V               ff_hot                    startup
model_agreement                  at most 1 %          0.7504 %              ff_hot                    model
function_typical                 2.4 to 2.8 GHz       2.6124 GHz            tt                        quadrature
function                         2.4 to 2.8 GHz       2.4918 to 2.7091 GHz  every corner              quadrature
phase_noise (stretch, estimate)  at most -112 dBc/Hz  -101.9 dBc/Hz         tt                        noise
coverage_low_margin              at most 2.352 GHz    2.3369 GHz            ss_cold                   tuning
coverage_high_margin             at least 2.856 GHz   2.8748 GHz            ff_hot                    tuning
coverage_overlap_margin          at least 40 %        48.1 %                ss_cold                   tuning
swing_reference                  at least 300 mVpp    353.7 mVpp            ss_hot 40 uA              startup
startup_time_reference           at most 150 ns       98.83 ns              ss_hot 40 uA              startup
device_voltage_reference         at most 1.6 V        1.557 V               ff_hot 60 uA              startup
loop_overshoot                   at most 20 %         2.364 %               ff_cold                   loop_stability
loop_settling                    at most 30 ns        23.32 ns              ss_hot                    loop_stability
loop_startup_settling            at most 130 ns       111.2 ns              ff_hot                    loop_startup
loop_startup_overshoot           at most 25 %         16.54 %               ss_hot                    loop_startup
===============================  ===================  ====================  ========================  ==============

Every figure in the table is extracted: the drawn core's extraction with the bias block and buffers from their
netlists, which signoff labels "schematic" because those two blocks are not drawn. model_agreement compares the
model with those runs, and phase_noise is an estimate.
The locked row core_function, the drawn core alone between its inductor models at code 3, vtune 0.6 V
(`signoff run signoff/gantank_core.toml`, same CI run), reads 2.5185 to 2.7201 GHz over the corners against 2.40 to
2.80 GHz. The rows from coverage_low_margin down are the project's own.

The phase-noise figure is a Leeson estimate from `.noise` of the tank and the active devices, for one tank.
ngspice has no periodic noise analysis, so it is not a phase-noise simulation. Its operating point is taken with
pd low, where the amplitude loop holds full boost, so it is not the running oscillator's, and it misses the
stretch goal.

Integrator's range
------------------

The reference current, the coil and the crossings of process, passives, supply and temperature that the corners
leave out were run as make targets outside CI (doc/runs_outside_ci.rst, `signoff sim` runs of commit 6b825ec,
whose circuit is that of ad069cc).

=====================  ===========================  ====================================================  =========
Condition              Range                        Figures                                                Source
=====================  ===========================  ====================================================  =========
reference current      40 to 60 uA                  swing 353.7 mVpp and start 98.8 ns at ss_hot with   extracted
                                                    40 uA; device voltage 1.557 V at ff_hot with 60 uA
coil                   4 nH +- 4 %, Q 8 to 16       code 7 at vtune 0.1 V at most 2.3900 GHz (3.84 nH,     extracted
                                                    Q 8, ss_cold), code 0 at vtune 1.1 V at least 2.8074
                                                    GHz (4.16 nH, Q 16, ff_hot), swing at least 415 mVpp
                                                    (Q 8, ss_hot), device voltage at most 1.499 V (Q 16)
crossings              ss, ff, sf, fs; bcs, wcs,    every row at the eleven crossings that bound one,       extracted
                       res bcs with cap wcs;        except start-up at 95 C and 1.08 V with wcs resistors
                       1.08 and 1.32 V; -40, 95 C   (unsettled at 150 ns); least settled swing 423 mVpp,
                                                    largest device voltage 1.559 V (ff, 95 C, 1.32 V, bcs)
=====================  ===========================  ====================================================  =========

At 95 C and 1.08 V with wcs resistors the tanks had not finished growing 140 ns after pd fell, so the start-up
limit of 150 ns is not shown there. The coil range is covered with under 0.4 % to spare at each band edge, so
a coil outside 4 nH +- 4 % or with a Q outside 8 to 16 can leave a gap at the band edges.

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

After the release the tanks grow on the base tail and a held boost that are safe at the strong end, and 21 to
32 ns later the amplitude loop is let go and sets the boost. From pd falling, 90 % of the final amplitude is
reached within 112.8 ns at every corner (ff_hot, code 7, extracted), against 150 ns, with Q lagging I by 89.82 to 90.15
degrees at that point. The release follows pd by 40.4 to 58.8 ns over the corners (model bench, bias block from
its netlist), and the loop's control settles within 111.2 ns of pd falling (loop start-up bench). After a
step of the coil's loss from Q 10 to Q 8 and back the envelope settles to 2 % within 23.3 ns with 2.4 %
overshoot of the boost gate (loop stability bench at ss_hot and ff_cold).

The model reaches 90 % at 101 ns at tt, code 7, vtune 0.1 V, where the startup bench reads 93.2 ns, and at
115.3 ns at ss_hot, where it reads 92.4 ns. Its envelope is one growth from a seed, taken from the steepest
stage of the transistors' start at code 3, so it does not follow the plateau that the held boost gives at some
corners, and its start-up is good to about 25 ns only.

Outputs
-------

.. image:: outputs.png

In steady state at tt, code 3, vtune 0.6 V, Q lags I by 89.98 degrees (quadrature bench, extracted core). Each
output swings at least 381.3 mVpp differential into 100 fF per side (ss_cold, code 0, startup bench), and 504 to
508 mVpp at tt at the band edges. Over 30 fixed-seed mismatch samples at tt the lag has a sigma of 0.73
degrees, so the mean plus and minus three sigma spans 87.87 to 92.24 degrees, with no trim.

Model
-----

model/gantank.sv is a real-number SystemVerilog model of the macro. Its frequency comes from the tank's phase
condition, with the coupling current in quadrature:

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
tt            0.50 %           code 3, vtune 0.1 V    5.04 to 5.68 %
ss_cold       0.40 %           code 3, vtune 0.1 V    4.79 to 5.42 %
ss_hot        0.71 %           code 7, vtune 0.1 V    5.14 to 5.98 %
ff_cold       0.54 %           code 3, vtune 0.1 V    4.77 to 5.36 %
ff_hot        0.75 %           code 0, vtune 0.1 V    5.54 to 5.70 %
ff_cold_bcs   0.62 %           code 7, vtune 0.1 V    4.78 to 5.57 %
ss_cold_1v32  0.67 %           code 7, vtune 0.1 V    4.83 to 5.80 %
============  ===============  =====================  ======================

The coupling offset is the model's frequency above its tank's own resonance. Every point, as the model's
error in percent of the transistor frequency:

====  =====  ============  ============  ============  ============  ============  ============  ============
Code  vtune  tt            ss_cold       ss_hot        ff_cold       ff_hot        ff_cold_bcs   ss_cold_1v32
====  =====  ============  ============  ============  ============  ============  ============  ============
0     0.1    +0.25         +0.18         +0.31         +0.19         +0.75         +0.20         +0.19
0     1.1    -0.19         -0.14         -0.10         -0.28         +0.37         -0.37         -0.25
1     0.1    +0.35         +0.27         +0.38         +0.34         +0.73         +0.33         +0.30
1     1.1    -0.01         +0.00         +0.03         -0.05         +0.46         -0.15         -0.07
2     0.1    +0.43         +0.34         +0.43         +0.45         +0.69         +0.44         +0.38
2     1.1    +0.13         +0.12         +0.14         +0.14         +0.50         +0.03         +0.08
3     0.1    +0.50         +0.40         +0.47         +0.54         +0.65         +0.53         +0.45
3     1.1    +0.25         +0.22         +0.22         +0.29         +0.53         +0.19         +0.20
4     0.1    +0.39         +0.25         +0.67         -0.16         +0.28         +0.44         +0.53
4     1.1    +0.15         +0.05         +0.43         -0.38         +0.22         +0.09         +0.26
5     0.1    +0.43         +0.29         +0.69         -0.10         +0.22         +0.51         +0.58
5     1.1    +0.23         +0.12         +0.49         -0.29         +0.20         +0.21         +0.36
6     0.1    +0.45         +0.32         +0.71         -0.06         +0.17         +0.57         +0.63
6     1.1    +0.29         +0.18         +0.53         -0.21         +0.18         +0.31         +0.43
7     0.1    +0.48         +0.35         +0.71         -0.03         +0.11         +0.62         +0.67
7     1.1    +0.33         +0.23         +0.56         -0.15         +0.15         +0.39         +0.50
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
final amplitude and growth rate at code 3         338 mV, 0.56 per ns  core and bias block from pd falling
release delay                                     49.2 ns              bias block from pd falling
================================================  ===================  ==========================================

The transistor frequencies carry the step error of their 10 ps step, which at tt reads 0.13 to 0.22 % below a
5 ps step, so part of the model's lead is the transistor side's. The model misses by 5.68 to 9.82 % when one
coupling pair's cross is reversed (the planted fault coupling_polarity), since the cores then lock 180 degrees
apart at the tank's own resonance. The model's own testbench is model/gantank_tb.sv.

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
of commit ad069cc) found no violation. The inductors are lumped models and are not drawn. The bias block and the buffers are not
drawn yet.

The plots are made by doc/plots.py from the run folders of the sign-off run named above
(`python3 doc/plots.py build/signoff/gantank/spec`), and the layout picture by `make layout_png`.
