# Verification records

The README's results table is the sign-off of one CI run. This document keeps what
that table does not: the planted faults, the figures that sit close to their limits,
the runs made outside CI (mismatch, the production test, the bias settling, the
crossed corners), the
layout and its extraction, the whole-channel simulation settings and the run times.
Each figure names the run that made it.

## Release verdicts

`signoff run signoff/NAME.toml --release` on each configuration, from the working
tree of 1422a5d (the circuits, benches and configurations of the release before the
macro), on
2026-12-21 between 00:18 and 00:44 UTC:

| Configuration | Verdict |
|---|---|
| core | SIGNOFF PASS (release), 6 checks passed |
| gate | SIGNOFF PASS (release), 5 checks passed |
| onarampstretch | SIGNOFF PASS (release), 4 checks passed, every row met at every corner, its 3 faults caught, 23.9 min |

signoff/pending then held only the project's listed miss ideal_quantiser_calibration,
which is no signoff key; ci_wall_time was added after these runs and is no signoff key
either.

## Planted faults

signoff/core.toml, signoff/tac.toml and signoff/onarampstretch.toml plant faults as
patches that signoff applies to a copy of the project (tests/faults/), and each must
fail the row or check it names. In the CI runs of 2a3f331 and 8f2cd78 (2026-12-21)
all five were caught, with the same figures:

| Fault | Configuration | Caught by |
|---|---|---|
| cap_via_missing: the CAP riser with no via to the MIM run | core | LVS: 56 nets in the layout against 55 in the schematic, CAP split |
| tac_cap_open: the via array from CAP's met4 into comp's INP left out | tac | LVS: 168 nets in the layout against 167, comp's INP apart from CAP |
| comp_hysteresis_lost: both hysteresis switches on one gate net, in the comparator's schematic and its drawing alike, rebuilt with `make layout lean` | onarampstretch | comparator_hysteresis: 1.47 to 1.68 mV against at least 5, at all four corners |
| latch_first_stage: the controller latches CMP from the first synchroniser stage | onarampstretch | logic_bench: 1084 failures against 0 |
| cmp_load_unit: the CMP route's load typed as 15p in place of 15f | onarampstretch | model_agreement: 11 to 16 LSB against at most 1, at all four corners, because the model's block decks load CMP with their own 15 fF |

Since the comparator is drawn and simulated from its extraction, its planted slip
changes the drawing as well as the schematic, so that LVS still matches and the
hysteresis row is what must catch it. signoff/gate.toml, comp.toml and rstmux.toml
list no fault.
tests/faults/comp_inputs_swapped.patch, the first try at a model-row fault, is kept
as a record and listed in no configuration: with the comparator's inputs swapped
every conversion ran to OVF and the model bench stopped, which signoff counts as a
crash and not a catch (doc/failures.md, "The model-row fault was not caught"). It
stands on signoff/pending, because its four model-bench runs would add about 24
CPU-minutes, and with the macro drawn it now reaches only the schematic.

## Close to the limits

- model_agreement reads 1 LSB, at its limit, in the CI run of ce75bca (0 to 1 LSB over
  the four corners; at tt, ss_cold and ss_hot in the CI run of fb6ffcf). There the
  model's trip comes 0.35 LSB off the transistors', so an interval near a code edge
  rounds the other way.
- ratio_sigma is 1.42 % (limit 1.5 %) from the 30 fixed samples in the CI run of
  ce75bca. 100 samples at tt gave 1.29 % on the lean netlist and 1.15 % on Magic's
  extraction (`signoff sim` with --samples 100, 2026-12-20), which differ by 1.6
  times the spread of such an estimate.
- idle_leakage is mostly ngspice's gmin of 1 pA/V a device into CAP.
- The ideal-quantiser case of the calibration (gain within 10 %, every phase) gives
  0.675 LSB at worst, against the 0.66 LSB that the design review allots it. That
  test stays in tests/test_measure.py as a strict expected failure and is listed in
  signoff/pending.

## Mismatch

