# Crossed corners

The four locked corners (tt, ss_cold, ss_hot, ff_hot) tie each process corner to one
supply, one temperature and one MIM and resistor corner. Slow transistors always see the
low MIM, and fast transistors always see 1.89 V and the high MIM. A crossing breaks one
of those ties while staying inside the specification's ranges (supply 1.71 to 1.89 V,
0 to 85 C), so that a block which only works because two extremes cancel would show up.
The crossings are not part of sign-off. They live in crossed/crossed.toml, outside
signoff/, so CI never runs them, and every figure below is on the schematic.

## Crossings

| Crossing | Process | Supply | Temperature | Resistor and MIM | Against the locked corners |
|---|---|---|---|---|---|
| ssx_cold | ss | 1.71 V | 0 C | nominal | ss_cold with nominal in place of low passives |
| ffx_hot_low | ff | 1.71 V | 85 C | nominal | fast and hot at the low supply |
| ffx_cold | ff | 1.89 V | 0 C | nominal | fast and cold at the high supply |
| ssx_passive_high | ss | 1.71 V | 0 C | high | slow transistors against high passives |
| ffx_passive_low | ff | 1.89 V | 85 C | low | fast transistors against low passives |

crossed/crossed.toml includes signoff/onarampstretch.toml, so it takes the locked
corners, rows and benches unchanged, and adds the five corners above. signoff validate
accepted it under its own name (crossed), and signoff lock passed, so neither a renamed
nor a written-out configuration was needed. The rows of the comparator and reset benches
(comparator_delay, comparator_hysteresis, reset_settling, follower_error) were added to
signoff/onarampstretch.toml (commit 0f5a73d) while the runs below were being made,
so some logs print them and others do not. Every figure is judged here against the
limits in the table, not against what a log printed.

Note that the comparator bench and the follower part of the reset bench contain no kit
resistor or MIM capacitor. There ssx_cold and ssx_passive_high give exactly the figures
of the locked ss_cold, and ffx_passive_low those of ff_hot, so only ffx_hot_low and
ffx_cold are new. The gate bench likewise gives the same figures at ssx_cold and
ssx_passive_high. The mirror, loop and charge benches hold the kit's high-resistance
poly resistors of runsrc and chgsrc, so their figures do move with the passives.

## Results of the block benches

All figures come from the runs of 2026-12-20 listed under "Runs", one run for each bench
and crossing (build/crossed/CROSSING/BENCH.log). The last column is the range over the
four locked corners from the reference run build/crossed/locked_reference.log of the
same day, for the benches that run was made for.

