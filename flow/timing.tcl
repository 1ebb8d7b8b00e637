# ROUTED DESIGN, ONE LIBRARY
read_db $::env(FINAL_ODB)
read_liberty $::env(LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(KINDLY_LOAD_SDC)
read_spef $::env(FINAL_SPEF)

set sta_recovery_removal_checks_enabled 1
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SLACK
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
report_checks -path_delay min -digits 3
report_checks -path_delay max -digits 3

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ne "SIGNAL"} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "unrouted_nets = $unrouted"
