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

Band step, power-down pulses and pre-charge sweep
-------------------------------------------------

The targets below are written and their measurement scripts are tested on signals with known answers,
but they were not simulated in this session, so they have no figures yet.

- `make bandstep` runs benches/bandstep.sp at ss_hot and ff_hot: code 3 at vtune 0.6 V, the band code
  stepped to 4 at 100 ns and back to 3 at 250 ns through 1 kOhm with 100 ps edges. For each step it
  prints the frequency before and after, the time to settle within 0.1 % of the final frequency (8-cycle
  readings), the least differential envelope on the outputs, and the Q lag at the end of the segment.
- `make pdpulse` runs benches/pdpulse.sp at tt and ss_cold, at code 7 and vtune 0.1 V with the startup
  bench's tank noise: pd low for 30 ns and for 50 ns, both shorter than the release delay, then low for
  good at 110 ns, then pd high for 3 ns at 260 ns and for 30 ns at 410 ns. For each restart it prints the
  release delay, the restart time to 90 % of final amplitude, the Q lag at that point and at the end,
  and the swing. A restart whose final swing stays under 100 mVpp fails the target.
- `make precharge` copies the netlists into build/precharge/VARIANT/ and runs the startup bench at tt and
  ff_cold on each copy: the rppd of each pre-charge switch (xrpi, xrpq) at double length (about half the
  current), nominal and half length (about double), and the last inverter of the pre command
  (xinv_pre2_n) cut to 0.15 um wide at L 1 um and 8 um to slow the fall of pre. It adds the release
  delay, the steer current (held in the inductor half before the release) and the fall time of pre to
  the startup figures.
