# Final timing at one corner

# Load the routed design
foreach library $::env(FLOW_LIBRARIES) {
    read_liberty $library
}
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 1
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 1
check_setup -verbose

# Stop on an unclocked register, a register on two clocks or a loop
if { ![check_setup -verbose -no_clock -multiple_clock -loops -generated_clocks] } {
    puts "the timing setup has an unclocked register, a register on two clocks or a loop"
    exit 1
}

# Count the logic cells
# Tap, tie and filler cells have LEF classes of their own and are not counted.
set cells 0
set registers 0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if { [$master getType] != "CORE" } {
        continue
    }
    incr cells
    if { [$master isSequential] } {
        incr registers
    }
}
puts "cells = $cells, registers $registers"

# Print the worst slack in ps
foreach {name check} {setup max hold min} {
    set slack [expr { [sta::worst_slack_cmd $check] * 1e12 }]
    if { abs($slack) > 1e9 } {
        puts "no constrained path for $name"
        exit 1
    }
    puts [format "corner_%s_slack_ps = %.1f" $name $slack]
}
