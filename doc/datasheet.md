# onarampstretch datasheet

onarampstretch is a dual-slope time-to-amplitude converter for SKY130, the
fine-time interpolator of one SPAD fluorescence-lifetime channel. A photon edge
starts a 100 uA charge of a 1.5 pF MIM capacitor from a 0.5 V reset level, and the
second rising edge of the 250 MHz clock after it stops the charge, so the charged
interval T lies between 4 and 8 ns. The capacitor is then run down at 3.125 uA
(I/32) while the controller counts clock cycles, which stretches T by 32 and gives
a raw code of about 35 to 64 in steps of 125 ps. The code is valid within 320 ns of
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
tree between the CLK and PHOTON pins and its flip-flops. The controller is
synthesisable SystemVerilog and goes through the kit's stock OpenROAD flow.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA, VDDD, VSS | supply | analog and logic supplies, common ground |
| IREF | in | 12.5 uA reference current, sunk by an nMOS diode |
| VREF | in | 0.5 V reset level, with the source and decoupling of Operating conditions |
| CLK | in | 250 MHz clock |
| PHOTON | in | photon edge, rising |
| RST_N | in | asynchronous reset, active low |
| TEST | in | test mode, taken at the next RESET state |
| TSTART | in | the tester's start edge in test mode; CAP is held while it stays high |
| CODE[6:0] | out | raw count |
| VALID | out | one-cycle strobe of a new code |
| BUSY | out | conversion in progress |
| OVF | out | conversion timed out at count 127 |
| TDO | out | raw count in test mode, most significant bit first, one bit a clock from VALID |
| ATEST | out | CAP through the test follower, in test mode |
| VBN, VBNC | out | rundown gate biases, for a second channel |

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

Every bench drives VREF this way: a 0.5 V source behind 100 ohm, with 20 pF from
the pin to VSS. Each reset shares CAP's charge with that capacitor, which then
recovers through the source with a time constant of about 2.2 ns. Behind 200 ohm
(4.3 ns) CAP took 15.6 to 16.8 ns (reset bench at the four corners, 2026-12-20) to settle from the end of a normal rundown, past
the four RESET cycles, so a reference with a higher impedance or more decoupling
settles more slowly than the figures below.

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
runs down at 2.08 mV/ns through the comparator's delay (8.66 ns at ss_hot in the CI
run of 18c6554), up to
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

## Results

Every figure comes from the CI run of 2026-12-20: `bash .ci/run` on a clean clone
of commit 18c6554, with the core and the interval gate as extracted layouts and
rstmux, comp and the output buffers as schematics. The plots below were made from
that run's folder. Worst means the corner nearest the limit. The README's results
table holds the later CI run of fb6ffcf, on the repaired charge source, the lean
netlists, the long RESET, VREF behind 100 ohm and the new whole-channel settings;
this table and the plots have not been redone from it.

