Design notes
============

Each design failure met while building the first cut is kept here with its cause and fix. Every figure is
from the schematic with estimated wire loads, in ngspice runs of 2026-12-23, unless it is named as extracted. The core, bias and buffer figures
come from block runs, each block on a bench of its own with ideal tail sinks or sources standing in for its
neighbours. Those block benches were working decks and are not kept in the project. The whole-circuit figures
come from `signoff sim` runs of the named bench in benches/ at the named corner, or from the sign-off run that
README.md names.

Core
----

- The first fixed MIM (two 20 um halves a core) put code 0 at 2.11 GHz. It was resized from measured
  frequencies to two 9.9 um halves.
- Pairs of 48 um / 0.15 um with 24 um coupling pairs barely started at ff_hot, code 7: their negative
  conductance of about 2.9 mS against about 2.5 mS of tank loss gave 0.09 e-fold a nanosecond and 0.10 V
  of swing, still settling at 60 ns. The pairs were made 160 um / 0.2 um with coupling pairs of
  80 um / 0.2 um, and later 120 um / 0.2 um for both, for quadrature matching (see below).
- With the first pairs the device voltage at ff_cold, code 0, vtune 1.1 V was 1.625 V. The wider pairs
  clip the peaks harder (1.589 V), and the band2 tail leg below takes it further down.
- A 90 kOhm LSB resistor settled with a time constant of 17.9 ns, since the plate junctions add
  capacitance at low bias. 66 kOhm gives 12.8 ns.
- 10 um bank plates gave a step of 0.51 of the varactor swing. 9.9 um plates give 0.498.
- With the tails on and pre high the core sits at an unstable balance point, so the pre-charge alone does
  not hold it still. In a block run with ideal tails it started before the release at code 0 at every
  corner. The whole-circuit fix is in the bias block (below).

Bias block
----------

- The unit tail finger of 1.5 um gave an overdrive of only 0.195 V at the cold corners. We use 1.3 um
  fingers at L 0.5 um, which give 0.21 V cold and 0.29 V hot.
- A tail with its gate held at vss still leaked 1.0 to 1.4 uA at ff_hot, so four tails alone broke the
  5 uA power-down limit. Every mirror leg now has a footer switch of the same current density, which
  cuts the leakage to about 50 nA a tail and keeps the legs matched (about 20 mV drop).
- A plain inverter sensing the timer capacitor fired between 46.8 and 58.6 ns, because the bcs MIM and a
  trip point proportional to vdd both shrink at the ss corners. The timer is sensed by a PMOS against a
  mirrored sink, so it trips one PMOS Vgs below vdd, which grows at ss. The release now falls between
  58.5 and 64.4 ns after pd at the five corners.
- A 38 um delay resistor let the mirror-gate pull-down go 3.0 to 3.5 ns after the iref switch closed.
  At 28 um it is 2.5 to 2.7 ns.
- The NOR that forms pre fell in 134 ps at ss_hot when driving the core's switches directly. Two buffer
  stages give 25 to 54 ps.
- A 1 um pull-down let the charge held on the pin lift the mirror gate to 0.27 V at release. At 4 um the
  gate stays under 0.15 V.
- The iref switch at 6 um / 0.3 um overshot by 15 % at ff_hot with 2 pF on the pin, and at 24 um / 0.2 um it
  pulled the pin below its running level and settled in 42 to 53 ns. 12 um / 0.3 um has neither problem.
  More than 2 pF on the iref pin made the first bias block's tails overshoot. With the RC release timer and
  the amplitude loop, `make irefcap` met every row with 2 and 5 pF (doc/runs_outside_ci.rst), so the
  datasheet allows 5 pF.

Buffer
------

- An input pair of 6 um / 0.3 um gave only 281 mVpp at ss_hot. L 0.2 um is the longest that keeps margin.
- 12 um / 0.2 um loaded each tank node with 26.8 fF. 11 um kept it near 25 fF. The inputs are now
  22 um / 0.3 um, which cuts their share of the quadrature spread from 0.86 to 0.62 degree for a heavier tank
  load (see Quadrature under mismatch).

Whole circuit
-------------

- In the first joined run the cores started about 20 ns after pd fell, as their tails came up, long before the
  pre-charge release at about 60 ns. The phase was then set by the tail ramp, which in silicon leaves a seed at
  the level of the tank noise. The core tails' footers are now driven by the release, so no core has gain
  until the pre-charge current is released within one cycle, and the start grows from a seed of a few
  millivolts.
- At 1.32 V and -40 C with bcs capacitors, a crossing outside the locked corners, code 0 at vtune 1.1 V put
  1.649 V across the pair devices (ss transistors) and 1.629 V (ff transistors), against the kit's 1.6 V.
  The tank's parallel resistance rises with frequency through the inductor's series loss, so codes 0 to 3 swing
  most. Each core tail is split into a 46-unit leg and a 14-unit leg that is enabled only with band2, so codes
  0 to 3 run at 1.15 mA and codes 4 to 7 at 1.5 mA. The stress at the ss crossing is now 1.580 V. Both crossings
  were added to the sign-off configuration as corners.

Powerdown bench
---------------

- The planted fault band_bias_polarity escaped the first powerdown bench. With the slip, the on plates draw
  vdd/R from the band pins, about 0.44 mA at code 7, and the bench counted only vdd and iref, so it read 2 uA.
  The band, pd and vtune drivers draw from the same supply as the macro, so the bench now adds the magnitudes
  of the currents into every input pin. The clean design reads 0.59 to 0.78 uA at ff_hot and the slip
  438 uA.

Noise bench
-----------

- The driving-point admittance of one tank in the coupled pair is no simple LC near the oscillation frequency,
  since the other core answers through the coupling pairs. Its slope gave 0.30 pF instead of about 1 pF. The
  Leeson estimate takes the tank capacitance from the steady frequency and the inductor model's 4 nH instead.
- With coupling pairs as wide as the switching pairs the noise current across a tank at tt rose from 17 to
  23.7 pA/rtHz and the estimate from -110.5 to -105.7 dBc/Hz at 1 MHz (schematic, `signoff sim
  signoff/gantank.toml noise --schematic`). The startup and pd-pulse decks take their tank noise from this
  figure, so both now use 23.7 pA/rtHz.

Bench cost
----------

The first sign-off run took 331 CPU-minutes and its tuning runs passed signoff's 30-minute limit on a busy
machine. We measured the quadrature deck at tt (code 3, vtune 0.6 V) in plain ngspice runs of 2026-12-23,
each against gear at a fixed 5 ps step (2.61965 GHz, 90.00 degrees).

- Trapezoidal integration at a fixed 10 ps step read 2.61959 GHz and 90.00 degrees in 57 % of the time
  (41.6 against 73.4 CPU-seconds). At code 0, vtune 1.1 V and code 7, vtune 0.1 V it read within 0.01 %
  of gear at 5 ps. All transient decks now use it.
- Step control by truncation error (tmax 50 to 100 ps, trtol 1 to 7) read between -0.2 % and +0.14 % of
  gear at 5 ps, and the error moved with the band, so we did not use it.
- Half the step (trapezoidal at 5 ps) read 2.62407 GHz, so the frequencies of the benches sit 0.17 % below
  a run with half the step. Gear at 2.5 ps read 2.62408 GHz.
- A trrandom hold of 10 ps cut every time step in the startup deck. The same two 200 ns transients took
  721 CPU-seconds with a 10 ps hold, 290 with a 50 ps hold and 207 with no noise at all (three runs at
  once). The tank noise was then held for 40 ps (80 ps since the margin step, below) with its sigma rescaled from the same density, which still
  covers 2.8 GHz. That draws a new random sequence, so the start-up lag at tt moved from 89.99 and 90.22
  degrees to 89.93 and 89.96 degrees. With the old 10 ps hold the trapezoidal run read 89.99 and 90.22.
- Saving every node made the startup raw files 115 MB a transient at 10 ps (715 vectors, 528 of them
  internal device nodes), but its CPU cost was within the scatter of runs on a loaded machine, so the
  deck still saves every node for the stress figure.
- The tuning deck steps vtune from 0.1 to 1.1 V at 100 ns inside one run per code, and measures each end
  over 10 ns. The frequency settled to 5 digits within 10 ns of the step at tt, and the 16 frequencies at
  tt equal those of the old deck to 4 digits (low 2.2394, high 2.9683 GHz, overlap 51.38 %).

The extracted core made every whole-circuit run too slow for the budget, and a second round of
measurements, again in plain ngspice and `signoff sim` runs of 2026-12-23, found where the time went.

- With the default sparse solver the extracted core bench took 226 CPU-seconds at tt against 23 for the
  schematic core. Its 1818 coupling capacitors make a much denser matrix. KLU (`options = "klu"` in both
  configurations) took 35 CPU-seconds, with the same frequency and lag to the printed digit (2.61131 GHz,
  89.6452 degrees), and leaves the schematic runs as they were (21.7 against 22.6 CPU-seconds).
