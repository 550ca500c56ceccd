Design review
=============

The plan was reviewed before design by reviewers who had only the specification,
the plan and the locked limits, and who worked concrete cases through it. The
table keeps each fault they could show, what the plan now does about it, and the
run or test that covers it. Later cases found by reading the plan are added at the end.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - The start flip-flop took D from the arm signal, so a second photon during a
       conversion clocked in a 0. One 100 ns into RUNDOWN closed the reset switch
       and gave a code near 26 instead of 50 (or OVF), and one 2 ns into CHARGE cut
       the charge short. At 1 MS/s this hit about a quarter of all conversions.
     - high
     - D is tied high through a tie cell. The controller holds every gate
       flip-flop in clear from RESET until it re-arms, and RST and RUN come from
       the gate flip-flops alone.
     - channel bench, the two 6.0 ns repeats with a second photon
       (second_photon row); the controller's Icarus bench raises START again
       during every fifth conversion and photons during BUSY
   * - 2
     - The capture offset s is zero in RTL but 0.35 to 0.55 ns in kit cells, so
       the 4.2 ns photon was stopped by the third edge (code 66, no longer rising)
       and a photon 0.55 ns before an edge charged for 8.55 ns and came valid late.
       A zero-delay controller in d_cosim hid it.
     - high
     - The interval gate is kit cells at transistor level in every bench. FF1 is
       clocked through a replica of the photon path, which holds s within 0 to
       0.15 ns, and swing, latency and count are budgeted to 8.15 ns.
     - gate bench (capture_offset_ns), channel bench (measured interval of every
       conversion), latency bench (photon on an edge)
   * - 3
     - The standard pMOS threshold put VGK at 0.03 to 0.27 V at ss_cold, below the
       folded amplifier's output range, and left 0.1 V for the comparator's tail.
     - high
     - MPK, MPKD and the comparator pair are pfet_01v8_lvt.
     - loop bench (phase_margin_deg, vgk_v)
   * - 4
     - An idle cascode with its source clamped to its gate conducts once CAP
       becomes its source, so MPK leaked 0.4 to 0.9 uA out of CAP at 1.71 V, 85 C
       and T = 8 ns (up to 1.4 LSB). No corner paired the lowest supply with the
       largest swing.
     - high
     - The CAP-branch cascodes are gate-switched, with the gate clamped to its rail
       while idle and the switch node clamped to the dump branch. The slow corners
       pair 1.71 V with the low MIM, at 0 C and at 85 C.
     - mirror bench (leak_na at 0.45 and 1.13 V), all rows at ss_hot
   * - 5
     - Each CHARGE start kicks VGK with the cascode's gate charge, and a 3 to 5 ns
       settling bowed Q(T) by 0.2 to 0.4 LSB at ss_cold.
     - medium
     - VGK and VBNC are decoupled to their rails, and each kick must settle well
       before 4 ns.
     - charge bench (charge_residual_fc, at most 1 fC)
   * - 6
     - Calibration photons stepped 0 to 93.75 ps after each delay made each mean
       0.375 LSB off its delay, and an ideal converter reached 1.07 LSB.
     - medium
     - The four photons are centred on each delay (-46.9, -15.6, +15.6, +46.9 ps).
     - tests/test_measure.py. The plan's claim of at most 0.66 LSB over gain
       within 10 % and every phase is 0.015 LSB short: a gain of 1.08 and a phase
       of 0.66 give 0.675 LSB. The test stays in as a listed miss.
   * - 7
     - The model's agreement row needs transistor codes, and rerunning the whole
       channel in the model bench doubled the longest run.
     - medium
     - The model bench reruns only the five intervals, and each bench has a CPU
       budget on one thread.
     - model bench (five intervals only), CPU times in doc/verification.md
   * - 8
     - The drawn core's DRC and LVS were thought unjudgeable with only a models
       configuration locked.
     - none
     - Not a fault. The core gets its own configuration of kind analog once it is
       drawn.
     - signoff/core.toml (DRC, LVS, extraction and the charge row on the drawn
       core)
   * - 9
     - The capture offset is measured on the gate's cells alone, but the flow adds
       a clock tree and port buffers ahead of FF1 and FF2 with no equal delay on
       PHOTON. A 0.30 ns tree turns s = 0.07 ns into -0.23 ns, so a photon 0.1 ns
       after an edge is stopped one period early (T = 3.9 ns, not 7.9 ns), and no
       slack or routing check sees it.
     - high
     - The gate row must be judged on the routed gate (clock tree, port buffers
       and extracted wires) from the CLK and PHOTON pins, with the replica matched
       to those paths and the same 0 to 0.15 ns limits.
     - The gate is placed and wired by layout/gate.py, one row of kit cells
       with no clock tree between the pins and its flip-flops, and its DRC and
       LVS are judged in signoff/gate.toml. The gate bench runs on its extracted
       netlist from the PHOTON and CLK pins in both configurations
       (capture_offset). The controller alone goes through the flow.
   * - 10
     - The second-photon row compared codes. At ss_hot the 6.0 ns repeat with a
       photon 100 ns into RUNDOWN ran down 0.25 ns (0.06 LSB) longer, from the
       channel bench's 0.1 pC charge tolerance, crossed a clock boundary and gave
       code 50 against 49. A trip next to a boundary turns any disturbance into a
       code, so the row could not tell quantisation from coupling.
     - medium
     - The row judges how far the second photon moves the rundown (trip minus
       RUN rise, over the 4 ns clock period), at most 0.1 LSB at every corner,
       and the code change is printed beside it. A re-clocked gate or a cut
       charge still moves the rundown by whole LSB.
     - channel bench, second_photon row (repeat_rundown_lsb); unit tests of the
       figure in tests/test_measure.py
   * - 11
     - The comparator and reset benches printed delay, thresholds, hysteresis,
       settling and follower error at every corner, but no row used them. A
       change that removed the hysteresis or slowed the reset past the four
       RESET cycles would have passed.
     - medium
     - Own rows at every corner from the budgets of the plan: comparator delay at
       most 15 ns, hysteresis at least 5 mV (five times the comparator's 1 mV rms
       noise budget), CAP settled to 0.1 mV of VREF within 12 ns of RST (four
       cycles are 16 ns), and the test follower within 2 mV of a straight line
       (a quarter LSB of CAP voltage at 66.7 mV/ns).
     - comp bench (comparator_delay, comparator_hysteresis), reset bench
       (reset_settling, follower_error)
   * - 12
     - ``make corners`` ran the four corners one after another on one thread,
       about half an hour of wall time.
     - low
     - The four runs go side by side, one ngspice thread each, and ``make mc``
       runs its eight samples the same way.
     - ``make corners`` and ``make mc`` (run times in doc/verification.md)
   * - 13
     - The README gave 7.6 minutes for the whole run, read from a working tree. A
       clean clone with an empty HOME took 12.0 minutes of wall time and 57
       CPU-minutes on eight cores.
     - low
     - Every time in the README and doc/verification.md names the run that made it.
     - doc/verification.md, Run times
   * - 14
     - The model took its gain from the mirror's DC ratio, 32.03 to 32.06 over the
       corners. The code step of 125.9 to 127.6 ps implies a transient ratio of
       31.35 to 31.78, so the model would have disagreed with the transistors by
       up to 2 %, about 1.3 codes at code 64.
     - medium
     - The model takes the charge slope from a transient charge of the core and
       the rundown current from the transient slope of CAP during a rundown, both
       at the corner it models.
     - model bench (model_agreement at every corner); tests/test_model.py
   * - 15
     - On the first drawing of the gate, CLK, the replica's nets and the shared tie
       net ran in one met3 channel beside the start path. The extraction moved
       the start delay by 90 to 124 ps with the photon's phase, a second photon on
       a clock edge moved the rundown by 0.41 LSB at tt, and the calibrated error
       reached 1.0 LSB. The charge row, on the core alone, could not see it.
     - high
     - CLK has a track to itself, each flip-flop its own tie cell, and the start
       path its own tracks one empty track from the replica's.
     - channel bench on the extracted gate (second_photon, calibrated_error);
       the model's 31 charges one 125 ps step apart (inl, dnl)
   * - 16
     - The whole-channel decks ran at a charge tolerance of 0.1 pC a step to save
       CPU time. At tt it moved single rundowns by up to 2.8 ns against 1e-14, the
       4.2 and 4.5 ns ones long and the 5.1 ns one short, and the calibrated error
       read 1.1 LSB where the circuit gives 0.5 to 0.625. The error had been taken
       for the drawn gate's phase-dependent start delay.
     - high
     - The channel decks (the channel bench and the model bench's five intervals)
       run at 3e-14, 1.39 times the CPU time. Latency and power stay at 1e-13,
       whose error is far inside their limits.
     - channel bench at tt with charge tolerances of 1e-13, 3e-14 and 1e-14
       (signoff sim runs of 2026-12-20); calibrated_error in CI
   * - 17
     - CI took 49.4 minutes of wall time and 245 CPU-minutes on a clean clone,
       against an aim of 30 minutes, so a two-core machine would need about two
       hours. A one-conversion deck took about 41 time points a clock period at
       about 25 ms a point, and the extracted core held 229 devices against 112
       in the schematic.
     - high
     - A clock source with no breakpoints, forced time points through the gate's
       switching, lean netlists of the drawn cells, the controller's pin outputs
       through their bridges alone, a model bench that runs one ngspice at a time
       and takes its charge every 250 ps.
     - doc/simulation_accuracy.md (levers on the one-conversion deck);
       doc/verification.md, Run times (the clean-clone CI run)
   * - 18
     - On a fresh clone `make typ`, `make corners`, `make mc`, `make tester` and the
       model command stopped on a missing layout of the core, because only
       `make test` built the layouts.
     - high
     - Every target that simulates depends on `rtl` and `lean`, which build the
       layouts, Magic's extraction and the lean netlists; the model command runs
       `make rtl lean` first.
     - `make -n typ` in a fresh clone, 2026-12-20 (doc/verification.md, Run times)
   * - 19
     - The model command reran the model bench with its five intervals on
       transistors at both slow corners, although the code density needs only the
       block parameters.
     - medium
     - The command runs the block decks alone unless `--agreement` is given, and
       says which it ran.
     - the model command on a fresh clone (doc/verification.md, Run times)
   * - 20
     - The reset row was measured with 2 pF behind VREF's 200 ohm while every other
       deck had 20 pF. With 20 pF, CAP took 27 to 28 ns from 1.13 V, while RESET
       lasted 16 ns, so a conversion after an overflow or RST_N could start off
       VREF, and even from the end of a normal rundown CAP took 15.6 to 16.8 ns.
     - medium
     - One VREF network in every deck (benches/vref.inc), with the source at
       100 ohm; ten RESET cycles after an overflow or RST_N; the reset row from
       60 mV below VREF (55 mV before the comparator was drawn, whose delay grew)
       and an own row from 1.13 V; the VREF condition in the
       datasheet.
     - reset bench (reset_settling, reset_settling_long); logic bench, RESET
       length after trips, overflows and RST_N; recovery bench (reset_recovery)
   * - 21
     - A1's fold sources MA3 and MA4 sat 21 mV from triode (VSD 0.193 V against
       Vdsat 0.172 V at ss_cold), at a fold current of 2.9 uA against the 4.7 uA of
       the comments. Some mismatch samples were in triode.
     - medium
     - MA3 and MA4 W 24, MA10 W 8, MA12 L 2, wider fold cascodes and bias diode;
       comments give the measured currents.
     - loop bench (a1_headroom at every corner, a1_headroom_mismatch over 30
       samples at every corner)
   * - 22
     - At a charge tolerance of 1e-13 or 3e-14 the whole-channel decks moved single
       rundowns by up to 5.4 ns against a reltol 1e-4 reference, and a repeat's
       rundown difference by up to 2.2 ns, because the steps through the gate's
       stop path were 100 ps or more and the charge window moved. Two such errors
       could fill or hide the second-photon row's 0.4 ns.
     - high
     - Time points forced through the 1.8 ns after every photon and stopping edge,
       with chgtol 3e-13 and reltol 1e-3 for the rest, chosen from a table of
       settings on one-conversion decks.
     - doc/simulation_accuracy.md (every rundown within 0.3 ns and every repeat
       difference within 0.1 ns of the reference at tt and ss_cold)
   * - 23
     - The first lean netlist gave each group of parallel fingers one device of the
       summed width. The kit's corner shift of the threshold depends on W, so the
       mirror ratio read 32.234 against 32.024 at ss_cold, a rundown 1.5 ns long
       at 7.8 ns.
     - medium
     - Parallel fingers become one finger taken m times with the kit's mult set to
       the same count, so the corner shift is the finger's and the mismatch is
       drawn at 1/sqrt(m) of a finger's; resistor segments stay as drawn.
     - mirror bench at tt and ss_cold on Magic's extraction and on the lean
       netlist, 2026-12-20 (equal figures); tests/test_lean_netlist.py
   * - 24
     - The model bench ran its five intervals on transistors beside its block
       decks, two ngspice processes on the one core that signoff gives a bench,
       and its 31 charge runs took most of its time. The planted model-row fault
       reruns it at four corners on two cores.
     - medium
     - One deck at a time, and a charge every 250 ps (16 runs). On the 125 ps
       grid the held levels lay within 0.24 mV of a line at tt, 0.03 LSB.
     - model bench in the clean-clone CI run (its cpu_minutes figure)
   * - 25
     - CAP is reset to VREF, inside the comparator's hysteresis, so CMP kept its state
       through RESET: low after a trip, high after an RST_N or an overflow. The first
       conversion after RST_N in mid-rundown then saw no comparator edge during its
       charge, and its rundown moved by 0.110 LSB at ff_hot at reltol 1e-4. At the
       channel's tolerances the same deck read 0.063 LSB.
     - medium
     - comp holds CMP low while RST is high; the recovery bench runs at the
       reference tolerances, because its photons follow BUSY and no time points
       can be placed ahead of them.
     - recovery bench (reset_recovery at ff_hot); accuracy/recovery.sh
   * - 26
     - The comparator's preamp has a gain of 0.99 (diode loads at the pair's gm),
       so the noise estimate integrated the preamp's output alone out to 10 GHz
       and read 0.69 mV rms, while the whole comparator gives about 0.3 mV.
     - low
     - The noise bench takes the comparator's noise at its decision node outb,
       with CMP held high by a source so that the hysteresis stays in pre_n and
       does not close a loop through XMHP, and CAP set where outb sits at mid
       supply; the low-frequency gain refers it to CAP. The timing noise is still
       an estimate from .noise. A preamp with gain is later work on noise.
     - noise bench (timing_noise at tt, 27 and 85 C: 0.32 and 0.34 mV from the
       comparator, 10.3 and 10.6 ps in all, signoff sim of 2026-12-20)
   * - 27
     - Comments and records that the last reading found stale: the power deck's
       tolerance comment, the channel deck's claim of the loosest setting, CI
       times of earlier runs, the model core deck's start-path figure, and the
       schematic core's device count (112, not about 130).
     - low
     - Each corrected where it stands; the README keeps only the results table
       written from the CI run, and the run times and other records are in
       doc/verification.md with the run that made each.
     - reading of benches/power.sp, benches/channel.sp, benches/model/core.sp,
       doc/failures.md and the README
   * - 28
     - The macro was to be listed in place of its four blocks. signoff drops the
       definitions of listed cells only and follows instances through unlisted
       ones, so every bench that holds a block directly (charge, mirror, noise,
       loop, comp, reset, gate and the model's block decks) would have fallen back
       to that block's schematic, the core without its 128 fF on S and 195 fF on
       LEG, and the model would have taken schematic parameters while its
       intervals ran on the macro.
     - high
     - The macro tac is listed beside its four drawn blocks in the models
       configuration and in the model bench's cells, each with its layout and
       extracted keys.
     - CI runs of 2a3f331 and 8f2cd78: signoff's notes name only kit standard cells as
       simulated from their SPICE netlists, and no drawn block; each block
       bench's netlist holds that block's lean extraction
   * - 29
     - The macro's extraction is flat, so it would bring back every finger, dummy
       and resistor segment that the lean netlists of the blocks left out, in every
       long deck, and the release's CPU figures would no longer describe what CI
       runs.
     - high
     - The macro's extraction goes through the same lean netlist (464 devices to
       310). The one-conversion check was repeated on the macro, and CI was timed
       again with the comp, rstmux and tac configurations in it.
     - one-conversion decks on the macro against the reltol 1e-4 reference,
       2026-12-21 (worst rundown move 0.122 ns, repeat difference 0.009 ns;
       doc/simulation_accuracy.md); clean-clone CI runs of d722ead, 2a3f331 and
       8f2cd78 (19.3, 31.9 and 33.9 min, 90.0, 129.7 and 140.8 CPU-min on one
       machine at three speeds; doc/verification.md, Run times)
   * - 30
     - Every bench started from the operating point, so no document gave the
       bias's settling after power-up or a TEST edge.
     - medium
     - Datasheet waits before the first conversion and after TEST changes.
     - make settling, 2026-12-21 (verification records, Bias settling)
