# Design failures

Each note gives what failed, why, and what was changed.

## Controller outputs stuck in co-simulation

The controller in d_cosim never left reset, and its outputs stayed low. Two causes
were found. The input bridges had a window between their low and high levels, and a
bridge reports X inside it, so Icarus saw every clock edge twice (0 to X, then X to
1) and each flip-flop toggled twice. Also, d_cosim maps the first node of a list to
the most significant bit of the Verilog vector, so the clock landed on the test
input. The bridges now use one threshold at half supply, and analog/ctrl.spice lists
the nodes from the most significant bit down.

## Replica clock pulse too short

With a dlygate4sd1_1 as the replica's delay, FF1's clock pulse was only 0.14 ns at tt.
A dlygate4sd3_1 gives 0.32 to 0.42 ns over the corners and still leaves about 1.5 ns
of recovery before the next edge.

## Interval gate never stops in zero-delay logic simulation

With the kit's Verilog models, which carry no delays, the replica flip-flop clears on
the same time step that sets it, so FF1 is never clocked and STOP never rises. The
transistor-level benches are not affected. Logic simulation of rtl/gate.sv needs SDF
delays or a behavioural stand-in, which the header of rtl/gate.sv says.

## Gate bench too slow

The first gate bench took 31 s at tt with a 10 ps step. A 20 ps step and shorter
bisection runs brought it to 15 to 19 s and moved s by 0.6 ps.

## Charge slope 4 % low and Q(T) bowed at tt

The first core delivered a charge slope 4 % below the DC current and bent Q(T) by
0.34 fC at tt. A1 cannot act within one charge, the CAP cascode MPK was short
(L 0.35 um) and MPC sat at the edge of saturation. MPK went to L 0.7 um, the MPC units
were widened to W 60 um, the replica drop was set to 0.35 V, and the dump branch now
ends in an nMOS diode so that S hardly moves when the current changes branch.

## Charge overshoot past 4 ns at ss_cold

At ss_cold the residual was 0.58 fC. MPK's gate took 1 ns to come down and S had no
path meanwhile, so S overshot and drained into CAP after 4 ns. MPK's gate is now
released straight from CHG, the gate switch and clamp are W 4 um, and the clamp
opens last.

## MPK near triode at ss_hot

At ss_hot the residual was 0.42 fC because MPK (W 40 um) neared triode at the top of
the swing. It was widened to W 60 um.

## CAP still rising after CHG fell

At ss_cold CAP kept rising for 1.5 ns after CHG fell, because MPK's gate pull-up was
too weak. The pull-up was widened to W 4 um.

## Kick cancellation made the residual worse

A capacitor meant to cancel the charge-start kick on VGK raised the residual from 0.08
to 0.24 fC, because A1's slow recovery had been hiding S following CAP upward. It was
taken out.

## Slow latch hysteresis in the comparator

A pMOS diode load with a cross-coupled latch gave 10 mV of hysteresis but 18 ns of
delay, and mirror mismatch could have made the hysteresis negative. It was replaced
by a push-pull gain stage with a 0.4 uA current that the output steers into one side
of the input stage.

## Comparator offset near 8 mV

The gain stage's pMOS mirror at L 0.5 um lost current through channel-length
modulation with its drains 0.2 V apart. L 1 um brought the offset to about 2.8 mV.

## Follower error of 8.9 mV at ss_cold

The ATEST transmission gate's standard pMOS (threshold about 1.1 V) was off near
0.9 V. An lvt pMOS brought the error to 0.33 mV.

## Slow reset settling

With a W 4 um reset switch CAP settled in 9.3 to 10.7 ns. The 200 ohm VREF source
dominates, and a W 6 um switch gives 7.9 to 8.6 ns.

## Channel bench over its CPU budget

The first channel bench took 19 minutes at tt on one thread, against 8. ngspice
forces a transient tolerance factor of 1 when XSPICE devices are present, and the
charge tolerance then sets very short steps at every clock edge. A charge tolerance
of 0.1 pC (chgtol=1e-13) halved the run time and moved the rundown of an 8 ns
interval by 0.16 ns (0.04 LSB), and slots sized to each interval cut the simulated
time from 5.4 to 4.3 us.

