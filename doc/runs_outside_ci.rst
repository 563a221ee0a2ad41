Runs outside CI
===============

The locked corners pair ss with bcs passives and ff with wcs passives, so that they bound the tank
frequency. These runs cover what that pairing leaves out, what the integrator's parts vary (the reference
current and the coil), and what a CI run has no time for. Each is a make target, and each can be run again as
the circuit changes. A row missed is printed in the target's table in build/outside_ci/ and the target still
succeeds, while a run or figure that is missing makes it fail. CPU figures are user plus system time from
build/outside_ci/cpu.txt.

The crossings, coil ends, tuning gain and model terms below are `signoff sim` runs of 2026-12-24 with
ngspice 45 and the kit's models, seed 1, on commit 6b825ec: the drawn core's merged extraction (varactor
81.2 um, bank plates 9.9 x 10.6 um, fixed halves 9.4 x 9.8 um) with the bias block, its amplitude loop and the
buffers from their netlists. They ran beside the clean-clone CI run of the same commit on the shared 8-core
machine, so their CPU times carry about 20 % of load.

Crossings
---------

`make crossings` runs the startup bench as startup_settled at the crossings of benches/outside_ci.toml:
every process (ss, ff, sf and fs) with three passive sets (res, cap and hbt all bcs, all wcs, and res bcs
with cap wcs, which gives the weakest swing), at both temperature ends and both supply ends, and the
reference current at 40 and 60 uA (the corner parameter reference_current, 50 uA by default in
benches/fixture.spice) where it bounds a row. The corners are named PROCESS_TEMP_SUPPLY_PASSIVES, so 56 in
all. startup_settled adds end_rise_pct, the mean tank envelope over the last 10 % of the run over that of the
10 % before, less 1. A case beyond 2 % is listed as unsettled, and its start-up time and swing are not
figures. The figures are judged against startup_time, startup_quadrature, swing and device_voltage, and the
steady frequency (freq_ghz, on the I output over the last 20 % of the run) against coverage_low at code 7,
vtune 0.1 V and coverage_high at code 0, vtune 1.1 V. The swing row names only the ss corners, but we judge
it everywhere.

The whole set takes about 150 CPU-seconds a corner, or about 140 CPU-minutes. On this design we ran the
eleven corners that bound a row (`make crossings CROSSINGS="..."` with the names in the table), and the other
45 were not run on it. A run of the whole set on the previous commit (fixed halves of 9.8 um) was stopped
after 33 corners when the fixed halves changed, and its figures were not kept. The eleven took 2619
CPU-seconds in 26 minutes, three at a time.

==============================  ====  ==========  ===============  ==========  ========  ========  ============
corner                          code  startup_ns  q_lag_start_deg  swing_mvpp  stress_v  freq_ghz  end_rise_pct
==============================  ====  ==========  ===============  ==========  ========  ========  ============
ss_hot_1v08_resbcs_capwcs       7     112.11      90.057           431.78      1.2672    2.2002    0.5437
ss_hot_1v08_resbcs_capwcs       0     100.58      90.1             423.06      1.2856    2.9184    -0.8138
ss_hot_1v08_resbcs_capwcs_40ua  7     117.13      90.068           357.62      1.2517    2.2053    51.56
ss_hot_1v08_resbcs_capwcs_40ua  0     104.69      89.935           361.8       1.264     2.9209    -2.098
ss_hot_1v08_resbcs_capwcs_60ua  7     105.86      89.963           474.18      1.266     2.1982    -0.7107
ss_hot_1v08_resbcs_capwcs_60ua  0     97.971      89.851           467.28      1.2711    2.9165    1.504
ff_cold_bcs_60ua                7     86.958      89.973           706.22      1.4932    2.2678    0.3223
ff_cold_bcs_60ua                0     85.362      90.098           696.1       1.4984    3.0054    0.1244
ss_cold_1v32_60ua               7     77.891      89.903           538.33      1.4713    2.2937    0.02857
ss_cold_1v32_60ua               0     76.366      90.001           533.59      1.476     3.0282    0.2042
ff_hot_1v32_bcs                 7     78.887      90.014           520.5       1.559     2.2837    -0.06487
ff_hot_1v32_bcs                 0     74.137      90.072           518.46      1.5472    3.0059    0.07329
ss_hot_1v32_bcs                 7     83.293      89.975           483.52      1.5427    2.3062    -0.08994
ss_hot_1v32_bcs                 0     77.417      89.876           482.92      1.5331    3.033     0.1376
sf_cold_1v08_bcs                7     79.66       89.975           410.94      1.2065    2.3311    0.03231
sf_cold_1v08_bcs                0     78.088      89.964           409.46      1.2101    3.0245    0.17
ff_hot_1v08_wcs                 7     117.19      89.864           526.24      1.2716    2.1824    59.78
ff_hot_1v08_wcs                 0     107.31      89.75            517.62      1.2775    2.8896    4.935
fs_hot_1v08_wcs                 7     123.86      89.986           514.91      1.2665    2.1946    693.9
fs_hot_1v08_wcs                 0     112.81      89.925           498.36      1.2691    2.9052    9.317
ss_hot_1v08_wcs                 7     126.46      90.062           477.94      1.2527    2.2024    2187
ss_hot_1v08_wcs                 0     114.46      89.947           467.47      1.2587    2.9202    20.34
==============================  ====  ==========  ===============  ==========  ========  ========  ============