- Merging the five series legs of each bank resistor, with the capacitance of the inner nodes shared
  between the ends, took the extracted core bench to 14.5 CPU-seconds but moved the frequency by -0.28 %.
  The legs carry 13 kOhm each, which is comparable to a femtofarad at 2.6 GHz, so they are kept.
- Before the release each 10 ps step took about 2 Newton iterations and while oscillating about 4, so the
  wait for the release was about a third of a run. The quadrature and tuning decks now take their operating
  point with pd low, which is the running state after the release, hold the positive tank nets 20 mV low
  for it as the pre-charge does, and let the cores grow from there. The start-up from pd falling stays in
  the startup bench. The quadrature deck stops at 50 ns and is measured from 30 to 50 ns. At tt it took
  19970 Newton iterations against 46489, and at tt, ss_hot and ff_cold_bcs it gave the same frequency and
  lag to 5 digits (2.6531, 2.7555 and 2.6928 GHz, 90.00 degrees) and power within 0.02 %.
- The tuning deck measures the low end from 25 to 35 ns and the high end from 45 to 55 ns, with vtune
  stepped at 35 ns. At tt and ss_hot its 16 frequencies were within 0.07 % of the old deck (the largest
  move was code 7 at ss_hot, 2.3782 against 2.3799 GHz).
- With the model bench running the same 16 points at every corner, the tuning deck was cut again to 40 ns a
  code, with vtune stepped at 25 ns and the ends measured from 17 to 25 ns and from 32 to 40 ns. At tt its 16
  frequencies matched the 55 ns deck to 5 digits (2.7536 to 2.2761 GHz at vtune 0.1 V, 2.9583 to 2.3852 GHz
  at 1.1 V), and at ss_hot code 7 at vtune 0.1 V read 2.37888 GHz against 2.379 GHz in the CI run of ade75fa.
- The startup deck stops at 150 ns instead of 180 ns. At ss_hot, ff_cold_bcs and ss_cold_1v32 every figure
  stayed within 0.04 % and 0.01 degree of the 180 ns run.
- ngspice refuses .noise with KLU, so the noise deck kept the default solver, and with the extracted core
  its 150 ns gear transient at 5 ps took 587 s in the clean-clone CI run of commit 82b0775. It now starts
  from the running operating point like the quadrature deck and integrates 50 ns with the trapezoidal rule
  at 10 ps, measuring from 30 to 50 ns. In plain ngspice runs of that CI run's deck at tt it read
  -105.545 against -105.531 dBc/Hz, 2.55659 against 2.55675 GHz and 377.1 against 376.2 mV of tank
  amplitude, and `signoff sim signoff/gantank.toml noise` took 169 CPU-seconds.
- The powerdown deck solves with KLU. At ff_hot it read the same 0.77291 uA in 29 CPU-seconds, where the
  CI run of commit 82b0775 took 199 s.
- The margin step took the clean-clone `.ci/run` of commit ad069cc to 189.3 CPU-minutes against 150. The model
  bench runs its simulations one after another, and the fault coupling_polarity reran it at all seven corners
  side by side for 765 s of wall time, so about 90 CPU-minutes of the total. The fault is now judged by the
  project's row model_agreement_typical, the same figure and limit as model_agreement at tt alone (the fault
  read 6.13 % there in that run, and 5.68 to 9.82 % over the seven corners).
- The startup decks now hold their tank noise for 80 ps. Three startup runs at tt (`signoff sim` of
  2026-12-24, 150 ns each) took 442 CPU-seconds against 527 with the 40 ps hold, and every figure was the same
  to five digits. The startup deck then grew from 150 to 200 ns for the slowest crossing (Amplitude loop).
  The clean-clone `.ci/run` of commit f8eb476 took 123.7 CPU-minutes and 22.5 minutes, and the fault's rerun
  at tt 303 s of wall time.

The clean-clone CI run of commit d0c92fc was over its budget, with the startup runs the largest share.
We measured each change below with `signoff sim` runs of 2026-12-24 of commit 1aa98eb, before and after, at tt
or at the corner that bounds the rows the bench feeds. A change was kept only where every figure stayed within
the step-size tolerance (0.17 % relative, which is how far the 10 ps step reads below 5 ps, or 0.05 degree of
lag where that is larger). Where a deck only stops earlier, the raw files of the longer run were cut at the new
stop time and read by the same post, which is the same transient up to that time. The CPU seconds are the user
and system time of each `signoff sim`, post included, on the 8-core machine with five to seven other ngspice
runs beside it. They read about 2.6 times the CI run's minutes per run folder, so only the ratios carry over.

- The startup deck saved every node, 1984 vectors of which 1315 are the devices' internal nodes, and wrote
  437 MB a transient at tt, 874 MB a run and about 7.9 GB over the nine CI runs. It now saves every node but
  those (`save nointernals`, given again after the reset, which drops it), 669 vectors. In CI the post then
  keeps only the vectors it reads and the device terminals (about 145 vectors). The three tt runs then wrote
  29.3 MB a transient, and the post read the same figures from the trimmed files as from the whole ones.
  The same save list in the loop start-up deck cut its raw file from 328 to 111 MB at tt, with the same
  figures, in 208 against 229 CPU-seconds.
- The startup deck's run length follows the slowest start it must settle, not the CI corners. Cut at 150,
  160, 170, 180 and 190 ns, the 200 ns runs at tt, ss_hot and ff_hot, each with 40, 50 and 60 uA, moved as
  follows (the largest move of any figure in the nine runs, of which ff_hot with 60 uA was cut at 170 ns and
  later only):

  =========  ==================================================================================
  Stop       Largest move against 200 ns
  =========  ==================================================================================
  150 ns     swing +2.96 % (ff_hot, 40 uA, code 7)
  160 ns     swing +0.56 % (ss_hot, 40 uA, code 7)
  170 ns     start-up -0.96 % (ff_hot, 60 uA, code 0: 97.28 against 98.22 ns)
  180 ns     start-up -0.26 % (ff_hot, 60 uA, code 0)
  190 ns     start-up -0.10 % (ff_hot, 60 uA, code 0), every other figure within 0.04 %
  =========  ==================================================================================

  At ff_hot with 60 uA the envelope still rises by 0.6 % over the last 20 % of a 170 ns run, which lowers the
  final amplitude that the 90 % point is taken from. The CI deck now runs for 190 ns. At ss_hot with 40 uA,
  which bounds the swing, 190 ns read 350.84 mVpp and 92.00 ns as 200 ns did, where 170 ns read the swing
  0.22 % high.
  `make crossings`, `coils`, `irefcap` and `precharge` keep 200 ns through the variable startup_stop, which
  their configurations set in the start-up file. The three tt runs took 1874 CPU-seconds against
  2282 for 200 ns with every node saved (startup_ns 85.640 and 81.499 ns, lag 90.013 and 89.942 degrees,
  swing 508.42 and 504.81 mVpp, stress 1.3729 and 1.3745 V before; every figure within 0.012 % of those after).
- Tried, not kept: the tank noise started 30 ns after pd falls (trrandom's delay), since the pre-charge holds
  the tanks until the release and each hold before it is a breakpoint. The three tt runs took 1267 CPU-seconds
  against 2282 (with 160 ns and the internal nodes saved in the second transient), but the noise sequence
  then starts 40 ns later and the start-up moved: 95.67 against 91.93 ns at tt with 40 uA (code 7), 85.94
  against 85.64 ns at tt, and the stress at tt with 40 uA read 1.3984 against 1.3767 V. The delay is therefore
  used in neither the startup nor the loop start-up deck.
- Tried, not kept: the quadrature deck stopped at 40 ns. From the 50 ns run at tt, the frequency over 25 to
  40 ns read 2.61146 against 2.61206 GHz (-0.023 %) and the lag moved by 0.0001 degree, but in a 100 ns run the
  power over 25 to 40 ns read 7.352 mW and over 30 to 40 ns 7.288 mW, against 7.234 mW over 30 to 50 ns
  (+1.6 and +0.74 %), because the loop is still pulling back from full boost. The power at 80 to 100 ns is
  7.128 mW. The deck stays at 50 ns (86 CPU-seconds at tt).
- The second-harmonic deck stops at 75 ns and takes its en2f-high figures from 60 to 75 ns. Against the 85 ns
  runs the largest moves were the lag shift at ff_hot code 0 (0.0622 against 0.0543 degree), the swing at
  ff_hot code 7 (952.0 against 953.2 mVpp, -0.13 %) and the ratio at ss_cold code 7 (2.000296 against
  2.000009). At ss_hot the least swing read 319.59 against 319.74 mVpp. The ss_cold run took 238 against 285
  CPU-seconds, and its power with the tap on read 8.2395 and 7.4086 against 8.2381 and 7.4121 mW.
- The rows twof_ratio and twof_loading keep ss_cold and ff_hot. The 85 ns runs read a lag shift of 0.0543
  degree at ff_hot against 0.0035 at ss_cold, and a ratio of 1.999882 at ff_hot, the furthest below 2, so
  ff_hot bounds both. The bench runs at ss_hot for the swing row in any case.
- The power-down deck takes 1 ns steps in place of 100 ps. Nothing switches with pd high, and the four
  currents at ff_hot read the same to six digits (1.05189, 1.17421, 1.12367 and 1.24561 uA) in 65 against
  142 CPU-seconds. Waiting 100 ns instead of 200 ns before the measure also read the same and saved nothing
  more (67 CPU-seconds), so the wait is kept. The planted fault band_bias_polarity was not rerun.
- The core bench's measures end at the 21st rise after 25 ns, 33.4 ns at the slowest corner (ff_hot,
  2.52 GHz), so its deck stops at 36 ns instead of 45 ns. It read the same 2.62577 GHz and 89.981 degrees at
  tt and 2.5185 GHz and 89.8318 degrees at ff_hot, in 29 against 39 CPU-seconds at tt and 29 against 32 at
  ff_hot.
