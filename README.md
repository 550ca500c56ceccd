# onarampstretch

onarampstretch is the fine-time interpolator of a SPAD fluorescence-lifetime
channel on SKY130: a dual-slope time-to-amplitude converter with 125 ps code
steps and a code valid within 320 ns of each photon. A photon edge starts a
100 uA charge of a 1.5 pF MIM capacitor (CAP) from the 0.5 V reset level, and the
second following edge of the 250 MHz clock stops it, so the charged interval T
lies between 4 and 8 ns. CAP is then run down at I/32 while the controller counts
clock cycles, which stretches T by 32 and gives 32 to 64 codes of 125 ps (a
raw count of 33 to 62 with its offset, codes under Results). Both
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

<!-- results table: written by `make readme` (onarampstretch/results_table.py) from the run's spec/table.md, spec/values.csv and report.json; not typed -->

From the CI run of 8f2cd78, 2026-12-21. Verdicts: onarampstretch SIGNOFF PASS, comp SIGNOFF PASS, core SIGNOFF PASS, gate SIGNOFF PASS, rstmux SIGNOFF PASS, tac SIGNOFF PASS.

| Row | Limit | Worst | Where | Range over its cases | Cases | Status |
|---|---|---|---|---|---|---|
| function_typ | at least 5 codes | 5 codes | tt | 5 to 5 codes | 1 | met on the schematic |
| function | at least 5 codes | 5 codes | tt | 5 to 5 codes | 4 | met on the schematic |
| code_step | at least 112.5, at most 137.5 ps | 127.03 ps | ss_cold | 125.52 to 127.03 ps | 4 | met on the schematic |
| calibrated_error | at most 1 LSB | 0.5 LSB | tt | 0.375 to 0.5 LSB | 4 | met on the schematic |
| ratio_sigma | at most 0.015 | 0.014249 | tt, sigma/mean of 30 samples | 0.014249 to 0.014249 | 1 | met |
| latency | at most 320 ns | 272.93 ns | ff_hot | 268.95 to 272.93 ns | 4 | met on the schematic |
| timing_noise | at most 40 ps | 10.134 ps | tt temp=85 | 9.906 to 10.134 ps | 2 | met |
| timing_noise_stretch | at most 20 ps | 10.134 ps | tt temp=85 | 9.906 to 10.134 ps | 2 | met (stretch) |
| analog_power | at most 1.6 mW | 0.36083 mW | tt | 0.36083 to 0.36083 mW | 1 | met on the schematic |
| controller_power | at most 1.6 mW | 0.764 mW | tt | 0.764 to 0.764 mW | 1 | met |
| inl | at most 1 LSB | 0.087476 LSB | ss_hot | 0.068544 to 0.087476 LSB | 2 | met on the schematic |
| dnl | at most 0.3 LSB | 0.04916 LSB | ss_hot | 0.045718 to 0.04916 LSB | 2 | met on the schematic (stretch) |
| model_agreement | at most 1 LSB | 1 LSB | tt | 0 to 1 LSB | 4 | met on the schematic |
| stability | at least 60 deg | 83.608 deg | ss_cold | 83.608 to 84.629 deg | 4 | met on the schematic |
| logic_bench | at most 0 count | 0 count | tt | 0 to 0 count | 1 | met |
| logic_reset | at most 0 count | 0 count | tt | 0 to 0 count | 1 | met |
| route_violations | at most 0 count | 0 count | tt | 0 to 0 count | 1 | met |
| setup_slack | at least 0 ns | 0.073 ns | tt | 0.073 to 0.073 ns | 1 | met |
| hold_slack | at least 0 ns | 0.2092 ns | tt | 0.2092 to 0.2092 ns | 1 | met |
| reset_recovery | at most 0.1 LSB | 0.005925 LSB | ff_hot | 0.005925 to 0.005925 LSB | 1 | met on the schematic |
| a1_headroom | at least 0.1 V | 0.15421 V | ss_cold | 0.15421 to 0.19707 V | 4 | met on the schematic |
| a1_headroom_mismatch | at least 0.1 V | 0.14582 V | ss_cold, 3sigma of 30 samples | 0.14582 to 0.20661 V | 8 | met on the schematic |
| capture_offset | at least 0, at most 0.15 ns | 0.025389 ns | ff_hot | 0.025389 to 0.064609 ns | 4 | met on the schematic |
| charge_residual | at most 1 fC | 0.23207 fC | ss_hot | 0.013502 to 0.23207 fC | 4 | met on the schematic |
| idle_leakage | at most 2 nA | 0.013932 nA | ff_hot | 0.012053 to 0.013932 nA | 4 | met |
| comparator_delay | at most 15 ns | 10.935 ns | ss_hot | 8.5948 to 10.935 ns | 4 | met on the schematic |
| comparator_hysteresis | at least 5 mV | 11.178 mV | ss_cold | 11.178 to 13.518 mV | 4 | met on the schematic |
| reset_settling | at most 12 ns | 9.0712 ns | ff_hot | 8.5764 to 9.0712 ns | 4 | met on the schematic |
| reset_settling_long | at most 36 ns | 14.805 ns | ff_hot | 14.46 to 14.805 ns | 4 | met on the schematic |
| follower_error | at most 2 mV | 0.3312 mV | ss_cold | 0.076475 to 0.3312 mV | 4 | met on the schematic |
| second_photon | at most 0.1 LSB | 0.0195 LSB | ff_hot | 0.00625 to 0.0195 LSB | 4 | met on the schematic |

