Runs outside CI
===============

The locked corners pair ss with bcs passives and ff with wcs passives, so that they bound the tank
frequency. These runs cover what that pairing leaves out, and what a CI run has no time for. Each is a
make target, and each target can be run again as the circuit changes. Every figure here is from the
schematic with estimated wire loads (gantank_wires), in ngspice 45 with the kit's models through
`signoff sim`, seed 1, on 2026-12-23. No figure is extracted.

Crossings
---------

We ran the startup bench once at each crossing that the corners leave out: sf and fs at both
temperature ends and both supply ends, each with every passive (res, cap, hbt) at bcs and at wcs, ff at
1.08 V and 95 C with wcs passives, and ss at 1.08 V and -40 C with wcs passives. The bench runs code 7 at
vtune 0.1 V and code 0 at vtune 1.1 V, the two band edges, and its post script prints the steady
frequency of each run (freq_ghz, on the I output over the last 20 % of the run). The crossings are
corners of benches/outside_ci.toml, which includes the sign-off configuration.

    make crossings

The 18 corners ran three at a time and took 5149 CPU-seconds (86 CPU-minutes) in 32 minutes. The
figures are judged against the rows startup_time, startup_quadrature, swing and device_voltage, and the
two frequencies against coverage_low (code 7 at vtune 0.1 V at most 2.40 GHz) and coverage_high (code 0
at vtune 1.1 V at least 2.80 GHz). The swing row names only the ss corners, but we judged it everywhere.

================  ===========  ==========  ===============  ==========  ========  ========
Corner            Code, vtune  startup_ns  q_lag_start_deg  swing_mvpp  stress_v  freq_ghz
================  ===========  ==========  ===============  ==========  ========  ========
sf_cold_1v08_bcs  7, 0.1 V     66.1        90.20            457         1.276     2.344
sf_cold_1v08_bcs  0, 1.1 V     63.9        90.09            491         1.324     3.043
sf_cold_1v08_wcs  7, 0.1 V     78.3        90.01            490         1.249     2.194
sf_cold_1v08_wcs  0, 1.1 V     75.5        89.98            550         1.308     2.915
sf_cold_1v32_bcs  7, 0.1 V     61.0        90.23            501         1.526     2.299
sf_cold_1v32_bcs  0, 1.1 V     58.7        89.63            537         1.582     3.045
sf_cold_1v32_wcs  7, 0.1 V     72.1        90.12            541         1.500     2.156
sf_cold_1v32_wcs  0, 1.1 V     69.1        89.73            604         1.566     2.917
sf_hot_1v08_bcs   7, 0.1 V     72.2        89.98            376         1.259     2.334
sf_hot_1v08_bcs   0, 1.1 V     67.1        89.98            433         1.305     3.033
sf_hot_1v08_wcs   7, 0.1 V     87.0        90.02            381         1.231     2.186
sf_hot_1v08_wcs   0, 1.1 V     79.6        89.98            473         1.291     2.908
sf_hot_1v32_bcs   7, 0.1 V     67.5        90.02            416         1.511     2.303
sf_hot_1v32_bcs   0, 1.1 V     62.3        90.14            477         1.563     3.036
sf_hot_1v32_wcs   7, 0.1 V     81.0        89.95            426         1.483     2.161
sf_hot_1v32_wcs   0, 1.1 V     73.4        90.02            522         1.549     2.910
fs_cold_1v08_bcs  7, 0.1 V     67.8        90.05            474         1.279     2.339
fs_cold_1v08_bcs  0, 1.1 V     65.4        90.19            502         1.321     3.027
fs_cold_1v08_wcs  7, 0.1 V     80.2        90.03            510         1.252     2.190
fs_cold_1v08_wcs  0, 1.1 V     77.1        89.96            564         1.307     2.902
fs_cold_1v32_bcs  7, 0.1 V     62.6        90.20            517         1.529     2.296
fs_cold_1v32_bcs  0, 1.1 V     60.1        89.71            547         1.578     3.027
fs_cold_1v32_wcs  7, 0.1 V     74.0        90.06            560         1.502     2.154
fs_cold_1v32_wcs  0, 1.1 V     71.0        89.79            617         1.564     2.903
fs_hot_1v08_bcs   7, 0.1 V     74.5        89.89            387         1.261     2.329
fs_hot_1v08_bcs   0, 1.1 V     68.8        90.09            434         1.298     3.019
fs_hot_1v08_wcs   7, 0.1 V     89.7        89.95            393         1.233     2.183
fs_hot_1v08_wcs   0, 1.1 V     81.6        89.96            475         1.287     2.895
fs_hot_1v32_bcs   7, 0.1 V     68.8        89.94            425         1.511     2.300
fs_hot_1v32_bcs   0, 1.1 V     64.0        89.99            475         1.554     3.018
fs_hot_1v32_wcs   7, 0.1 V     83.5        89.95            437         1.484     2.159
fs_hot_1v32_wcs   0, 1.1 V     75.6        90.05            522         1.542     2.894
ff_hot_1v08_wcs   7, 0.1 V     82.0        90.02            401         1.234     2.173
ff_hot_1v08_wcs   0, 1.1 V     73.6        90.01            476         1.283     2.875
ss_cold_wcs       7, 0.1 V     86.2        90.04            474         1.247     2.201
ss_cold_wcs       0, 1.1 V     82.9        89.78            537         1.307     2.926
================  ===========  ==========  ===============  ==========  ========  ========

