# onarampstretch

onarampstretch is the fine-time interpolator of a SPAD fluorescence-lifetime
channel on SKY130: a dual-slope time-to-amplitude converter with 125 ps code
steps and a code valid within 320 ns of each photon. A photon edge starts a
100 uA charge of a 1.5 pF MIM capacitor (CAP) from the 0.5 V reset level, and the
second following edge of the 250 MHz clock stops it, so the charged interval T
lies between 4 and 8 ns. CAP is then run down at I/32 while the controller counts
clock cycles, which stretches T by 32 and gives 32 to 64 codes of 125 ps. Both
currents mirror from one 12.5 uA reference, so the gain depends only on the
current ratio and the clock period. Everything else adds an offset that a
two-point calibration removes.

The technique is a source-switched charge pump. The steering switches sit at the
current devices, away from CAP, with a cascode between each switch and CAP. The
CAP-branch cascodes are gate-switched and clamped while idle, and the node between
switch and cascode is clamped to the dump branch, so nothing shares charge with
CAP when a branch turns on. The current devices are long-channel units.

```
 IREF ─►[runsrc]──VBN,VBNC (to a second channel)
           │ leg 12.5 uA
           ▼
        [chgsrc]── S (100 uA, always flowing) ─┐
                                               ▼
 PHOTON,CLK ─►[gate]── CHG,RUN ───────►[steer]──► CAP ══ 1.5 pF MIM ══ VSS
                 ▲  └─ RST ─┐   SN (3.125 uA) ─┘    │
          arm,done│         └───────────[rstmux] reset switch ── VREF
                 │                          └─ follower + mux ──► ATEST
 CLK,TEST,RST_N ─[ctrl]◄── CMP ──[comp] (CAP against VREF)
                   └──► CODE[6:0], VALID, BUSY, OVF, TDO
```

## Results