Raw codes of the channel bench's five intervals:

| Interval (ns) | 4.2 | 5.1 | 6 | 6.9 | 7.8 |
|---|---|---|---|---|---|
| tt | 34 | 41 | 48 | 56 | 63 |
| ss_cold | 33 | 40 | 48 | 55 | 62 |
| ss_hot | 34 | 41 | 48 | 55 | 62 |
| ff_hot | 34 | 41 | 48 | 56 | 63 |

<!-- end of results table -->

The table is signoff/onarampstretch.toml's spec/table.md from the CI run it names,
written here by `make readme`. Every analog block is drawn. The decks that hold the
whole channel simulate the analog macro tac (core, interval gate, rstmux, comp and
the wires between them) as the lean netlist of its extracted layout, and the block
benches simulate each block's own; the controller runs in Icarus. signoff/core.toml,
gate.toml, comp.toml and rstmux.toml judge each drawn block alone (DRC, LVS and one
row), and signoff/tac.toml judges the macro (DRC, LVS, its LEF and its capture
offset from its own pins). signoff/core.toml, tac.toml and onarampstretch.toml plant
faults that their checks must catch.

doc/verification.md holds the verification records: the planted faults, the
figures that sit close to their limits, mismatch, the production test, the crossed
corners, the layout and its extraction, the whole-channel simulation settings and
the run times. Its mismatch record is the `make mc` run of 2026-12-21 (eight fixed
seeds at tt: code step 124.27 to 127.70 ps, calibrated error at most 0.55 LSB) and
its production-test record the `make tester` run of 2026-12-21 (24 conversions with
TDO equal to CODE, 126.3 ps a code), both on the drawn macro.
doc/datasheet.md is the datasheet, with the pins, operating conditions and curves.

## Design

The interval gate is fourteen kit standard cells, simulated at transistor level in
every bench. The start flip-flop is clocked by PHOTON (or TSTART in test mode,
through a mux) with D tied high. FF1 samples it on the clock delayed through a
replica of the photon path, and FF2 samples FF1 on the clock, so the capture offset
s, how far ahead of an edge a photon can arrive and still be missed by it, stays
within 0 and 0.15 ns (capture_offset under Results). The controller holds every gate flip-flop in clear from RESET
until it re-arms, so a second photon during a conversion changes nothing.

The controller (rtl/ctrl.sv) counts clock cycles from the first cycle that sees
STOP, passes CMP through two flip-flops, and latches the count when the
synchronised CMP falls after having risen. It then drops ARM for four cycles, or
ten after an overflow or RST_N, which clears the gate and closes the reset switch;
comp holds CMP low while that switch is closed. TEST is taken into the mode only in
a RESET cycle. In ngspice the controller runs in Icarus through d_cosim; it goes
through the kit's stock OpenROAD flow on its own.

The analog blocks are drawn by scripts on one geometry module (layout/geometry.py),
and layout/tac.py places them into the macro with straight wires: the gate under
steer's driver row, rstmux and comp over the MIM in the core's top-right corner so
that CAP runs straight up from the plate through the reset switch into the
comparator, away from CHG, RUN, CLK and START, and VDDA and VSS rings round it all.
The macro's LEF comes from Magic, and the datasheet lists its pins.

