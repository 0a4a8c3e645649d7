# cuasdac_cal routed timing at one corner

read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Report the worst paths for the log
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the worst slacks in ns
# An unconstrained design gives an infinite slack, which must not pass as a figure.
foreach {name side} {setup_slack max hold_slack min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {abs($slack) > 1e3} {
        puts "error: no $side path timed"
        exit 1
    }
    puts "$name [format %.4f $slack]"
}

# Print the total power in W
# The inputs switch 0.1 times a clk_cal period, and the timer carries that through the logic.
if {$::env(CORNER) eq "typical"} {
    set_power_activity -input -activity 0.1 -duty 0.5
    report_power -digits 6
    puts "total_power [lindex [sta::design_power [sta::cmd_scene]] 3]"
}