## Capture offset larger in the channel than in the gate bench

At ss_cold and ss_hot the 4.2 ns photon, 0.21 ns ahead of its clock edge at the
pins, was missed by that edge and stopped by the third one (T = 8.2 ns, code 67),
although the gate bench gave s = 0.10 ns there. In the channel START also drives
the controller's input and its wire, so the start flip-flop's clock-to-Q was
0.39 ns against 0.26 ns for the lightly loaded replica, and START reached FF1 only
0.07 ns ahead of its clock. START now leaves the gate through a buffer, and FF1
takes the start flip-flop's own output, so both flip-flops see the same light load
whatever START drives. The photon 0.21 ns ahead of the edge is now caught at
ss_cold, and the gate bench gives s = 0.03 to 0.06 ns over the corners.

## Core layout: guard rings, implants and MIM spacing

The first drawings of the core failed DRC in five ways. Generated guard rings of
devices with different heights, set side by side, put their contacts out of step
(licon.2), and at a 0.6 um gap the n+ and p+ implants were still too close
(nsdm.1, psdm.1). Devices with their own rings now sit 0.85 um apart, and nMOS
devices in steer 0.45 um apart. XRVBN and XRREF side by side broke rpm.2, so they
are 1 um apart. The CAP via's met3 came within 1.34 um of the MIM (capm.11), so it
now lands 2 um below the plate. The met3 pad of a met2 to met4 stack was under the
minimum area (m3.6) and is now 0.4 by 0.8 um. In steer, via cuts came out
0.145 um wide because their centres were rounded after adding half the cut size,
and via2 rows at a 0.3 um pitch broke via2.2. Centres are now snapped to the 5 nm
grid first, and via2 rows use a 0.4 um pitch.

## Core layout: LVS opens

In the first core the MIM bottom plate was open because the VSS spine stopped
below its met4 strap, and in steer MNKD's drain bar reached the VDDA strap with no
via2. The spine now reaches the strap, and the via2s were added. Short gates with
several fingers get their contacts on alternate sides from Magic's generator, so
layout/geometry.py now refuses such a device rather than join only one side (steer
reads its devices with their gate contacts as drawn and joins both sides through met3).

## Channel bench timed out on the extracted core

The first mismatch run on the extracted core lost its first six samples to
signoff's 30-minute limit on a run, with nine runs sharing eight cores. The
extraction keeps every finger and every shorted dummy as a device (229 against
112 in the schematic), which doubles the charge and channel benches' CPU
time. The channel bench now has a 90-minute limit. The run itself is still about
four times the plan's 8-minute budget, so the device count of the drawn core (fewer
and wider fingers, fewer dummies) is where the time can be won back.

## Whole-channel runs still over their CPU budget

