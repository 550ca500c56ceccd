# Conversion controller at 250 MHz; port delays count from the ideal CLK edge at the pin

create_clock -name clk -period 4.0 [get_ports clk]

# 5 % on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Corner figures of the interval gate's dfrtp_1 flip-flops, {min max} in ns, from
# the kit's Liberty with 0.1 ns at CLK and 5 to 15 fF on Q. The sign-off sessions
# set sdc_corner; the flow loads both corners at once and takes the extremes.
set gate_clock_to_q {slow {0.63 0.82} typical {0.31 0.40} fast {0.20 0.26}}
set gate_removal {slow 0.66 typical 0.34 fast 0.22}
if {[info exists ::sdc_corner]} {
  set clock_to_q_min [lindex [dict get $gate_clock_to_q $::sdc_corner] 0]
  set clock_to_q_max [lindex [dict get $gate_clock_to_q $::sdc_corner] 1]
  set removal [dict get $gate_removal $::sdc_corner]
} else {
  set clock_to_q_min [lindex [dict get $gate_clock_to_q fast] 0]
  set clock_to_q_max [lindex [dict get $gate_clock_to_q slow] 1]
  set removal [dict get $gate_removal slow]
}

# Drive and load
set asynchronous {}
foreach port [all_inputs -no_clocks] {
  if {[get_name $port] ne "stop"} { lappend asynchronous $port }
}
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $asynchronous
set_input_transition 0.15 [get_ports stop]
set_load 0.02 [all_outputs]

# STOP
# FF2 of the gate is clocked by CLK at the pin, without the controller's clock
# tree, so STOP leaves one clock-to-Q after the ideal edge while our own flops
# see that edge one tree delay later. This is the hold check that matters.
set_input_delay -clock clk -min $clock_to_q_min [get_ports stop]
set_input_delay -clock clk -max $clock_to_q_max [get_ports stop]

# Asynchronous inputs
# START, CMP, TEST and TSTART enter two-flop synchronisers, and RST_N clears and
# releases every flop. Rather than a false path, each gets a max delay of half a
# period to the first flop, so that its wire stays short, and no hold check.
set_input_delay -clock clk 0 $asynchronous
set_max_delay 2.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# Outputs
# CODE, VALID, BUSY, OVF and TDO are taken on CLK by the logic beside the channel,
# which we give 1 ns of the period (wire and its setup) and no hold demand. HOLD and
# TMODE go to the gate, where no edge samples them, and get the same budget.
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ARM releases the gate's flip-flops, and FF2 takes that release on CLK at the pin.
# The kit's dfrtp_1 has a negative recovery time, so -max only keeps 0.5 ns for the
# wire. -min is its removal time: ARM must not rise sooner than that after the edge.
set_output_delay -clock clk -max 0.5 [get_ports arm]
set_output_delay -clock clk -min [expr {-$removal}] [get_ports arm]
