Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the
requirements and the plan. They worked concrete cases through it by reading and calculation, with no circuit
simulation. A second reading of the plan and the specification added the cases N1 to N4. The table keeps each
finding with its failing case, the fix (or the reason for none) and the bench, row or run that covers it. Where
that run belongs to a later step, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Code 7, vtune 0.1 V, ss_cold: bcs passives and the thicker ss oxide lower the capacitance by about 9 %,
       the varactor window shrinks with its gates at 1.08 V, and the quadrature offset above resonance grows to
       3 to 4.5 %. The lowest frequency lands at 2.41 to 2.47 GHz against at most 2.40 GHz.
     - high
     - Typical range widened to 2.23 to 2.95 GHz (capacitance ratio 1.75), varactor swing about 125 fF and
       bank step about 62 fF differential.
     - Row coverage_low at ss_cold and ss_hot and coverage_high at ff_cold and ff_hot, tuning bench, schematic.
   * - R2
     - A pre-charge steer of 0.5 to 1 mA released in under 100 ps starts each quadrature mode at 4 to 11 % of
       the final amplitude. The wrong mode is still 5 to 12 % of the right one at the 90 % point.
     - high
     - The steer is limited to about 0.1 mA per tank. N1 changed the release edge again (see there).
     - Row startup_quadrature at every corner, startup bench. The sweep of steer current and release edge at tt
       and ff_cold is a later run outside CI and has not been made.
   * - R3
     - A floating switch between two MIMs has no DC path, so returning its resistors to the band bit draws no
       current and the planted fault band_bias_polarity is never caught.
     - high
     - Each bit has a floating main switch and two shunt switches to vss on the same gate. With the slip, every
       on bottom plate draws vdd/R through its shunt.
     - Fault band_bias_polarity against row powerdown_current at ff_hot. The slip's current comes from the band
       pins, so the powerdown bench counts every input pin.
   * - R4
     - ff_cold, 1.32 V, code 0, vtune 1.1 V: the tank's parallel resistance is highest there, 2 mA tails give a
       single-ended amplitude of 0.30 to 0.36 V and device terminals reach 1.62 to 1.68 V. The start-up bench
       looked only at code 3.
     - high
     - Core tails of about 1.5 mA. The startup bench runs code 0 at vtune 1.1 V and code 7 at vtune 0.1 V and
       judges stress_v and swing_mvpp on both.
     - Row device_voltage at every corner and row swing at the ss corners, startup bench.
   * - R5
     - pd high at ff_hot: an ideal 50 uA bench source drives the opened iref pin to volts or forces its current
       into the macro.
     - high
     - The bench reference is a PMOS mirror on its own supply, which carries only leakage at its compliance
       limit. The macro opens the iref path in power-down. N3 removed the park device at vdd.
     - Powerdown bench, iref_pin_v and current_ua. Row device_voltage covers the power-down interval of the
       startup bench.
   * - R6
     - Code 3 to 4 at tt: with one 90 kOhm value for every bit, the MSB settles with a time constant of about
       47 ns and the resistors' own capacitance does not scale with the bit, so the 3 to 4 overlap at ss_cold
       falls to 25 to 28 %.
     - medium
     - Bit k uses 2^k parallel copies of the LSB resistor, so every bit settles with the LSB's time constant and
       its parasitics scale. The tuning bench sets each code before its operating point.
     - Row coverage_overlap at ss_cold, tuning bench. The band-step bench (3 to 4 and back at ss_hot and
       ff_hot, outside CI) was run on the first drawn core only.
   * - R7
     - ss_cold: 50 uA charges the tail gates, which at L 1 um would take 160 to 180 ns to settle and break
       start-up.
     - medium
     - Tails at L 0.5 um with an overdrive of at least 0.2 V; the budget for mirror settling is 45 ns.
     - Row startup_time at ss_cold, startup bench, which also prints the tail settling time.
   * - R8
     - The 30-sample mismatch run at tt: tank mismatch costs little with a shared tail, while the pairs' threshold
       and length mismatch and the buffers' input offsets cost about 0.7 degree each.
     - low
     - Longer L in the pairs and buffer inputs, within the loop-gain budget.
     - Row quadrature_mismatch, quadrature bench, 30 fixed-seed samples.
   * - N1
     - A linear release ramp of 5 to 10 ns leaves a seed of 40 to 80 uV, at the level of the tank's own kT/C
       noise (64 uV rms). Noise then sets the start of the wrong mode, which transient runs cannot show since
       their devices are silent.
     - high
     - The core tails are held off by their footer switches until the release, and the pre-charge current is
       released in under 60 ps, so each core grows only from the released inductor current. That seed is a
       few millivolts across the tank, far above kT/C. The startup bench adds a seeded random current across
       each tank, sized from the noise bench's figure, in place of the device noise that transient runs omit.
     - Row startup_quadrature at every corner, startup bench with tank noise.
   * - N2
     - No locked row holds the extracted core to coverage, start-up, swing or model agreement. A layout with
       30 fF more than estimated on a 0.76 pF tank would lose about 2 % at the top of the band and still pass
       every row of kind models.
     - high
     - The drawn core has its own configuration of kind analog with the row core_function, and every row of
       the sign-off configuration, model_agreement included, is judged with the core's merged extraction.
     - signoff/gantank_core.toml and signoff/gantank.toml; the run's cells.spice names the core as extracted.
   * - N3
     - ff_hot, vdd 1.32 V, reference supply 1.20 V: parking iref at vdd drives the bench mirror's drain above
       its source and tens of uA flow between the supplies. Summed with sign, the two currents cancel and the
       row reads only leakage.
     - high
     - The park device was removed, so the pin is left open in power-down. The powerdown bench runs the
       reference supply 0.24 V below and 0.12 V above vdd and sums the magnitudes of the vdd and iref currents.
     - Row powerdown_current, powerdown bench.
   * - N4
     - Device voltage is judged at 1.32 V only with wcs capacitors, which give the smallest swing. With bcs
       capacitors at 1.32 V and -40 C the amplitude rises to about 0.285 V and terminals reach about 1.605 V.
     - medium
     - Confirmed at the schematic (1.649 V with ss and 1.629 V with ff transistors, code 0, vtune 1.1 V). Each
       core tail has a band2 leg, so codes 0 to 3 run at 1.15 mA and codes 4 to 7 at 1.5 mA.
     - Corners ff_cold_bcs and ss_cold_1v32 of the project's sign-off configuration, row device_voltage and every
       other row without a corner list.
   * - S1
     - A clean-clone CI run of the first circuit took 331 CPU-minutes and its tuning runs passed signoff's
       30-minute limit on a busy machine, so the coverage rows gave no value.
     - high
     - Trapezoidal integration at a fixed 10 ps step, tank noise held for 40 ps, one tuning run a code with
       vtune stepped inside it, and a 45 ns core bench. Then the KLU solver, the quadrature and tuning decks
       started from the running operating point, and a 150 ns startup deck.
     - CPU time of the clean-clone CI run, in README.
   * - S2
     - quadrature_mismatch read 86.02 to 94.02 degrees, 1 degree inside each limit, before any layout
       asymmetry shifts the mean.
     - medium
     - The switching pairs' length mismatch and the buffers' threshold mismatch dominated. Switching and
       coupling pairs are now both 120 um / 0.2 um, the gate resistors 3 um wide and the buffer inputs
       22 um / 0.3 um, which brings sigma to 0.80 degrees on the schematic.
     - Row quadrature_mismatch (statistic 3sigma) on the extracted core, with sigma in README.
   * - S3
     - Magic's finger-by-finger netlist leaves as and ad at 0 on fingers whose diffusion it gave to a
       neighbour, and the kit's MOS subcircuit fills them in again, so the drawn core read 6 % low.
     - high
     - The fingers are merged back with their areas summed, and that netlist is signed off.
     - Row core_function at every corner, signoff/gantank_core.toml, with pex checking the netlist against
       Magic's capacitance.
   * - S4
     - 2 fF added to one tank's two nets moves the Q lag by 0.51 degree.
     - medium
     - I and Q cores mirrored, and the coupling-gate cross wiring balanced coupling by coupling. The
       extracted tank nets differ by 0.03 fF or less between I and Q.
     - Extracted capacitances in the design notes, rows quadrature_typical and core_function.
   * - S5
     - The whole circuit with the extracted core ran about 13 times slower than with the schematic core under
       ngspice's default sparse solver, which would have put every run past the budget.
     - high
     - The benches solve with KLU, which reads the same figures. Every row of the sign-off configuration is
       judged with the extracted core.
     - CPU time of the clean-clone CI run, in README. The run's cells.spice names the core as extracted.
   * - S6
     - Coupling pairs as wide as the switching pairs add their noise to the tank. The Leeson estimate at tt
       fell from -110.5 to -105.7 dBc/Hz.
     - low
     - None. The stretch goal was missed before as well, and the quadrature spread gates the macro.
     - Row phase_noise (stretch, estimate), noise bench.
   * - S7
     - A model whose coupling offset came from the frequency of the coupled cores would follow a coupling pair
       with its cross reversed, since the block run would lock the same way as the whole circuit. The fault
       coupling_polarity would then pass model_agreement.
     - medium
     - The tanks are driven in quadrature with Q behind and then ahead of I, and each tank's coupling is taken
       by its size, so the model keeps the healthy quadrature lock whatever the wiring.
     - Fault coupling_polarity against row model_agreement, and the tank-figure tests in tests/test_model.py.