- ngspice keeps the solver it read with the circuit, so the noise deck cannot run its transient with KLU and
  switch to the default solver for .noise (in a small test deck, `option sparse` and a reset still refused
  .noise, and `option klu` given in the control block left the default solver in use).
  Its 50 ns transient with the default solver took 335 CPU-seconds at tt. Its windows (30 to 50 ns) set the
  amplitude and the held control, which would move with a shorter run, so it is unchanged.

The measured cost a run, before and after, with the runs that CI makes (a planted fault's rerun counted with
its bench):

=================  ====  ====================  ====================  =================
Bench              Runs  Before, s a run       After, s a run        Total after, s
=================  ====  ====================  ====================  =================
startup            9     761 (tt)              625 (tt)              5622
quadrature         37    86 (tt)               86, unchanged         3171
twof               4     285 (ss_cold)         238 (ss_cold)         952
noise              1     335 (tt)              335, unchanged        335
loop_stability     2     179 (tt)              179, unchanged        358
loop_startup       2     229 (tt)              208 (tt)              416
powerdown          2     142 (ff_hot)          65 (ff_hot)           130
core               5     39 (tt)               29 (tt)               146
=================  ====  ====================  ====================  =================

Over these benches that is 11130 against 12787 CPU-seconds (13 % less), and the startup runs' raw files fall
from about 7.9 GB to 0.53 GB. The model, tuning and standby benches were not measured here. Taken as ratios of
the CI run's minutes, the changes save about 10 of its CPU-minutes, most of them in the startup runs, so the
budget is still not met.

The model and tuning benches were measured the same way, in `signoff sim` runs of 2026-12-24 with six or
seven other ngspice runs beside them.

- The model bench ran the tuning deck's 16 points at every corner for its comparison, and the tuning bench
  ran them again for the coverage rows. One command bench, tuning, now runs the deck once a corner, prints
  the coverage figures from it, fits the model from the block runs and compares the two. At tt it printed
  the same figures as the two benches had (model error 0.6439 %, code 7 at vtune 0.1 V 2.23288 GHz) in
  1206 CPU-seconds, of which the tuning deck took about 560, the start-up block run 265 and the 22 driven
  tank runs 320.
- Each driven tank run wrote every node, 16.8 MB a run and 370 MB a corner, because reset drops the saves.
  Each run now saves and writes its eight vectors (77 kB) and reads the same admittances to every digit.
- The tank admittances are taken over the first to the third drive cycle instead of the first to the fifth,
  and the runs stop at 1.3 instead of 2.1 ns. From the raw files of the tt run above the largest model
  error moved from 0.6439 to 0.6402 % and no point by more than 0.005 %.
- The tuning deck steps vtune at 20 instead of 25 ns and stops at 35 instead of 40 ns, measuring from 15
  to 20 ns and from 28 to 35 ns. Against the 40 ns deck the 16 frequencies moved by -0.018 to -0.030 % at
  tt and -0.02 % at ss_cold (code 7 at vtune 0.1 V, 2.3362 against 2.3367 GHz). At ff_hot the high end is
  still rising when it is measured (code 0 at 1.1 V by 0.08 % over the 7 ns window), and it read 2.8721
  against 2.8746 GHz, -0.09 %. A 30 ns deck measured from 25 to 30 ns read -0.18 % there and was not kept.
- The tuning bench runs its deck beside its block runs, two ngspice processes at once, so that a run's wall
  time stays well under signoff's 30-minute limit. At tt it then took 827 CPU-seconds and 424 s of wall time,
  with a model error of 0.6572 %.

The clean-clone `.ci/run` of commit a6b3357 took 361.8 CPU-minutes and 56.3 minutes on this machine (README,
Cost). Its quadrature bench, whose deck had not changed, took 2.5 times the run-folder time of the run of
678190b, so the machine, not the benches, sets most of that figure. Scaled by that factor the run comes to
about 145 CPU-minutes against 190, which is still over the goal of 120.

Model
-----

The model's frequency comes from the tank's phase condition with the coupling current in quadrature, and
its parameters from driven block runs (README.md, Model). These points came up while it was built, in
`signoff sim signoff/gantank.toml model` runs and plain ngspice runs of the same decks, with the extracted
core.

- The first driven runs held the Q tank at vdd and drove the I tank alone. At code 3, vtune 0.1 V, tt that
  read 1073.9 fF, against 1080.2 fF from the mean of the runs with Q held behind and ahead of I, because the
  shared tail then carries a different waveform. The bench takes the mean of the two quadrature drives.
- The coupling susceptance varies across the band. At tt, driven at each point's own frequency and
  amplitude, it was 1.655 mS at code 3, vtune 0.1 V and 1.344 mS at code 0, vtune 1.1 V. Taking the first
  for both would put code 0 at vtune 1.1 V about 1 % high by the phase condition. The model therefore takes
  a transconductance and a delay (1.83 mS and 30.2 ps at the first point, 1.55 mS and 31.0 ps at the
  second), scales the transconductance with the amplitude, and gets the susceptance at each frequency from
  the delay.
- A first driven run at code 7 read 1225 and 1156 fF for the I and Q tanks from cycles 4 to 10 of a 4 ns run
  at 2.276 GHz, and 1189.8 and 1191.6 fF from cycles 10 to 20 of a 10 ns run. The cause was not found. The
  bench drives codes 0 to 4 only, at 2.6 GHz, where cycles 1 to 5 read within 0.03 fF of cycles 4 to 10 and
  the two tanks agree within 0.01 fF at tt, ss_cold and ff_hot.
- The first start-up block run held pre from a source with the tails already running, as the core bench
  does. At tt it read a seed of 2.55 mV and a growth rate of 0.654 per ns, so the model reached 90 % of its
  amplitude at code 7, vtune 0.1 V 68.5 ns after pd fell, 7.7 ns before the startup bench (76.2 ns). The
  block run now starts from pd falling through the bias block, which releases a seed of 0.29 mV together
  with the tails. With one growth rate for every code, code 0 then started later than code 7, against the
  transistors, so the model now takes the pairs' conductance from the reference growth rate and lets the
  tank's loss and capacitance at each code set the rate.
- The first model timed the release in a process of its own. At pd falling the oscillation loop could run
  before it and see the old release time, so the outputs moved at once. The testbench caught it, and the
  release is now timed inside the oscillation loop.
- The fundamental of a run shorter than its window was taken over values held past the last point. The
  measurement now fails when its window leaves the data.
- The first CI run with the model (commit 4d4021c) failed in its faults check. The two planted faults build
  their layouts side by side, and the kit's PCell library writes its preprocessed varactor code under one fixed
  name in the temporary folder and removes it after use, so one build lost the file under the other
  (FileNotFoundError on SVaricap_code_pre.py). Every layout build now gets a temporary folder of its own. Three
  builds then ran side by side without error, and two of their GDS files compared equal byte for byte. Its spec check had met every row, with the same figures as
  the run of a790d20 except model_agreement, which moved by at most 0.001 % when the start-up block run changed
  in between.
- The model reads 0.2 to 0.6 % above the transistors at most points. The transistor side carries most of it,
  since at tt the 10 ps step reads 0.13 to 0.22 % below a 5 ps step at codes 0 and 7. Against the 5 ps
  points the model is within 0.38 %. The rest is left to the large-signal effects that a sine drive
  leaves out, the harmonics of the tank voltage among them.

Quadrature under mismatch
-------------------------

The 30-sample run at tt (`signoff sim signoff/gantank.toml quadrature --corner tt`, trapezoidal deck)
gave a sigma of 1.33 degrees at the outputs and 1.09 degrees at the tank nodes. The difference between the
two lags in each sample, which is the buffers' share, has a sigma of 0.86 degrees and does not correlate
with the tank lag. Single runs at tt with one device changed by one sigma of its length (2 nm) or of its
resistance showed where the tank share comes from:

