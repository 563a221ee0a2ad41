gantank datasheet
=================

gantank is a quadrature LC VCO hard macro for 2.40 to 2.80 GHz on IHP SG13G2, built from sg13_lv devices on
one 1.2 V supply. Two NMOS cross-coupled cores are locked in quadrature by coupling pairs, so the Q output lags
the I output by 90 degrees. A 3-bit band code selects one of eight overlapping bands and vtune tunes within
the band. The macro powers down between bursts, and after pd falls it restarts from a set phase with I leading
Q. It is meant for the clock-recovery PLL of a burst-mode receiver.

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
iref           in         50 uA sunk          from a mirror on its own supply; opened and parked at vdd in power-down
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
reference current            50 uA into iref
===========================  ========================================================

Results
-------

The figures come from the sign-off run `signoff run signoff/gantank.toml` that `.ci/run` made on 2026-12-23
in a clean clone of commit a790d20, at the five locked corners and the two crossings kept as corners
(ff_cold_bcs and ss_cold_1v32, 1.32 V and -40 C with bcs capacitors). The worst figure over those corners is
given, and the corner where it falls.

==========================  ======================  ========================  =========  ===========================  ==========
Row                         Limit                   Figure                    Source     Where                        Bench
==========================  ======================  ========================  =========  ===========================  ==========
coverage_low                at most 2.40 GHz        2.380 GHz                 extracted  ss_cold, code 7, vtune 0.1   tuning
coverage_high               at least 2.80 GHz       2.882 GHz                 extracted  ff_cold, code 0, vtune 1.1   tuning
coverage_overlap            at least 25 %           44.0 %                    extracted  ss_cold                      tuning
startup_time                at most 150 ns          87.2 ns                   extracted  ss_hot, code 7               startup
startup_quadrature          85 to 95 deg            89.83 to 90.09 deg        extracted  every corner                 startup
quadrature_typical          88 to 92 deg            89.98 deg                 extracted  tt                           quadrature
quadrature_mismatch         mean +- 3 sigma         87.48 to 92.66 deg        extracted  tt, 30 samples               quadrature
                            in 85 to 95 deg
swing                       at least 300 mVpp       347 mVpp                  extracted  ss_hot, code 7               startup
power                       at most 20 mW           6.54 mW                   extracted  tt                           quadrature
powerdown_current           at most 5 uA            0.77 uA                   extracted  ff_hot                       powerdown
device_voltage              at most 1.6 V           1.520 V                   extracted  ff_cold_bcs                  startup
function_typical            2.40 to 2.80 GHz        2.635 GHz                 extracted  tt, code 3, vtune 0.6        quadrature
function                    2.40 to 2.80 GHz        2.527 to 2.730 GHz        extracted  every corner                 quadrature
model_agreement             at most 1 %             0.63 %                    model      ff_cold_bcs                  model
phase_noise (stretch)       at most -112 dBc/Hz     -105.5 dBc/Hz, missed     extracted  tt, Leeson estimate          noise
core_function               2.40 to 2.80 GHz        2.536 to 2.735 GHz        extracted  every corner                 core
==========================  ======================  ========================  =========  ===========================  ==========

"extracted" marks the drawn core's extraction with the bias block and buffers from their netlists, which signoff
labels "schematic" because those two blocks are not drawn. model_agreement compares the model with those runs.
core_function is the drawn core alone between its inductor models (`signoff run signoff/gantank_core.toml`, same
CI run, SIGNOFF PASS). The schematic reads about 1 % higher in frequency than the extracted core (README.md).

The phase-noise figure is a Leeson estimate from `.noise` of the tank and the active devices at the running
operating point, for one tank. ngspice has no periodic noise analysis, so it is not a phase-noise simulation,
and it misses the stretch goal.

Tuning
------

.. image:: frequency_vtune.png

The lines are the model at every band code over vtune, and the points are the transistors (extracted core)
at both ends of vtune, at ss_cold (the highest bands), tt and ff_hot (the lowest). The grey band is 2.40 to
2.80 GHz. Every code tunes upward with vtune, and adjacent bands overlap by at least 44.0 % of a band's fine
range (ss_cold, extracted). At tt the fine range of a band is 0.11 to 0.20 GHz (code 7 and code 0, transistors), so the tuning gain falls from about 200 to 110 MHz/V
from the top band to the bottom one over the 1 V of vtune.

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

From pd falling, 90 % of the final amplitude is reached within 87.2 ns at every corner (ss_hot, code 7,
extracted), against 150 ns, with Q lagging I by 89.83 to 90.09 degrees at that point. Most of it is the release
delay, which the model bench finds at 48.1 to 63.5 ns over the corners (48.1 ns at ff_cold_bcs, 63.5 ns at
ss_hot, bias block from its netlist). The model reaches 90 % at 73.9 ns at tt, code 7, vtune 0.1 V, where the
startup bench reads 76.2 ns, and at 82.5 ns at ss_hot, where it reads 87.2 ns. The model takes one seed and one growth rate from code 3,
scales the rate to each code by the tank's loss and capacitance, and starts 2 to 5 ns early at these points.

Outputs
-------

.. image:: outputs.png

