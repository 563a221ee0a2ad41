Runs outside CI
===============

The locked corners pair ss with bcs passives and ff with wcs passives, so that they bound the tank
frequency. These runs cover what that pairing leaves out, what the integrator's parts vary (the reference
current and the coil), and what a CI run has no time for. Each is a make target, and each can be run again as
the circuit changes. A row missed is printed in the target's table in build/outside_ci/ and the target still
succeeds, while a run or figure that is missing makes it fail. CPU figures are user plus system time from
build/outside_ci/cpu.txt.

The crossings, coil ends and iref pin capacitance runs below are `signoff sim` runs of 2026-12-24 with
ngspice 45 and the kit's models, seed 1, of the circuit of commit f8eb476: the drawn core's merged extraction
(varactor 81.2 um, bank plates 9.9 x 10.6 um, fixed halves 9.4 x 9.8 um) with the bias block, its amplitude
loop (let go about 14 to 20 ns after the release) and the buffers from their netlists, and the startup
deck of 200 ns with an 80 ps noise hold. The bench's iref pin capacitor (0 F unless a corner sets it) was added
to benches/fixture.spice while the first of them ran. The tuning gain and model terms are runs of commit
6b825ec, whose steady circuit is the same, since the regulation delay and the noise hold act only on a start
from pd and the tuning and model decks start from pd low. The runs shared the 8-core machine, six to eight at a
time, so their CPU times carry load.

