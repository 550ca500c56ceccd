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

Every figure below comes from the full sign-off run `signoff run
signoff/onarampstretch.toml` of 2026-12-19 on this machine (the run named
"full run" below), on the schematic with estimated wire loads. No block is drawn
yet, so nothing here is extracted, and the Python model is not written yet.

The five interval codes of that run:

| Interval (ns) | 4.2 | 5.1 | 6.0 | 6.9 | 7.8 |
|---|---|---|---|---|---|
| tt | 35 | 42 | 49 | 57 | 64 |
| ss_cold | 35 | 42 | 49 | 56 | 63 |
| ss_hot | 35 | 42 | 49 | 57 | 64 |
| ff_hot | 35 | 42 | 49 | 57 | 64 |

| Row | Limit | Result (worst, where) | From | Status |
|---|---|---|---|---|
| function_typ, function | 5 valid, rising codes | 5 at every corner | schematic | met |
| code_step | 112.5 to 137.5 ps | 125.9 to 127.6 ps (ss_cold) | schematic | met on the schematic; the row asks for the extracted core, which is not drawn yet |
| calibrated_error | at most 1 LSB | 0.35 to 0.5 LSB (tt) | schematic | met |
| ratio_sigma | at most 1.5 % | 1.09 % (tt, 30 samples) | schematic | met |
| latency | at most 320 ns | 277.2 ns (ss_hot) | schematic | met |
| timing_noise | at most 40 ps | 14.5 ps (tt, 85 C) | schematic, estimate from .noise | met |
| timing_noise_stretch | at most 20 ps | 14.5 ps (tt, 85 C) | schematic, estimate from .noise | met (stretch) |
| analog_power | at most 1.6 mW | 0.357 mW (tt) | schematic | met |
| stability | at least 60 deg | 83.6 deg (ss_cold) | schematic | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | RTL in Icarus | met |
| capture_offset (own) | 0 to 0.15 ns | 0.029 to 0.056 ns | schematic kit cells | met |
| charge_residual (own) | at most 1 fC | 0.22 fC (ss_hot) | schematic | met |
| idle_leakage (own) | at most 2 nA | 0.0034 nA (ff_hot) | schematic | met |
| second_photon (own) | 0 codes | 1 code (ss_hot) | schematic | open, see signoff/pending |
| controller_power, route_violations, setup_slack, hold_slack | | not measured | | open, no flow yet |
| inl, dnl, model_agreement | | not measured | | open, no model yet |
| power_mw (goal) | at most 1.6 mW | not measured | | open, needs the controller's power |

The ideal-quantiser case of the calibration (gain within 10 %, every phase) gives
0.675 LSB at worst, against the 0.66 LSB that the design review allots it. That
test stays in tests/test_measure.py as a strict expected failure and is listed in
signoff/pending.

Rows still open, with their reasons, are listed in signoff/pending, which CI
prints.

No block is self-biased: every bias derives from IREF, so no start-up bench is
needed. A1, the regulation amplifier of the charge source, is the only feedback
amplifier, and the loop bench gives its stability. A circuit that adds a
self-biased block or another feedback amplifier must add its own start-up or
stability bench.

## Using it

The project needs the sky130A PDK under `PDK_ROOT`, ngspice 45 built with its
Icarus co-simulation library, Icarus Verilog, Python 3 with pytest and NumPy, and
`signoff`, the sign-off command installed on these machines. signoff judges every
row of the specification at every corner. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending.

    make typ     # the whole channel at typical: transistors plus the controller in d_cosim, prints the five codes
    make test    # builds the controller, runs pytest and `signoff run` on every configuration in signoff/

`make corners` runs the channel bench at each of the four corners, `make logic`
runs the controller's self-checking bench in Icarus, and `make tables` rebuilds
the device tables in doc/tables/. `make mc`, `make core`, `make tester` and the
model command are not written yet (see signoff/pending).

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
| TEST, TSTART | in | test mode and the tester's start edge (tied off in this release) |
| CODE[6:0], VALID | out | raw count and its one-cycle strobe |
| BUSY, OVF | out | conversion in progress, conversion timed out (count 127) |
| TDO | out | raw count shifted out in test mode (tied low in this release) |
| ATEST | out | CAP through the test follower, while TEST is high |
| VBN, VBNC | out | rundown gate biases, for a second channel |

## Files

| Folder | Contents |
|---|---|
| analog/ | one hand-written SPICE subcircuit a block: runsrc, chgsrc, steer, core, rstmux, comp, gate, ctrl (the d_cosim wrapper) and the top level onarampstretch |
| rtl/ | the controller (ctrl.sv), its d_cosim wrapper and the interval gate as kit cells (gate.sv) |
| benches/ | ngspice decks, one a bench |
| onarampstretch/ | Python: channel measurements, the noise estimate, device tables and photon times |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest files and the controller's Icarus bench |
| doc/ | design review table, design failures, device tables |

## Design notes

The interval gate is ten kit standard cells, simulated at transistor level in
every bench. The start flip-flop is clocked by PHOTON with D tied high. FF1 samples
it on the clock delayed through a replica of the photon path (a second flip-flop
with D high that clears itself), and FF2 samples FF1 on the clock. The capture
offset s, how far ahead of an edge a photon can arrive and still be missed by it,
stays within 0 and 0.15 ns. The controller holds every gate flip-flop in clear
from RESET until it re-arms, so a second photon during a conversion changes
nothing.

The controller counts clock cycles from the first cycle that sees STOP, passes CMP
through two flip-flops, and latches the count when the synchronised CMP falls
after having risen. It then drops ARM for four cycles, which clears the gate and
closes the reset switch. In ngspice it runs in Icarus through d_cosim, with
bridges of a few picoseconds and a kit buffer on every output.

The whole-channel benches set ngspice's charge tolerance to 0.1 pC a step. ngspice
forces its truncation-error factor to 1 when XSPICE devices are present, and with
the default charge tolerance the channel bench took 19 minutes at tt. Against the
default, the coarser tolerance moved the rundown of an 8 ns interval by 0.16 ns,
which is 0.04 LSB.

## Run times

CPU time of each bench at tt on one thread, read from the same full run (eight
runs at once on eight cores), against the budget of the plan:

| Bench | Time | Budget |
|---|---|---|
| channel | 7.3 min | 8 min |
| latency | 42 s | 1.5 min |
| power | 3.5 min | 2 min (over) |
| mirror | under 1 s a sample | |
| noise | 2 s a temperature | |
| loop | 1 s | |
| gate | 13 s | |
| charge | 9 s | |

The whole `signoff run` took 7.6 minutes of wall time on eight cores.