Every figure below comes from the CI run of 2026-12-20 on this machine: `bash
.ci/run` in a clean clone of commit fb6ffcf with an empty HOME (the run named "CI
run" below). The core (runsrc, chgsrc, steer and the MIM capacitor) and the
interval gate are simulated as lean netlists of their extracted layouts, while
rstmux, comp and the kit buffers are schematics. signoff marks a row "on the
schematic" whenever any cell of its bench is a schematic, so the From column says
which netlist carries each figure. doc/datasheet.md holds the earlier run's table
with the plots.

The five interval codes of that run, transistors (and the model):

| Interval (ns) | 4.2 | 5.1 | 6.0 | 6.9 | 7.8 |
|---|---|---|---|---|---|
| tt | 34 (33) | 41 (40) | 48 (48) | 55 (55) | 62 (62) |
| ss_cold | 33 (33) | 40 (40) | 47 (47) | 54 (54) | 61 (62) |
| ss_hot | 33 (33) | 40 (40) | 47 (48) | 55 (55) | 62 (62) |
| ff_hot | 34 (34) | 41 (41) | 48 (48) | 55 (55) | 62 (62) |

| Row | Limit | Result (worst, where) | From | Status |
|---|---|---|---|---|
| function_typ, function | 5 valid, rising codes | 5 at every corner | lean core and gate | met |
| code_step | 112.5 to 137.5 ps | 125.9 to 127.3 ps (ss_cold) | lean core and gate | met |
| calibrated_error | at most 1 LSB | 0.375 to 0.5 LSB (ss_hot) | lean core and gate | met |
| ratio_sigma | at most 1.5 % | 1.42 % (tt, 30 samples) | lean core | met |
| latency | at most 320 ns | 269.0 ns (ff_hot) | lean core and gate | met |
| timing_noise | at most 40 ps | 14.8 ps (tt, 85 C) | lean core, estimate from .noise | met |
| timing_noise_stretch | at most 20 ps | 14.8 ps (tt, 85 C) | lean core, estimate from .noise | met (stretch) |
| analog_power | at most 1.6 mW | 0.362 mW (tt) | lean core and gate | met |
| controller_power | at most 1.6 mW | 0.764 mW (tt) | routed netlist, activity from Icarus | met |
| power_mw (goal) | at most 1.6 mW | 1.126 mW | analog plus controller | met |
| inl | at most 1 LSB | 0.086 LSB (ss_hot) | model | met |
| dnl | at most 0.3 LSB | 0.049 LSB (ss_hot) | model | met (stretch) |
| model_agreement | at most 1 LSB | 1 LSB (tt, ss_cold, ss_hot; 0 at ff_hot) | model against transistors | met |
| stability | at least 60 deg | 83.6 deg (ss_cold) | schematic blocks with the extracted wire loads | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | RTL in Icarus | met |
| route_violations | 0 | 0 | controller, stock flow | met |
| setup_slack, hold_slack | at least 0 | 0.073 ns, 0.209 ns | routed controller, slow and fast, 5 % derate | met |
| a1_headroom (own) | at least 0.1 V | 0.154 V (ss_cold) | schematic blocks | met |
| a1_headroom_mismatch (own) | at least 0.1 V | 0.146 V (ss_cold, mean less 3 sigma of 30 samples) | schematic blocks | met |
| capture_offset (own) | 0 to 0.15 ns | 0.025 to 0.065 ns | lean gate, from its pins | met |
| charge_residual (own) | at most 1 fC | 0.232 fC (ss_hot) | lean core | met |
| idle_leakage (own) | at most 2 nA | 0.014 nA (ff_hot) | lean core | met |
| second_photon (own) | at most 0.1 LSB | 0.012 LSB (ss_hot), no code changed | lean core and gate | met |
| comparator_delay (own) | at most 15 ns | 8.70 ns (ss_hot) | schematic | met |
| comparator_hysteresis (own) | at least 5 mV | 10.7 mV (ss_cold) | schematic | met |
| reset_settling (own) | at most 12 ns | 8.84 ns (ff_hot), from 55 mV below VREF | schematic | met |
| reset_settling_long (own) | at most 36 ns | 14.7 ns (ff_hot), from 1.13 V | schematic | met |
| follower_error (own) | at most 2 mV | 0.33 mV (ss_cold) | schematic | met |
| reset_recovery (own) | at most 0.1 LSB | 0.053 LSB (ff_hot) | lean core and gate | met |

signoff/core.toml and signoff/gate.toml judged the drawn core and gate in the same
CI run: zero DRC errors, LVS matches, their rows on the lean netlists at every
corner, and for the core the planted layout slip caught. All three verdicts of that
run were SIGNOFF PASS, signoff/onarampstretch.toml's included: every row met at
every corner, and its three planted faults caught. The comparator's hysteresis
switches on one gate net failed comparator_hysteresis, the controller latching
from the first synchroniser stage failed logic_bench, and the CMP route's load
typed as 15p in place of 15f failed model_agreement at all four corners (11 to 15
LSB), because the model's block decks load CMP with their own 15 fF.

Three figures sit close to their limits. model_agreement is 1 LSB at three corners,
where the model's trip comes 0.35 LSB off the transistors' at tt and ss_cold.
ratio_sigma is 1.42 % from the 30 fixed samples; 100 samples at tt gave 1.29 % on the
lean netlist and 1.15 % on Magic's extraction (signoff sim with --samples 100,
2026-12-20), which differ by 1.6 times the spread of such an estimate. The
idle_leakage figure is mostly ngspice's gmin of 1 pA/V a device into CAP.

The ideal-quantiser case of the calibration (gain within 10 %, every phase) gives
0.675 LSB at worst, against the 0.66 LSB that the design review allots it. That
test stays in tests/test_measure.py as a strict expected failure and is listed in
signoff/pending.

No block is self-biased: every bias derives from IREF, so no start-up bench is
needed. A1, the regulation amplifier of the charge source, is the only feedback
amplifier, and the loop bench gives its stability. A circuit that adds a
self-biased block or another feedback amplifier must add its own start-up or
stability bench.

## Mismatch

`make mc` runs the whole channel at tt on the extracted core over eight mismatch
samples with the fixed seeds 1 to 8, side by side, and prints each sample's figures.
The table is that run of 2026-12-20 on this machine (nine runs at once on eight
cores, 42 minutes of wall time). It ran on commit 59b42e3, before the test mode and
the drawn gate, whose start mux moved every code down by one or two, and has not
been repeated since.

| Sample | 4.2 ns | 5.1 ns | 6.0 ns | 6.9 ns | 7.8 ns | Code step (ps) | Calibrated error (LSB) |
|---|---|---|---|---|---|---|---|
| nominal | 35 | 43 | 50 | 57 | 64 | 126.4 | 0.5 |
| 1 | 36 | 43 | 50 | 57 | 64 | 125.7 | 0.375 |
| 2 | 35 | 42 | 50 | 57 | 64 | 125.7 | 0.5 |
| 3 | 35 | 42 | 49 | 56 | 63 | 127.5 | 0.1 |
| 4 | 36 | 43 | 50 | 57 | 64 | 127.8 | 0.1 |
| 5 | 35 | 43 | 50 | 57 | 64 | 125.3 | 0.45 |
| 6 | 36 | 43 | 49 | 56 | 63 | 129.5 | 0.5 |
| 7 | 35 | 42 | 49 | 56 | 63 | 125.4 | 0.4 |
| 8 | 35 | 42 | 49 | 57 | 64 | 127.0 | 0.5 |