| Figure | Limit | ssx_cold | ffx_hot_low | ffx_cold | ssx_passive_high | ffx_passive_low | Locked corners |
|---|---|---|---|---|---|---|---|
| gate.capture_offset_ns | 0 to 0.15 ns | 0.0537 | 0.0340 | 0.0266 | 0.0537 | 0.0286 | |
| gate.replica_pulse_ns | | 0.318 | 0.391 | 0.306 | 0.318 | 0.320 | |
| gate.replica_recovery_ns | | 1.485 | 1.513 | 1.609 | 1.485 | 1.592 | |
| charge.charge_residual_fc | at most 1 fC | 0.050 | 0.209 | 0.0089 | 0.036 | 0.060 | |
| charge.charge_slope_ua | | 95.66 | 96.34 | 95.75 | 96.07 | 96.14 | |
| charge.cap_pf | | 1.542 | 1.540 | 1.538 | 1.726 | 1.365 | |
| mirror.leak_na | at most 2 nA | 0.00081 | 0.0042 | 0.00099 | 0.00081 | 0.0112 | 0.00081 to 0.0034 |
| mirror.ratio (DC, one draw) | | 32.051 | 32.032 | 32.055 | 32.051 | 32.041 | 32.039 to 32.050 |
| loop.phase_margin_deg | at least 60 deg | 84.13 | 84.90 | 83.69 | 84.60 | 84.32 | 83.59 to 84.85 |
| loop.unity_gain_mhz | | 5.90 | 5.38 | 6.63 | 5.61 | 5.72 | 5.35 to 6.11 |
| loop.vgk_v | at least 0.35 V (budget) | 0.479 | 0.719 | 0.837 | 0.410 | 0.999 | 0.546 to 0.870 |
| comp.delay_ns | at most 15 ns | 8.05 | 7.57 | 6.07 | 8.05 | 6.78 | 6.78 to 8.66 |
| comp.hysteresis_mv | at least 3 mV (row: 5 mV) | 10.68 | 13.50 | 10.88 | 10.68 | 13.17 | 10.68 to 13.17 |
| comp.trip_fall_mv | | -4.44 | -2.40 | -1.27 | -4.44 | -1.04 | -4.64 to -1.04 |
| comp.trip_rise_mv | | 6.23 | 11.10 | 9.61 | 6.23 | 12.13 | 6.23 to 12.13 |
| comp.supply_ua | | 45.9 | 48.3 | 46.7 | 45.9 | 49.7 | 45.9 to 49.7 |
| reset.settle_ns | at most 12 ns | 9.03 | 8.61 | 6.86 | 9.88 | 7.14 | 7.93 to 8.62 |
| reset.follower_error_mv | at most 5 mV (row: 2 mV) | 0.332 | 0.057 | 0.462 | 0.332 | 0.325 | 0.077 to 0.332 |
| reset.rst_leak_na | | 0.0011 | 0.0038 | 0.0011 | 0.0011 | 0.0038 | 0.0011 to 0.0038 |
| latency.valid_ns | at most 320 ns | 281.18 | 281.15 | 277.12 | 281.18 | 277.13 | |
| noise.jitter_ps at 27 C | at most 40 ps (tt only) | 13.41 | 14.00 | 13.62 | 14.32 | 12.77 | |
| noise.jitter_ps at 85 C | at most 40 ps (tt only) | 14.66 | 14.81 | 14.67 | 15.77 | 13.66 | |
| noise.jitter_ps at 0 C | | 13.19 | not run | 13.10 | 14.08 | not run | |

The VGK budget of 0.35 V and A1's output range of about 0.4 to 0.95 V are the
architecture's, not a specification row. The hysteresis and follower limits are the ones
intended for those benches (at least 3 mV, at most 5 mV), and the tighter limits of the
rows committed in 0f5a73d are given in parentheses.

The noise bench runs its row's temperatures (27 and 85 C) whatever the corner's own, so
its first two lines take the crossing's process, supply and passives but not its
temperature. The 0 C line comes from a separate run with --at temp=0 at the three cold
crossings. The noise rows are judged at tt only, so these figures gate nothing.

## Where the crossings are tight

Every figure meets its limit at every crossing. Measured against the locked corners,
the crossings move three figures outside the range seen there:

- VGK falls to 0.410 V at ssx_passive_high (0.546 V at ss_cold), 0.06 V above the
  0.35 V budget and at the bottom of A1's stated output range. ssx_cold differs from
  ssx_passive_high only in its passives, and VGK is a DC level, so the 0.07 V between
  them (0.479 against 0.410 V) comes from the high resistors. The phase margin there
  is 84.6 deg and the charge residual 0.036 fC, both as good as at the locked corners.
- VGK rises to 0.999 V at ffx_passive_low (0.870 V at ff_hot), above the 0.95 V top of
  A1's stated output range. The phase margin is 84.3 deg and the charge residual
  0.060 fC there, so no bench shows a loss of regulation, but the budget's upper end
  is exceeded by 0.05 V.
- Reset settling grows to 9.88 ns at ssx_passive_high (8.62 ns at ss_hot), 2.1 ns from
  its 12 ns limit. At slow, cold and 1.71 V it follows the MIM corner: 8.24 ns with the
  low MIM (ss_cold), 9.03 ns with the nominal (ssx_cold) and 9.88 ns with the high
  (ssx_passive_high).

