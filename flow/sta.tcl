# Slack of the routed design at each of CORNERS, with the flow's variables (make run RUN_SCRIPT=...)
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# an unconstrained endpoint would leave the slack meaning nothing
set checks {-unconstrained_endpoints -no_clock -no_input_delay -no_output_delay -loops}
if {![check_setup {*}$checks]} {
  check_setup -verbose {*}$checks
  error "check_setup is not clean"
}
report_parasitic_annotation -report_unannotated

foreach corner $::env(CORNERS) {
  foreach {side minmax} {setup max hold min} {
    report_checks -scenes $corner -path_delay $minmax -group_path_count 3 -format full_clock_expanded
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $minmax]
    puts "slack_${corner}_${side} = [format %.4f [sta::time_sta_ui $slack]]"
  }
}