No block is self-biased: every bias derives from IREF, so nothing can stick at
start-up. The bias still takes microseconds to settle after power-up, and each TEST
edge moves it, so the channel does not convert correctly at once: the datasheet's
Operating conditions give the wait before the first conversion and after TEST
changes. A1, the regulation amplifier of the charge source, is the only feedback
amplifier, and the loop bench gives its stability.

The model (onarampstretch/model.py) follows the plan's equations: the charge is the
core's transient charge slope with its residual against a line in T, the rundown
is CAP's transient slope as a function of its voltage, the comparator's trip and
delay are taken at that slope, the count adds the synchroniser latency, and timing
noise from the noise bench is drawn from a fixed seed. All of them come from decks
that the model bench runs at the corner it models.

## Use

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
    make settling  # the charge and rundown currents after power-up and after each TEST edge, at the four corners
    make flow      # the controller through the kit's stock OpenROAD flow: violations, slack and power
    make plots     # the datasheet's plots, from the signoff run named by RUN
    make lean      # the layouts, Magic's extraction and the lean netlists that every bench simulates
    make layout    # the drawn blocks, the macro build/layout/tac.gds and its LEF build/layout/tac.lef
    make pins      # the macro's pin table in the datasheet, from its LEF
    make test      # builds the controller, the layouts and the lean netlists, runs pytest and `signoff run` on every configuration in signoff/, then prints the results table
    make results   # the results table of the last `signoff run`, from its spec/table.md, spec/values.csv and report.json
    make readme RUN_NAME="CI run of abc1234, 2026-12-21"   # writes that table into this README and the datasheet

    python -m onarampstretch.model --corner ss --events 100000

Every target that simulates builds the controller and the lean netlists first. The
model command runs `make rtl lean`, then the model bench's block decks afresh at
ss_cold and ss_hot through `signoff sim` (3.75 minutes on a fresh clone, builds
included, run of 2026-12-20 in doc/verification.md), then a
code-density histogram of 100000 uniform arrivals on the model, and prints INL and
DNL in LSB with a plot of both. `--agreement` also runs the five intervals on
transistors and prints the model's agreement with them. `--params FILE` reuses
the parameters that a model bench run wrote. `make logic` runs the
controller's self-checking bench in Icarus, and `make tables` rebuilds the device
tables in doc/tables/. `JOBS` sets how many runs go side by side (all cores by
default). `make test` is what CI runs (`.ci/run`).

## Files

| Folder | Contents |
|---|---|
| analog/ | one hand-written SPICE subcircuit a block: runsrc, chgsrc, steer, core, rstmux, comp, gate, the macro tac, ctrl (the d_cosim wrapper) and the top level onarampstretch |
| rtl/ | the controller (ctrl.sv), its d_cosim wrapper and the interval gate as kit cells (gate.sv) |
| benches/ | ngspice decks, one a bench; benches/model/ holds the model bench's own decks (it runs the noise bench itself) |
| onarampstretch/ | Python: the error-and-noise model and its bench, channel and tester measurements, flow reports, the noise estimate, device tables, photon times, the datasheet plots, the lean netlists of the drawn cells, the table of the one-conversion trials and the results table |
| layout/ | geometry.py, shared by the drawing scripts of the core (core.py, steer.py), the gate (gate.py), rstmux (rstmux.py) and comp (comp.py); tac.py, which assembles the macro, and lef.tcl, which writes its LEF through Magic; plot.py for the layout pictures, and magic.toml, which gives Magic's own extraction to the lean netlists |
| flow/ | the controller's ORFS configuration, constraints, activity testbench and the flow script |
| signoff/ | the sign-off configurations (onarampstretch.toml; core.toml, gate.toml, rstmux.toml and comp.toml for the drawn blocks; tac.toml for the macro), the locked limits and the pending list |
| crossed/, tester/, settling/, accuracy/ | configurations run outside CI: the crossed corners, the production procedure, the bias settling after power-up and TEST edges, and the one-conversion decks that chose the whole-channel tolerances |
| tests/ | pytest files, their cases, the controller's Icarus bench and the planted faults |
| doc/ | datasheet, verification records, design review table, design failures, crossed corners, simulation settings, device tables and plots |