=====================================  ==============
Change                                 Q lag moves by
=====================================  ==============
one switching device, L + 2 nm         -0.33 degree
one coupling device, L + 2 nm          +0.04 degree
one coupling gate resistor, R + 1 %    -0.14 degree
one buffer input device, L + 2 nm      0.00 degree
2 fF on each of ip and in              -0.51 degree
=====================================  ==============

- The switching pairs dominate, since their length mismatch does not shrink with area. With the
  switching and coupling pairs both 120 um / 0.2 um (coupling ratio 1 instead of 0.5), the same 2 nm moved
  the lag by only -0.19 degree.
- The buffer share comes from threshold mismatch of the 11 um / 0.2 um inputs.
- Attempt 1, in scratch runs of the 30 samples with the same seeds: pairs of 120 um / 0.2 um for both
  switching and coupling, gate resistors 3 um wide, buffer inputs 22 um / 0.3 um. Sigma fell to 0.80
  degrees (tanks 0.55, buffers 0.62) and the frequency at code 3 rose 1.3 % to 2.6525 GHz.
- Attempt 1 is now the design, with the pair row redrawn. The 30 samples on the schematic with the present
  decks (`signoff sim signoff/gantank.toml quadrature --corner tt --schematic`) give a sigma of 0.80
  degrees at the outputs, 0.55 at the tank nodes and 0.62 for the buffers' share, uncorrelated with the
  tank share, and a mean of 89.98 degrees (87.59 to 92.37 degrees at three sigma).
- The drawn I and Q tanks must differ by less than about 2 fF a net, since 2 fF moves the lag by half a
  degree. The extracted difference is given with the layout below.

Layout of the core
------------------

- The first drawn core ran below 2.40 GHz at the ff corners (2.362 GHz at ff_hot). Drain and source
  Metal2 strips over the fingers added about 40 fF a tank node. Drains are now tapped on the upper half of
  each finger and sources on the lower half, and wider spacing and narrower bank straps took about 12 fF
  more off each node.
- Magic writes each finger as a device of its own, and leaves as and ad at 0 on the fingers whose shared
  diffusion it gave to a neighbour. The kit's MOS subcircuit computes its own areas when they are 0, so
  those junctions counted twice, and the core bench read 2.457 GHz at tt instead of 2.595 GHz. The fingers
  are now merged back into one device each with their areas summed (layout/merge_fingers.py), and that
  netlist is the one signed off. It also simulates about 30 % faster.
- An NBL.b error came from the nBuLay that the DRC deck generates under wide NWell beside an ntap. The
  varactor NWell was extended. An M1.b notch between two offset Metal1 pads and a TopMetal1 spacing error
  at a trunk landing were moved apart.
- The first drawn core's tank nets carried 122.2 fF (ip), 124.6 fF (in), 122.9 fF (qp) and 124.9 fF (qn),
  inside 1 fF between I and Q, and still the core bench read a lag of 89.49 to 89.76 degrees at the tank
  nodes. The coupling-gate cross wiring at the centre was not mirror-symmetric. Balancing the totals alone
  left 89.91 degrees. Single capacitors added to the extracted netlist showed that the lag moves by about
  0.30 degree per fF between two coupling gates or between a coupling gate and its own device's drain,
  0.20 between an I and a Q tank net, 0.07 from a gate to ground and 0.03 from a tank net to ground. The
  eight gate-resistor risers now start from one common foot, so each is the mirror of its partner, the tank
  taps reach TopMetal1 only at the core edge, and a vss shield runs up the centre line. Every mirrored pair
  of couplings differs by 0.05 fF or less.
- With the pairs of 120 um / 0.2 um (order ABCEECBA, two segments of 15 fingers a device, dummies at the
  ends, 320 x 113 um as before) the extracted tank nets carry 117.41 fF (ip), 117.66 fF (in), 117.38 fF
  (qp) and 117.66 fF (qn), and each tail net 84.29 fF. I minus Q is +0.03 fF on the positive nets and
  0.00 fF on the negative ones. The gate nets carry 24.67 (gqp), 24.66 (gin), 25.81 (gqn) and 25.80 fF
  (gip). The core bench at tt reads 2.6417 GHz and 89.98 degrees at the tank nodes (`signoff sim
  signoff/gantank_core.toml core --corner tt`), against 2.6678 GHz and 90.01 degrees for the same deck on
  the schematic core.

Runs outside CI
---------------

- With the pre inverter's pull-down cut to 0.15 um at L 8 um (a 3.5 to 5.4 ns fall), the tanks kicked
  pre below ground through the pre-charge switches, and the inverter's PMOS saw 1.81 V at ff_cold. The
  product's 3 um pull-down holds pre, so nothing was changed, but the pre driver must stay strong.
- The first band-step deck stepped the code at 100 ns, inside the start-up at ss_hot. The steps are now at
  150 and 300 ns.

Coverage margin
---------------

The coil is the integrator's, and a coil 4 % under 4 nH lifts every band by about 2 %. Both band edges
therefore keep 2 % beyond 2.40 and 2.80 GHz with the specification's coil (code 7 at vtune 0.1 V at most
2.352 GHz, code 0 at vtune 1.1 V at least 2.856 GHz, overlap at least 40 %). The first drawn core had only
0.8 % at the low edge (2.380 GHz at ss_cold). The runs below are `signoff sim` runs of the tuning bench of
2026-12-24.

- From the model bench's capacitances at tt, code 7 needed 2.4 % more capacitance at ss_cold, and code 0
  could take at most 1.8 % more at ff_cold. A varactor of 75.6 um a side with bank plates of 9.9 x 10.6 um
  read 2.3368 GHz at the low edge (ss_cold) and 2.8701 GHz at the high edge (ff_cold) drawn and extracted,
  with every locked corner met.
- The crossing ff_hot_1v08_wcs then had only 37.7 % of overlap. At 1.08 V the varactor gates sit 0.12 V
  lower, so less of the steep part of its curve is used, and the bank step grew to 0.62 of the varactor's
  swing. The varactor was widened to 81.2 um, which takes the step to 0.47 of the swing at tt and 0.54 at
  ss_cold, and the fixed halves were cut from 9.9 to 9.8 um to hold code 0.
- Drawn and extracted, the edges are 2.3310 GHz (ss_cold) and 2.8734 GHz (ff_cold), the least overlap is
  47.9 % (ss_cold) at the corners and 42.2 % at ff_hot_1v08_wcs, and sf_cold_1v08_bcs reads 2.3232 GHz at
  code 7. The plates grow only away from the switch row, so the core stays 320 x 113 um. The tank nets
  carry 120.60 fF (ip), 119.67 fF (in), 120.57 fF (qp) and 119.67 fF (qn), within 0.03 fF between I and Q,
  and each tail net 86.60 fF.
- The larger plates add about 10 fF to each off plate, so the bank settles about 5 % slower by estimate.
- With the amplitude loop, code 0 at vtune 1.1 V read 2.8522 GHz at ff_hot in the sign-off run of commit
  340062d, under 2.856 GHz. The detector taps add about 4 fF to each tank net, and the loop's set point rises
  with temperature, so the larger swing at ff_hot draws more of the varactor's steep part. Fixed halves of
  9.6 x 9.6 um read 2.8746 GHz there and 2.3368 GHz at code 7, ss_cold (bandedges runs), but a TopMetal1
  bridge then came within 1.64 um of a plate (TM1.b). Halves of 9.4 x 9.8 um keep the plates' height and
  the same area, and are DRC clean.

Varactor curve and supply pushing
---------------------------------

Within a band the frequency rises steeply from vtune 0.1 to 0.6 V and hardly moves above 0.85 V, and since
the varactor gates sit at vdd a supply step acts as the same step of vtune reversed. We looked for a
varactor whose largest local tuning gain over vtune 0.1 to 1.1 V is at most three times the least, with
supply pushing at code 3, vtune 0.6 V at most a third of the tuning gain there, at tt, ss_cold and
ff_cold. No attempt met both, and the product keeps the varactor of the coverage margin.

A block run first read the differential capacitance of the product's varactor from small-signal AC at
2.6 GHz with its gates and wells at fixed levels (gates 0.6 to 1.5 V, wells 0 to 1.3 V in 0.1 V steps, tt,
ss_cold and ff_cold). The PMOS curve depends on the gate-to-well bias alone:

==================  =======  =======  =======  =======  =======  =======  =======  =======
Gate minus well     0 V      0.2 V    0.4 V    0.6 V    0.8 V    1.0 V    1.1 V    1.3 V
==================  =======  =======  =======  =======  =======  =======  =======  =======
tt (fF)             73.0     76.6     83.5     98.8     140.3    198.4    219.7    248.0
ss_cold (fF)        70.9     73.8     79.4     90.7     123.1    187.6    212.7    243.6
ff_cold (fF)        74.1     76.9     82.3     93.8     127.4    197.2    224.8    259.2
==================  =======  =======  =======  =======  =======  =======  =======  =======

