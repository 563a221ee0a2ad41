Runs outside CI
===============

The locked corners pair ss with bcs passives and ff with wcs passives, so that they bound the tank
frequency. These runs cover what that pairing leaves out, and what a CI run has no time for. Each is a
make target, and each target can be run again as the circuit changes. The figures here are from ngspice 45
with the kit's models through `signoff sim`, seed 1, on 2026-12-23, for the design with pairs of
120 um / 0.2 um. The crossings, band step and pd pulses simulate the drawn core's merged extraction with the
bias block and buffers from their netlists, as the sign-off configuration does. The pre-charge sweep changes
devices of the core, so it runs on the schematic with estimated wire loads (gantank_wires). Those estimates
now cover only the nets outside the drawn core, so the sweep carries no wiring inside the core. The same runs of
the first circuit (pairs of 160 um and 80 um, schematic only) also met every row, with the exception of the
slowest pre edge below.

Crossings
---------

We ran the startup bench once at each crossing that the corners leave out: sf and fs at both
temperature ends and both supply ends, each with every passive (res, cap, hbt) at bcs and at wcs, ff at
1.08 V and 95 C with wcs passives, and ss at 1.08 V and -40 C with wcs passives. The bench runs code 7 at
vtune 0.1 V and code 0 at vtune 1.1 V, the two band edges, and its post script prints the steady
frequency of each run (freq_ghz, on the I output over the last 20 % of the run). The crossings are
corners of benches/outside_ci.toml, which includes the sign-off configuration.

    make crossings

The 18 corners ran two at a time and took 2529 CPU-seconds (42 CPU-minutes) in 23 minutes. The figures
are judged against the rows startup_time, startup_quadrature, swing and device_voltage, and the two
frequencies against coverage_low (code 7 at vtune 0.1 V at most 2.40 GHz) and coverage_high (code 0 at
vtune 1.1 V at least 2.80 GHz). The swing row names only the ss corners, but we judged it everywhere.

================  ===========  ==========  ===============  ==========  ========  ========
Corner            Code, vtune  startup_ns  q_lag_start_deg  swing_mvpp  stress_v  freq_ghz
================  ===========  ==========  ===============  ==========  ========  ========
sf_cold_1v08_bcs  7, 0.1 V     67.8        89.96            476         1.243     2.374
sf_cold_1v08_bcs  0, 1.1 V     64.7        89.95            491         1.262     3.024
sf_cold_1v08_wcs  7, 0.1 V     81.1        89.86            512         1.222     2.226
sf_cold_1v08_wcs  0, 1.1 V     76.0        89.85            546         1.251     2.899
sf_cold_1v32_bcs  7, 0.1 V     62.2        90.12            522         1.493     2.331
sf_cold_1v32_bcs  0, 1.1 V     59.4        90.04            538         1.517     3.024
sf_cold_1v32_wcs  7, 0.1 V     73.9        89.96            567         1.472     2.190
sf_cold_1v32_wcs  0, 1.1 V     70.0        89.97            602         1.506     2.899
sf_hot_1v08_bcs   7, 0.1 V     78.7        90.08            358         1.219     2.372
sf_hot_1v08_bcs   0, 1.1 V     71.1        90.02            395         1.243     3.027
sf_hot_1v08_wcs   7, 0.1 V     100.0       89.98            348         1.192     2.225
sf_hot_1v08_wcs   0, 1.1 V     83.4        89.98            424         1.231     2.902
sf_hot_1v32_bcs   7, 0.1 V     72.8        89.90            400         1.470     2.342
sf_hot_1v32_bcs   0, 1.1 V     65.7        90.10            440         1.497     3.026
sf_hot_1v32_wcs   7, 0.1 V     88.8        89.96            401         1.446     2.200
sf_hot_1v32_wcs   0, 1.1 V     76.8        90.01            474         1.486     2.901
fs_cold_1v08_bcs  7, 0.1 V     69.8        89.96            492         1.246     2.372
fs_cold_1v08_bcs  0, 1.1 V     66.5        89.85            504         1.262     3.017
fs_cold_1v08_wcs  7, 0.1 V     83.3        89.91            531         1.224     2.224
fs_cold_1v08_wcs  0, 1.1 V     78.0        89.90            560         1.252     2.893
fs_cold_1v32_bcs  7, 0.1 V     64.1        89.90            537         1.496     2.331
fs_cold_1v32_bcs  0, 1.1 V     61.0        90.08            550         1.517     3.017
fs_cold_1v32_wcs  7, 0.1 V     76.3        89.95            584         1.474     2.190
fs_cold_1v32_wcs  0, 1.1 V     71.9        89.90            615         1.506     2.893
fs_hot_1v08_bcs   7, 0.1 V     81.3        89.90            367         1.220     2.371
fs_hot_1v08_bcs   0, 1.1 V     72.4        89.90            400         1.242     3.022
fs_hot_1v08_wcs   7, 0.1 V     100.8       89.95            358         1.194     2.224
fs_hot_1v08_wcs   0, 1.1 V     85.9        90.15            427         1.230     2.897
fs_hot_1v32_bcs   7, 0.1 V     74.0        89.96            408         1.471     2.343
fs_hot_1v32_bcs   0, 1.1 V     67.5        89.96            442         1.495     3.019
fs_hot_1v32_wcs   7, 0.1 V     93.7        89.98            407         1.446     2.200
fs_hot_1v32_wcs   0, 1.1 V     79.0        89.95            475         1.484     2.895
ff_hot_1v08_wcs   7, 0.1 V     94.8        89.88            367         1.197     2.216
ff_hot_1v08_wcs   0, 1.1 V     78.7        89.94            432         1.231     2.887
ss_cold_wcs       7, 0.1 V     88.3        89.99            497         1.219     2.232
ss_cold_wcs       0, 1.1 V     83.8        90.15            533         1.249     2.905
================  ===========  ==========  ===============  ==========  ========  ========