Every sample gives five valid, rising codes. The code step spreads over 125.3 to
129.5 ps (sigma 1.5 ps, 1.2 %), inside 112.5 to 137.5 ps, and the calibrated error
stays at or below 0.5 LSB. The second photon moved the rundown by at most
0.056 LSB in any sample and changed no code.

## Production test

`make tester` runs the whole channel in test mode at tt on the extracted core and
the drawn gate, in six decks side by side (tester/tester.toml, outside CI), then
reads the records with onarampstretch/tester.py. Four TSTART edges about each of
4.5 and 7.5 ns before the stopping edge give gain and offset, ATEST is read at the
end of each hold, and TDO is sampled on the seven clock edges after VALID and
compared with CODE. Sixteen conversions at fixed-seed random delays make a short
code density on transistors, and the full code density of 100000 arrivals runs on
the model with the measured gain and offset (`MODEL_PARAMS` names the parameter
file of a model bench run).

The run of 2026-12-20 (build/sim/tester_tt, 117 CPU-minutes, two decks at a time)
was made on an earlier layout of the gate, with the tester deck's charge tolerance
of 1e-13, which the channel bench has since shown to move single rundowns by up to
2.8 ns (see Design notes). It has not been repeated, so its calibrated error below
carries that numerical error:

| Figure | Result |
|---|---|
| conversions, TDO against CODE | 24, no mismatch, HOLD high at every STOP, no overflow |
| calibration codes, 4.5 ns and 7.5 ns | 37 37 36 36 and 60 60 60 59 |
| gain and offset | 7.751 codes/ns (129.0 ps a code), 1.398 codes |
| ATEST at the end of the hold, 4.5 ns and 7.5 ns | 0.644 V and 0.788 V on average |
| short code density, 16 conversions | codes 34 to 58, worst calibrated error 0.70 LSB |
| model with that gain and offset (parameters of the model bench run at tt) | INL 0.327 LSB, DNL 0.262 LSB, calibrated error 0.468 LSB |

ATEST follows CAP with the native follower's offset (up to 129 mV below CAP) into
the tester's 2 pF, and was still moving by 1.0 to 1.7 mV over the last 40 ns of a
110 ns hold, so a tester should hold TSTART high for a few hundred nanoseconds
before it reads. The follower's linearity is the reset bench's follower_error row.

## Crossed corners

The locked corners tie each process corner to one supply, temperature and
passives corner. Five crossings inside the specification's ranges were run outside
CI from crossed/crossed.toml (slow and cold at 1.71 V, fast and hot at 1.71 V, fast
and cold at 1.89 V, slow against high passives, fast against low passives): every
short bench at each crossing, and the whole channel at the two tightest ones.
Every row held, on the schematic. The record, with figures, commands and the runs
of 2026-12-20, is doc/crossed_corners.md. Three figures moved past the locked
corners' range: VGK fell to 0.41 V (slow, high passives) and rose to 1.00 V (fast,
low passives), with the phase margin still 84 deg, and reset settling grew to
9.9 ns against its 12 ns row. The reset bench at fast, hot and 1.71 V first
stopped on signoff's unit check of a 0.057 mV follower error, which the bench now
declares as printed.

## Layout

The core (runsrc, chgsrc, steer and the MIM capacitor) is drawn by layout/core.py
and layout/steer.py with gdstk. Device bodies come from Magic's sky130 device
procedures, generated once for each size into build/layout/devices, and the switch
drivers of steer are kit cells referenced from the kit's GDS. The scripts only
place and wire: devices sit in rows, met2 tracks run in the channels between rows,
each net has one met3 spine, and CAP runs on met4 to the MIM top plate. The GDS
stays in build/ and is rebuilt by `make layout`.

![Core layout](doc/plots/core_layout.png)