- The steep part lies at 0.7 to 1.1 V (31 to 35 fF per 0.1 V), and below 0.4 V the slope is only 1 to
  4 fF per 0.1 V. Below -0.3 V the channel inverts and the capacitance rises again, which has the wrong
  sign for tuning.
- An NMOS inversion section (gate on the tank, source and drain on vtune) is steep about one threshold
  below its gate, at vtune 0.7 to 0.9 V with its gate at vdd at tt and about 0.1 V lower at ss_cold.
- With its gate held through a MIM at a fixed 0.8 or 1.0 V, the same section is steep at vtune 0.4 to 0.5 V
  or 0.55 to 0.7 V.

Three attempts were run on copies of the schematic (tuning-gain steps of 0.1 V every 8 ns at codes 0, 3
and 7, pushing for 60 mV more supply, the tuning and noise decks for the other figures):

=================================  =================  =================  =================  =================
Figure                             Product            Attempt 1          Attempt 2          Attempt 3
=================================  =================  =================  =================  =================
gain ratio, codes 0, 3, 7, tt      10.9, 11.9, 12.0   5.57, 8.13, 7.34   17.9, 20.3, 19.6   20.4, 21.1, 21.6
gain ratio, ss_cold                19.4, 21.4, 21.3   17.7, 20.4, 19.6   not run            31.3, 33.1, 33.6
gain ratio, ff_cold                10.6, 11.7, 11.8   2.28, 2.32, 2.30   not run            18.8, 21.3, 20.7
pushing over gain, tt              1.05               0.88               0.58               0.37
pushing over gain, ss_cold         0.96               0.92               not run            0.24
pushing over gain, ff_cold         1.08               1.01               not run            0.46
least overlap, tt                  55.7 %             62.7 %             51.0 %             61.6 %
noise estimate, tt (dBc/Hz)        -105.69            -105.87            -105.36            -105.05
=================================  =================  =================  =================  =================

- Attempt 1 puts an NMOS inversion section of 24 um / 0.5 um a side beside a PMOS section cut to 61.6 um,
  both with their gates on the tank. The NMOS fills the middle and top of vtune, so the curve is flattest
  (2.3 at ff_cold), but at ss_cold both sections are off at the top (24 MHz/V from 1.0 to 1.1 V at code 0
  against 430 MHz/V at the steepest). Every section still follows vdd, so pushing stays near the gain.
- Attempt 2 keeps a PMOS section of 39.9 um on the tank and couples an NMOS section of 33.6 um a side
  through 23.7 um MIM capacitors, its gates held through 20 kOhm at 0.93 V (25 uA into 38 kOhm). The top
  of vtune goes flat, and the level still rose 22 mV for 60 mV of supply because the mirrored current
  follows vdd, so pushing stayed at 0.58 of the gain.
- Attempt 3 splits the fixed-bias NMOS into 39.2 um at 0.90 V and 12.6 um at 0.70 V beside a PMOS section
  of 40.6 um. The levels carry one NMOS Vgs and follow the reference only through their resistors, so they
  rose by only 11.8 and 7.0 mV for 60 mV. Pushing fell to 0.37 of the gain at tt and 0.24 at ss_cold but
  0.46 at ff_cold, and the ratio got worse. A `.noise` run read 85.6 nV/rtHz at 1 MHz on the bias level,
  which by hand gives about -94 dBc/Hz of FM noise at 1 MHz, well above the tank's estimate. The noise bench
  evaluates at the carrier and does not see that path, and filtering it would take about 1 MOhm and 10 pF.

The 3 to 1 ratio is out of reach with sg13_lv MOS varactors whose gates sit at or below vdd. To be steep
at vtune 1.0 to 1.1 V a section needs its gate at 1.4 to 2.2 V. At 1.08 V every section sits at -0.02 to
0.08 V from gate to vtune at the top of the range, where the PMOS gives 1.2 fF per 0.1 V against 32 at its
steepest and the NMOS is off. A bias that does not follow vdd must exist at 1.08 V, so it sits at 0.95 V or
below, and its steep part then falls at vtune 0.7 V or lower, which flattens the top further. Both goals
stay open in signoff/pending with these best figures (ratio 5.6 to 8.1 at tt in attempt 1, pushing 0.37
of the gain at tt in attempt 3).

Amplitude loop
--------------

The core tails were mirrored from iref, so the tank amplitude followed the reference current and the coil's
Q. With 45 uA the swing at ss_hot fell to 288 mVpp, at ss with wcs passives, 1.08 V and 95 C the tanks had
not started 130 ns after pd fell at 40 uA, and 1.32 V at -40 C with bcs capacitors took the device voltage
towards 1.6 V. A tail sweep with ideal bench tails showed the window. At the weak end (ss, 1.08 V, 95 C,
res bcs with cap wcs, 40 uA, 3.84 nH at Q 8, code 7) 1.2 mA did not oscillate and 2.0 mA gave 288 mV of
differential peak amplitude and 314 mVpp at the buffers. At ff_cold_bcs with 60 uA and Q 16 (code 0) 0.9 mA
already gave 498 mV, and about 520 mV is the most that the device limit allows. No fixed tail serves both.

Each core tail is now a fixed base from the mirror and a boost leg set by one loop for both cores. Four
followers on ip, in, qp and qn share one source (peak), a replica follower at vdd gives level, an error
amplifier integrates the difference on the loop filter, and a PMOS converter feeds the boost mirror.

- The base and a held boost (0.65 mA at codes 0 to 3 and 0.9 mA at codes 4 to 7 at 50 uA) are what the
  tanks grow on after the release. They are safe at the strong end, where the tanks reach a plateau on
  them and the loop lifts them from there, and no detector glitch can take the tail below the base.
- The loop is let go 14 to 20 ns after the release (an RC from release; 21 to 32 ns before the change
  at the end of this section). At -40 C the envelope has then reached its plateau on the held boost, while
  at 95 C it has not grown at all, so the loop sees no swing there and raises the boost at once.
- The set point is a density ratio between the followers (four 1 um / 0.5 um on 12.5 uA) and the replica
  (4 um / 0.5 um on 5 uA). It moved by 3 to 4 % for 20 % of iref in driven runs, where a set point from iref
  through an rppd would move by 20 %. It rises with temperature, where the buffers need more swing, so the
  strong end was also run at 95 C.
- The release timer is now an RC sensed by an inverter at half the supply. A timer on a mirrored current
  released 20 % later at 40 uA, which the weak end could not spare. The release falls 40.4 to 58.8 ns after
  pd over the corners, below the plan's 50 to 70 ns at the ss corners, where the bcs passives shorten the RC.

Attempts, in `signoff sim` runs of the extracted core of 2026-12-24:

- A kick pair with a width offset that pulls the boost up while the detector reads low started the weak end
  in 111.5 ns with 354 mVpp, but it never turned off fully and left 35 mV of offset at the strong end. Not
  kept.
- A larger proportional term with a one-unit error amplifier started the weak end in 116 to 132 ns and
  settled below its set point (198 to 330 mVpp). Not kept.
- A five-transistor error amplifier with a bare PMOS converter, regulated 10 ns after the release, started
  the weak end in 93.0 ns. At 50 uA and the specification's coil its output device went into triode when the
  amplitude overshot at ff_hot and held the boost at full (1.692 V), the loop rang without end at
  ff_cold_bcs, and ff_cold read 1.608 V. The amplifier now takes its output from mirrors of both sides.
- Mirrors of 8 um / 2 um cut the offset, but their PMOS diodes took 0.7 V and put the pair into triode, so the
  loop barely moved. Mirrors of 32 um / 1 um with 2 kOhm source resistors are kept (1 mV of offset at the weak
  end).
- With every device in place the operating point did not converge at ss_cold and ss_cold_1v32. The loop's
  nodes floated on leakage in power-down, and parking only the followers fixed one corner of the two. Every
  floating node of the loop is now parked in power-down.

The quadrature, tuning and noise decks take their operating point with pd low, where the loop sees no swing
and holds the boost at full, so each run starts from the full boost and the loop pulls it back within about
25 ns. The quadrature and tuning windows lie after 17 and 30 ns. The noise deck runs `.noise` at an operating
point taken after its reset, with the loop in that state, so its estimate belonged to a state that the running
oscillator does not reach (-101.9 dBc/Hz at tt in the CI run of ad069cc). The noise deck now reads the loop's
control node over its transient window and holds it there through 1 Ohm for the `.noise` run, so the tails
carry their running currents: -106.06 dBc/Hz at tt, with the control at 0.648 V (`signoff sim` of 2026-12-24).
The quadrature and tuning decks still start from the full boost. A plain ngspice run of the tuning deck of that
CI run at tt, started from the loop state that the model bench found there, read code 7 and code 0 at vtune
0.1 V 0.045 and 0.021 % above the tuning bench and at 1.1 V 0.018 and 0.008 % above. This stays open in
signoff/pending. The model bench's driven runs start from the loop state that its start-up block run settles
to.

