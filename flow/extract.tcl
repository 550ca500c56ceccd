# Routed parasitics for the sign-off sessions: max RC for slow, min RC for fast, nominal for power
set rules_dir $::env(PDK_ROOT)/sky130A/libs.tech/openlane
foreach rc {max min nom} {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $rules_dir/rules.openrcx.sky130A.$rc.calibre
  write_spef $::env(RESULTS_DIR)/6_final_$rc.spef
}
