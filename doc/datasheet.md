# onarampstretch datasheet

onarampstretch is a dual-slope time-to-amplitude converter for SKY130, the
fine-time interpolator of one SPAD fluorescence-lifetime channel. A photon edge
starts a 100 uA charge of a 1.5 pF MIM capacitor from a 0.5 V reset level, and the
second rising edge of the 250 MHz clock after it stops the charge, so the charged
interval T lies between 4 and 8 ns. The capacitor is then run down at 3.125 uA
(I/32) while the controller counts clock cycles, which stretches T by 32 and gives
a raw code of about 33 to 62 in steps of 125 ps (the codes under Results). The code is valid within 320 ns of
the photon. Both currents mirror from one 12.5 uA reference, so the gain depends
on the current ratio and the clock period only, and a two-point calibration
removes the rest. A test mode gives a production tester the start edge, the
capacitor voltage and the raw count.

## Block diagram

```
 IREF ─►[runsrc]──VBN,VBNC (to a second channel)
           │ leg 12.5 uA
           ▼
        [chgsrc]── S (100 uA, always flowing) ─┐
                                               ▼
 PHOTON,TSTART,CLK ─►[gate]── CHG,RUN ────►[steer]──► CAP ══ 1.5 pF MIM ══ VSS
                       ▲  └─ RST ─┐ SN (3.125 uA) ─┘    │
      ARM,HOLD,TMODE   │          └─────────[rstmux] reset switch ── VREF
                       │                         └─ follower + mux ──► ATEST
 CLK,TEST,TSTART,RST_N ─[ctrl]◄── CMP ──[comp] (CAP against VREF)
                          └──► CODE[6:0], VALID, BUSY, OVF, TDO
```

runsrc, chgsrc, steer and the MIM capacitor form the drawn core. The interval
gate is fourteen kit standard cells placed and wired by a script, with no clock
tree between the CLK and PHOTON pins and its flip-flops. rstmux and comp are drawn
too, and the four blocks are assembled into one analog macro, tac, with straight
wires between them, VDDA and VSS rings and every pin on its boundary. The
controller is synthesisable SystemVerilog and goes through the kit's stock OpenROAD
flow as a separate block, which meets the macro at ARM, HOLD, TMODE, START, STOP
and CMP.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA, VDDD, VSS | supply | analog and logic supplies, common ground |
| IREF | in | 12.5 uA reference current, sunk by an nMOS diode |
| VREF | in | 0.5 V reset level, with the source and decoupling of Operating conditions |
| CLK | in | 250 MHz clock |
| PHOTON | in | photon edge, rising |
| RST_N | in | asynchronous reset, active low |
| TEST | in | test mode, taken at the next RESET state; each edge moves the rundown bias (TEST edge to a used conversion, Operating conditions) |
| TSTART | in | the tester's start edge in test mode; CAP is held while it stays high |
| CODE[6:0] | out | raw count |
| VALID | out | one-cycle strobe of a new code |
| BUSY | out | conversion in progress |
| OVF | out | conversion timed out at count 127 |
| TDO | out | raw count in test mode, most significant bit first, one bit a clock from VALID |
| ATEST | out | CAP through the test follower, in test mode |
| VBN, VBNC | out | rundown gate biases, for a second channel |

### Macro pins

The analog macro tac holds everything but the controller. Its LEF comes from
`make layout` (build/layout/tac.lef), and the table below is written from it by
`make pins`. The logic inputs and START and STOP leave the south edge next to the
interval gate, the bias pins and VREF the north edge over the core's bias spines,
and TEST, ATEST and CMP the east edge. VDDA is the outer ring and VSS the inner
one, each with its pin on the north side.

<!-- pin table: written by `make pins` (onarampstretch/pin_table.py) from the macro's LEF; not typed -->

tac is 166.91 by 193.13 um (32,236 um2).