The model bench failed at ff_hot and ff_cold_bcs in the same run, because the model never reached its
amplitude and its Icarus run timed out. Its start-up block run ended at 113 ns after pd, before the loop had
lifted the tanks at ff_hot (25 mV of final amplitude), and at ff_cold_bcs the tanks grow on the held boost to
a plateau of about 190 mV before the loop lifts them to 327 mV, so the growth fit over 5 to 80 % of the final
amplitude read 0.07 per ns and left some codes with no net growth. The block run now lasts 175 ns, and the fit
ends at half the final amplitude, below the plateau. ff_hot, ff_cold_bcs and ss_hot then read 0.62 to 0.75 %.
The model's start-up is still one growth from a seed, so it does not follow the plateau (README.md, Model).

At 95 C the start was slow. In `make crossings` runs of commit 6b825ec the tanks at ss_hot_1v08_wcs,
fs_hot_1v08_wcs and ff_hot_1v08_wcs were still growing when the 150 ns run ended, where the first cut had
started there within 101 ns. Cause: at 95 C the held boost does not start the tanks at either supply (at
ff_hot the envelope stayed under 5 mV from the release at 58 ns after pd to the regulation at 91 ns), so every
hot start waits out the whole regulation delay, which the wcs resistors lengthen, and the 150 ns run was too
short to show the start. At -40 C the held boost grows the tanks to a plateau below their final amplitude
(205 against 326 mV of differential peak at ff_cold_bcs), which they reach about 15 ns after the release.
Three regulation delays, in `signoff sim` runs of 2026-12-24 of startup_settled run for 200 ns at crossings of
benches/outside_ci.toml, and with `make coils`' coil of 4.16 nH at Q 16 (the other figures of the delay of
21 to 32 ns are from the 150 ns runs of commit 6b825ec):

==============================================  ===============  ==============  ==============
Regulation delay (rppd length of its RC)        21 to 32 ns      about 14 to 20  about 6 to 9
                                                (110 um)         (70 um, kept)   (35 um)
==============================================  ===============  ==============  ==============
start-up, ss_hot_1v08_wcs, 50 uA                129.9 ns         118.3 ns        111.2 ns
start-up, ss_hot_1v08_wcs, 40 uA                138.6 ns         126.9 ns        117.8 ns
device voltage, ff_hot_1v32_bcs, 50 uA          1.559 V          not run         1.570 V
device voltage, ff_hot_1v32_bcs, 60 uA          not run          1.563 V         1.575 V
device voltage, same, Q 16, 50 uA               1.553 V          1.558 V         1.582 V
device voltage, same, Q 16, 60 uA               1.566 V          1.566 V         not run
==============================================  ===============  ==============  ==============

The shortest delay lets the loop go while the seed is still large, so the envelope overshoots its set point
and the device voltage rises by up to 28 mV. The middle one takes 12 ns off the slowest start for at most
5 mV, and is kept. The startup bench now runs for 200 ns, so that the slowest start ends before the last 20 %
of the run, which its post takes as the final amplitude. A 40 ps hold of its tank noise gave the same
start-up figures at tt to five digits as an 80 ps hold and took 19 % more CPU time, so the hold is now 80 ps.
With this delay the whole crossing set of `make crossings` (60 corners, runs of commit f8eb476) settled and met
every row: the slowest start is 126.3 ns at ss_hot_1v08_wcs with 40 uA, and the largest device voltage 1.573 V
at ff_hot_1v32_bcs.