Margin against the integrator's parts
-------------------------------------

The plan's step beyond the specification was read again against the present circuit and its figures, by
reading and hand calculation, and then tried as an integrator would in runs of the extracted core. The
cases M1 to M5 come from those runs, and B1, B2 and B4 from the reading.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Reference current 10 % low (45 uA): the swing at ss_hot fell to 288 mVpp. At ss with wcs passives,
       1.08 V and 95 C the start took 124 ns at 45 uA, and at 40 uA the tanks had not started 130 ns after pd
       fell.
     - high
     - The core tails follow the tank amplitude through a peak-detector loop that sets a boost leg above a
       fixed base. The release timer is an RC, so it no longer follows the reference.
     - Rows swing_reference and startup_time_reference (40 uA at ss_hot) and device_voltage_reference
       (60 uA at ff_hot), startup bench; `make crossings` at 40, 50 and 60 uA.
   * - B1
     - Cold, 1.32 V, bcs capacitors, 60 uA and a coil of Q 16 against ss, 95 C, 1.08 V, res bcs with cap wcs,
       40 uA and Q 8: a current-limited amplitude moves about 2.8 to 1, and a loop that sees no amplitude
       before the release would drive the tails to full current while the envelope reaches 90 % in 16 to
       24 ns.
     - high
     - The tanks grow on a base and a held boost that are safe at the strong end, and the loop is let go about
       14 to 20 ns after the release (M7). Its set point is a density ratio between detector and replica followers, so
       it moves 3 to 4 % over the reference range. It rises with temperature, so the strong end is judged at
       95 C too.
     - Rows loop_overshoot and loop_settling (loop stability bench, a step of the coil's loss at ss_hot and
       ff_cold), loop_startup_settling and loop_startup_overshoot (loop start-up bench at ss_hot and ff_hot);
       `make coils` and `make crossings` at the ends.
   * - M2
     - Coil 4 % under 4 nH: code 7 at vtune 0.1 V read 2.380 GHz at ss_cold, 0.8 % inside 2.40 GHz, so a coil
       a few percent small moves the low edge above the band.
     - high
     - Varactor 81.2 um a side, bank plates 9.9 x 10.6 um and fixed halves 9.4 x 9.8 um, so both edges keep
       2 % (2.3369 and 2.8748 GHz in the CI run that README names) with the specification's coil.
     - Rows coverage_low_margin, coverage_high_margin and coverage_overlap_margin at every corner, tuning
       bench; `make coils` for the coil's ends.
   * - B2
     - Code 0 at vtune 1.1 V with 4.16 nH at Q 16: the quadrature offset above resonance shrinks from 5.0 to
       3.3 %, so the high edge falls by 3 to 4 %, and code 7 with 3.84 nH at Q 8 rises by as much.
     - high
     - The edges are judged with the coil's inductance and Q together (low edge at 3.84 nH and Q 8, high edge
       at 4.16 nH and Q 16); the 2 % margin holds at the specification's coil only.
     - `make coils`, band edges at ss_cold, ss_hot and ss_cold_1v32 (low) and ff_cold, ff_hot and ff_cold_bcs
       (high), doc/runs_outside_ci.rst.
   * - M3
     - ff_hot, 1.08 V, wcs passives, a crossing: with the first margin sizes the bank step grew to 0.62 of
       the varactor's swing and adjacent bands overlapped by 37.7 %.
     - medium
     - The varactor was widened further (step 0.54 of the swing at ss_cold), 42.2 % at the crossing.
     - Row coverage_overlap_margin at the corners; the crossing in the design notes.
   * - M6
     - ss, 95 C, 1.08 V with res bcs and cap wcs together, a crossing that no corner combined: the swing was
       285.8 mVpp at code 7 before the amplitude loop, and the start at 40 uA did not finish within the run.
     - high
     - The amplitude loop (M1). The crossing set now takes every process with bcs, wcs and res bcs with cap
       wcs, at both temperatures and supplies, and the reference at 40, 50 and 60 uA where it bounds a row.
     - `make crossings`, doc/runs_outside_ci.rst.
   * - M7
     - ss, 95 C, 1.08 V, wcs passives, 40 uA, a crossing: the held boost does not start the tanks at 95 C, so
       every hot start waited out the regulation delay of 21 to 32 ns, and the start took 138.6 ns against
       150 ns (a 200 ns run; the 150 ns run of `make crossings` ended before the start was over).
     - high
     - The regulation delay is cut to about 14 to 20 ns (126.3 ns at that crossing); the shortest delay tried
       added 28 mV of device voltage at ff, 1.32 V, 95 C, bcs with Q 16. The startup bench runs for 200 ns.
     - `make crossings` with 40 and 60 uA at ss_hot_1v08_wcs and ff_hot_1v32_bcs, `make coils`; the table in
       the design notes.
   * - M8
     - CI cost: with the amplitude loop and the new rows the clean-clone `.ci/run` took 189.3 CPU-minutes
       against 150, most of it the fault coupling_polarity rerunning the model bench at all seven corners.
     - medium
     - The fault is judged by the project's row model_agreement_typical, the same figure and limit at tt
       alone, and the startup decks hold their tank noise for 80 ps instead of 40 ps.
     - README, Cost: the clean-clone run of f8eb476, 123.7 CPU-minutes.
   * - M4
     - Within a band the tuning gain at tt falls from about 440 to 40 MHz/V over vtune 0.1 to 1.1 V (12 to 1,
       20 to 1 at ss_cold), which moves a PLL's loop bandwidth by the same factor.
     - medium
     - None met. An NMOS inversion section beside the PMOS one reached 5.6 to 8.1 at tt and 2.3 at ff_cold,
       but 17.7 to 20.4 at ss_cold. The ratio of 3 needs gates at 1.4 to 2.2 V, above the supply.
     - `make tuninggain`; the three attempts in the design notes; open in signoff/pending.
   * - M5
     - The varactor gates sit at vdd, so supply pushing at code 3, vtune 0.6 V is 0.9 to 1.0 times the
       tuning gain (-154 MHz/V at tt).
     - medium
     - None met. NMOS sections through MIM capacitors at levels that carry one Vgs brought pushing to 0.37 of
       the gain at tt (0.46 at ff_cold), at a worse gain ratio and with bias-level noise of about -94 dBc/Hz.
     - `make tuninggain`; the attempts in the design notes; open in signoff/pending.
   * - B4
     - A varactor bias that does not follow vdd must exist at 1.08 V, so it sits at 1.0 V or below, which
       moves the window onto the flat side of the curve.
     - medium
     - The varactor's curve was measured at the reachable levels before any attempt (block run in the design
       notes). The spread of the levels tried (0.81 to 1.00 V over the reference range) moves the band edges
       by about 0.05 %.
     - The varactor block run and the attempts, design notes.

