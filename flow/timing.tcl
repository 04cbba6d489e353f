# Routed ctrl at one corner
set reports $::env(CTRL_REPORTS)

# Load the corner and the routed block
foreach library $::env(CTRL_LIBS) {
  read_liberty $library
}
read_db $::env(CTRL_ODB)

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CTRL_RCX_RULES)
write_spef $reports/ctrl.spef
read_spef $reports/ctrl.spef

# Apply the flow's constraints with the tree built
# The SPEF is read again because loads set after it are timed wrongly until it is.
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)
read_spef $reports/ctrl.spef

# Report slack, size and units
tee -file $reports/units.rpt -quiet {report_units}
report_clock_properties > $reports/clocks.rpt
report_worst_slack -max -digits 3 > $reports/setup.rpt
report_worst_slack -min -digits 3 > $reports/hold.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3 > $reports/setup_paths.rpt
report_checks -path_delay min -group_path_count 5 -digits 3 > $reports/hold_paths.rpt
report_check_types -violators > $reports/violators.rpt
report_cell_usage -file $reports/cells.rpt

# Toggle every net and input 0.1 times a reference cycle
set_power_activity -global -activity 0.1 -clock [get_clocks clk]
set_power_activity -input -activity 0.1 -clock [get_clocks clk]
report_power > $reports/power.rpt