`make mc` runs the whole channel at tt on the lean netlist of the drawn macro over
eight mismatch samples with the fixed seeds 1 to 8, and prints each sample's figures
from its own run log. The table is the run of 2026-12-21 (05:44 to 06:07 UTC,
build/sim/mc, eight runs at a time on eight cores, 512 to 573 s a run) on the circuit
and layout of commit 45c91fc, whose circuits, layouts and channel deck are those of
2a3f331.

| Sample | 4.2 ns | 5.1 ns | 6.0 ns | 6.9 ns | 7.8 ns | Code step (ps) | Calibrated error (LSB) | Second photon (LSB) |
|---|---|---|---|---|---|---|---|---|
| nominal | 34 | 41 | 48 | 56 | 63 | 125.99 | 0.5 | 0.0090 |
| 1 | 35 | 42 | 49 | 57 | 64 | 124.67 | 0.55 | 0.0170 |
| 2 | 35 | 42 | 49 | 56 | 63 | 127.70 | 0.35 | 0.0200 |
| 3 | 37 | 44 | 51 | 58 | 65 | 125.88 | 0.375 | 0.0205 |
| 4 | 34 | 41 | 48 | 55 | 62 | 127.62 | 0.35 | 0.0158 |
| 5 | 35 | 42 | 50 | 57 | 64 | 124.27 | 0.375 | 0.0155 |
| 6 | 35 | 42 | 49 | 57 | 64 | 124.66 | 0.375 | 0.0195 |
| 7 | 34 | 41 | 48 | 56 | 63 | 126.22 | 0.5 | 0.0158 |
| 8 | 34 | 41 | 48 | 55 | 62 | 126.47 | 0.375 | 0.0175 |

Every sample gives five valid, rising codes. The code step spreads over 124.27 to
127.70 ps (sigma 1.33 ps over the eight samples, 1.05 %), inside 112.5 to 137.5 ps,
and the calibrated error stays at or below 0.55 LSB against 1 LSB. The raw codes
move by up to three (the calibration offset spreads over 0.625 to 3.375 codes),
which the two-point calibration removes. The second photon moved the rundown by at
most 0.0205 LSB in any sample and changed no code. The run of 2026-12-20 on the
circuit before the macro (commit 6355d0d) gave 125.06 to 127.85 ps and at most
0.55 LSB.

## Production test

`make tester` runs the whole channel in test mode at tt on the lean netlists of the
drawn core and gate, in six decks (tester/tester.toml, outside CI), then reads the
records with onarampstretch/tester.py. Four TSTART edges about each of 4.5 and
7.5 ns before the stopping edge give gain and offset, ATEST is read at the end of
each hold, and TDO is sampled on the seven clock edges after VALID and compared
with CODE. Sixteen conversions at fixed-seed random delays make a short code
density on transistors, and the full code density of 100000 arrivals runs on the
model with the measured gain and offset.

The run of 2026-12-21 (06:17 to 06:25 UTC, build/sim/tester_tt, six decks at a time
on eight cores) was made on the drawn macro at commit 45c91fc, at the whole-channel
settings, with the model bench at tt rebuilt on the same netlists (`make tester`).

| Figure | Result |
|---|---|
| conversions, TDO against CODE | 24, no mismatch, HOLD high at every STOP (hold at least 112.9 ns), no overflow |
| calibration codes, 4.5 ns and 7.5 ns | 37 37 36 36 and 61 60 60 60 |
| gain and offset | 7.917 codes/ns (126.3 ps a code), 0.815 codes |
| ATEST at the end of the hold, 4.5 ns and 7.5 ns | 0.638 V and 0.784 V on average, 48.7 mV/ns against CAP's 57.7 |
| short code density, 16 conversions | codes 34 to 58, worst calibrated error 0.458 LSB |
| model with that gain and offset, timing noise 9.9 ps | INL 0.067 LSB, DNL 0.042 LSB, calibrated error 0.343 LSB |

The run of 2026-12-20 on the circuit before the macro (commit 6355d0d) read the same
gain, an offset of 0.536 codes and a worst calibrated error of 0.565 LSB on the short
code density; the drawn comparator's longer delay moves the offset.