In steady state at tt, code 3, vtune 0.6 V, Q lags I by 89.98 degrees (quadrature bench, extracted core). Each output
swings at least 347 mVpp differential into 100 fF per side (ss_hot, code 7, startup bench), and 473 to
510 mVpp at tt at the band edges. Over 30 fixed-seed mismatch samples at tt the
lag has a sigma of 0.86 degrees, so the mean plus and minus three sigma spans 87.48 to 92.66 degrees, with no
trim.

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
whole circuit at every band code at vtune 0.1 and 1.1 V. The largest error at each corner is:

============  ===============  =====================  ======================
Corner        Largest error    At                     Coupling offset
============  ===============  =====================  ======================
tt            0.51 %           code 7, vtune 0.1 V    4.97 to 5.78 %
ss_cold       0.52 %           code 7, vtune 0.1 V    4.90 to 5.76 %
ss_hot        0.41 %           code 6, vtune 0.1 V    5.01 to 5.68 %
ff_cold       0.61 %           code 7, vtune 0.1 V    4.90 to 5.81 %
ff_hot        0.48 %           code 4, vtune 0.1 V    5.02 to 5.64 %
ff_cold_bcs   0.63 %           code 7, vtune 0.1 V    4.81 to 5.72 %
ss_cold_1v32  0.55 %           code 7, vtune 0.1 V    4.90 to 5.81 %
============  ===============  =====================  ======================

The coupling offset is the model's frequency above its tank's own resonance. Every point, as the model's
error in percent of the transistor frequency:

====  =====  ============  ============  ============  ============  ============  ============  ============
Code  vtune  tt            ss_cold       ss_hot        ff_cold       ff_hot        ff_cold_bcs   ss_cold_1v32
====  =====  ============  ============  ============  ============  ============  ============  ============
0     0.1    +0.18         +0.11         +0.21         +0.18         +0.25         +0.16         +0.15
0     1.1    -0.15         -0.27         0.00          -0.27         +0.05         -0.41         -0.36
1     0.1    +0.27         +0.25         +0.25         +0.32         +0.28         +0.30         +0.29
1     1.1    0.00          -0.08         +0.08         -0.05         +0.13         -0.18         -0.14
2     0.1    +0.34         +0.36         +0.28         +0.43         +0.30         +0.42         +0.40
2     1.1    +0.12         +0.08         +0.14         +0.12         +0.19         +0.01         +0.03
3     0.1    +0.39         +0.45         +0.30         +0.51         +0.30         +0.52         +0.49
3     1.1    +0.21         +0.20         +0.18         +0.26         +0.23         +0.16         +0.18
4     0.1    +0.42         +0.29         +0.40         +0.44         +0.48         +0.39         +0.31
4     1.1    +0.24         +0.03         +0.30         +0.19         +0.43         +0.04         -0.03
5     0.1    +0.46         +0.38         +0.41         +0.51         +0.46         +0.48         +0.41
5     1.1    +0.31         +0.16         +0.32         +0.30         +0.43         +0.17         +0.11
6     0.1    +0.49         +0.46         +0.41         +0.57         +0.44         +0.56         +0.48
6     1.1    +0.37         +0.26         +0.34         +0.39         +0.43         +0.29         +0.23
7     0.1    +0.51         +0.52         +0.41         +0.61         +0.41         +0.63         +0.55
7     1.1    +0.41         +0.34         +0.35         +0.47         +0.41         +0.39         +0.33
====  =====  ============  ============  ============  ============  ============  ============  ============

At tt the block runs give these parameters (model_parameters.csv in the model bench's run folder):

================================================  ===================  ==========================================
Parameter                                         Value                Block run
================================================  ===================  ==========================================
inductance and series resistance                  4.000 nH, 6.54 ohm   inductor model, AC
tank capacitance at code 0, vtune 1.1 V           782.9 fF             tanks driven in quadrature
bank bits 0, 1 and 2, on less off                 59.5, 119.0, 246.0   tanks driven in quadrature
                                                  fF
varactor at vtune 0.1 V, above its value at 1.1   117.2 fF             tanks driven in quadrature
coupling transconductance and delay               1.75 mS, 30.2 ps     tanks with Q behind and then ahead of I
final amplitude and growth rate at code 3         287 mV, 0.58 per ns  core and bias block from pd falling
release delay                                     60.2 ns              bias block from pd falling
================================================  ===================  ==========================================

The transistor frequencies carry the step error of their 10 ps step, which at tt reads 0.13 to 0.22 % below a
5 ps step, so part of the model's lead is the transistor side's. The model misses by 5.61 to 7.35 % when one
coupling pair's cross is reversed (the planted fault coupling_polarity), since the cores then lock 180 degrees
apart at the tank's own resonance. The model's own testbench is model/gantank_tb.sv.

Power
-----

The macro draws 6.54 mW at tt, 1.2 V and 27 C while oscillating, and at most 0.77 uA from vdd and iref in
power-down (ff_hot, 1.32 V, 95 C), both from the extracted core runs above.

Layout
------

.. image:: gantank_core_layout.png

The drawn core is 320 um by 113 um, with DRC clean and LVS matched in `signoff run signoff/gantank_core.toml`
of the same CI run. The inductors are lumped models and are not drawn. The bias block and the buffers are not
drawn yet.

The plots are made by doc/plots.py from the run folders of the sign-off run named above
(`python3 doc/plots.py build/signoff/gantank/spec`), and the layout picture by `make layout_png`.