Every crossing meets every row. The worst figures are:

- startup_time: 89.7 ns at fs_hot_1v08_wcs, code 7, against 150 ns.
- startup_quadrature: 89.63 deg at sf_cold_1v32_bcs, code 0. Every lag is within 0.4 deg of 90.
- swing: 376 mVpp at sf_hot_1v08_bcs, code 7, against 300 mVpp.
- device_voltage: 1.582 V at sf_cold_1v32_bcs, code 0, against 1.6 V. This is the same margin as the
  ss_cold_1v32 corner of the sign-off configuration (1.580 V), so the 1.32 V, -40 C, bcs crossings stay
  the ones that bound the device voltage.
- coverage: code 7 at vtune 0.1 V reaches at most 2.344 GHz (sf_cold_1v08_bcs), and code 0 at vtune
  1.1 V at least 2.875 GHz (ff_hot_1v08_wcs).

Band step
---------

`make bandstep` runs benches/bandstep.sp at ss_hot and ff_hot: code 3 at vtune 0.6 V, pd falling at
10 ns, the band code stepped to 4 at 150 ns and back to 3 at 300 ns through 1 kOhm with 100 ps edges.
For each step the post script prints the frequency before and after, the time to settle within 0.1 % of
the final frequency (8-cycle readings), the least differential envelope on the outputs on the way, and the
Q lag at the end of the segment. Both corners took 356 CPU-seconds in a first run with the steps at 100
and 250 ns. That first run put step 1 inside the start-up at ss_hot (11 mV of envelope before it), so
the steps were moved later and the run was made again. The figures are from the second run.

======  ===========  ===============  ==============  =========  ===================  ==================  =========
Corner  Step         freq_before_ghz  freq_after_ghz  settle_ns  envelope_before_mv   least_envelope_mv   q_lag_deg
======  ===========  ===============  ==============  =========  ===================  ==================  =========
ss_hot  3 to 4       2.7170           2.6345          10.7       182.0                150.6               90.00
ss_hot  4 to 3       2.6345           2.7170          21.0       213.1                173.8               90.00
ff_hot  3 to 4       2.5005           2.4161          14.3       219.4                173.9               90.00
ff_hot  4 to 3       2.4161           2.5005          23.5       260.2                206.2               90.00
======  ===========  ===============  ==============  =========  ===================  ==================  =========

- The frequency settles to 0.1 % within 24 ns of either step, and I leads Q afterwards at both corners.
- The envelope dips by 17 to 21 % during a step and never stops. Step 4 to 3 is the slower one, since
  bit 2 turns off and its plates rise through the plate resistors.
- At ss_hot the envelope before step 1 (182 mV) is still below the steady 213 mV, so the oscillator was
  still settling at 150 ns there.

Power-down pulses
-----------------

`make pdpulse` runs benches/pdpulse.sp at tt and ss_cold, at code 7 and vtune 0.1 V with the startup
bench's tank noise: pd low for 30 ns and for 50 ns, both shorter than the release delay, then low for
good at 110 ns, then pd high for 3 ns at 260 ns and for 30 ns at 410 ns. For each restart the post script
prints the release delay, the restart time to 90 % of final amplitude, the Q lag at that point and at the
end, and the swing. Both corners took 875 CPU-seconds.