Modes at the cores' common-mode node
------------------------------------

The plan's second step beyond the specification (the second-harmonic output, standby and the phase-noise
stretch) was read against the present circuit, and its cases were then tried in runs of the extracted core.
B3 and B5 come from the reading, C1 to C5 from the runs.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The tails carry only 18.9 mV of second harmonic at tt and 14.5 to 15.6 mV at ss_hot with the tap on,
       against the 200 mVpp wanted at up to 6 GHz into 100 fF a side. sg13_lv stages give about 1.2 a stage
       there at ss_hot, and the best three-stage sg13_lv tap gave 79.6 mVpp.
     - high
     - Two npn13G2 common-emitter stages, AC coupled and biased from an npn diode fed by rppd, before an
       sg13_lv CML output stage. The macro's first bipolar devices.
     - Project row twof_swing at ss_hot, twof bench; the attempts in the design notes.
   * - C2
     - With coupling pairs as wide as the switching pairs, their second-harmonic currents on one tail were
       expected to cancel. Measured, the cancellation is small next to the tails' own capacitance (19.4 mV at a
       coupling ratio of 1 against 20.6 mV at 0.5, schematic, tt).
     - low
     - None needed; the coupling ratio is left to the phase-noise trade-off.
     - Twof runs of both ratios, design notes.
   * - C3
     - The tap's coupling capacitors and input stages load the tails, and an unequal load moves the Q lag.
     - medium
     - The two inputs are the same circuit, and with en2f low the bases sit at vss through their resistors.
     - Project row twof_loading (at most 0.5 degree) at ss_cold and ff_hot, twof bench.
   * - C4
     - The tap's inputs both taken from one tail (a slip in the top level) leave an output of mismatch and
       noise only.
     - medium
     - None, a planted fault.
     - Fault twof_one_tail against row twof_swing.
   * - C5
     - Standby, pd and en2f meet in the bias block. sb held through a pd pulse, sb pulsed while running, sb
       pulsed in power-down and sb high before the release must each end in a defined state, with pd first.
     - medium
     - The tails' release is gated by sb, the regulation delay runs from the timer so that only pd resets the
       loop, and the error amplifier's resume follows sb through a NOR with a delayed copy.
     - Model testbench (every state with a pd and an sb edge); `make sbpulse` at tt and ss_hot.
   * - B3
     - Growth from the seed to 90 % takes 16 ns at tt, 23.7 ns at ss_hot and about 37 to 46 ns at the hot wcs
       crossings, against a restart of at most 30 ns, and the held pre-charge, the sense leg and the reference
       already make the whole standby goal of 0.3 mA.
     - high
     - The restart budget in the design notes. The boost converter keeps running in standby, because a
       floating boost gate was lifted to 1.18 V as the boost legs' footers opened, and the detector's sinks are
       off. The tanks first regrew on the loop's held running state; since the step below they regrow on a
       standby level (D2 to D4).
     - Project rows restart_time at ss_hot and restart_quadrature, the stretch row standby_current at tt,
       standby bench; `make standby` at the hot wcs crossings.
   * - B5
     - New benches and a fault at every corner would take CI past 150 CPU-minutes.
     - medium
     - The twof and standby rows and the fault run at their bounding corners only, each with its reason.
       Still not met: the clean-clone run of d0c92fc took 176.2 CPU-minutes against 150.
     - README, Cost; open in signoff/pending.