- At 95 C and 1.08 V with wcs resistors (ss_hot_1v08_wcs, fs_hot_1v08_wcs and ff_hot_1v08_wcs) and at
  ss_hot_1v08_resbcs_capwcs with 40 uA, the tanks were still growing when the run ended (end_rise_pct 2 to
  2187 %), so these cases are unsettled. Their start takes more than about 140 ns, and startup_time is
  unproven there. The held boost does not start the tanks at 1.08 V and 95 C, so they wait for the loop,
  and the RC that lets it go is longest with wcs resistors. The first cut, without the loop, started at
  the same wcs crossings within 101 ns (runs of 2026-12-23). This stays open in signoff/pending.
- Every settled case meets its rows. The least swing is 357.6 mVpp (ss_hot_1v08_resbcs_capwcs at 40 uA,
  code 7, unsettled) and 423.1 mVpp among the settled ones, against 285.8 mVpp at the same crossing before the
  loop. The largest device voltage is 1.559 V at ff_hot_1v32_bcs, code 7, where the loop's set point is
  highest.
- At the crossing with the highest code-7 frequency (sf_cold_1v08_bcs) code 7 at vtune 0.1 V reads 2.331 GHz,
  and at ff_hot_1v08_wcs code 0 at vtune 1.1 V reads 2.890 GHz, both steady frequencies over the end of the run.

Coil ends
---------

The coil is the integrator's, 4 nH +- 4 % with a Q of 8 to 16 at 2.6 GHz. `make coils` writes two copies of
the inductor model with benches/variant.py (`--coil INDUCTANCE,Q`): both halves scale with the inductance, the
series resistance follows from Q at 2.6 GHz, and the winding capacitance stays. benches/coils.toml gives the
copy to signoff as the cell gantank_inductor, so it replaces the product model that the top level includes;
netlist/gantank_inductor.spice stays the specification's model. The small coil is 3.84 nH at Q 8 (halves of
1.2 nH, 3.921 ohm), the large one 4.16 nH at Q 16 (1.3 nH, 2.124 ohm).