| Devices | Drawn as |
|---|---|
| MPC (8 units) and MPD | 3 by 3 array of W 60 L 4 units with MPD at the centre, a ring of dummies, an n-tap ring to VDDA |
| MND (4), MNL (4) and MNC | one row D L D L C L D L D with a dummy at each end, in a p-tap ring to VSS with the other W 8 L 4 units |
| MPK and MPKD, MPS and MPSD, MNK and MNKD, MNS and MNSD | side by side in steer, the CAP side to the north |
| switch drivers (15 kit cells) | one row along the south edge of steer, away from CAP |
| MIM capacitor | above steer and 25 um from its driver row, CAP about 10 um of met3 and met4 |

The core is 151.4 by 166.9 um (25,264 um2). signoff/core.toml judges it on its
own: zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match
of 112 devices, and the charge row on the extracted netlist at the four corners.
A planted slip (the CAP riser with no via to the MIM run) must fail its LVS.

Every configuration simulates lean netlists of the drawn core and gate, which
`make lean` writes with onarampstretch/lean_netlist.py from Magic's flat extraction
and which signoff takes through the cells' `extracted` key (it checks that they match
the schematic and keep Magic's capacitance). Shorted dummies are dropped, parallel
fingers become one finger taken m times with the kit's mult set to the same count,
so that the corner shift and the mismatch are the fingers', and resistor segments
and every capacitance stay as drawn. The core goes from 229 devices to 107 and the
gate from 180 to 178, and the mirror bench gives Magic's figures exactly at tt and
ss_cold (`signoff sim` of the mirror bench on both netlists, 2026-12-20). Every bench that holds the core (channel, latency, power, mirror, charge,
noise) runs on it. The loop bench has to open VGK inside the core, so it keeps the
schematic blocks and repeats the wire loads of the extraction.

The interval gate is drawn by layout/gate.py: fourteen kit cells in one row with
a fill site between neighbours, and a met3 track for each net in a channel above
the row, reached by met2 risers. CLK has the lowest track with an empty one above
it, and the start path's nets have their own tracks one empty track above the
rest, so that the clock and the replica couple 1.3 fF into the start path in all.
The gate is 73.1 by 10.3 um. signoff/gate.toml judges it alone: zero DRC errors,
an LVS match, and the capture offset on its extraction from the PHOTON and CLK
pins at the four corners.

![Gate layout](doc/plots/gate_layout.png)

The extraction (`signoff extract signoff/core.toml core`, run on 2026-12-20)
showed that the schematic's wire estimates were low by a factor of three to ten:

| Net | Extracted (fF) | Estimated before (fF) |
|---|---|---|
| S | 128 | 20 |
| LEG | 195 | 40 |
| VGK | 84 | 15 |
| VBNC | 83 | 30 |
| SN | 26 | 10 |
| CAP (besides the MIM) | 70 | 15 |

Most of CAP's 70 fF is the met4 top plate over the met3 bottom plate, which Magic
counts beside the MIM device. These loads moved the loop bench's phase margin by
less than 0.1 deg and the charge residual by less than 0.02 fC in the runs recorded
in doc/crossed_corners.md.

## Using it

The project needs the sky130A PDK under `PDK_ROOT`, ngspice 45 built with its
Icarus co-simulation library, Icarus Verilog, Magic and netgen, Python 3 with
pytest, NumPy and gdstk, and `signoff`, the sign-off command installed on these
machines. signoff judges every row of the specification at every corner. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on signoff/pending.

    make typ       # the whole channel at typical: transistors plus the controller in d_cosim, prints the five codes
    make corners   # the same at the four corners, side by side, one ngspice thread each
    make mc        # the same at typical over eight fixed-seed mismatch samples, with each sample's codes, step and error
    make core      # draws the core, runs `signoff run signoff/core.toml`, reruns the core's benches at every corner
    make tester    # the production procedure in test mode on transistors, then the code density on the model
    make flow      # the controller through the kit's stock OpenROAD flow: violations, slack and power
    make plots     # the datasheet's plots, from the signoff run named by RUN
    make lean      # the layouts, Magic's extraction and the lean netlists that every bench simulates
    make test      # builds the controller, the layouts and the lean netlists, runs pytest and `signoff run` on every configuration in signoff/

    python -m onarampstretch.model --corner ss --events 100000

Every target that simulates builds the controller and the lean netlists first. The
model command runs `make rtl lean`, then the model bench's block decks afresh at
ss_cold and ss_hot through `signoff sim` (about four minutes), then a
code-density histogram of 100000 uniform arrivals on the model, and prints INL and
DNL in LSB with a plot of both. `--agreement` also runs the five intervals on
transistors and prints the model's agreement with them. `--params FILE` reuses the parameters that a model
bench run wrote, which takes a fraction of a second. `make logic` runs the
controller's self-checking bench in Icarus, and `make tables` rebuilds the device
tables in doc/tables/. `JOBS` sets how many runs go side by side (all cores by
default). doc/datasheet.md is the datasheet.