ATEST follows CAP with the native follower's offset (128 mV below CAP) into the
tester's 2 pF, and was still moving by 1.7 mV over the last 40 ns of a 110 ns hold,
so a tester should hold TSTART high for a few hundred nanoseconds before it reads.
The follower's linearity is the reset bench's follower_error row.

The earlier run of this procedure (2026-12-20, on an earlier gate layout and a
charge tolerance of 1e-13) read 129.0 ps a code and a worst calibrated error of
0.70 LSB on the short code density; that tolerance moved single rundowns by up to
2.8 ns, which this run no longer carries.

## Bias settling

Every bench but these starts from the DC operating point, so none of them shows how
long the bias takes to come up after power-up or to recover from a TEST edge.
`make settling` (settling/settling.toml, outside CI) measures both on the core,
rstmux and comp, each as its own lean netlist, with no gate or controller. The decks
hold two copies of the three blocks, each wired on its own VBN as the macro wires
them. One copy has CHG high and the other RUN high, and each CAP is held at 0.75 V
through an ammeter, so the charge and rundown currents are read on one time base. A
figure is the last time the charge-to-rundown ratio leaves a band of 0.3 % (0.1 LSB)
about its settled value, or a current a band of 1 %. The settled value is the one at
the end of the run, and a deck prints no figure unless the ratio moved by less than
0.03 % over its last microsecond. The decks integrate with Gear's method (design
failures, "The settling deck's ammeters rang under the trapezoidal rule").

In the power-up deck VDDA, VDDD, VREF (behind 100 ohm and 20 pF), IREF and the held
CAP ramp from 0 in 10 ns, the transient starts from that all-zero state, and the
times count from the end of the ramp. In the TEST deck TEST rises through a kit
buffer 100 ns after the operating point in normal mode, stays high for 3 us and
falls, and the run goes on for 3 us more. The ratio's excursion is taken from 10 ns
after each edge, past the edge's own switching, and the VBN kick is the peak of VBN
after TEST rises.

The run of 2026-12-21 (18:17 to 18:19 UTC, `make settling` at commit c0fd1dc,
build/sim/settling, eight runs at a time on eight cores):

| Corner | Power-up: ratio within 0.3 % (us) | Charge within 1 % (us) | Rundown within 1 % (us) |
|---|---|---|---|
| tt | 1.543 | 1.449 | 1.179 |
| ss_cold | 1.559 | 1.466 | 1.195 |
| ss_hot | 1.560 | 1.458 | 1.136 |
| ff_hot | 1.525 | 1.423 | 1.157 |

| Corner | TEST rise: ratio within 0.3 % (ns) | TEST fall (ns) | Excursion, rise / fall | VBN kick (mV) |
|---|---|---|---|---|
| tt | 438 | 446 | 14.4 % / 17.1 % | 12.4 |
| ss_cold | 395 | 401 | 13.5 % / 16.8 % | 11.5 |
| ss_hot | 429 | 433 | 9.6 % / 16.0 % | 12.1 |
| ff_hot | 497 | 503 | 10.7 % / 16.9 % | 12.7 |

The same command then ran the power-up deck twice at tt: with a 1 us ramp the ratio
settled 1.018 us after the ramp's end, and with TEST held high from power-up
1.536 us after it. The settled ratio is 32.02 to 32.03 at every corner in both
decks, equal in normal and test mode, and after TEST falls the ratio returns to
within 0.03 % of its operating point in normal mode.

The datasheet's waits after power-up and after a TEST edge are about twice the worst
of these times. What these runs leave out: mismatch, the crossed corners, the
macro's wires between the blocks, and conversions, because the decks read currents
and not codes.

## Crossed corners

The locked corners tie each process corner to one supply, temperature and passives
corner. Five crossings inside the specification's ranges (slow and cold at 1.71 V,
fast and hot at 1.71 V, fast and cold at 1.89 V, slow against high passives, fast
against low passives) were run outside CI from crossed/crossed.toml: every short
bench at each crossing, and the whole channel at the two tightest ones. Every row
held, on the schematic. doc/crossed_corners.md is the record, with its figures,
commands and runs. Those runs are of 2026-12-20 on commits 0f5a73d and ff0515d,
before the core was drawn in full, A1 was resized, the VREF network was set to
100 ohm and the comparator's noise was taken at its decision node; they have not
been repeated on the drawn macro.

