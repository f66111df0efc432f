# ==============================================================================
# corner.tcl : timing or idle power of the routed trim_sar
# ==============================================================================
# One Liberty a session, so no corner's clock latency mixes with another's.
foreach name {SARFLOW_ODB SARFLOW_SPEF SARFLOW_LIBERTY SARFLOW_SDC SARFLOW_REPORT SARFLOW_TASK} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "corner.tcl: $name is not set"
        exit 1
    }
}

read_liberty $::env(SARFLOW_LIBERTY)
read_db      $::env(SARFLOW_ODB)

# The SPEF is read after the SDC, since a load set later is timed wrongly
# until the parasitics are read again.
set ::clock_tree_built 1
read_sdc  $::env(SARFLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SARFLOW_SPEF)

set report [open $::env(SARFLOW_REPORT) w]

proc record {channel command} {
    puts $channel "# $command"
    puts $channel [string trimright [uplevel #0 [list capture $command]]]
}

proc capture {command} {
    set file [file join [file dirname $::env(SARFLOW_REPORT)] capture.tmp]
    sta::redirect_file_begin $file
    set status [catch {uplevel #0 $command} message]
    sta::redirect_file_end
    set channel [open $file r]
    set text [read $channel]
    close $channel
    file delete $file
    if {$status} { error $message }
    return $text
}

record $report report_units

switch $::env(SARFLOW_TASK) {
    timing {
        record $report {check_setup -verbose}
        record $report {report_worst_slack -max -digits 4}
        record $report {report_worst_slack -min -digits 4}
        record $report {report_checks -path_delay max -format full_clock_expanded -digits 4}
        record $report {report_checks -path_delay min -format full_clock_expanded -digits 4}
    }
    power {
        # HOLD after done: every register keeps its value, rst_n is high,
        # start, cmp and adapt are low, and only the clock tree switches, at
        # the SDC's 100 kHz.
        set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
        set_power_activity -input_ports [get_ports {start cmp adapt}] -activity 0 -duty 0
        set_power_activity -pins [all_registers -output_pins] -activity 0 -duty 0.5
        record $report {report_power -digits 4}
    }
    default {
        puts stderr "corner.tcl: unknown task $::env(SARFLOW_TASK)"
        exit 1
    }
}

close $report