## Corners

| Corner | Process | Supply | Temperature | MIM |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal |
| ss_cold | ss | 1.71 V | 0 C | low |
| ss_hot | ss | 1.71 V | 85 C | low |
| ff_hot | ff | 1.89 V | 85 C | high |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.71 to 1.89 V analog and logic supplies, common ground |
| IREF | in | 12.5 uA reference current, sunk by an nMOS diode |
| VREF | in | 0.5 V reset level |
| CLK | in | 250 MHz clock |
| PHOTON | in | photon edge (rising) |
| RST_N | in | asynchronous reset, active low |
| TEST, TSTART | in | test mode (taken at the next RESET) and the tester's start edge, which also holds CAP while high |
| CODE[6:0], VALID | out | raw count and its one-cycle strobe |
| BUSY, OVF | out | conversion in progress, conversion timed out (count 127) |
| TDO | out | raw count in test mode, most significant bit first, one bit a clock from VALID |
| ATEST | out | CAP through the test follower, while TEST is high |
| VBN, VBNC | out | rundown gate biases, for a second channel |

## Files

| Folder | Contents |
|---|---|
| analog/ | one hand-written SPICE subcircuit a block: runsrc, chgsrc, steer, core, rstmux, comp, gate, ctrl (the d_cosim wrapper) and the top level onarampstretch |
| rtl/ | the controller (ctrl.sv), its d_cosim wrapper and the interval gate as kit cells (gate.sv) |
| benches/ | ngspice decks, one a bench; benches/model/ holds the model bench's own decks |
| onarampstretch/ | Python: the error-and-noise model and its bench, channel and tester measurements, flow reports, the noise estimate, device tables, photon times, the datasheet plots, the lean netlists of the drawn cells and the table of the one-conversion trials |
| layout/ | the drawing scripts of the core (core.py, steer.py, with devices.py and tracks.py) and of the gate (gate.py), plot.py for the layout pictures, and magic.toml, which gives Magic's own extraction to the lean netlists |
| flow/ | the controller's ORFS configuration, constraints, activity testbench and the flow script |
| signoff/ | the sign-off configurations (onarampstretch.toml, core.toml, gate.toml), the locked limits and the pending list |
| crossed/, tester/, accuracy/ | configurations run outside CI: the crossed corners, the production procedure and the one-conversion decks that chose the whole-channel tolerances |
| tests/ | pytest files, their cases, the controller's Icarus bench and the planted faults |
| doc/ | datasheet, design review table, design failures, crossed corners, simulation settings, device tables and plots |

## Design notes

The interval gate is fourteen kit standard cells, simulated at transistor level in
every bench. The start flip-flop is clocked by PHOTON (or by TSTART in test mode,
through a mux) with D tied high. FF1 samples it on the clock delayed through a
replica of the photon path (a matched mux and a second flip-flop with D high that
clears itself), and FF2 samples FF1 on the clock. The capture offset s, how far
ahead of an edge a photon can arrive and still be missed by it, stays within 0 and
0.15 ns. The controller holds every gate flip-flop in clear from RESET until it
re-arms, so a second photon during a conversion changes nothing. RUN is STOP gated
by HOLD, which the controller raises only in test mode.

The gate is placed and wired by layout/gate.py: one row of kit cells with a fill
site between neighbours, a met3 track a net in a channel above the row, and no
clock tree between the CLK and PHOTON pins and its flip-flops. signoff/gate.toml
judges its DRC and LVS and the capture offset on its extraction, and the models
configuration takes the same extraction through its layout key, so every bench
sees the gate as drawn. The controller alone goes through the stock flow, which
builds a clock tree on its own flip-flops. STOP crosses from FF2 into the
controller with FF2's clock-to-Q as its input delay, and the flow's hold repair
covers the tree's insertion delay there.

The controller counts clock cycles from the first cycle that sees STOP, passes CMP
through two flip-flops, and latches the count when the synchronised CMP falls
after having risen. It then drops ARM for four cycles, or ten after an overflow or
RST_N, which clears the gate and closes the reset switch. TEST passes its own two flip-flops and is taken into the
mode only in a RESET cycle, so the start mux never switches while the gate is
armed. In ngspice the controller runs in Icarus through d_cosim, with bridges of a
few picoseconds. ARM, HOLD and TMODE reach the gate through kit buffers, and the
pins CODE, VALID, BUSY, OVF and TDO are driven by their bridges.