| Row | Limit | Result (worst) | Corner | From |
|---|---|---|---|---|
| Five valid, rising codes (function) | 5 | 5 | every corner | extracted core and gate |
| Code step before calibration | 112.5 to 137.5 ps | 126.1 to 128.5 ps | ss_cold | extracted core and gate |
| Error after two-point calibration | at most 1 LSB | 0.175 to 0.625 LSB | tt | extracted core and gate |
| Ratio sigma under mismatch | at most 1.5 % | 0.86 % | tt, 30 samples | extracted core |
| Latency, 8 ns interval | at most 320 ns | 273.2 ns | tt | extracted core and gate |
| Timing noise | at most 40 ps (stretch 20) | 14.8 ps | tt, 85 C | extracted core, estimate from .noise |
| Analog power, 1 MS/s | at most 1.6 mW | 0.359 mW | tt | extracted core and gate |
| Controller power, 1 MS/s | at most 1.6 mW | 0.739 mW | tt | routed netlist |
| Total power (goal) | at most 1.6 mW | 1.098 mW | tt | analog plus controller |
| INL, 100000 arrivals | at most 1 LSB | 0.074 LSB | ss_cold | model |
| DNL, 100000 arrivals (stretch) | at most 0.3 LSB | 0.072 LSB | ss_cold | model |
| Model against transistors | at most 1 LSB | 1 LSB (0 at the other corners) | tt | model and extracted core and gate |
| Phase margin of A1 | at least 60 deg | 83.6 deg | ss_cold | schematic blocks, extracted loads |
| Controller bench and reset test | 0 | 0 failures, 0 unknown outputs | | RTL in Icarus |
| Routing, DRC and antenna violations | 0 | 0 | | routed controller |
| Setup and hold slack, 5 % derate | at least 0 | 0.247 ns, 0.210 ns | slow, fast | routed controller |
| Capture offset (own row) | 0 to 0.15 ns | 0.025 to 0.065 ns | ff_hot | extracted gate, from its pins |
| Charge residual, core alone (own row) | at most 1 fC | 0.235 fC | ss_hot | extracted core |
| Idle leakage into CAP (own row) | at most 2 nA | 0.014 nA | ff_hot | extracted core |
| Second photon (own row) | at most 0.1 LSB | 0.026 LSB | ss_hot | extracted core and gate |
| Comparator delay (own row) | at most 15 ns | 8.66 ns | ss_hot | schematic |
| Comparator hysteresis (own row) | at least 5 mV | 10.7 mV | ss_cold | schematic |
| Reset settling (own row) | at most 12 ns | 8.62 ns | ss_hot | schematic |
| Follower error (own row) | at most 2 mV | 0.33 mV | ss_cold | schematic |

The raw codes of the five intervals (4.2, 5.1, 6.0, 6.9 and 7.8 ns) were 33 40 47 55
62 at tt and 33 40 47 54 61 at ss_cold. Every row was met at every corner, and the
verdict of the run was SIGNOFF PASS.

### Reset since that run

The comparator and reset benches have since moved to the VREF network of
Operating conditions (the reset bench had 2 pF at VREF, the comparator bench
1 kohm and none). The reset bench now starts CAP 55 mV below VREF, past the worst
end of a normal rundown, and also from 1.13 V, and a recovery bench runs three
conversions of the whole channel around an RST_N pulse. The reset figures below
come from `signoff sim signoff/onarampstretch.toml reset` at the four corners on
2026-12-20, with VREF behind 100 ohm, rstmux and comp as schematics. The
comparator figures come from the comp bench of the same day behind 200 ohm, and
the recovery bench has not been run since its tolerances changed; the next CI run
gives both.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Reset settling from a normal rundown | at most 12 ns | 8.46 ns | 8.30 ns | 8.46 ns | 8.83 ns |
| Reset settling from 1.13 V (own row) | at most 36 ns | 14.34 ns | 14.32 ns | 14.47 ns | 14.71 ns |
| Comparator delay (200 ohm) | at most 15 ns | 7.25 ns | 8.05 ns | 8.66 ns | 6.79 ns |
| Comparator hysteresis (200 ohm) | at least 5 mV | 11.5 mV | 10.7 mV | 13.0 mV | 13.2 mV |
| Follower error | at most 2 mV | 0.19 mV | 0.33 mV | 0.08 mV | 0.33 mV |

In the recovery bench RST_N falls with CAP near 0.8 V, and the photon of the next
conversion reaches its pin 0.6 ns after the gate re-arms. Its rundown is compared
with that of a conversion after a normal rundown, at ff_hot, where CAP settles
slowest from the top of its swing.

The production procedure (`make tester`, run of 2026-12-20 at tt on an earlier gate
layout and a looser charge tolerance, not repeated since) read 24 conversions back
through TDO with no mismatch against CODE and measured a gain of 7.751 codes/ns
(129.0 ps a code) and an offset of 1.398 codes.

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

The drawn core (150.4 by 166.9 um) and the interval gate (73.1 by 10.3 um).

![Core layout](plots/core_layout.png)

![Gate layout](plots/gate_layout.png)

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
  comparator, because ngspice has no periodic noise analysis and its devices are
  silent in a transient.
- The whole-channel benches run at reltol 1e-3 and a charge tolerance of 3e-13,
  with time points forced through the gate's switching after every photon and
  stopping edge. On one-conversion decks at tt and ss_cold this holds every rundown
  within 0.3 ns of a reltol 1e-4 reference (doc/simulation_accuracy.md).