| Pin | Layer | Side | Span along the side (um) |
|---|---|---|---|
| HOLD | met3 | south | 68.48 to 68.88 |
| ARM | met3 | south | 69.48 to 69.88 |
| TMODE | met3 | south | 70.48 to 70.88 |
| TSTART | met3 | south | 71.48 to 71.88 |
| PHOTON | met3 | south | 72.48 to 72.88 |
| CLK | met3 | south | 73.48 to 73.88 |
| VDDD | met3 | south | 74.68 to 75.08 |
| START | met3 | south | 153.00 to 153.40 |
| STOP | met3 | south | 154.00 to 154.40 |
| TEST | met4 | east | 89.19 to 89.59 |
| ATEST | met4 | east | 102.36 to 102.75 |
| CMP | met4 | east | 152.62 to 153.01 |
| VDDA | met4 | north | 1.66 to 84.77 |
| VSS | met3 | north | 82.93 to 84.13 |
| IREF | met3 | north | 88.93 to 89.33 |
| VBN | met3 | north | 89.93 to 90.33 |
| VBNC | met3 | north | 105.93 to 106.33 |
| VREF | met3 | north | 112.27 to 112.67 |

<!-- end of pin table -->

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.71 | 1.8 | 1.89 | V |
| Temperature | 0 | 27 | 85 | C |
| IREF | | 12.5 | | uA |
| VREF | | 0.5 | | V |
| VREF source impedance | | | 100 | ohm |
| VREF decoupling, pin to VSS | | 20 | | pF |
| CLK frequency | | 250 | | MHz |
| Photon rate | | | 1 | MS/s (for the power figure) |
| Power-up to the first conversion | 3 | | | us |
| TEST edge to a used conversion | 1 | | | us |

Every bench drives VREF this way: a 0.5 V source behind 100 ohm, with 20 pF from
the pin to VSS. Each reset shares CAP's charge with that capacitor, which then
recovers through the source with a time constant of about 2.2 ns. Behind 200 ohm
(4.3 ns) CAP took 15.6 to 16.8 ns (reset bench at the four corners, 2026-12-20) to settle from the end of a normal rundown, past
the four RESET cycles, so a reference with a higher impedance or more decoupling
settles more slowly than the figures below.

The bias needs time to come up. No node can stick, because every bias derives
from IREF, but VBNC's decoupling charges from a 1.56 uA source, LEG's large gate
follows only once VBNC is up, and A1 slews VGK down from VDDA. Power-up to the first
conversion counts from VDDA, VDDD, VREF and IREF reaching their final values. A
conversion started earlier can end in OVF or give a wrong code, so RST_N should be
held low for that time, or the first codes discarded. The wait is about twice the
longest settling of the current ratio at the four corners (`make settling`, run of
2026-12-21 at commit c0fd1dc; verification records, Bias settling).

The four corners of every result below are tt (1.8 V, 27 C), ss_cold (1.71 V,
0 C, low MIM), ss_hot (1.71 V, 85 C, low MIM) and ff_hot (1.89 V, 85 C, high MIM).

## Operation

| State | CHG | RUN | RST | Leaves when |
|---|---|---|---|---|
| IDLE | dump | dump | on | a photon edge arrives while armed |
| CHARGE | CAP | dump | off | the second rising CLK edge after the photon |
| RUNDOWN | dump | CAP | off | the synchronised CMP falls after having risen, or the count reaches 127 (OVF) |
| RESET | dump | dump | on | four cycles have passed, or ten after an overflow or RST_N |

A photon during CHARGE, RUNDOWN or RESET changes nothing, because the gate's
flip-flops are held in clear from RESET until the controller re-arms. The raw
count carries a constant offset from the comparator and the two-stage
synchroniser, which the calibration removes with the gain.

RESET closes the switch from CAP to VREF, and CAP must be back at VREF before the
next photon opens it. After a normal rundown CAP is only a little below VREF: it
runs down at 2.08 mV/ns through the comparator's delay (comparator_delay under
Results), up to
three clock cycles of synchroniser and latch, and about 2 ns from the latching
edge to RST, which comes to about 47 mV. An overflow or RST_N can leave CAP
anywhere up to the top of its 1.13 V swing, so the controller then keeps ARM low
for ten cycles (40 ns) in place of four. RST_N clears the gate at once, so RST
closes while RST_N is low and the ten cycles count from its release. After an
overflow, for example, VALID and OVF rise together and the gate ignores photons
for the next 40 ns.

CAP is reset to VREF, inside the comparator's hysteresis, so comp holds CMP low for as
long as the reset switch is closed. Every conversion then starts from the comparator's
low state and sees CMP rise during its charge, after a trip, an overflow or RST_N alike.