Three figures moved past the locked corners' range there: VGK fell to 0.41 V (slow,
high passives) and rose to 1.00 V (fast, low passives) with the phase margin still
84 deg, and reset settling grew to 9.9 ns against its 12 ns row.

## Layout and extraction

The core (runsrc, chgsrc, steer and the MIM capacitor) is drawn by layout/core.py
and layout/steer.py with gdstk. Device bodies come from Magic's sky130 device
procedures, generated once for each size into build/layout/devices, and the switch
drivers of steer are kit cells referenced from the kit's GDS. The scripts only
place and wire: devices sit in rows, met2 tracks run in the channels between rows,
each net has one met3 spine, and CAP runs on met4 to the MIM top plate. `make
layout` rebuilds the GDS in build/.

| Devices | Drawn as |
|---|---|
| MPC (8 units) and MPD | 3 by 3 array of W 60 L 4 units with MPD at the centre, a ring of dummies, an n-tap ring to VDDA |
| MND (4), MNL (4) and MNC | one row D L D L C L D L D with a dummy at each end, in a p-tap ring to VSS with the other W 8 L 4 units |
| MPK and MPKD, MPS and MPSD, MNK and MNKD, MNS and MNSD | side by side in steer, the CAP side to the north |
| switch drivers (15 kit cells) | one row along the south edge of steer, away from CAP |
| MIM capacitor | above steer and 25 um from its driver row, CAP about 10 um of met3 and met4 |

The core is 151.4 by 166.9 um (25,264 um2, core.area_um2 of signoff/core.toml).
signoff/core.toml judges it on its own: DRC in the kit's KLayout deck and Magic's
full rules, an LVS match of its 112 schematic devices, and the charge row on its
lean netlist at the four corners. A planted slip (the CAP riser with no via to the
MIM run) must fail its LVS.

The interval gate is drawn by layout/gate.py: fourteen kit cells in one row with a
fill site between neighbours, and a met3 track for each net in a channel above the
row, reached by met2 risers. CLK has the lowest track with an empty one above it,
and the start path's nets have their own tracks one empty track above the rest, so
that the clock and the replica couple 1.3 fF into the start path in all. The gate
is 73.1 by 10.3 um. signoff/gate.toml judges it alone: DRC, LVS, and the capture
offset on its lean netlist from the PHOTON and CLK pins at the four corners.

The comparator is drawn by layout/comp.py (41.9 by 35.1 um, 1473 um2). Its input pair
is a row of two-finger units in the order dummy, XM1, XM2, XM2, XM1, dummy at the
bottom edge beside INP and INN, the diode loads and the gain stage's pairs are one
common-centroid row of equal nMOS units with dummies at both ends, the pMOS loads
XM7 and XM8 another, and the output inverter, the state clear and CMP sit at the top
edge, away from the inputs, inside one p-tap ring. A VSS track runs between its RST
and VBN tracks. The reset switch and test
follower are drawn by layout/rstmux.py (27.3 by 26.5 um, 725 um2): the reset switch
at the bottom edge right under CAP's bar, which runs through the block, the native
follower beside it with its thick-oxide and native implants, the two VBN units side
by side and the ATEST gate at the top. signoff/comp.toml and signoff/rstmux.toml
judge each alone: DRC, LVS and one row at the four corners (the comparator's delay,
the reset settling).

layout/tac.py assembles the analog macro tac from the four drawn blocks with straight
wires and no router. The gate sits under steer's driver row, with CHG and RUN on two
met4 tracks between them; rstmux and comp sit in the core's empty top-right corner
over the MIM, so that CAP runs on met4 straight up from the top plate into rstmux's
CAP bar and on into comp's INP. RST climbs the east side 3 um clear of the core, runs
over comp and comes down a met3 column west of the two blocks beside VREF's, so that
it crosses neither block, and the bias and supply straps take met4 across from the core's
spines. VDDA and VSS rings enclose it all, and every pin sits on the boundary (the
datasheet's pin table). The macro is 166.9 by 193.1 um, 32,236 um2 (tac.area_um2 of
signoff/tac.toml), 1.28 times the core alone (25,264 um2). Summed over Magic's extraction of the macro (build/magic/tac.spice
from `make lean`, 2026-12-21), CAP carries 102.2 fF of wiring besides the MIM
(75.8 fF of it to VSS, mostly the top plate), 0.0 fF to CHG, RUN, CLK and START and
0.7 fF to RST, which moves only while CAP is held at VREF. RST couples 0.64 fF into
VBN in all. signoff/tac.toml judges
the macro: DRC, LVS, its LEF, and the capture offset from its own PHOTON and CLK
pins at the four corners. A planted slip (the via array from CAP's met4 into comp's
INP left out) must fail its LVS.

