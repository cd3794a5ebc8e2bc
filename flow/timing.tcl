# Timing and power of the routed logic at one corner, with that corner's Liberty alone
# Run through the flow's make target "run", so the platform's variables are set.

set corner $::env(HAVRIK_CORNER)
set library_lists {slow SLOW_LIB_FILES fast FAST_LIB_FILES typical TC_NLDM_LIB_FILES}
if {![dict exists $library_lists $corner]} {
    error "unknown corner $corner"
}

# Design
source $::env(PLATFORM_DIR)/liberty_suppressions.tcl
foreach library $::env([dict get $library_lists $corner]) {
    read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
source $::env(HAVRIK_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

puts "== units"
report_units
puts "== period"
puts "ref_clk [get_property [get_clocks ref_clk] period]"

# Slack over every endpoint
puts "== setup"
report_checks -path_delay max -group_path_count 100000 -endpoint_path_count 1 -format end -digits 4
puts "== hold"
report_checks -path_delay min -group_path_count 100000 -endpoint_path_count 1 -format end -digits 4

# Derate
source [file join [file dirname $::env(HAVRIK_SDC)] derate.tcl]

if {$corner eq "typical"} {
    # Activity in lock, in transitions per reference cycle
    set_power_activity -input -activity $::env(HAVRIK_INPUT_ACTIVITY) -clock [get_clocks ref_clk]
    set_power_activity -pins [all_registers -output_pins] -activity $::env(HAVRIK_REGISTER_ACTIVITY) \
        -clock [get_clocks ref_clk]
    puts "== power"
    report_power -digits 6
    puts "== area"
    report_cell_usage
}
puts "== end"
