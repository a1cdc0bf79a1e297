# one corner a session: LIB, ODB, SPEF and SDC from the environment
read_liberty $::env(LIB)
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# drivers that the SPEF misses must be those that drive nothing
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set missing 0
foreach line [split [sta::redirect_string_end] "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} continue
    set net [[sta::find_pin $name] net]
    if {$net eq "NULL"} continue
    if {[llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] > 1} {
        puts "unannotated: $name"
        incr missing
    }
}
puts "unannotated loaded drivers $missing"

sta::redirect_string_begin
check_setup -verbose
set issues [sta::redirect_string_end]
puts $issues
puts "setup issues [regexp -all -line {^Warning} $issues]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "slack setup [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "slack hold [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