The largest charge residual of the crossings is 0.209 fC at ffx_hot_low, against
0.22 fC at ss_hot in the full sign-off run. The idle leakage is largest at
ffx_passive_low (0.011 nA), which differs from ff_hot (0.0034 nA) only in its low
passives. That is three times ff_hot, and still far below 2 nA.

One run did not end cleanly. The reset bench at ffx_hot_low exited with status 1
because signoff read follower_error_mv = 0.057 mV, against the 2 mV row, as a figure
printed in the wrong unit. The figure itself is in mV and meets the
limit. The reset bench now lists follower_error_mv under as_printed in
signoff/onarampstretch.toml, and a rerun of the reset bench at ffx_hot_low with that
entry judged the follower_error row met (0.057 mV) and reset_settling met (8.61 ns).

## Whole channel

The channel bench was run at the two tightest crossings, ssx_passive_high (lowest VGK,
slowest reset settling, largest capture offset and comparator delay of the crossings,
high MIM) and ffx_passive_low (VGK above A1's range, highest leakage, and the low MIM
of 1.365 pF, which gives the largest CAP swing of the crossings).

| Figure | Limit | ssx_passive_high | ffx_passive_low |
|---|---|---|---|
| code_1 to code_5 (4.2, 5.1, 6.0, 6.9, 7.8 ns) | rising | 36, 43, 50, 57, 65 | 35, 42, 49, 56, 63 |
| valid_codes | at least 5 | 5 | 5 |
| code_step_ps | 112.5 to 137.5 ps | 126.00 | 126.83 |
| cal_error_lsb | at most 1 LSB | 0.500 | 0.375 |
| cal_gain_codes_per_ns | | 7.917 | 7.917 |
| cal_offset_codes | | 2.875 | 1.625 |
| repeat_rundown_lsb | at most 0.1 LSB | 0.0005 | 0.0015 |
| repeat_code_change | | 0 | 0 |

Both crossings convert all five intervals to valid, rising codes and meet every channel
row. At ssx_passive_high the codes are one higher than at ss_cold in the full sign-off
run of 2026-12-19 (35, 42, 49, 56, 63), and two higher at 7.8 ns (65 against 63). Its
calibration offset is 1.25 codes larger than at ffx_passive_low, and the calibrated
error stays at 0.5 LSB. The two second-photon
repeats moved the rundown by at most 0.0015 LSB and changed no code.

Each channel run took about 21.5 CPU minutes (1300 to 1315 s of wall time), against
the 30 minutes that signoff allows a run by default. That margin is small enough that a
busier machine could time a crossing out.

## After the core was drawn

Commit ff0515d (00:45 UTC) dropped the estimated wire loads from the schematics of
chgsrc, runsrc and core, and gave the loop bench the wire loads extracted from the drawn
core (VGK 84 fF in place of 15 fF, LEG 195 fF in place of 15 fF). The benches that hold
those cells were run again at the five crossings on that commit, still on the schematic
(build/crossed/CROSSING/head/BENCH.log, 00:57 UTC), and the loop bench also at the four
locked corners (build/crossed/LOCKED/head/loop.log). The comparator, gate and reset
benches do not hold those cells and were not run again.

| Figure | Limit | ssx_cold | ffx_hot_low | ffx_cold | ssx_passive_high | ffx_passive_low | Locked corners |
|---|---|---|---|---|---|---|---|
| loop.phase_margin_deg | at least 60 deg | 84.08 | 84.84 | 83.64 | 84.54 | 84.27 | 83.56 to 84.78 |
| loop.unity_gain_mhz | | 5.69 | 5.19 | 6.40 | 5.41 | 5.51 | 5.16 to 5.89 |
| loop.vgk_v | at least 0.35 V (budget) | 0.479 | 0.719 | 0.837 | 0.410 | 0.999 | 0.546 to 0.870 |
| charge.charge_residual_fc | at most 1 fC | 0.054 | 0.220 | 0.0095 | 0.038 | 0.063 | |
| charge.cap_pf | | 1.527 | 1.525 | 1.523 | 1.711 | 1.350 | |
| mirror.leak_na | at most 2 nA | 0.00081 | 0.0042 | 0.00099 | 0.00081 | 0.0112 | |
| noise.jitter_ps at 85 C | at most 40 ps (tt only) | 14.58 | 14.73 | 14.58 | 15.68 | 13.58 | |

