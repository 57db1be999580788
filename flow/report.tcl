# ----------------------------------------------------------------------------
# report.tcl   timing and power of the routed sequencer
# ----------------------------------------------------------------------------

set results $::env(RESULTS_DIR)
set report  $::env(REPORT_FILE)
set corner  $::env(REPORT_CORNER)

proc section {title} {
    set file [open $::report a]
    puts $file "\n==== $title"
    close $file
}

# ----------------------------------------------------------------------------
# Routed design at one corner
# ----------------------------------------------------------------------------
# One corner's Liberty per session, so every figure below belongs to it.
read_liberty $::env(REPORT_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

close [open $report w]
section "corner $corner"

# ----------------------------------------------------------------------------
# Constraints as read
# ----------------------------------------------------------------------------
set written [file rootname $report].sdc
write_sdc $written
section "timing derate"
set input [open $written]
set lines [split [read $input] "\n"]
close $input
set file [open $report a]
foreach line $lines {
    if {[string match "set_timing_derate*" $line]} {
        puts $file $line
    }
}
close $file

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
section "worst slack"
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report

# ----------------------------------------------------------------------------
# Switch line arrivals
# ----------------------------------------------------------------------------
set switches [get_ports {fb sin sout sel[*]}]
foreach delay {max min} {
    foreach edge {rise fall} {
        section "arrival $delay $edge"
        report_checks -path_delay $delay -${edge}_to $switches -format end \
            -group_path_count 100 -endpoint_path_count 1 -digits 4 >> $report
    }
}

# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------
# Inputs toggle at 0.1 per clock cycle, and OpenSTA carries the activity
# through the registers and gates.
set_power_activity -input -activity 0.1 -duty 0.5
section "power"
report_power -digits 4 >> $report
