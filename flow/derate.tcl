# Derate of the worst setup and hold paths, sourced after the SDC
# Each path is reported derated, then again over the same pins with the derate removed, and
# the bench compares the cell arcs of the two. Only register-to-register paths are taken,
# because a path from a port, such as rst_n's recovery path before the reset tree is built,
# can have no cell arc at all.

proc pinned {path_end} {
    set pins [lmap point [get_property $path_end points] {get_property $point pin}]
    set through {}
    foreach pin [lrange $pins 1 end-1] {
        lappend through -through $pin
    }
    return [list -from [lindex $pins 0] {*}$through -to [lindex $pins end]]
}

set worst_late [pinned [lindex [find_timing_paths -path_delay max -sort_by_slack -from [all_registers -clock_pins] -to [all_registers -data_pins]] 0]]
set worst_early [pinned [lindex [find_timing_paths -path_delay min -sort_by_slack -from [all_registers -clock_pins] -to [all_registers -data_pins]] 0]]
foreach derate {derated plain} {
    if {$derate eq "plain"} {
        unset_timing_derate
    }
    puts "== late $derate"
    report_checks -path_delay max {*}$worst_late -format full -fields {input_pin} -digits 6
    puts "== early $derate"
    report_checks -path_delay min {*}$worst_early -format full -fields {input_pin} -digits 6
}
