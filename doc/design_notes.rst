Design notes
============

Each design failure met while building the first cut is kept here with its cause and fix. Every figure is
from the schematic with estimated wire loads, in ngspice runs of 2026-12-23. The core, bias and buffer figures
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
  of swing, still settling at 60 ns. The pairs are 160 um / 0.2 um and the coupling pairs 80 um / 0.2 um.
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
  More than 2 pF on the iref pin makes the tails overshoot, so the pin must be kept below that.

Buffer
------

- An input pair of 6 um / 0.3 um gave only 281 mVpp at ss_hot. L 0.2 um is the longest that keeps margin.
- 12 um / 0.2 um loaded each tank node with 26.8 fF. 11 um keeps it near 25 fF.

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