The whole-channel decks (channel, latency, power, tester, recovery and the model
bench's five intervals) run at reltol 1e-3, a charge tolerance of 3e-13 and KLU,
with time points forced from every photon through its stopping edge
(benches/time_points.inc), and a clock source with no breakpoints. The loose
tolerance alone moved the charge window through the gate's edges, and single
rundowns by up to 5.4 ns (one-conversion runs of 2026-12-20). With the forced points every rundown of a one-conversion
deck stays within 0.1 ns of a reltol 1e-4 reference at tt and ss_cold, and the
difference that the second-photon row judges within 0.014 ns of the reference's.
doc/simulation_accuracy.md holds the table of settings tried and the levers. The
block benches keep reltol 1e-4 and the default charge tolerance.

The model (onarampstretch/model.py) follows the plan's equations. The charge is
the transient charge slope of the core, with its residual against a line in T from
16 charges one 250 ps step apart, the rundown is the transient slope of CAP in a
rundown as a function of the CAP voltage, and the comparator's trip and delay are
taken at that slope. The count adds the synchroniser latency read from the
controller, and timing noise from the noise bench is drawn from a fixed seed. All
of them come from decks that the model bench runs at the corner it models.

## Run times

The CI run took 23.9 minutes of wall time and 99.4 CPU-minutes on eight cores (`/usr/bin/time`
around `.ci/run` in a clean clone of fb6ffcf with an empty HOME), against targets of
27 minutes and 130 CPU-minutes; a two-core machine needs about half the CPU-minutes
in wall time, well inside CI's two hours. The builds, pytest and signoff/core.toml
and signoff/gate.toml take about 5 minutes, the benches of signoff/onarampstretch.toml
13.0 minutes, set by the channel's four runs and the recovery bench, and the planted
faults 8.6 minutes, most of it the model-row fault's four model-bench runs on the two cores
that signoff gives a fault. doc/simulation_accuracy.md records how the whole-channel
decks got there: a clock source with no breakpoints, time points forced only through
each conversion's charge, lean netlists of the drawn cells, and the controller's
pins through their bridges.

| Run | Time | Where it was read |
|---|---|---|
| CI run of fb6ffcf, whole | 23.9 min wall, 99.4 CPU-min | `/usr/bin/time` around `.ci/run`, clean clone, empty HOME |
| CI run of 2cf7397, whole | 27.7 min wall, 97.7 CPU-min; the recovery bench started last | the same |
| CI run of 55f29a3, whole | 31.2 min wall, 115 CPU-min; the model's channel deck stopped at tt on a time step of 3e-22 s | the same |
| its onarampstretch.toml benches, and its faults (fb6ffcf) | 13.0 min and 8.6 min | report.json of the CI run |
| channel bench, each corner | 7.3 to 7.8 min on one thread | run.log times of the CI run of fb6ffcf |
| model bench, each corner | 4.56 to 4.77 CPU-min | the bench's own cpu_minutes in the CI run of fb6ffcf |
| recovery bench, ff_hot | 7.3 min on one thread, at reltol 1e-4 | run.log times of the CI run of fb6ffcf |
| latency, each corner; power | 41 to 45 s; 129 s | run.log times of the CI run of 2cf7397 |
| flow | 3.1 min wall on two cores | command.log times of the CI run of 2cf7397 |
| model command, fresh clone, both slow corners | 3.75 min wall, 6.8 CPU-min, builds included | `/usr/bin/time` around `python -m onarampstretch.model --corner ss --events 100000 --jobs 2`, 2026-12-20 |
| `make -n typ`, fresh clone of 6a58707 | lists the controller, both layouts, Magic's extraction and the lean netlists ahead of the simulation | 2026-12-20 |
| one conversion, chosen setting and reference | 28 to 39 s and 185 to 280 s | doc/simulation_accuracy.md |
| CI run of 18c6554, at the earlier whole-channel settings | 45.8 min wall, 240 CPU-min | `/usr/bin/time` around `.ci/run` |
| channel bench of 18c6554, each corner | about 25 CPU-min | the same run |
| model bench of 18c6554, each corner | 13.7 to 14.8 CPU-min | its own cpu_minutes |
| make tester | 117 CPU-min, 61 min wall at two runs at a time, on an earlier gate layout and tolerance | the run of 2026-12-20 in build/sim/tester_tt |
