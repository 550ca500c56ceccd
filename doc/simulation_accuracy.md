# Simulation settings of the whole-channel decks

The whole-channel decks (channel, latency, power, tester, recovery and the model
bench's five intervals) simulate the extracted analog macro (core, gate, comparator
and reset switch) and the controller in Icarus for up to 4.3 us. They set the CI time, and
their numerical error is what the model row and the second-photon row see first. This
record says how their settings were chosen and what they cost.

## Method

accuracy/conversion.inc is one conversion of the whole channel in five cases: 4.2, 6.0
and 7.8 ns, and 6.0 ns with a second photon 2 ns into CHARGE (case 3) or 100 ns into
RUNDOWN (case 4). Each file in accuracy/settings/ adds one setting to it, and

    accuracy/run.sh SETTING tt,ss_cold
    python3 -m onarampstretch.accuracy build/accuracy/reference build/accuracy/SETTING ...

run the five cases at both corners through `signoff sim` and tabulate the settings
against the reference: reltol 1e-4 and the kit's default charge tolerance, with no
forced time points. The rundown is the trip of CMP less the rise of RUN. A setting is
kept when every rundown stays within 0.3 ns of the reference's and when the difference
that the second-photon row judges (case 3 or 4 less case 1) stays within 0.1 ns of the
reference's difference, since two errors of 0.3 ns could otherwise fill or hide the
row's 0.4 ns. CPU is ngspice's own analysis time of each run, averaged over the runs.
Up to eight runs shared the eight cores with other work, so CPU times compare only
roughly between rows; the accepted time points do not depend on the load.

## What moved the rundowns

At a charge tolerance of 1e-13 a single rundown moved by up to 5.4 ns. The waveforms
of the 7.8 ns case at 1e-13 and 3e-14 showed the same rundown slope to 0.02 %, but CHG
fell 0.26 ns earlier at 1e-13, which is the whole difference in the peak. The steps
through the gate's stop path were 100 ps or more, so its edges came out late or early.
The error sits in the charge window, not in the rundown.

The pulse clock source had been hiding part of this. Each corner of a pulse is a
breakpoint, after which ngspice restarts the step at a few ps, so the edges were
resolved by accident, at about 25 of the 41 time points of every clock period. A
smooth clock source (a tanh of a sine, benches/stimulus.inc) removes those points, and
benches/time_points.inc puts dense points back only where they are needed: a PWL
source on a node of its own, whose corners every 50 ps make the step restart small
from 0.1 ns before each photon to 1.7 ns after its stopping edge. Points only at the
photon and at the stopping edge still left a second photon in CHARGE moving the
rundown by 0.125 ns at ss_cold, so the windows run through the whole charge.

## Settings on the first circuit

One-conversion runs at tt on 2026-12-20, before the A1 repair, the lean netlists in
their final form and the long RESET. The reference (commit fee5e99) and the chgtol rows
without forced points ran on Magic's extraction of the core and gate (chgtol 1e-13
with a kit buffer on every controller output, 3e-14 and 1e-14 at ff32260 with the pin
buffers removed). The other rows ran on the first lean netlists (summed fingers with
nf), at commit 64b6b85 with the settings and time points of fc5a342 and c7ce54b picked
onto it, which matched Magic's extraction at tt to
0.05 ns but not at ss_cold (1.5 ns at 7.8 ns), so only their tt rows are shown.
"points" is forced points at the photon and at the stopping edge only.

| Setting | Corners | CPU s a conversion | Points a ns | Worst rundown move (ns) | Worst repeat difference move (ns) | Within 0.3 and 0.1 ns |
|---|---|---|---|---|---|---|
| chgtol_1e-13 | tt | 70 | 4.5 | -5.383 (tt case 2) | -1.641 (tt case 3) | no |
| chgtol_3e-14 | tt | 131 | 8.2 | +1.998 (tt case 3) | +2.175 (tt case 3) | no |
| chgtol_1e-14 | tt | 204 | 18.1 | +0.349 (tt case 0) | +0.031 (tt case 3) | no |
| gear_chgtol_1e-13 | tt | 51 | 6.5 | -6.936 (tt case 2) | -1.787 (tt case 3) | no |
| trtol_1_chgtol_1e-13 | tt | 35 | 4.6 | -3.654 (tt case 3) | -2.974 (tt case 3) | no |
| reltol_3e-4 | tt | 155 | 31.8 | -0.169 (tt case 3) | -0.013 (tt case 3) | yes |
| points_chgtol_1e-13 | tt | 41 | 5.8 | +0.049 (tt case 4) | -0.044 (tt case 3) | yes |
| points_chgtol_3e-13 | tt | 27 | 5.6 | +0.051 (tt case 1) | -0.004 (tt case 3) | yes |
| points_chgtol_1e-12 | tt | 25 | 5.6 | +0.080 (tt case 0) | -0.003 (tt case 3) | yes |
| points_chgtol_3e-13_reltol_3e-3 | tt | 24 | 5.6 | +0.068 (tt case 0) | -0.003 (tt case 3) | yes |
| points_gear_chgtol_3e-13 | tt | 36 | 5.7 | +0.079 (tt case 1) | -0.039 (tt case 3) | yes |
| points_chgtol_3e-13_maxstep_1n | tt | | | no trip in case 0 (CMP never fell) | | no |

The reference itself took 430 to 810 s a conversion at 46 to 50 points a ns. With the
pulse clock, chgtol 1e-13 took 2945 time points for case 1 against 1295 with the smooth
clock, and moved that rundown by -0.65 ns against a pulse-clock reference.

## Settings on the final circuit