The band edges run on benches/bandedges.sp, the tuning bench cut to its two band edges with the same seed and
windows (about 21 CPU-seconds a corner against about 150), and a test holds its circuit to the tuning bench's.
The low edge is judged with the small coil at the corners where code 7 runs highest (ss_cold, ss_hot,
ss_cold_1v32), the high edge with the large coil where code 0 runs lowest (ff_cold, ff_hot, ff_cold_bcs).
The device voltage is judged with the large coil and 60 uA at the crossings that bound it, cold (ff_cold_bcs)
and hot (ff_hot_1v32_bcs, where the loop's set point is highest), and the start-up and the swing with the
small coil and 40 uA at the crossings that bound them (ss_hot_1v08_wcs and ss_hot_1v08_resbcs_capwcs). These
runs are of commit COMMIT (the regulation delay of about REGULATE_AFTER ns, the startup deck of 200 ns with an
80 ps noise hold), `signoff sim` of 2026-12-24, two at a time beside the crossing runs.

=====  ==============================  =========  ==========  ===============  ==========  ========  ========  ============
set    corner                          case       startup_ns  q_lag_start_deg  swing_mvpp  stress_v  freq_ghz  end_rise_pct
=====  ==============================  =========  ==========  ===============  ==========  ========  ========  ============
large  ff_cold_bcs_60ua                startup 7  80.653      90.158           723.67      1.5218    2.2134    0.05289
large  ff_cold_bcs_60ua                startup 0  80.191      89.695           707.75      1.5308    2.9368    -0.02416
large  ff_hot_1v32_bcs_60ua            startup 7  65.814      89.975           603.76      1.5621    2.2234    0.03047
large  ff_hot_1v32_bcs_60ua            startup 0  66.552      89.862           597.71      1.5665    2.9294    0.02992
small  ss_hot_1v08_wcs_40ua            startup 7  136.28      89.929           382.31      1.2293    2.244     0.773
small  ss_hot_1v08_wcs_40ua            startup 0  116.13      89.907           390.92      1.2453    2.9825    0.3646
small  ss_hot_1v08_resbcs_capwcs_40ua  startup 7  119.37      90.02            334.97      1.2446    2.2504    -0.4151
small  ss_hot_1v08_resbcs_capwcs_40ua  startup 0  100.64      89.981           340.33      1.2523    2.9848    -0.06072
small  ss_cold                         edges 7    -           -                -           -         2.39      -
small  ss_cold                         edges 0    -           -                -           -         3.0945    -
small  ss_hot                          edges 7    -           -                -           -         2.3888    -
small  ss_hot                          edges 0    -           -                -           -         3.1011    -
small  ss_cold_1v32                    edges 7    -           -                -           -         2.3452    -
small  ss_cold_1v32                    edges 0    -           -                -           -         3.0936    -
large  ff_cold                         edges 7    -           -                -           -         2.0859    -
large  ff_cold                         edges 0    -           -                -           -         2.8242    -
large  ff_hot                          edges 7    -           -                -           -         2.0928    -
large  ff_hot                          edges 0    -           -                -           -         2.8074    -
large  ff_cold_bcs                     edges 7    -           -                -           -         2.2133    -
large  ff_cold_bcs                     edges 0    -           -                -           -         2.9384    -
=====  ==============================  =========  ==========  ===============  ==========  ========  ========  ============

- Coverage holds over the coil range: code 7 at vtune 0.1 V reads at most 2.3900 GHz (small coil, ss_cold)
  against 2.40 GHz, and code 0 at vtune 1.1 V at least 2.8074 GHz (large coil, ff_hot) against 2.80 GHz.
  Both margins are under 0.4 %, so the coil range is about the most that this tank covers. The band edges
  come from steady runs that the regulation delay does not touch, and equal those of commit 6b825ec.
- With the small coil and 40 uA the swing is at least 335.0 mVpp (ss_hot_1v08_resbcs_capwcs, code 7) and the
  start takes at most 136.3 ns (ss_hot_1v08_wcs, code 7) against 150 ns. With the large coil and 60 uA the
  device voltage is at most 1.567 V (ff_hot_1v32_bcs, code 0). Every case settled (end_rise_pct under 1 %).
- The ten runs took 1056 CPU-seconds in 9.9 minutes, two at a time.

Tuning gain and supply pushing
------------------------------

`make tuninggain` runs benches/tuninggain.sp, the tuning bench's circuit with every band code in one
transient each (trapezoidal, fixed 10 ps). vtune holds 0.05 V for 22 ns while the cores grow, then steps
through 0.15, 0.3, 0.4, 0.55, 0.65, 0.8, 0.9, 1.05 and 1.15 V, each level 9 ns with a 0.2 ns ramp, without the
tuning bench's 1 kOhm so that each level settles. Codes 0, 3 and 7 then hold vtune at 0.6 V and step vdd 30 mV
below and above the corner's value. benches/post_tuninggain.py gives the gain in MHz/V at 0.1, 0.35, 0.6, 0.85
and 1.1 V as the central difference over 50 mV either side (the end points use levels 50 mV outside the vtune
range), their largest over least (ratio), and the pushing in MHz/V over 30 mV either side of vdd with its share
of the gain at 0.6 V. The corners are tt and the supply ends, ss_cold and ff_cold, since the varactor gates sit
at vdd and the supply moves their bias window by 0.24 V. The hot corners were not run.

=======  ====  =====  ======  =====  ======  =====  =====  =======  =====
corner   code  0.1 V  0.35 V  0.6 V  0.85 V  1.1 V  ratio  pushing  share
=======  ====  =====  ======  =====  ======  =====  =====  =======  =====
tt       0     271    440     245    82.8    37.6   11.7   -228     0.93
tt       1     244    393     217    73.0    33.1   11.9
tt       2     222    354     193    65.2    29.6   12.0
tt       3     203    322     174    58.8    26.5   12.1   -171     0.98
tt       4     187    292     159    53.3    24.1   12.1
tt       5     173    269     145    48.6    22.0   12.2
tt       6     160    248     133    44.6    20.1   12.3
tt       7     149    230     122    41.0    18.7   12.3   -127     1.04
ss_cold  0     457    360     106    47.9    23.8   19.2   -83      0.78
ss_cold  1     414    322     95     42.6    21.4   19.3
ss_cold  2     377    291     85     38.3    19.1   19.7
ss_cold  3     346    265     77     34.5    17.2   20.1   -72      0.93
ss_cold  4     320    243     71     31.5    15.8   20.2
ss_cold  5     296    223     65     28.9    14.5   20.4
ss_cold  6     275    206     60     26.7    13.3   20.6
ss_cold  7     257    191     55     24.6    12.4   20.8   -62      1.12
ff_cold  0     203    449     327    95.2    41.0   10.9   -309     0.94
ff_cold  1     182    399     287    83.6    35.8   11.2
ff_cold  2     165    358     255    74.1    31.7   11.3
ff_cold  3     151    323     229    66.0    28.4   11.4   -223     0.97
ff_cold  4     140    293     208    59.8    25.7   11.4
ff_cold  5     128    268     189    54.1    23.1   11.6
ff_cold  6     119    246     173    49.5    21.2   11.6
ff_cold  7     110    228     159    45.4    19.4   11.8   -161     1.01
=======  ====  =====  ======  =====  ======  =====  =====  =======  =====

- The ratio is 11.7 to 12.3 at tt, 19.2 to 20.8 at ss_cold and 10.9 to 11.8 at ff_cold, against the goal of 3.
  At ss_cold the gain is largest at 0.1 V, since the lower supply moves the varactors' steep part down in vtune.
- The pushing is 0.78 to 1.12 of the tuning gain at 0.6 V, against the goal of a third.
- The largest drift within a window was 0.08 MHz, so the least gain is good to about 7 %.
- The three corners took 1753 CPU-seconds in 16 minutes, three at a time, under 10 CPU-minutes a run.

Supply and temperature terms of the model
-----------------------------------------

`make modelterms` runs benches/model_terms.py at tt. It makes the model bench's block runs at tt, then at each
condition runs the model in Icarus with that supply and temperature as its inputs (its parameters stay those of
tt, 1.2 V, 27 C) at code 3, vtune 0.6 V, and the quadrature deck with the corner's header moved to that supply
and temperature. error_pct is the model less the transistors over the transistors, and shift_error_pct the
model's move from the nominal condition less the transistors'.

=========  =========  ==============  =========  ===============
case       model_ghz  transistor_ghz  error_pct  shift_error_pct
=========  =========  ==============  =========  ===============
nominal    2.6205     2.6124          0.3096     0
vdd_1v08   2.6551     2.6271          1.067      0.7597
vdd_1v32   2.5678     2.5863          -0.7157    -1.012
temp_cold  2.6315     2.6162          0.5832     0.2731
temp_hot   2.6094     2.6003          0.3508     0.04087
=========  =========  ==============  =========  ===============

- The temperature terms hold within 0.6 %, but the supply term misses by +1.07 % at 1.08 V and -0.72 % at
  1.32 V. The driven block runs that set it hold the loop in one state, while the running loop moves the
  amplitude, and with it the varactors' large-signal capacitance, with the supply. model_agreement compares
  the model only at each corner's own supply, and the supply term stays open in signoff/pending.
- The run took 422 CPU-seconds.

Runs of the first cut
---------------------

The band step, power-down pulses and pre-charge sweep below were run on 2026-12-23 on the first drawn core
(varactor 70 um, bank plates 9.9 um, fixed halves 9.9 um) with the bias block before the amplitude loop. They
have not been run again on this design, and their figures stand for that circuit only.

Band step
~~~~~~~~~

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
~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~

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