The model bench's bias block run takes the band2 tail ratio at 145 and 195 ns, while its loop, seeing no swing,
is still raising the boost. Letting the loop go sooner moved the ratio at tt from 1.246 to 1.164 (plain ngspice
runs of the CI run's bias deck with both bias blocks), and the model's band2 points by about 0.2 %, so that
model_agreement read 0.80 % at ff_cold_bcs in the clean-clone CI run of f8eb476 against 0.75 % before. The
ratio's dependence on the sampling time is open in signoff/pending.

Second-harmonic tap
-------------------

The tap takes the second harmonic from the two core tails, whose second harmonics are half a period apart
because I and Q are a quarter period apart. We measured them first, in a plain ngspice run of the quadrature
deck of the extracted core at tt with both tails saved: 18.9 mV of second harmonic at each tail, 179.9
degrees apart, so 37.8 mV of difference amplitude (76 mVpp). The coupling pairs' share hardly matters. On the
schematic the tails carried 19.4 mV at a coupling ratio of 1 and 20.6 mV at a ratio of 0.5 (`signoff sim`
twof runs at tt with both cores' sizes), so the cancellation between the switching and coupling pairs is
small next to the tails' own capacitance, about 0.5 pF of pair sources, which shunts the second-harmonic
current. At ss_hot the tails carry 15.3 mV (code 7) and 16.3 mV (code 0), and 14.5 to 15.6 mV once the tap
loads them. The buffer therefore needs a gain of about 3.5 at up to 6 GHz (code 0 at ss) into 100 fF a side.

Attempts, all with AC-coupled inputs and the output stage's tail from the bias block:

- Two sg13_lv stages, a pseudo-differential common-source stage of 12 um / 0.13 um at 0.6 mA a side with
  430 Ohm loads into a CML output stage of 16 um / 0.13 um on 1.2 mA with 200 Ohm loads. It gave 68.7 and
  67.6 mVpp at tt (extracted core, code 7 and code 0). The first stage's gain was 1.6 and the output stage's
  0.74 at 5.2 GHz.
- Three sg13_lv stages at 2.7 to 3.2 mA in all. A random search of 400 sizings in `.ac` runs of the tap
  alone with the kit's models (stage widths, loads and currents, the DC headroom of each tail at ss_cold
  kept) found at most a gain of 1.26 at 6 GHz at ss_hot and ss_cold within 3.3 mA. The best sizing drawn out
  in full gave 99.7 and 79.6 mVpp at ss_hot (extracted core).
- A common-gate input stage fed from the tails through 1 pF, 16 um at 0.55 mA a side, with a CML output stage
  gave 70 to 82 mVpp at ss_hot and 114 to 136 mVpp at tt (schematic). Its input conductance at that current
  was too low to draw the tails' second-harmonic current, and the source node swung with the tail.
- An NMOS active-inductor load on the output stage lowered the output's DC level by a Vgs and gave less gain
  than the resistor (`.ac` of the tap alone).
- The kept design has two npn13G2 common-emitter stages, eight emitters at about 0.6 mA a side and then two
  at 0.15 mA, each AC coupled and biased from one npn diode fed by rppd, into the sg13_lv CML output stage
  on 1.6 mA with 400 Ohm loads. Each npn stage gives 2 to 5 at 6 GHz where the sg13_lv stage gave about 1.2.
  In `signoff sim` twof runs of the extracted core it gives 320.5 to 404.6 mVpp at ss_hot, 374.4 to
  491.5 mVpp at ss_cold, 707.1 to 841.6 mVpp at tt and 793.5 to 953.0 mVpp at ff_hot, with en2f raising
  the supply current by about 3 mA at tt.

The base resistors were 20 um of rppd at first, and the output then took about 30 ns after en2f to build up
(a twof run at ss_cold with the ratio read over 3 ns windows), so the ratio over the first window read 2.0006.
At 5 um each coupling settles about four times sooner, and the output reaches 90 % of its swing 13 to 14 ns
after en2f rises at tt. The bench now raises en2f at 40 ns and measures from 60 to 85 ns.

The npn13G2 is the first bipolar device in the macro. Its collectors stay within the supply (1.32 V at most,
under its BVceo), and the bases sit within 0.25 V of the collectors' DC level at every corner, so no stage
saturates. The crossings' runs hold en2f low, so they do not exercise hbt.

Standby
-------

Standby holds the reference, the mirror and the release timer, and turns off the core tails, the buffers and
the tap. The pre-charge is held on, as before a release. Once the amplitude loop has been let go, standby
sets the loop's control node to a standby level, and the tails restart on it. The budget of the restart after
sb falls, against 30 ns:

- Footers and the pre-charge release follow sb through the release NAND and the pre-charge NOR, three gate
  delays, under 0.2 ns.
- The mirror and the boost converter stay up, so the boost legs restart at the converter's current for the
  standby level, a boost of about 0.7 to 0.85 mA a core. The held boost of a start from pd is 0.2 mA, and
  the running boost at code 7 is about 0.74 mA at ff_cold_bcs, 1.0 mA at ss_hot and 1.8 mA at ff_hot.
- The error amplifier stops when sb rises. It starts again about 15 ns after sb falls (the resume delay, an
  RC like the regulation delay), since at no swing its proportional kick would push the boost to full while
  the tanks regrow.
- The tanks regrow from the pre-charge seed on the standby level, which starts them at 95 C as well.

The standby level is a half-size replica of the converter (16 um / 0.5 um over its own rppd) on a sink of
about the mirror diode's overdrive over 25 um of rppd. A transmission gate ties it to control while sb and
regulate are both high. The overdrive rises with temperature and with the square root of iref, so the level
gives more boost hot than cold and follows iref less than the base does. In plain ngspice DC runs of the level and
the converter alone the converter's source resistor dropped 62 mV at tt, 64 mV at ss_hot, 66 mV at ff_cold_bcs
with 60 uA and 77 mV at ff, 1.32 V, 95 C, bcs with 60 uA. Control settles to the level with a time constant
of about 16 ns (ff_hot, 60 uA), so a standby of more than about 60 ns restarts on the same state however it
was entered and however long it lasts, and a shorter standby from running restarts between the running state
and the level.

In standby and through the resume delay each of the error amplifier's load diodes keeps 3 to 5 uA from the
mirror (a 0.3 um / 1.5 um sink each, plain ngspice DC runs at tt, ss_hot and ff with 60 uA), so the two output mirrors stay
biased and cancel, and the amplifier resumes from near its operating point.

A standby entered straight from pd holds the held boost until the regulation edge, 14 to 20 ns after the
release, as the start from pd does. A standby that ends before that edge therefore restarts as a start from
pd, which the startup bench judges against 150 ns, and the 30 ns restart holds once sb has stayed high past
the regulation edge (54 to 79 ns after pd falls at the standby bench's corners).

The held state of the first design failed in three ways:

- Standby entered straight from pd held the held boost, which does not start the tanks at 95 C or at tt, so
  the restart waited out the resume delay before the loop lifted the boost (`make sbpulse`: 35.2 ns at tt
  and 41.9 ns at ss_hot).
- sb rising just after the regulation edge held a boost that the loop, seeing no swing, had begun to push
  up, and held it for the whole regrowth at the hot strong crossing.
- With the amplifier's tail off, its load diodes discharged through the output mirrors into control, a
  current that decays over microseconds, towards more boost. With the filter's 0.8 pF as the measure, the
  current into control at ff_hot_1v32_bcs_60ua was 2.21 uA 10 ns after sb rose, 203 nA at 100 ns, 148 nA at 200 ns,
  110 nA at 1 us and 97 nA at 2 us, so between 0.2 and 2 us it still fell by a third, and control had fallen
  from 0.80 to 0.44 V by 2 us at 121 mV/us. This is a `signoff sim` run of 2026-12-25 of a leak deck, not
  kept in the project, that starts the circuit from pd at code 0, vtune 1.1 V, holds sb high from 160 ns to
  2.4 us and lets the step grow to 1 ns without tank noise.

Attempts, in `signoff sim` runs of 2026-12-24 and 2026-12-25 of the extracted core at code 7, vtune 0.1 V.
The quick runs, of a deck not kept in the project, took their operating point in standby (pd low, sb high)
and let sb fall at 5 ns, so they show a settled standby at the level alone:

======================================  ==================  ==================  ==================  ==================
Restart (ns) and device voltage (V)     Attempt 1, 40 um    Attempt 1, 25 um    Attempt 2 (kept)    Attempt 3
======================================  ==================  ==================  ==================  ==================
quick, ss_hot                           30.14, 1.263        26.60, 1.257        22.56, 1.264        not run
quick, ff_cold_bcs_60ua                 28.08, 1.493        27.88, 1.503        11.06, 1.535        not run
quick, ff_hot_1v32_bcs_60ua             22.97, 1.557        21.02, 1.559        17.64, 1.563        not run
standby bench, ss_hot, pd / running     not run             not run             23.49 / 20.95       23.99 / 23.12
standby bench, ff_hot 60 uA, same       not run             not run             27.92 / 17.46       29.68 / 28.62
device voltage there, pd / running      not run             not run             1.544 / 1.585       1.544 / 1.590
======================================  ==================  ==================  ==================  ==================

- Attempt 1 parked the amplifier's nodes at the rails in standby, as power-down does, with the level's rppd
  at 40 and then 25 um. The amplifier, started from its rails on resume, kicked control up by 40 to 120 mV,
  because its source mirror turns on a stage before its sink mirror. At ff_cold_bcs_60ua the envelope had
  reached 90 % on the level and fell back to 270 mV against 347 mV final, so the restart took 28 ns, and
  at 40 um ss_hot took 30.1 ns. Not kept.
- Attempt 2 keeps a small current in each load diode instead of parking them. The kick is gone, and every
  row of the standby bench is met at its corners, so it is kept, although it misses at the weakest crossing
  (below).
- Attempt 3 charged the resume RC at once when sb rises, so that the amplifier would not resume early
  after a short standby, and gave the pre-charge level an RC of its own. The 1.585 V of attempt 2 was not
  the restart but the entry (below), and the full delay after the 30 ns standby slowed the restart at
  ff_hot with 60 uA from 17.5 to 28.6 ns. Not kept.

Results of the kept design, from the standby bench at a fixed 10 ps step with the startup bench's tank
noise, in `signoff sim` runs of 2026-12-24 (ss_hot and ff_cold_bcs at 50 uA, ff_hot at 60 uA):

===============  ==================  ==================  ==================  ==================
Corner           Case                Restart             Q lag               Device voltage
===============  ==================  ==================  ==================  ==================
ss_hot           from pd             23.49 ns            89.94 deg           1.269 V
ss_hot           from running        20.95 ns            89.94 deg           1.290 V
ss_hot           after regulation    22.63 ns            89.95 deg           1.287 V
ff_cold_bcs      from pd             11.21 ns            89.88 deg           1.530 V
ff_cold_bcs      from running        11.09 ns            89.93 deg           1.521 V
ff_cold_bcs      after regulation    11.58 ns            89.98 deg           1.511 V
ff_hot, 60 uA    from pd             27.92 ns            90.06 deg           1.544 V
ff_hot, 60 uA    from running        17.46 ns            90.02 deg           1.585 V
ff_hot, 60 uA    after regulation    17.99 ns            89.97 deg           1.555 V
===============  ==================  ==================  ==================  ==================

At ff_hot with 60 uA the restart from the level is slowest, because the loop's running boost there (about
1.8 mA) is furthest above the level, and after the resume the envelope creeps up with the loop's integrator.
The largest device voltage there (1.585 V, the core's pre-charge switch xcore.x603 from drain to source) is
not on the restart but 0.3 ns after sb rises, when the pre-charge turns on while the tanks still swing at
their running amplitude. The same switch reads 1.525 V while running. At ff_cold_bcs the largest figure from
pd (1.530 V) is the buffer enable's NAND (xbias.xnand_active_n1), 0.2 ns after sb rises while pd is still
high, when sb_bar's fall kicks the NAND's inner node to -0.21 V. The standby current at the last 10 ns
of the standby from running was 243.7 uA at ss_hot, 273.5 uA at ff_cold_bcs and 333.6 uA at ff_hot with
60 uA.

Those runs took 758, 796 and 788 CPU-seconds (ss_hot, ff_cold_bcs, ff_hot), with eight to ten ngspice runs
sharing the 8-core machine, where the first standby deck took 222 and 207 CPU-seconds at ss_hot and
ff_cold_bcs in runs of the same hour (14.00 ns, 89.91 degrees, 1.288 V and 9.86 ns, 90.03 degrees, 1.500 V).
The deck now leaves the tank noise out and lets the truncation error set the step up to 1 ns, as the long
case below does. It then took 160, 185 and 163 CPU-seconds at the same three corners. Its restarts moved by
-1.6 to +1.3 ns against the 10 ps runs (ff_hot from pd 26.28 against 27.92 ns, ss_hot from pd 24.83 against
23.49 ns), its Q lags by at most 0.08 degree and its device voltages by at most 9 mV (1.564 against
1.555 V at ff_hot after the regulation edge). The restart now grows from the pre-charge seed alone, which
accounts for most of the move. Every standby row is met with it: the slowest restart is 26.28 ns (ff_hot,
60 uA, from pd), the Q lag 89.93 to 89.98 degrees, and the largest device voltage 1.584 V at ff_hot with
60 uA (the entry) and 1.527 V at ff_cold_bcs. In a `signoff sim` standby run of 2026-12-25 and in the CI run
of a6b3357 the restart from pd took 28.67 ns at ff_hot with 50 uA, slower than at ss_hot, because there the
loop's running boost lies furthest above the level, so restart_time runs at ff_hot as well.

`make standby` runs the same deck at the crossings and the long case below (`make standby` of 2026-12-25,
1292 CPU-seconds for the nine crossings). Restart, Q lag and device voltage for standby entered from pd,
from running and after the regulation edge:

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

The restart misses 30 ns at every hot crossing at 1.08 V with wcs passives, from pd at all of them, where
the held running state of the first design took 12.80 to 17.69 ns (from running, runs outside CI of commit
38a734c). There the level gives the least boost of all: the wcs rppd raises the resistor that sets its
current, and 40 uA lowers the overdrive, while the tanks need the most. The level's current should follow
neither the rppd corner nor iref, and should rise more steeply with temperature than the overdrive does.
This is open after the three attempts above. The slow restarts also depend on the seed: with the 10 ps deck
and tank noise ss_hot_1v08_wcs_40ua read 47.02, 30.88 and 41.06 ns, ff_cold_bcs_60ua 9.64, 9.61 and 9.93 ns
(1.533, 1.565 and 1.519 V) and ff_hot_1v32_bcs_60ua 17.58, 14.64 and 15.35 ns (1.551, 1.576 and 1.578 V).

The 1.603 V at ff_hot_1v32_bcs_60ua from running is over the limit. It is the entry again, on the pre-charge
switch xcore.x603 from drain to source as sb rises while the tanks run at their full amplitude, and not the
restart, whose largest figure there is 1.575 V after the regulation edge. The pre-charge command rises to
vdd on entry (Design failures, below), so this is open as well. The standby current at tt is 262.0 uA
against the goal of 300 uA.

The leak was measured on the kept design as well, with the transmission gate held off (the same leak
deck). The keep currents settle within about 40 ns (amp_peak and amp_level at 1.053 V, amp_turn at 0.175 V),
but the two output mirrors then differ by about 1 uA, because the sink mirror's devices see larger drain
voltages than their diodes in weak inversion. Control, left on the filter, fell at 1.1 V/us at 200 ns and
came to rest at 0.176 V by 2 us with its sink device in triode (0.47 mV/us). A held control node cannot
stand that current, and the standby level is what carries it: in the long case of `make standby` below,
control sits 2.9 mV under the level, and the current into the filter was -0.005 nA 0.5 us after sb rose and
+0.0006 nA at 5 us (-0.006 and +0.0007 mV/us), so it has stopped changing, and the state does not drift
with the length of standby.

The long case holds standby for 6 us at ff_hot_1v32_bcs_60ua with code 0 at vtune 1.1 V, started from pd,
sb high from 160 ns. Control read 0.79858 V 1 us after sb rose and 0.79859 V at 6 us, and the restart took
8.70 ns with a Q lag of 89.92 degrees and 1.581 V on xcore.x0 (gate to bulk) during the restart. The same
run read 1.560 V while running before standby. To keep it cheap the deck leaves the tank noise out, whose
hold would set a breakpoint every 80 ps, and lets the truncation error set the step up to 1 ns, so the
standby takes few steps. It took 297 CPU-seconds and 19873 points (282 CPU-seconds in `make standby`). The same deck with a standby of 100 ns
read 8.67 ns, 89.93 degrees and 1.580 V in 196 CPU-seconds, and with a fixed 10 ps step and the tank noise
of the startup bench 8.65 ns, 89.98 degrees and 1.580 V in 386 CPU-seconds, so neither the step nor the
noise moves the restart figures, and the 6 us standby restarts as the 100 ns one does.

Design failures on the way:

- The first cut kept the whole loop running in standby and drew 386.6 uA at tt (standby run at tt, sb high
  from 40 to 70 ns).
- Cutting the converter's header and its diode's footer left the boost gate floating, and it drew 310.1 uA,
  287.9 uA with the detector's two sinks off as well. At `make standby`'s ff_hot_1v32_bcs_60ua the floating
  gate rose from 0.49 to 1.18 V as the boost legs' sources floated up with their footers open, and came back
  to 0.52 V at the restart, so the restart overshot by 16 %. The converter now runs in standby.
- The detector's sinks stay off in standby and settle again within the resume delay.
- To pay for the converter, the pre-charge holds less in standby. Its command's high level drops to the gate
  voltage of a replica of the core's switch at a third of its width on about 19 uA, so each tank steers about
  60 uA instead of 108 uA. Lowered at once with sb, the weak last inverter let its own Miller kick take the
  gate to -0.21 V against a tank node at 1.45 V, 1.656 V across the switch at ff_cold_bcs. The level now
  drops only after the resume delay, when the tanks have died away.
- The standby bench entered standby at 40 ns at first, from an operating point with full boost. At the
  strong crossings the loop had not settled by then, and the device voltage read 1.78 V from the start at
  full boost. The bench now starts each case from pd and judges the device voltage from sb rising.
- The standby level's park was first driven from the wrong side of its enable, so it held the level at vdd
  in standby. The first standby bench runs of the level showed control settling at the held level.

The hold replica's sink is off once the loop is let go, which took 36 uW off the running power.

Phase noise against the quadrature spread
-----------------------------------------

The stretch row asks for -112 dBc/Hz from the noise deck's Leeson estimate with the sigma of the Q lag over the
30 fixed-seed samples at tt at most 1.0 degree. The trade-off was run on the schematic, in `signoff sim` runs of
2026-12-24 of the noise deck, the quadrature deck with its 30 samples, the tuning deck at ss_cold and ff_hot and
the startup deck, each on a copy of the netlists with the design's sizes. The schematic reads -106.18 dBc/Hz
for the present core, against -106.1 extracted.

=========================================  ==============  ==============  ==============  ==============  ==============
Design                                     present         attempt 1       attempt 2       attempt 3       design 4
=========================================  ==============  ==============  ==============  ==============  ==============
switching pairs                            120/0.2 um      120/0.3 um      120/0.3 um      100/0.4 um      100/0.4 um
coupling pairs (ratio)                     120/0.2 (1.0)   60/0.2 (0.5)    84/0.2 (0.7)    60/0.2 (0.6)    60/0.2 (0.6)
gate resistors, coupling delay at code 3   2.1 um, 26.0°   4.2 um, 24.5°   3.0 um, 24.7°   4.2 um, 25.2°   2.1 um, 14.0°
fixed MIM halves, level replica            9.8 um, 4 um    9.0 um, 4 um    8.7 um, 4 um    8.9 um, 8 um    8.55 um, 5 um
noise estimate, tt                         -106.18         -111.59         -110.14         -112.33         -112.34
sigma of the Q lag, 30 samples             0.725°          1.178°          0.911°          0.826°          0.901°
power, tt                                  7.227 mW        6.473 mW        6.720 mW        7.405 mW        7.026 mW
oscillation over one tank's resonance      1.0254          1.0088          1.0126          1.0114          1.0163
second harmonic at each tail               20.9 mV         31.5 mV         28.1 mV         39.2 mV         27.6 mV
code 7 at vtune 0.1 V, ss_cold             2.3376 GHz      2.3213 GHz      2.3214 GHz      2.3265 GHz      2.3389 GHz
code 0 at vtune 1.1 V, ff_hot              2.9178 GHz      2.8904 GHz      2.8966 GHz      2.8544 GHz      2.9153 GHz
device voltage, ff_hot, 60 uA              not run         not run         not run         not run         1.5823 V
=========================================  ==============  ==============  ==============  ==============  ==============

The one-tank resonance comes from a run with the coupling pairs' drains on vdd and an off device of the
coupling size on each tank net in their place. A `.noise` summary of every generator split the present core's
23.1 pA/rtHz across a tank into 29.6 % switching pairs, 27.7 % coupling pairs, 23.8 % coupling gate resistors
and 17.5 % inductors. About three quarters comes from the Q core through the coupling transconductance, so the
coupling ratio is the strongest lever, and the Q core's share falls about as its square. The tail's noise does
not enter this estimate, since at f0 it is common mode across both tank nodes.

- Attempt 1 halved the coupling ratio and lengthened the switching pairs. The estimate reached -111.6 dBc/Hz,
  but the sigma rose to 1.18 degrees, because the capacitance of a 2 nm length error does not shrink with L and
  the weaker coupling corrects less of it (one switching device 2 nm long moved the tank lag by -0.34 degree).
- Attempt 2 took the ratio back to 0.7. The sigma recovered to 0.91 degree and the estimate fell to -110.1.
- Attempt 3 used 100/0.4 um switching pairs at a ratio of 0.6 and a wider level replica for 23 % more swing.
  It met both goals, but the larger swing at ff_hot took the high band edge 2.2 % down, past the margin.
- Design 4 spends 12 % more swing, halves the gate resistors' noise and delay, and is trimmed on the tuning
  runs. It meets both goals on the schematic (-112.34 dBc/Hz, sigma 0.901 degree) and keeps both band edges of
  the present core within 0.1 %.

Design 4 was not taken into the drawn core in this step. Its device voltage rose by 37 mV against the present
core at ff_cold_bcs with 60 uA on the schematic, which would take the strong crossings of `make coils` and
`make crossings` (1.567 and 1.573 V today) to about 1.60 to 1.61 V. Its start-up and swing at ss_hot with 40 uA,
the loop benches, the model bench and every row on an extracted core were not run, and the pair row would have
to be redrawn. The stretch row therefore stays missed with the extracted figure of the present core.