In test mode (TEST high at a RESET state) TSTART replaces PHOTON as the start
edge. After the charge, the controller holds CAP at its peak with RUN off, and the
test follower shows it on ATEST, until TSTART falls. The rundown and count then
follow as in normal mode, and the count is shifted out on TDO from the VALID
cycle on. `make tester` plays the production procedure on transistors: two known
TSTART delays give gain and offset, TDO is compared with CODE, a short code-density
run follows on transistors, and the full one on the model with the measured gain
and offset.

The TEST pin also switches the test follower's current sink in and out, and the
sink's devices hang on VBN, so each edge of the pin moves the rundown bias,
whatever mode the controller is in. The charge-to-rundown ratio is then off by more
than 0.1 LSB for up to about half a microsecond (the same run). A conversion whose
code is used must start at least the TEST wait of Operating conditions after TEST
rises or falls, which is about twice that. A
tester that holds TEST high from power-up needs only the power-up wait.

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

Every row is judged at every corner of Operating conditions unless its Where
column names fewer. The whole-channel decks hold the analog macro as the lean
netlist of its extracted layout and the controller in Icarus, and the block benches
hold each drawn block's own lean netlist. signoff marks a row "on the schematic"
because the benches' own stimulus drivers and the synchronisers that stand in for
the controller are kit cells taken from their SPICE netlists, and the loop bench,
which opens the regulation loop inside the core, holds the core's schematic with the
extraction's wire loads. Worst is the case nearest the limit. The raw codes carry the comparator's and the
synchroniser's offset, which the two-point calibration removes with the gain.

Over eight mismatch samples with fixed seeds at tt (`make mc`, run of 2026-12-21 on
the drawn macro) every sample gave five valid, rising codes, a code step of 124.27
to 127.70 ps and a calibrated error of at most 0.55 LSB. The production procedure
on transistors (`make tester`, run of 2026-12-21 on the same circuit) read 24
conversions back through TDO with no mismatch against CODE, and measured a gain of
7.917 codes/ns (126.3 ps a code) and an offset of 0.815 codes. The verification
records (verification.md) hold both tables and the crossed corners, each with its
run.

## Curves

Each plot is made by `make plots RUN=<signoff out folder>` from the run named under
Results (the layouts from `make layout` of the same commit).

A conversion at tt, the latency bench's 8 ns interval with the photon on a clock
edge: CAP charges for T, holds while RUN takes over, runs down at I/32 and is reset
after the count is latched.

![Conversion](plots/conversion.png)

Raw code against the interval for the five intervals at the four corners.

![Codes](plots/codes.png)

DNL and INL of 100000 uniform arrivals on the model at the slow corners.

![INL and DNL](plots/model_inl_dnl.png)

The drawn core (151.4 by 166.9 um, core.area_um2 of 25,264 um2 in the CI run of 8f2cd78)
and the interval gate (73.1 by 10.3 um), both from `make layout` of that commit.

![Core layout](plots/core_layout.png)

![Gate layout](plots/gate_layout.png)

The analog macro (166.9 by 193.1 um, tac.area_um2 of 32,236 um2 in the same run, 1.28
times the core): the core with the gate under steer's driver row, rstmux and comp over
the MIM capacitor in the core's top-right corner, and the VDDA and VSS rings.

![Macro layout](plots/tac_layout.png)

## Limitations

These are known and measured, and stay in the design as it stands:

- The controller has no reset synchroniser. RST_N is asynchronous on assertion, and
  its release must meet the flip-flops' recovery and removal against CLK, which the
  flow bounds only by a 2 ns maximum delay. A system that cannot release RST_N
  synchronously must add a two-flop synchroniser ahead of the pin.
- BUSY is decoded from the state and the synchronised start, not taken from a
  flip-flop, so it can glitch at a state change. It sets the controller's worst
  setup slack.
- The timing noise is an estimate from .noise on the capacitor, the sources and the
  comparator, the last taken at its decision node with its hysteresis held, because
  ngspice has no periodic noise analysis and its devices are silent in a transient.
- The whole-channel benches run at reltol 1e-3 and a charge tolerance of 3e-13,
  with time points forced through the gate's switching after every photon and
  stopping edge. On one-conversion decks at tt and ss_cold this holds every rundown
  within 0.3 ns of a reltol 1e-4 reference (worst 0.094 ns in the one-conversion runs
  of 2026-12-20, doc/simulation_accuracy.md).