=======  ===============================  ==========  ==========  ===============  =========  ==========
Corner   Case                             release_ns  restart_ns  q_lag_start_deg  q_lag_deg  swing_mvpp
=======  ===============================  ==========  ==========  ===============  =========  ==========
tt       30 and 50 ns pd low, no release  -           -           -                -          -
tt       start at 110 ns                  57.1        69.5        90.02            90.01      470.7
tt       3 ns pd pulse while running      0.45        22.5        89.99            90.00      470.6
tt       30 ns pd pulse while running     60.7        73.4        89.97            89.97      470.7
ss_cold  30 and 50 ns pd low, no release  -           -           -                -          -
ss_cold  start at 110 ns                  54.6        64.7        90.17            90.01      444.1
ss_cold  3 ns pd pulse while running      0.52        20.5        89.92            89.99      444.2
ss_cold  30 ns pd pulse while running     62.4        72.1        90.38            89.99      444.2
=======  ===============================  ==========  ==========  ===============  =========  ==========

- During the pd-low pulses that end before the release the tanks peak at 3.4 mV (tt) and 3.3 mV
  (ss_cold), so nothing starts, and the next start is a normal one.
- After the 3 ns pd pulse the release follows 0.45 to 0.52 ns after pd falls again, so the timer had not
  been reset, and the outputs are back at 90 % of their swing in about 21 ns with I leading Q.
- No state sticks: every restart reaches the same swing and a lag within 0.4 degree of 90.

Pre-charge sweep
----------------

`make precharge` copies the netlists into build/precharge/VARIANT/ and runs the startup bench at tt and
ff_cold on each copy: the rppd of each pre-charge switch (xrpi, xrpq) at double length (half the steer),
nominal and half length (double the steer), and the pull-down of the last pre inverter (xinv_pre2_n) cut to
0.15 um wide at L 1 um and at L 8 um, which slows the fall of pre. It adds the release delay, the steer
current held in the inductor half before the release and the fall time of pre to the startup figures. The
ten runs took 3494 CPU-seconds.

===========  =======  ====  ==========  ===========  ===========  ===============  ========
Variant      Corner   Code  steer (uA)  pre fall     startup_ns   q_lag_start_deg  stress_v
===========  =======  ====  ==========  ===========  ===========  ===============  ========
half         tt       7, 0  56          26 ps        74.3, 69.4   89.98, 89.92     1.437
half         ff_cold  7, 0  58          19 ps        68.6, 65.0   90.07, 89.97     1.563
nominal      tt       7, 0  108         27 ps        73.2, 69.1   89.96, 89.93     1.437
nominal      ff_cold  7, 0  112         19 ps        67.9, 64.8   90.10, 89.75     1.563
double       tt       7, 0  197         28 ps        72.6, 69.0   89.95, 89.91     1.438
double       ff_cold  7, 0  210         20 ps        67.5, 64.6   90.08, 89.60     1.563
slow edge    tt       7, 0  108         0.55 ns      73.4, 69.3   90.07, 90.02     1.437
slow edge    ff_cold  7, 0  112         0.36 ns      68.0, 64.8   90.07, 89.89     1.563
slower edge  tt       7, 0  205 to 213  5.4 ns       75.4, 69.8   89.97, 89.96     1.664
slower edge  ff_cold  7, 0  136 to 141  3.5 ns       70.4, 65.3   89.92, 89.94     1.808
===========  =======  ====  ==========  ===========  ===========  ===============  ========

- Start-up time and lag hardly move between half and double the steer, or with a pre edge 200 times
  slower.
- The slowest edge breaks the device voltage row: 1.664 V at tt and 1.808 V at ff_cold across drain and
  source of the pre inverter's PMOS (xinv_pre2_p). The weak pull-down leaves pre loosely held, and the
  tanks kick it below ground through the pre-charge switches. The product's inverter (3 um pull-down, 19
  to 28 ps fall) holds pre, and with the 0.55 ns edge that PMOS sees 1.544 V at ff_cold. The pre driver must
  therefore stay strong, and this case is kept here rather than as a corner, since no corner slows it.