With the core extracted, one channel run took 29 to 35 CPU-minutes against the
plan's 8, and the model bench's five intervals would have added a third of that
again at every corner. Runs of the first two conversions of the channel deck at tt
showed the cause. ngspice forces its truncation-error factor to 1 with XSPICE
devices, so a step is limited by Newton's tolerance rather than by the clock edges:
a longer maximum step, a larger trtol and a larger itl4 each left the 13,300
timepoints unchanged, and Gear integration took 45 % longer. reltol 1e-3 in place
of 1e-4 cut the timepoints to 5,600, and KLU gave the same waveforms 25 % faster than
the default solver. Against a reference at reltol 1e-5, reltol 1e-3 moved the
rundown of two conversions near 4.5 ns by about 1.2 ns (0.3 LSB, an offset that the
calibration removes) and their difference by 0.02 ns. Over the whole range of T it
is less kind: the model bench's five intervals at tt read a code step of 130.3 ps at
reltol 1e-3 against 126.4 ps at 1e-4, so the channel's code step reads about 3 %
high. The whole-channel decks (channel, latency,
power and the model bench's five intervals) now set reltol 1e-3 and KLU. A channel
run is still about twice the budget, and the model bench takes 8 to 11 CPU-minutes a
corner against 5.

The model bench showed the limit of that tolerance. At reltol 1e-3 its transistor
trip times differed from the model by up to 1.03 LSB at ss_cold, and at reltol 1e-4
by at most 0.08 LSB, so the agreement figure in CI carries the numerical error of
the faster setting (tests/cases/model_channel_accurate.log holds the accurate run).

## Drawn gate: start delay moved with the photon's phase

In the first drawing of the gate every net shared one met3 channel, packed by left
edge. On the extraction the photon-to-CHG delay changed by about 90 ps at tt and
124 ps at ss_cold as the photon moved across a clock period (0.913 to 1.000 ns at
tt), where the schematic gate moved by a few ps. It put about ±4.8 fC on Q(T), which
the model's 31 charges (one every 125 ps) carried into an INL of 0.33 to 0.46 LSB
and a DNL of 0.26 to 0.34 LSB. In the whole channel at tt a second photon 100 ns
into RUNDOWN, which falls on a clock edge, moved the rundown by 0.41 LSB, and the
calibrated error reached 1.0 LSB (CI run of 74c9c37). The extraction showed 2.9 fF
from CLK into start_q, 1.0 fF from the replica's clear into start_q, and 1.6 fF from
the replica's clock into the tie net that held both flip-flops' D high. The charge
row drives the core alone through a buffer and could not see any of it.

CLK now has the lowest track to itself with an empty track above it, which took the
second photon's move down to 0.002 LSB. The calibrated error was then 1.25 LSB at
tt, from the 4.2 ns conversion, whose photon comes 0.2 ns after a clock edge while
the replica is switching. Each flip-flop now has its own tie cell beside it, and the
start path's nets (its tie net, the mux output, start_q and START) have tracks of
their own one empty track away from the replica's, which took the coupling from the
clock and replica nets into the start path from about 7 fF to 1.3 fF. With that
layout the channel at tt gave a calibrated error of 1.1 LSB and at ss_hot 0.55 LSB,
with the second photon at 0.002 to 0.005 LSB (runs of 2026-12-20 in
build/sim/channel_ties). The 5.1 and 6.0 ns conversions now run down 3 and 2 ns short
of the calibration line; their photons come 1.1 and 2.0 ns before a rising edge,
where the falling edge and the replica's clear switch. The row stays open, because
the gate still needs a layout that isolates the start path further. The drawn gate
also loads CLK more than PHOTON, which makes the interval at the channel bench's pins
20 to 30 ps longer than scheduled, the same in every slot within 5 ps. The channel
measurement first allowed 60 ps there. It now takes out the common offset (the median
over the slots, printed as pin_offset_ps) and holds each slot to 30 ps of it, as
before the gate was drawn.

The short 5.1 and 6.0 ns rundowns of that layout were not the gate's. The channel
deck at tt on the same layout with the default charge tolerance (1e-14 in place of
1e-13, reltol 1e-3 kept) put all five rundowns within 0.4 ns of a line and gave a
calibrated error of 0.5 LSB; 3e-14 gave 0.625 LSB (signoff sim runs of 2026-12-20).
At 1e-13 the 4.2 and 4.5 ns rundowns ran 2.7 to 2.8 ns long and the 5.1 ns one 1.1 ns
short, which the calibration line turned into the 1.1 LSB. Forcing a time point
every 10 ps through each charge window left the 1e-13 figures unchanged, so the error
sits in the rundowns and trips, where a charge tolerance of 0.1 pC a step leaves the
small nodes of the comparator and the clocked cells unchecked. The channel decks now
run at 3e-14, which costs 1.39 times the CPU time of 1e-13; latency and power stay at
1e-13, whose error is far inside their limits. The gate layout was not changed.

## Test mode moved the codes down by about two

The start mux that lets TSTART replace PHOTON sits in the photon path and, matched by
a second mux, in the replica path, so the capture offset kept its place. FF2 still
stops the charge from CLK directly, so the charge is shorter by the mux delay (about
0.4 ns at tt), the 8 ns latency fell from 281 to 269 ns and the five codes went from
35 43 50 57 64 to 34 41 48 55 62 at tt. It is an offset, removed by the calibration,
and the raw codes stay inside the counter's range.

## The model-row fault was not caught

The planted slip for a model row swapped the comparator's inputs at the top level
(tests/faults/comp_inputs_swapped.patch), which the comparator bench cannot see
because it drives comp on its own. In the model bench every conversion then ran to
OVF, a trip time could not be measured, and the bench stopped with an error at all
four corners. signoff counts a stopped bench as a crash, not as a catch, so the
fault failed, and it had cost four model bench runs (about 40 CPU-minutes) at the
end of the CI run. The patch stays in tests/faults/ as a record and is not listed
as a fault. A slip that moves the model's INL past 1 LSB was looked for in the core:
three times the length of the reference resistor of chgsrc moved the charge residual
only to 3.2 fC (0.26 LSB), and a five-times-longer VBNC triode device changed the
rundown current by 0.8 % across CAP, both far short of a 1 LSB bow.

The dual slope cancels most slips inside the blocks: the model takes every block's
figures from decks that hold the same blocks, so a slip there moves the model with the
transistors and the agreement row holds. Two top-level slips were then tried with
`signoff sim ... model` on 2026-12-20. The comparator instance biased from VBNC in place
of VBN (the neighbouring port) made it faster, and the codes at tt moved by at most one
(agreement 1 LSB, not caught). The CMP route's load typed as 15p in place of 15f
(tests/faults/cmp_load_unit.patch) delays every trip by tens of ns, which the block
decks, loading CMP with their own 15 fF, do not see: agreement 13 LSB at ss_cold and
16 LSB at ss_hot, every conversion still valid. It is the planted model-row fault,
judged on model_agreement at the four corners.

## A1's fold sources sat at the edge of triode

A1's fold sources MA3 and MA4 (W 12 L 2) sat at MA12's 0.18 V drop, only 21 mV over
their Vdsat, and carried 7.7 uA instead of 9.4 uA, so the fold ran at 2.9 uA instead of
the 4.7 uA it was sized for. Under mismatch some samples were in triode (-2.7 mV at
ff_hot). No row watched it, because the loop still had 84 deg of margin. MA3 and MA4 are
now W 24 with MA10 W 8, MA12 is L 2 (a 0.29 to 0.35 V drop), and MA5, MA6 and MA11 are
wider so that VBPC stays above MNA2's Vdsat. The loop bench prints the least VDS over
Vdsat of A1's saturated devices, and the rows a1_headroom and a1_headroom_mismatch hold
it at 0.1 V.

## Reset settling with the channel's VREF network

The reset bench had 2 pF at VREF while the channel decks had 20 pF, and it started CAP
at 1.13 V, a start that four RESET cycles cannot handle. With 20 pF behind 200 ohm, CAP
took 27 to 28 ns from 1.13 V, because the reset shares CAP's charge with the decoupling,
which recovers through the source with a 4.3 ns time constant. From the worst end of a
normal rundown (55 mV below VREF) it still took 15.6 to 16.8 ns against the 12 ns row.
Every deck now includes one VREF network, with the source at 100 ohm (8.3 to 8.8 ns from
the normal start, 14.3 to 14.7 ns from 1.13 V), and the controller keeps RESET for ten
cycles after an overflow or RST_N. The datasheet gives the VREF condition.

## The charge window moved with a loose charge tolerance

The whole-channel decks ran at charge tolerances of 1e-13 and 3e-14 to save time, and
single rundowns moved by up to 5.4 ns against a reltol 1e-4 reference on a one-conversion
deck. The waveforms showed why: the rundown slope agreed to 0.02 %, but CHG fell 0.26 ns
early at 7.8 ns, because the steps through the gate's stop path were 100 ps or more. The
pulse clock source had hidden part of it, since each of its corners is a breakpoint that
restarts the step small. The decks now force time points from 0.1 ns before every photon
to 1.7 ns after its stopping edge (benches/time_points.inc) and keep the loose tolerance
for the rest. Points at the photon and the stopping edge alone still moved a second
photon's rundown difference by 0.125 ns at ss_cold. With the points through the whole
charge every rundown stays within 0.1 ns of the reference at tt and ss_cold, at about a
seventh of its time points.

## Merged fingers moved the mirror at the slow corner

The first lean netlist merged parallel fingers into one device of summed width. With nf
left at 1 the charge current moved 0.9 % at tt, and with nf set to the finger count the
mirror ratio still read 32.234 against 32.024 at ss_cold, a rundown 1.5 ns long at
7.8 ns. The kit scales its corner shift of the threshold with W, so a summed width takes
another shift than its fingers. The lean netlist now takes one finger m times, with the
kit's mult set to the same count, and the mirror bench gives Magic's figures exactly at
tt and ss_cold.

## Merged resistor segments lost their heads

Merging RREF's 12 drawn segments into one resistor of the summed length gave 111.4 kOhm
against 122.0 kOhm, because the kit's model gives every segment a head resistance of its
own. The lean netlist keeps resistor segments as drawn.

## The first conversion after RST_N started with CMP high

The recovery bench at reltol 1e-4 moved the rundown of the conversion after an RST_N in
mid-rundown by 0.110 LSB at ff_hot against one after a normal rundown. CAP is reset to
VREF, inside the comparator's hysteresis, so CMP kept the state it had when the reset
began: low after a trip, but high (1.50 V) after an RST_N or an overflow with CAP near
0.75 V. A normal conversion then sees CMP rise during the charge, with its kickback on
CAP, and the first one after RST_N did not. An nMOS in comp now holds CMP low while RST
is high, so every conversion starts from the low state.

## The latency photon was caught by its own edge

With the smooth clock source, the clock buffer's output edge came later against the
photon's than with the pulse source, by more than the capture offset at tt and ff_hot.
The latency bench's photon, placed on a clock edge, was then caught by that edge and
charged 4 ns: the latency read 141 ns there (CI runs of 55f29a3 and 2cf7397), and the
row's worst came from the other two corners. The photon now crosses 0.1 ns after the
clock source's edge, is missed by it at every corner, and charges 7.9 to 8 ns.

## Noise bench's trip search took minutes

The comparator's noise is now taken at its decision node at the trip, so the bench has
to find the CAP level where outb sits at mid supply. A DC sweep of 30 mV either side of
VREF in 20 uV steps found it (0.497 V at tt, 27 C), but each of its 3000 points is an
operating point of the whole core and comparator, and the bench took 8 and 11 minutes
against 8 to 10 s before (signoff sim at tt, 27 and 85 C, 2026-12-20). The bench now
bisects with single operating points, 17 halvings to 0.5 uV, and gives the same noise
(0.344 mV from the comparator, 10.591 ps at 85 C) in about 9 s a run.

## CI past its wall-time aim

The clean-clone CI runs of ce75bca, 5659093 and 2d376d3 took 29.4, 30.9 and 28.4
minutes against the aim of 27 (115 to 124 CPU-minutes against 130), where the same
decks had taken 22.8 minutes a session earlier. The machine ran them a fifth to a
quarter slower (the channel bench, unchanged, took 520 to 558 s a corner against 7.3
to 7.8 minutes), and the recovery bench, at reltol 1e-4, starts only once the runs of
the locked rows free their cores, 6.9 minutes in. KLU shortened that bench to 390 s
but moved its figure by 0.022 LSB, so it was not taken. No fix is in yet; the aim
stands on signoff/pending.

## Planted CAP-via slip stopped applying

When the layout scripts moved onto one geometry module, the core's planted slip
(tests/faults/cap_via_missing.patch) still named the old module alias in its context
lines, so it no longer applied and the core's configuration failed its faults check.
The patch now follows core.py's current calls, and LVS catches the slip again.

## The drawn comparator was 2 ns slower

The first drawing of comp took 9.66 ns at tt against 7.28 ns on the schematic, because
outb's own capacitance costs about 0.3 ns a femtofarad, and fold ran beside it (0.9 ns
of that from the fold-outb coupling alone). The output inverter and the hysteresis
switches moved next to the XM7 and XM8 loads, fold and outb moved two tracks apart,
and XMHP was turned so that its gate (CMP) no longer runs over XM15's gate (outb).
The drawn comparator takes 9.31 ns at tt and 10.92 ns at ss_hot against the row's
15 ns (`signoff run signoff/comp.toml`, 2026-12-21); the rest is what the common
centroid of XM6 and XM8 needs. The reset bench started CAP 55 mV below VREF on the
schematic's 8.66 ns, which left a twentieth of that start for the MIM's spread once
the delay grew, so it now starts 60 mV below.