Every configuration simulates lean netlists of the drawn blocks and the macro, which `make
lean` writes with onarampstretch/lean_netlist.py from Magic's flat extraction and
which signoff takes through the cells' `extracted` key. Shorted dummies are dropped,
parallel fingers become one finger taken m times with the kit's mult set to the same
count, so that the corner shift and the mismatch are the fingers', and resistor
segments and every capacitance stay as drawn. The core goes from 229 devices to 107,
the gate from 180 to 178, comp from 45 to 17, rstmux from 10 to 8 and the macro from
464 to 310, and the mirror bench gives Magic's figures exactly at
tt and ss_cold (`signoff sim` of the mirror bench on both netlists, 2026-12-20). The
loop bench has to open VGK inside the core, so it keeps the schematic blocks and
repeats the wire loads of the extraction.

The wire loads of the drawn core's main nets, summed over every capacitor on the
net in Magic's extraction of the core's layout (build/magic/core.spice from
`make lean`, 2026-12-20), against the schematic's estimates before the core was
drawn:

| Net | Extracted (fF) | Estimated before (fF) |
|---|---|---|
| S | 128.8 | 20 |
| LEG | 194.9 | 40 |
| VGK | 84.4 | 15 |
| VBNC | 82.9 | 30 |
| SN | 26.1 | 10 |
| CAP (besides the MIM) | 83.2 | 15 |

Most of CAP's is the met4 top plate over the met3 bottom plate (69.7 fF to VSS),
which Magic counts beside the MIM device.

## Whole-channel simulation settings

The whole-channel decks (channel, latency, power, tester, and the model bench's five
intervals) run at reltol 1e-3, a charge tolerance of 3e-13 and KLU, with time points
forced from every photon through 1.7 ns after its stopping edge
(benches/time_points.inc) and a clock source with no breakpoints. The loose
tolerance alone moved the charge window through the gate's edges, and single
rundowns by up to 5.4 ns. With the forced points every rundown of a one-conversion
deck stays within 0.094 ns of a reltol 1e-4 reference at tt and ss_cold, and the
difference that the second-photon row judges within 0.014 ns of the reference's.
The recovery bench's photons follow BUSY, so no points can be placed ahead of them,
and it runs at reltol 1e-4. The block benches keep reltol 1e-4 and the default
charge tolerance. doc/simulation_accuracy.md holds the method, the table of
settings tried and the levers, with the commands that reproduce them.

## Run times

`make signoff` runs every configuration at once, each printing when it ends. The
block and macro configurations end within minutes beside the models configuration,
whose benches and faults set CI's wall time. Three clean-clone CI runs with the drawn
macro (`/usr/bin/time -v` around `.ci/run`, an empty HOME, nothing else running,
2026-12-21) ran the same decks at very different speeds. The model bench's own
cpu_minutes at tt, the same work in all three, read 3.51, 5.31 and 6.13, and the
channel bench took 449 to 475 s a corner in the first, 613 to 638 s in the second and
716 to 756 s in the third.