The step that added standby and the second-harmonic tap changed the bias block (the release gated by sb, the
regulation delay run from the timer, the hold replica's sink off once the loop is let go) and put the tap's
coupling capacitors on the tails. The crossings, coil ends and iref pin capacitance runs were not repeated for
that circuit. Its startup bench in CI read up to 2 ns slower than the circuit of f8eb476 at ss_hot and ff_hot
(`signoff sim` startup runs of 2026-12-24, 93.0 against 91.0 ns at ss_hot with 40 uA, 104.8 against 103.5 ns
at ff_hot), with the same device voltage. The standby and sb sequence runs below are of that circuit.

Crossings
---------

`make crossings` runs the startup bench as startup_settled at the crossings of benches/outside_ci.toml:
every process (ss, ff, sf and fs) with three passive sets (res, cap and hbt all bcs, all wcs, and res bcs
with cap wcs, which gives the weakest swing), at both temperature ends and both supply ends, the two crossings
kept as corners (ff_cold_bcs and ss_cold_1v32), and the reference current at 40 and 60 uA (the corner
parameter reference_current, 50 uA by default in benches/fixture.spice) at the five crossings that bound a row:
ss_hot_1v08_resbcs_capwcs (swing), ss_hot_1v08_wcs (start-up), ff_cold_bcs, ss_cold_1v32 and ff_hot_1v32_bcs
(device voltage). The corners are named PROCESS_TEMP_SUPPLY_PASSIVES, 60 in all. startup_settled adds
end_rise_pct, the mean tank envelope over the last 10 % of the run over that of the 10 % before, less 1. A case
beyond 2 % is listed as unsettled, and its start-up time and swing are not figures. The figures are judged
against startup_time, startup_quadrature, swing and device_voltage, and the steady frequency (freq_ghz, on the
I output over the last 20 % of the run) against coverage_low at code 7, vtune 0.1 V and coverage_high at code
0, vtune 1.1 V. The swing row names only the ss corners, but we judge it everywhere.

The whole set ran in two parts, six at a time. The first stopped after 42 corners when the disk filled with
the runs' waveforms (each corner writes about 0.7 GB), having taken 10173 CPU-seconds in 29 minutes with the
runs it lost. Its 42 finished corner folders were kept without their waveforms, the other 18 corners were run
again (3477 CPU-seconds in 10 minutes), and the 42 folders were put back beside them before the collection, so
the table is one collection over all 60. The second part took about 190 CPU-seconds a corner, so the whole set
takes about 190 CPU-minutes.

==============================  ====  ==========  ===============  ==========  ========  ========  ============
corner                          code  startup_ns  q_lag_start_deg  swing_mvpp  stress_v  freq_ghz  end_rise_pct
==============================  ====  ==========  ===============  ==========  ========  ========  ============
ss_cold_1v08_bcs                7     79.1        90.133           383.06      1.214     2.338     -0.01454
ss_cold_1v08_bcs                0     76.39       90.156           381.72      1.214     3.0296    -0.0709
ss_cold_1v08_wcs                7     109.93      90.009           434.73      1.2145    2.1939    0.4027
ss_cold_1v08_wcs                0     106.99      89.508           431.29      1.2145    2.9105    0.2123
ss_cold_1v08_resbcs_capwcs      7     98.084      89.896           373.19      1.2141    2.1981    -0.03728
ss_cold_1v08_resbcs_capwcs      0     89.034      90.026           372.47      1.2142    2.9109    0.1217
ss_cold_1v32_bcs                7     67.992      89.981           460.37      1.4614    2.2939    -0.02152
ss_cold_1v32_bcs                0     66.399      90.013           457.13      1.4683    3.0288    -0.01765
ss_cold_1v32_wcs                7     103.75      89.944           532         1.4602    2.1569    0.1133
ss_cold_1v32_wcs                0     96.36       90.054           521.83      1.4674    2.9101    0.05328
ss_cold_1v32_resbcs_capwcs      7     81.663      89.897           451.84      1.4595    2.1611    -0.009104
ss_cold_1v32_resbcs_capwcs      0     79.427      90.082           446.99      1.4648    2.9105    -0.01894
ss_hot_1v08_bcs                 7     84.62       89.981           417.65      1.2814    2.3368    0.03772
ss_hot_1v08_bcs                 0     76.689      89.925           421.01      1.2879    3.0363    -0.03082
ss_hot_1v08_wcs                 7     118.12      90.004           470.29      1.2488    2.1934    0.3853
ss_hot_1v08_wcs                 0     105.01      89.897           473.05      1.2618    2.9159    0.1255
ss_hot_1v08_resbcs_capwcs       7     102.63      89.911           407.43      1.2624    2.1983    -0.07954
ss_hot_1v08_resbcs_capwcs       0     90.374      89.988           411.25      1.2702    2.9171    0.04936
ss_hot_1v32_bcs                 7     77.114      90.041           483.35      1.5527    2.3055    0.01455
ss_hot_1v32_bcs                 0     70.593      89.895           483.09      1.5574    3.0314    0.03978
ss_hot_1v32_wcs                 7     109.46      89.931           553.19      1.5252    2.167     0.08887
ss_hot_1v32_wcs                 0     98.423      89.939           547.5       1.531     2.9118    0.03199
ss_hot_1v32_resbcs_capwcs       7     93.71       89.986           474.71      1.5363    2.1719    -0.04371
ss_hot_1v32_resbcs_capwcs       0     84.142      89.899           472.98      1.5473    2.9131    -0.02635
ff_cold_1v08_bcs                7     66.989      90.015           453.23      1.2174    2.32      -0.02129
ff_cold_1v08_bcs                0     67.98       89.936           451.05      1.2208    3.0083    0.09992
ff_cold_1v08_wcs                7     99.722      89.99            518.78      1.2153    2.1784    0.1515
ff_cold_1v08_wcs                0     94.469      89.939           512.21      1.2212    2.8915    -0.01516
ff_cold_1v08_resbcs_capwcs      7     79.957      90.034           444.15      1.2143    2.1829    0.04117
ff_cold_1v08_resbcs_capwcs      0     79.931      89.804           441.35      1.219     2.892     0.01643
ff_cold_1v32_bcs                7     65.553      89.852           522.06      1.4795    2.2729    -0.02488
ff_cold_1v32_bcs                0     65.379      89.975           517.72      1.4884    3.0074    -0.05016
ff_cold_1v32_wcs                7     90.827      90.047           603.86      1.4795    2.1388    0.0381
ff_cold_1v32_wcs                0     90.883      90.013           591.69      1.4861    2.891     0.04436
ff_cold_1v32_resbcs_capwcs      7     77.424      89.879           514.28      1.4769    2.1434    0.03672
ff_cold_1v32_resbcs_capwcs      0     76.877      89.947           507.82      1.4822    2.8916    -0.009339
ff_hot_1v08_bcs                 7     75.59       89.949           465.39      1.2987    2.3165    -0.06542
ff_hot_1v08_bcs                 0     69.099      89.871           466.19      1.2915    3.0039    0.04118
ff_hot_1v08_wcs                 7     107.58      90.026           524.11      1.2725    2.1759    0.1964
ff_hot_1v08_wcs                 0     97.053      89.944           522.89      1.2813    2.8863    0.1374
ff_hot_1v08_resbcs_capwcs       7     92.832      90.011           456.85      1.2894    2.1814    -0.04273
ff_hot_1v08_resbcs_capwcs       0     83.882      89.995           457.45      1.2988    2.8888    0.0246
ff_hot_1v32_bcs                 7     72.91       89.966           520.37      1.5734    2.283     0.01005
ff_hot_1v32_bcs                 0     66.145      90.047           518.51      1.553     3.0043    0.04949
ff_hot_1v32_wcs                 7     103.54      89.902           592.85      1.5455    2.1476    0.09833
ff_hot_1v32_wcs                 0     93.568      90.001           585.23      1.5481    2.8865    0.09211
ff_hot_1v32_resbcs_capwcs       7     87.968      89.909           513.18      1.5547    2.1534    -0.02408
ff_hot_1v32_resbcs_capwcs       0     78.931      89.929           509.59      1.5454    2.8894    -0.004534
sf_cold_1v08_bcs                7     68.148      89.937           411.18      1.2066    2.3303    -0.07027
sf_cold_1v08_bcs                0     67.072      89.873           409.57      1.2102    3.0228    0.09603
sf_cold_1v08_wcs                7     104.3       89.999           469.95      1.2038    2.1873    0.2199
sf_cold_1v08_wcs                0     96.778      89.86            464.77      1.2101    2.9045    0.05894
sf_cold_1v08_resbcs_capwcs      7     82.634      90.091           401.87      1.2036    2.1917    0.03974
sf_cold_1v08_resbcs_capwcs      0     79.624      90.013           400.23      1.209     2.9049    -0.03405
sf_cold_1v32_bcs                7     64.055      89.907           484.13      1.4692    2.2835    -0.01658
sf_cold_1v32_bcs                0     65.112      89.986           480.38      1.4764    3.0221    0.0769
sf_cold_1v32_wcs                7     99.054      90.115           561.17      1.4687    2.1481    0.1156
sf_cold_1v32_wcs                0     90.855      89.944           550.05      1.4756    2.9041    -0.04641
sf_cold_1v32_resbcs_capwcs      7     77.181      89.888           476         1.4667    2.1524    -0.03116
sf_cold_1v32_resbcs_capwcs      0     76.844      89.71            470.43      1.4725    2.9046    -0.04958
sf_hot_1v08_bcs                 7     77.566      89.84            440.15      1.2922    2.3279    0.04133
sf_hot_1v08_bcs                 0     70.386      89.999           442.25      1.2948    3.0257    -0.05427
sf_hot_1v08_wcs                 7     109.38      89.893           497.82      1.2605    2.1859    0.1656
sf_hot_1v08_wcs                 0     97.37       89.894           498.35      1.2716    2.9064    0.1298
sf_hot_1v08_resbcs_capwcs       7     96.05       90.02            430.62      1.2853    2.1909    -0.04745
sf_hot_1v08_resbcs_capwcs       0     83.679      89.975           432.71      1.2849    2.9078    0.04063
sf_hot_1v32_bcs                 7     72.939      89.94            500         1.5642    2.2947    0.01899
sf_hot_1v32_bcs                 0     66.219      89.856           499.2       1.5533    3.0237    -0.06392
sf_hot_1v32_wcs                 7     104.41      89.96            573.22      1.5408    2.1578    0.01626
sf_hot_1v32_wcs                 0     93.049      89.97            566.11      1.5393    2.9047    0.02995
sf_hot_1v32_resbcs_capwcs       7     88.927      90.042           491.91      1.5499    2.1629    -0.01902
sf_hot_1v32_resbcs_capwcs       0     78.862      89.999           489.21      1.543     2.9064    -0.04381
fs_cold_1v08_bcs                7     72.678      89.925           426.04      1.2145    2.3288    0.08314
fs_cold_1v08_bcs                0     70.674      89.829           423.87      1.2145    3.0171    0.06239
fs_cold_1v08_wcs                7     102.97      89.976           485.63      1.2153    2.1858    0.1898
fs_cold_1v08_wcs                0     102.67      90.006           480.44      1.2142    2.8993    0.09019
fs_cold_1v08_resbcs_capwcs      7     88.539      89.82            416.24      1.2147    2.1903    0.02593
fs_cold_1v08_resbcs_capwcs      0     83.294      89.696           414.24      1.2147    2.8998    -0.02086
fs_cold_1v32_bcs                7     67.309      89.981           500.22      1.4716    2.2845    0.01078
fs_cold_1v32_bcs                0     68.844      89.908           496.23      1.4786    3.0162    0.06844
fs_cold_1v32_wcs                7     101.82      90.059           578.44      1.4711    2.1487    0.07247
fs_cold_1v32_wcs                0     95.722      89.954           566.97      1.4777    2.8988    0.03312
fs_cold_1v32_resbcs_capwcs      7     81.217      89.898           492.19      1.469     2.1532    -0.03776
fs_cold_1v32_resbcs_capwcs      0     80.824      89.742           486.32      1.4744    2.8993    -0.02691
fs_hot_1v08_bcs                 7     82.27       89.972           448.11      1.2966    2.3267    0.02364
fs_hot_1v08_bcs                 0     74.753      89.941           450.01      1.293     3.0207    -0.02808
fs_hot_1v08_wcs                 7     115.48      89.896           503.75      1.262     2.1846    0.2279
fs_hot_1v08_wcs                 0     103.93      90.1             504.45      1.2726    2.9017    0.1027
fs_hot_1v08_resbcs_capwcs       7     99.483      89.925           438.63      1.2766    2.1898    -0.05851
fs_hot_1v08_resbcs_capwcs       0     88.857      89.981           440.63      1.2823    2.9035    -0.0319
fs_hot_1v32_bcs                 7     77.24       90.026           507.58      1.5693    2.2952    0.003449
fs_hot_1v32_bcs                 0     70.266      89.979           506.29      1.5588    3.0156    -0.02216
fs_hot_1v32_wcs                 7     109.4       89.967           578.7       1.5387    2.158     0.0794
fs_hot_1v32_wcs                 0     98.777      89.907           571.99      1.5404    2.8971    0.1178
fs_hot_1v32_resbcs_capwcs       7     93.098      89.934           499.69      1.5485    2.1634    -0.04001
fs_hot_1v32_resbcs_capwcs       0     83.714      89.979           496.87      1.5471    2.8994    0.01711
ff_cold_bcs                     7     78.696      89.863           615.16      1.4826    2.2686    -0.01589
ff_cold_bcs                     0     77.025      90.214           606.42      1.488     3.0074    -0.04875
ss_cold_1v32                    7     67.992      89.981           460.37      1.4614    2.2939    -0.02152
ss_cold_1v32                    0     66.399      90.013           457.13      1.4683    3.0288    -0.01765
ss_hot_1v08_resbcs_capwcs_40ua  7     109.96      89.976           342         1.2514    2.1992    -0.163
ss_hot_1v08_resbcs_capwcs_40ua  0     96.714      90.051           345.19      1.2679    2.9196    0.05289
ss_hot_1v08_resbcs_capwcs_60ua  7     99.74       89.99            464.96      1.2819    2.1976    -0.1258
ss_hot_1v08_resbcs_capwcs_60ua  0     86.426      89.776           468.35      1.2717    2.915     -0.053
ss_hot_1v08_wcs_40ua            7     126.34      90.018           395.85      1.2404    2.1944    0.3071
ss_hot_1v08_wcs_40ua            0     111.1       90.115           398.74      1.2544    2.9185    0.1498
ss_hot_1v08_wcs_60ua            7     112.67      89.933           533.92      1.2582    2.1926    0.3833
ss_hot_1v08_wcs_60ua            0     107.04      90.248           536.75      1.2714    2.9137    0.1146
ff_cold_bcs_40ua                7     77.792      89.888           513.43      1.4715    2.2702    -0.03231
ff_cold_bcs_40ua                0     77.448      90.275           506.64      1.4769    3.0111    -0.1123
ff_cold_bcs_60ua                7     78.009      89.874           706.68      1.4934    2.2671    0.04045
ff_cold_bcs_60ua                0     76.348      89.993           696.08      1.4986    3.0038    0.08406
ss_cold_1v32_40ua               7     75.86       89.94            379.29      1.4874    2.295     -0.05184
ss_cold_1v32_40ua               0     71.169      90.136           376.94      1.5       3.0314    0.0799
ss_cold_1v32_60ua               7     69.896      90.044           538.58      1.4713    2.293     0.008178
ss_cold_1v32_60ua               0     68.855      89.89            533.69      1.4761    3.0266    0.009964
ff_hot_1v32_bcs_40ua            7     77.421      89.96            439.38      1.571     2.2849    -0.01409
ff_hot_1v32_bcs_40ua            0     69.579      89.835           438.49      1.561     3.0096    -0.03847
ff_hot_1v32_bcs_60ua            7     68.216      89.966           593.64      1.5568    2.2814    -0.02176
ff_hot_1v32_bcs_60ua            0     65.858      90.069           591.12      1.5596    2.9991    -0.01622
==============================  ====  ==========  ===============  ==========  ========  ========  ============

- Every case settled (end_rise_pct within 0.41 %) and met every row. No crossing was left out.
- The slowest start is 126.3 ns (ss_hot_1v08_wcs with 40 uA, code 7) against 150 ns; at 50 uA the same
  crossing starts in 118.1 ns. In the runs of commit 6b825ec, with the loop let go 21 to 32 ns after the
  release and a 150 ns run, this crossing and fs_hot_1v08_wcs and ff_hot_1v08_wcs had not settled (design notes,
  Amplitude loop).
- The least swing is 342.0 mVpp (ss_hot_1v08_resbcs_capwcs with 40 uA, code 7), and 372.5 mVpp at 50 uA
  (ss_cold_1v08_resbcs_capwcs).
- The largest device voltage is 1.573 V at ff_hot_1v32_bcs (code 7, 50 uA), where the loop's set point is
  highest. Its start-up overshoot sets it, and that moves by about 10 mV with the seeded tank noise: the same
  corner read 1.557 to 1.571 V with 40 and 60 uA.
- Code 7 at vtune 0.1 V runs highest at sf and ss crossings at -40 C and 1.08 V with bcs passives (2.3380 GHz
  at ss_cold_1v08_bcs), and code 0 at vtune 1.1 V lowest at ff_hot_1v08_wcs (2.8863 GHz), both inside the
  margin rows' 2.352 and 2.856 GHz.
- The Q lag at the start spans 89.51 to 90.28 degrees.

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
small coil and 40 uA at the crossings that bound them (ss_hot_1v08_wcs and ss_hot_1v08_resbcs_capwcs). They
ran two at a time beside the crossing runs.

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

Iref pin capacitance
--------------------

The integrator's wiring loads the iref pin. In power-down the pin is left open and rises to the bench supply,
and when pd falls its charge goes into the mirror diode. `make irefcap` runs startup_settled with 2 and 5 pF
on the pin (the corner parameter iref_capacitance, a capacitor in the bench reference that is 0 F by default)
at ff_hot, where the pin's charge is largest, at ff_cold_bcs, the strong end, and at ss_hot_1v08_wcs, the
slowest start. tail_settle_ns is the time from pd falling to the mirror gate settling within 1 %, judged up to
the release.

===================  ====  ==========  ===============  ==========  ========  ========  ==============  ============
corner               code  startup_ns  q_lag_start_deg  swing_mvpp  stress_v  freq_ghz  tail_settle_ns  end_rise_pct
===================  ====  ==========  ===============  ==========  ========  ========  ==============  ============
ff_hot_2pf           7     103.59      89.914           592.86      1.5451    2.1476    15.908          0.09787
ff_hot_2pf           0     93.673      89.955           585.2       1.548     2.8865    15.909          0.1046
ff_hot_5pf           7     102.66      90.013           592.86      1.5425    2.1476    52.007          0.1159
ff_hot_5pf           0     94.386      90.052           585.26      1.548     2.8865    52.008          0.08963
ff_cold_bcs_2pf      7     78.99       89.898           615.17      1.4826    2.2686    15.738          -0.02042
ff_cold_bcs_2pf      0     77.039      90.237           606.33      1.4881    3.0075    15.739          -0.03149
ff_cold_bcs_5pf      7     79.12       89.86            615.08      1.4826    2.2686    40.645          0.01886
ff_cold_bcs_5pf      0     76.956      90.178           606.38      1.4883    3.0074    40.645          -0.03841
ss_hot_1v08_wcs_2pf  7     118.21      90.003           470.3       1.2488    2.1934    25.902          0.3792
ss_hot_1v08_wcs_2pf  0     105.04      89.897           473.08      1.2618    2.9159    25.904          0.1341
ss_hot_1v08_wcs_5pf  7     117.42      90.1             470.32      1.2488    2.1934    47.562          0.393
ss_hot_1v08_wcs_5pf  0     104.32      89.907           473.18      1.2618    2.9159    47.557          0.1439
===================  ====  ==========  ===============  ==========  ========  ========  ==============  ============

- Every row holds with 5 pF. The device voltage and the swing are those of the runs without the capacitor to
  within 3 mV and 1 mVpp (ff_hot in the CI run, ss_hot_1v08_wcs and ff_cold_bcs in the crossings above), since
  the loop sets the amplitude.
- The mirror settles later with more capacitance: 15.7 to 25.9 ns with 2 pF and 40.6 to 52.0 ns with 5 pF,
  still before the release (about 47 to 59 ns after pd at these corners). The datasheet therefore allows 5 pF.
  Above that the mirror would still be moving at the release; larger values were not run.
- The six corners took 1138 CPU-seconds in 9.6 minutes, two at a time, beside the crossing runs.

Tuning deck
-----------

`make tuningdeck` runs the tuning bench's deck alone, without the model's block runs, at the corners in
TUNINGDECK (tt unless given). It served to measure the deck's shorter windows (design notes, Bench cost), in
`signoff sim` runs of 2026-12-24 at tt, ss_hot, ss_cold, ff_hot and ff_cold_bcs. The coil runs above took their
band edges with the former windows (17 to 25 ns and 32 to 40 ns).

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

Standby at the crossings
------------------------

`make standby` runs the standby deck as standby_crossings at tt and where the tanks regrow slowest, hot at
1.08 V with wcs passives and 40 uA, and where the restart's amplitude is largest, 1.32 V with bcs passives and
60 uA. Each crossing enters standby straight from pd (sb high until 120 ns), from running (180 to 210 ns) and
5 ns after the regulation edge (for 30 ns), and the device voltage is judged from each sb rise. The long case
(benches/standby_long.sp) holds standby for 6 us at ff_hot_1v32_bcs_60ua with code 0 at vtune 1.1 V. The
standby current is that of the last 10 ns of the standby from running, against the stretch goal of 300 uA
at tt.

`make standby` of 2026-12-25 of the circuit with the standby level (merged at commit 42541cf), 1292
CPU-seconds for the nine crossings and 282 for the long case. Restart, Q lag in degrees and device voltage
in volts:

==============================  ========================  ========================  ========================  ========
Crossing                        From pd                   From running              After regulation          Standby
==============================  ========================  ========================  ========================  ========
tt                              20.89 ns, 90.01, 1.388    16.55 ns, 89.97, 1.397    17.48 ns, 89.90, 1.399    262.0 uA
ss_hot_1v08_wcs                 44.31 ns, 89.95, 1.269    27.57 ns, 89.97, 1.269    33.23 ns, 89.94, 1.272    230.8 uA
ss_hot_1v08_wcs_40ua            56.83 ns, 90.60, 1.248    31.91 ns, 89.99, 1.261    44.26 ns, 89.97, 1.272    217.0 uA
ss_hot_1v08_resbcs_capwcs_40ua  44.84 ns, 89.97, 1.277    30.57 ns, 89.99, 1.274    39.53 ns, 89.94, 1.279    232.1 uA
fs_hot_1v08_wcs                 39.28 ns, 89.93, 1.274    26.91 ns, 89.96, 1.280    29.93 ns, 89.96, 1.283    243.5 uA
sf_hot_1v08_wcs                 36.61 ns, 89.97, 1.277    25.27 ns, 89.98, 1.284    28.98 ns, 89.95, 1.285    249.5 uA
ff_hot_1v08_wcs                 33.71 ns, 89.98, 1.280    24.29 ns, 89.95, 1.291    26.49 ns, 89.93, 1.292    257.0 uA
ff_cold_bcs_60ua                10.42 ns, 89.91, 1.533    9.76 ns, 89.88, 1.530     10.00 ns, 89.88, 1.520    291.6 uA
ff_hot_1v32_bcs_60ua            17.25 ns, 90.00, 1.551    14.79 ns, 89.98, 1.603    15.09 ns, 89.95, 1.575    348.4 uA
==============================  ========================  ========================  ========================  ========

The restart misses 30 ns at every hot crossing at 1.08 V with wcs passives from pd, and with 40 uA from running
and after the regulation edge as well. The 1.603 V at ff_hot_1v32_bcs_60ua is a pre-charge switch 0.3 ns after
sb rises from running, before the restart. Both are open in signoff/pending (design notes, Standby). The long
case restarted in 8.70 ns with a Q lag of 89.92 degrees and 1.581 V, and the control node read 0.79858 V 1 us
after sb rose and 0.79859 V at 6 us. The settled swing after each restart was added to the deck's post after
these runs, so this table has none; the standby bench's runs in the README have it.

The former circuit, which held the loop's running state in standby, restarted from running in 9.42 to 17.69 ns
at eight of these crossings (`signoff sim` runs of 2026-12-24 of commit 38a734c), but its held state drifted
towards full boost over a long standby.

sb sequences
------------

`make sbpulse` runs one deck at tt and ss_hot: sb high for 3 ns at 40 ns while running (restart1), sb high
from 90 to 240 ns with pd high from 100 to 130 ns, so that standby is entered straight from pd (restart2), and
sb high from 345 to 355 ns inside a pd pulse from 330 to 380 ns (restart3, a start from pd). The tanks must stay
idle from 100 to 240 ns (aborted), and each restart must end running.

`make sbpulse` of 2026-12-25 of commit 926f1c7, the circuit with the standby level, 1059 CPU-seconds for the two:

======  ========  =========  =========  ===============  =========  ==========  ===========
Corner  Case      release    restart    Q lag at 90 %    Q lag      swing       idle peak
======  ========  =========  =========  ===============  =========  ==========  ===========
tt      aborted   -          -          -                -          -           2.77 mV
tt      restart1  0.43 ns    8.58 ns    89.95 deg        89.97 deg  511.8 mVpp  -
tt      restart2  0.42 ns    20.95 ns   90.09 deg        90.02 deg  508.5 mVpp  -
tt      restart3  49.32 ns   85.02 ns   90.03 deg        89.98 deg  508.5 mVpp  -
ss_hot  aborted   -          -          -                -          -           2.45 mV
ss_hot  restart1  0.63 ns    10.21 ns   90.04 deg        89.97 deg  421.6 mVpp  -
ss_hot  restart2  0.62 ns    24.18 ns   89.96 deg        89.98 deg  418.7 mVpp  -
ss_hot  restart3  42.21 ns   85.76 ns   90.00 deg        89.98 deg  419.3 mVpp  -
======  ========  =========  =========  ===============  =========  ==========  ===========

Every case ended running with I leading Q, and the tanks stayed under 3 mV through the pd pulse and the standby
that followed it, so no sequence left a stuck state. restart2 is a standby entered straight from pd, and it
now restarts from the standby level: 20.95 ns at tt and 24.18 ns at ss_hot, where the former circuit, which
held the held boost there, took 35.17 and 41.86 ns (runs of 2026-12-24 of commit 38a734c).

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
- The envelope dips by 15 to 22 % during a step and never stops. Step 4 to 3 read the slower one here,
  though both steps turn bits off (bits 0 and 1 on the step to 4, bit 2 on the step back) and their plates
  rise through the plate resistors; why the step to 4 read faster on this circuit was not analysed.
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