## Implants and vias in the first comp and rstmux

KLayout's psdm.1 failed twice: in rstmux the switch's own ring implant came 0.245 um
from the block ring's, and in comp XMHP and XMHN sat 0.1 um apart with their p+
implants 0.21 um apart, both against 0.38 um. rstmux's east side was widened and comp
draws one p+ rectangle over both devices. Two drops of one net whose via2 pads nearly
met gave an oversized merged cut (via2.1a_b) in both blocks; rstmux reuses the cut
already there, and comp snaps every via centre to the 5 nm grid. An LVS open on hyst
after XMHP was turned was closed with a met1 link to XMHN's source.

## The first macro shorted VDDA to VSS

The first assembly of tac took every label of comp and rstmux for a pin, so comp's
inner labels (pbias, outb and the rest) were carried out to the macro's east edge as
extra pins and the met2 stubs of its west-edge pins landed on its VDDA strap. LVS
found VDDA, VSS and VBN joined. tac.py now takes the pins of each block from its
schematic's port list, carries met2 pins out of the block before going up, and
lands the supplies on their straps at points clear of the other pins.

## RST's edges moved the rundown after RST_N

The first CI run with the drawn macro (clean clone of d722ead, 2026-12-21) missed
reset_recovery at ff_hot: 0.129 LSB against 0.1, where the schematic blocks had given
0.053. CAP started both conversions within 0.6 mV and the comparator was in the same
state before both charges, but the conversion after RST_N ran down 0.45 % slower. RST
now coupled 2.1 fF into VBN (1.3 fF where comp ran its RST and VBN tracks side by side,
the rest where the macro's RST wire crossed the blocks) and 0.5 fF into VBNC (beside
steer's VBNC riser). Its rising edge comes 40 ns before the charge after RST_N and
16 ns before a normal one, so the two rundowns started from different kicks of the
bias. With those two couplings taken out of the extracted netlist, the same deck gave
0.032 LSB. comp now runs a VSS track between RST and VBN (0.09 fF), and the macro
brings RST up the east side 3 um clear of the core, over comp and down a column west
of the blocks, so it crosses neither block (0.64 fF to VBN in all).

## Stale model parameters in the production procedure

`make tester` took its model parameters from build/model/tt, which depended on the
lean netlists only for their order, so in a working tree that had run it before the
macro, the run of 2026-12-21 applied the macro's measured gain and offset (7.917
codes/ns, 0.815 codes) to a model built on the schematic comparator and read a
calibrated error of 0.83 LSB. The parameter file now depends on every lean netlist
and is rebuilt when one changes. A fresh clone never had the stale file.

## The settling deck's ammeters rang under the trapezoidal rule

The first TEST-edge deck read a charge-to-rundown ratio of 3.3 and then -5.1 in test
mode, against 32.0 in normal mode, and never settled. The ammeter between rstmux's
CAP port and the held CAP showed 30 uA that flipped sign at every time point from the
TEST edge on, while every node voltage was steady and an operating point with TEST
high showed under 1 pA. A capacitor between two nodes held by sources rings without
damping under the trapezoidal rule, and only the source currents show it. The
settling decks now integrate with Gear's method, and the same edge reads a settled
ratio of 32.03 in both modes.