The reference ran at commit ebb473c on the final circuit: A1 repaired, the lean
netlists (one finger taken m times), the controller's long RESET and VREF behind
100 ohm. The settings ran at b0ac00d and 31f7855, on the same circuit. At 31f7855 the
windows of charge_points lie 1.825 ns apart with their corners 3.7 ps off the round
times of the other sources (a first form, 1.8 ns apart, stopped one model deck with a
time step of 3e-22 s, and gave -0.092 and +0.011 ns here).

| Setting | Corners | CPU s a conversion | Points a ns | Worst rundown move (ns) | Worst repeat difference move (ns) | Within 0.3 and 0.1 ns |
|---|---|---|---|---|---|---|
| charge_points_chgtol_3e-13 | ss_cold, tt | 39 | 7.2 | +0.094 (tt case 0) | -0.014 (tt case 3) | yes |
| points_chgtol_3e-13 | ss_cold, tt | 29 | 5.6 | +0.195 (tt case 0) | +0.125 (ss_cold case 3) | no |

The charge_points row ran five at a time beside three other runs on eight cores, the
points row two at a time beside four others.
The reference took 185 to 280 s a conversion here, at 46 to 50 points a ns. Cases 1
and 3 alone at ss_cold (build/accuracy/probe_case3, against the reference's 185.522
and 185.518 ns):

| Setting | Case 1 rundown (ns) | Case 3 rundown (ns) | Difference move (ns) |
|---|---|---|---|
| points, chgtol 1e-13 | 185.248 | 185.441 | +0.197 |
| points, chgtol 3e-13, reltol 5e-4 | 185.412 | 185.615 | +0.207 |
| points through the charge, chgtol 3e-13 | 185.524 | 185.508 | -0.012 |

The whole-channel decks therefore run at chgtol 3e-13, reltol 1e-3 and KLU, with
charge_points from every photon (or TSTART edge) through its stopping edge and
time_points at a second photon in RUNDOWN. The power deck keeps the tolerances without the
points, because its figure is an average over 2 us. The recovery deck's photons follow
BUSY, so no points can be placed ahead of them; accuracy/recovery.sh runs it as CI does
and again at the reference tolerances, and its figures are compared below.

## Settings on the drawn macro

Once comp and rstmux were drawn and the four blocks assembled into the macro tac, the
whole-channel decks simulate the lean netlist of the macro's flat extraction: 464
devices in Magic's netlist, 310 after the shorted dummies are dropped and parallel
fingers merged (the core's 107, the gate's 178, comp's 17 and rstmux's 8), with 2443 fF
of wiring. The one-conversion check was repeated on it. The reference (reltol 1e-4,
the kit's charge tolerance, no forced points) ran at commit 38971b8 and the channel's
setting at d6012a4, on the same circuit and layout (`accuracy/run.sh SETTING
tt,ss_cold`, 2026-12-21, the reference four runs at a time, the setting ten).

| Setting | Corners | CPU s a conversion | Points a ns | Worst rundown move (ns) | Worst repeat difference move (ns) | Within 0.3 and 0.1 ns |
|---|---|---|---|---|---|---|
| charge_points_chgtol_3e-13 | ss_cold, tt | 30 | 7.2 | +0.122 (tt case 0) | +0.009 (tt case 3) | yes |

The reference took 237 s a conversion. The channel's tolerances hold on the macro,
so the long decks keep them.

## Recovery deck

reset_recovery at ff_hot, the rundown move of the conversion after RST_N against the
one after a normal rundown (limit 0.1 LSB):

| Setting | reset_recovery (LSB) | CPU | Run |
|---|---|---|---|
| channel tolerances, no forced points | 0.063 | | accuracy/recovery.sh, 2026-12-20 |
| reltol 1e-4, default charge tolerance (CI) | 0.0531 | 551 s beside seven other runs | CI run of ce75bca |
| reltol 1e-4 with KLU | 0.0751 | 390 s alone | `signoff sim ... recovery --corner ff_hot`, 2026-12-21 |

KLU, which gives the same waveforms as the default solver in the model's core deck,
moved this figure by 0.022 LSB (88 ps of rundown difference) at the same tolerances,
so the figure carries about 0.02 LSB of numerical uncertainty even at reltol 1e-4.
Both readings meet the row. The deck stays on the default solver, with which the
reference tolerances were taken, and the uncertainty is written beside the row's
figure here rather than tuned away.

## Levers

| Lever | Measured on | Effect |
|---|---|---|
| smooth clock in place of the pulse | case 1 at tt, chgtol 1e-13, first circuit | 2945 to 1295 time points |
| lean netlists of the core and gate (core 229 to 107 devices, gate 180 to 178) | case 1 at tt, points_chgtol_3e-13, final circuit | 41.3 to 24.1 s for the same 1540 points (run beside three to five others either way) |
| lean netlist of the macro (464 to 310 devices) | case 1 at tt, charge_points_chgtol_3e-13, the two runs side by side (accuracy/magic.toml against accuracy/accuracy.toml, 2026-12-21) | 50.1 to 30.2 s of analysis, the same trip to 0.1 ps |
| controller pins through their bridges (11 kit buffers, 66 devices, left out) | not measured alone | |
| forced points through the charge | both corners, chgtol 3e-13 | 5.6 to 7.1 points a ns, CPU within the load's noise |
| model bench charge runs every 250 ps in place of 125 ps | model core deck at tt | 16 runs in place of 31 |
| maximum step 1 ns in place of 250 ps | case 0 at tt | the comparator's trip was lost |

A sampling profile of an earlier channel run showed 90 % of the time in ngspice's
device code, so the time follows devices times points. The output buffers were taken
out together with the lean netlists and were not timed on their own.