| Run | Time | Where it was read |
|---|---|---|
| CI run of d722ead, whole (reset_recovery missed, every check run) | 19.3 min wall, 90.0 CPU-min | `/usr/bin/time -v` around `.ci/run`, clean clone, empty HOME |
| CI run of 2a3f331, whole (SIGNOFF PASS on all six configurations) | 31.9 min wall, 129.7 CPU-min | the same |
| CI run of bae78eb, whole (SIGNOFF PASS on all six; the layout scripts' conflict report shared, GDS unchanged) | 30.2 min wall, 124.3 CPU-min; model bench at tt 5.23 CPU-min | `/usr/bin/time -v` around `.ci/run`, clean clone, empty HOME |
| CI run of 8f2cd78, whole (SIGNOFF PASS on all six, every figure equal to 2a3f331's but the macro's capture offset, whose bench had gone to seven halvings) | 33.9 min wall, 140.8 CPU-min; benches 1301 s, faults 656 s, model bench 5.93 to 6.57 CPU-min a corner, recovery 676 s | the same |
| CI run of 0dc3a49, whole (SIGNOFF PASS on all six; circuits as in bae78eb, with the bias settling decks outside CI) | 15.6 min wall, 67.5 CPU-min; model bench 2.31 to 2.70 CPU-min a corner, 2.70 at tt | `/usr/bin/time -v` around `.ci/run`, clean clone, empty HOME, 2026-12-21 |
| their comp.toml and rstmux.toml; core.toml; gate.toml; tac.toml | verdicts 1.8 to 2.0; 3.1 to 3.2; 4.1 to 4.2; 5.7 to 6.5 min after the controller's build | file times of the runs |
| their onarampstretch.toml benches, and its faults | 737 and 1110 s; 340 and 726 s | report.json |
| channel bench, each corner | 449 to 475 s and 613 to 638 s on one thread | run.sp and run.log times |
| recovery bench, ff_hot | 309 and 540 s on one thread, at reltol 1e-4 | the same |
| model bench, each corner | 3.41 to 3.77 and 5.16 to 5.87 CPU-min | the bench's own cpu_minutes |
| latency, each corner; power | 106 to 127 s; 178 and 249 s | run.sp and run.log times |
| tac.toml alone, every check (nine halvings in its bench) | 2.7 min wall, 9.4 CPU-min | `/usr/bin/time -v signoff run signoff/tac.toml`, 2026-12-21 |
| comp.toml and rstmux.toml alone | 40 and 49 CPU-s | the same |
| CI run of a57c3d1, whole (before the macro) | 26.2 min wall, 106.8 CPU-min | `/usr/bin/time -v` around `.ci/run`, clean clone, empty HOME, 2026-12-21 |
| CI run of ce75bca, whole | 29.4 min wall, 117.8 CPU-min | the same, 2026-12-20 |
| CI run of 5659093, whole | 30.9 min wall, 123.7 CPU-min | the same, 2026-12-21 |
| CI run of 2d376d3, whole | 28.4 min wall, 115.1 CPU-min | the same, 2026-12-21 |
| CI run of 6355d0d, whole (an earlier session) | 22.8 min wall, 96.4 CPU-min | `/usr/bin/time` around `.ci/run`, clean clone, empty HOME |
| `make mc`, the release before the macro | 30 min wall for nine runs, four at a time beside other work on eight cores, about 10 min a run | run.sp and run.log times in build/sim/mc, 2026-12-20 |
| `make tester`, the release before the macro | 3.2 to 4.3 min a deck, 7.5 min wall for six decks three at a time | run.sp and run.log times in build/sim/tester_tt, 2026-12-20 |
| model command, fresh clone, both slow corners | 3.75 min wall, 6.8 CPU-min, builds included | `/usr/bin/time` around `python -m onarampstretch.model --corner ss --events 100000 --jobs 2`, 2026-12-20, before the macro |
| one conversion on the macro, chosen setting and reference | 30 s and 237 s | doc/simulation_accuracy.md, Settings on the drawn macro |

After the second run the macro's capture bench went from nine halvings and two
CHG-width runs to seven halvings (seven transients of the whole macro in place of
eleven). The third run, on the slowest day, missed both the wall-time aim of 27
minutes and the CPU budget of 130 CPU-minutes, which the first met with room (19.3
minutes, 90.0 CPU-minutes); ci_wall_time and ci_cpu_time stand on signoff/pending. The critical path is the models
configuration: the channel's and the model bench's corners, the recovery bench, then
the model-row fault's two rounds of two model-bench runs. A two-core machine needs
about half the CPU-minutes in wall time, about an hour, inside CI's two hours.