Every crossing meets every row. The worst figures are:

- startup_time: 100.8 ns at fs_hot_1v08_wcs, code 7, against 150 ns.
- startup_quadrature: 89.85 deg at sf_cold_1v08_wcs and fs_cold_1v08_bcs, code 0. Every lag is within
  0.15 deg of 90.
- swing: 348 mVpp at sf_hot_1v08_wcs, code 7, against 300 mVpp.
- device_voltage: 1.517 V at sf_cold_1v32_bcs and fs_cold_1v32_bcs, code 0, against 1.6 V. The
  ss_cold_1v32 and ff_cold_bcs corners of the sign-off configuration stay the ones that bound it.
- coverage: code 7 at vtune 0.1 V reaches at most 2.374 GHz (sf_cold_1v08_bcs), and code 0 at vtune
  1.1 V at least 2.887 GHz (ff_hot_1v08_wcs).

Band step
---------

`make bandstep` runs benches/bandstep.sp at ss_hot and ff_hot: code 3 at vtune 0.6 V, pd falling at
10 ns, the band code stepped to 4 at 150 ns and back to 3 at 300 ns through 1 kOhm with 100 ps edges.
For each step the post script prints the frequency before and after, the time to settle within 0.1 % of
the final frequency (8-cycle readings), the least differential envelope on the outputs on the way, and the
Q lag at the end of the segment. Both corners took 288 CPU-seconds. A first run of the first circuit had
the steps at 100 and 250 ns, which put step 1 inside the start-up at ss_hot (11 mV of envelope before it),
so the steps were moved later.

======  ===========  ===============  ==============  =========  ===================  ==================  =========
Corner  Step         freq_before_ghz  freq_after_ghz  settle_ns  envelope_before_mv   least_envelope_mv   q_lag_deg
======  ===========  ===============  ==============  =========  ===================  ==================  =========
ss_hot  3 to 4       2.7281           2.6526          3.2        162.9                137.7               89.98
ss_hot  4 to 3       2.6526           2.7281          18.5       205.6                162.9               89.98
ff_hot  3 to 4       2.5270           2.4495          3.7        194.2                153.2               89.99
ff_hot  4 to 3       2.4495           2.5270          20.0       249.8                194.2               89.99
======  ===========  ===============  ==============  =========  ===================  ==================  =========

- The frequency settles to 0.1 % within 21 ns of either step, and I leads Q afterwards at both corners.
- The envelope dips by 15 to 22 % during a step and never stops. Step 4 to 3 is the slower one, since
  bit 2 turns off and its plates rise through the plate resistors.
- At ss_hot the envelope before step 1 (163 mV) is still below the steady 206 mV, so the oscillator was
  still settling at 150 ns there.

Power-down pulses
-----------------