Nothing moved by more than 0.1 deg of phase margin or 0.012 fC of charge residual, so
the conclusions above hold for this commit. The latency and channel benches were not
run again on it.

## Runs

The main set of runs was made on 2026-12-20 between 00:18 and 00:51 UTC on this
machine, from the project's root, with the circuits and benches of commit 0f5a73d (the same files as
c003105; the working tree then held 0f5a73d's changes to the configuration and the
channel post script before they were committed). The state of the tree is kept in
build/crossed/tree_at_short_runs.txt and build/crossed/tree_at_channel_runs.txt. Every
run is on the schematic, one ngspice thread each, at most three at once.

The block benches, for each bench (mirror, charge, loop, noise, gate, comp, reset,
latency) and crossing, by crossed/run_short.sh:

    signoff sim crossed/crossed.toml BENCH --corner CROSSING --schematic --samples 0 --out build/crossed/CROSSING/BENCH -j 1

The noise bench at 0 C, at ssx_cold, ffx_cold and ssx_passive_high:

    signoff sim crossed/crossed.toml noise --corner CROSSING --schematic --samples 0 --at temp=0 --out build/crossed/CROSSING/noise_0c -j 1

The locked corners for reference:

    signoff sim crossed/crossed.toml loop comp reset mirror --corner tt,ss_cold,ss_hot,ff_hot --schematic --samples 0 --out build/crossed/locked_reference -j 1

The same block benches on commit ff0515d, by crossed/run_short.sh with TAG=/head
(BENCHES="mirror charge loop noise", and BENCHES=loop with CROSSINGS="tt ss_cold ss_hot
ff_hot"), with the same command line and --out build/crossed/CORNER/head/BENCH.

The whole channel, by crossed/run_channel.sh:

    signoff sim crossed/crossed.toml channel --corner CROSSING --schematic --samples 0 --out build/crossed/CROSSING/channel -j 1

CPU time of one run (user and system, from /usr/bin/time):

| Run | CPU time |
|---|---|
| mirror, nominal draw | 3.0 to 3.5 s |
| loop | 3.6 to 4.7 s |
| reset | 5.6 to 6.9 s |
| comp | 7.6 to 8.4 s |
| noise, 27 and 85 C | 7.5 to 9.7 s |
| noise, 0 C | 3.7 to 6.3 s |
| charge | 22.6 to 24.8 s |
| gate | 33.9 to 40.8 s |
| latency | 118 to 155 s |
| loop, comp, reset and mirror at the four locked corners | 58 s |
| channel, ssx_passive_high | 1275 s |
| channel, ffx_passive_low | 1287 s |

The latency and channel runs exceed the architecture's CPU budget for one thread
(latency at most 1.5 minutes a corner, channel at most 8 minutes) at these crossings.
The machine's eight cores were fully loaded at the time, with six channel simulations
of other work running beside the two channel runs (seen at 00:47 UTC), so these times
are not a clean measure of the benches.

## Not run

- ratio_sigma (30 mismatch samples of the mirror) was left out with --samples 0. The
  mirror's one nominal draw printed every figure.
- The power bench was not run at the crossings. Its row is judged at tt only.
- The channel bench was not run at ssx_cold, ffx_hot_low or ffx_cold.
- The logic bench has no analog corner.
- The comparator tail voltage (budget at least 0.3 V at ss_cold) is printed by no
  bench, so it was not measured.
- Nothing was run on extracted netlists. The core was drawn during these runs
  (commit ff0515d), and every run here passes --schematic.
- The latency and channel benches were not run on commit ff0515d.
