# Sign-off session of the routed controller: one corner's timing, or typical power with activity
set sdc_corner $::env(FLOW_CORNER)
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design ctrl
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

if {[info exists ::env(FLOW_VCD)]} {
  read_vcd -scope $::env(FLOW_SCOPE) $::env(FLOW_VCD)
  report_activity_annotation > $::env(FLOW_REPORT)
  report_power -digits 6 >> $::env(FLOW_REPORT)
} else {
  report_checks -path_delay max -fields {slew cap fanout} -digits 3 > $::env(FLOW_REPORT)
  report_checks -path_delay min -fields {slew cap fanout} -digits 3 >> $::env(FLOW_REPORT)
  report_checks -from [get_ports stop] -path_delay min -digits 3 >> $::env(FLOW_REPORT)
  report_check_types -violators >> $::env(FLOW_REPORT)
  report_worst_slack -max -digits 4 >> $::env(FLOW_REPORT)
  report_worst_slack -min -digits 4 >> $::env(FLOW_REPORT)
}