`make pdpulse` runs benches/pdpulse.sp at tt and ss_cold, at code 7 and vtune 0.1 V with the startup
bench's tank noise: pd low for 30 ns and for 50 ns, both shorter than the release delay, then low for
good at 110 ns, then pd high for 3 ns at 260 ns and for 30 ns at 410 ns. For each restart the post script
prints the release delay, the restart time to 90 % of final amplitude, the Q lag at that point and at the
end, and the swing. Both corners took 543 CPU-seconds.

=======  ===============================  ==========  ==========  ===============  =========  ==========
Corner   Case                             release_ns  restart_ns  q_lag_start_deg  q_lag_deg  swing_mvpp
=======  ===============================  ==========  ==========  ===============  =========  ==========
tt       30 and 50 ns pd low, no release  -           -           -                -          -
tt       start at 110 ns                  57.0        74.1        89.92            89.98      472.9
tt       3 ns pd pulse while running      0.46        25.8        90.01            90.00      473.2
tt       30 ns pd pulse while running     60.6        76.6        90.00            90.00      473.2
ss_cold  30 and 50 ns pd low, no release  -           -           -                -          -
ss_cold  start at 110 ns                  54.5        66.1        89.85            89.98      463.2
ss_cold  3 ns pd pulse while running      0.53        22.8        89.76            89.99      463.1
ss_cold  30 ns pd pulse while running     62.3        73.4        89.93            89.98      463.3
=======  ===============================  ==========  ==========  ===============  =========  ==========

- During the pd-low pulses that end before the release the tanks peak at 3.5 mV (tt) and 3.3 mV
  (ss_cold), so nothing starts, and the next start is a normal one.
- After the 3 ns pd pulse the release follows 0.46 to 0.53 ns after pd falls again, so the timer had not
  been reset, and the outputs are back at 90 % of their swing in 23 to 26 ns with I leading Q.
- No state sticks: every restart reaches the same swing and a lag within 0.25 degree of 90.

Pre-charge sweep
----------------

`make precharge` copies the netlists into build/precharge/VARIANT/ and runs the startup bench at tt and
ff_cold on each copy: the rppd of each pre-charge switch (xrpi, xrpq) at double length (half the steer),
nominal and half length (double the steer), and the pull-down of the last pre inverter (xinv_pre2_n) cut to
0.15 um wide at L 1 um and at L 8 um, which slows the fall of pre. It adds the release delay, the steer
current held in the inductor half before the release and the fall time of pre to the startup figures. The
ten runs took 1014 CPU-seconds.

===========  =======  ====  ==========  ===========  ===========  ===============  ========
Variant      Corner   Code  steer (uA)  pre fall     startup_ns   q_lag_start_deg  stress_v
===========  =======  ====  ==========  ===========  ===========  ===============  ========
half         tt       7, 0  56          27 ps        77.6, 71.0   89.90, 90.03     1.381
half         ff_cold  7, 0  58          18 ps        71.0, 67.2   89.91, 89.96     1.510
nominal      tt       7, 0  108         28 ps        76.5, 70.7   90.05, 89.94     1.381
nominal      ff_cold  7, 0  112         18 ps        70.0, 65.9   89.87, 90.14     1.511
double       tt       7, 0  196         29 ps        75.7, 70.4   90.02, 89.87     1.382
double       ff_cold  7, 0  210         19 ps        69.4, 65.4   89.90, 90.13     1.511
slow edge    tt       7, 0  108         0.55 ns      77.8, 71.5   90.06, 90.05     1.417
slow edge    ff_cold  7, 0  112         0.36 ns      70.2, 65.7   90.13, 89.95     1.545
slower edge  tt       7, 0  203 to 211  5.4 ns       78.7, 71.4   90.09, 90.05     1.664
slower edge  ff_cold  7, 0  136 to 140  3.5 ns       73.5, 66.3   89.94, 89.96     1.807
===========  =======  ====  ==========  ===========  ===========  ===============  ========

- Start-up time and lag hardly move between half and double the steer, or with a pre edge 200 times
  slower.
- The slowest edge breaks the device voltage row: 1.664 V at tt and 1.807 V at ff_cold across drain and
  source of the pre inverter's PMOS (xinv_pre2_p). The weak pull-down leaves pre loosely held, and the
  tanks kick it below ground through the pre-charge switches. The product's inverter (3 um pull-down, 18
  to 29 ps fall) holds pre, and with the 0.55 ns edge that PMOS sees 1.545 V at ff_cold. The pre driver must
  therefore stay strong, and this case is kept here rather than as a corner, since no corner slows it.
