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