Standby hold, the sign-off's cost and the drawn blocks
-------------------------------------------------------

The plan's sixth step was read against the circuit and the CI run of commit 678190b, and its standby cases
were run on the extracted core. D1 belongs to the drawing of the bias block, the next step.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A row on the bias block alone with the tank taps driven at the set amplitude leaves the loop open, and
       the error amplifier integrates any offset into the filter, so the running tail current has no fixed
       value there and a block with swapped amplifier inputs still passes.
     - medium
     - The block's row judges the release (both tails within 10 % of base and held boost before the
       regulation edge) and the boost's direction and rate with the taps driven 5 % below and above the set
       point. The running current stays judged on the whole circuit.
     - The bias block's own configuration, when it is drawn (not built in this step).
   * - D2
     - Standby entered straight from pd held the held boost, which does not start the tanks at 95 C or at tt,
       so the restart waited for the resume delay (36.0 ns at tt and 44.2 ns at ss_hot in runs of the
       extracted core). sb rising 5 ns after the regulation edge held a boost the loop had begun to push up
       (27.3 ns at tt, 33.9 ns at ss_hot).
     - high
     - Once the loop has been let go, standby drives the control node to a standby level, a replica of the
       converter on about the mirror's overdrive over rppd, which rises with temperature. Three attempts are in
       the design notes (Standby). The standby bench reads 24.83, 20.84 and 23.21 ns at ss_hot and 28.67,
       21.00 and 22.26 ns at ff_hot (from pd, from running, after the regulation edge). At the hot 1.08 V wcs
       crossings the level gives too little boost, and the restart takes up to 56.83 ns (40 uA, from pd).
       A standby that ends before the regulation edge restarts as a start from pd.
     - Rows restart_time (ss_hot, ff_hot), restart_quadrature and restart_swing, standby bench; `make
       standby`; the crossings and the short standby open in signoff/pending.
   * - D3
     - With the amplifier's tail off its load diodes discharged through the output mirrors into the control
       node for microseconds (2.21 uA at 10 ns, 110 nA at 1 us and 97 nA at 2 us after sb rose at ff, 1.32 V,
       95 C, bcs, 60 uA, still falling), so a long standby drifted towards full boost and the restart took the
       tank node to 1.73 V after 6 us.
     - high
     - Each load diode keeps 3 to 5 uA in standby, and the standby level holds the control node. The current
       into the filter read -0.005 nA 0.5 us after sb rose and +0.0006 nA at 5 us, so it has settled, and the
       control node moved by 0.01 mV from 1 to 6 us.
     - The long case of `make standby` (6 us at ff_hot_1v32_bcs_60ua, code 0, vtune 1.1 V: 8.70 ns and
       1.581 V).
   * - D4
     - restart_device_voltage ran at ff_cold_bcs alone, where the hold barely leaks.
     - medium
     - The row runs at ff_cold_bcs, and restart_device_voltage_reference at ff_hot with 60 uA, for each way
       into standby. Entering standby from running at ff, 1.32 V, 95 C, bcs, 60 uA puts 1.603 V on a
       pre-charge switch 0.3 ns after sb rises (1.576 V with the 10 ps deck), which stays open.
     - Rows restart_device_voltage and restart_device_voltage_reference; `make standby`; open in
       signoff/pending.
   * - D5
     - The coverage rows read the tuning bench and model_agreement the model bench, and benches share no
       results, so the tuning deck's 16 points ran twice at every corner.
     - medium
     - The locked model_agreement row reads tuning.model_error_pct. One command bench, tuning, runs the deck
       once a corner for the coverage rows and fits and compares the model; the model bench left CI.
     - README, Cost; design notes, Bench cost.
