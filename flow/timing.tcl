# Slack of the routed controller at one Liberty corner, from FLOW_ODB, FLOW_SPEF, FLOW_LIB and FLOW_SDC
foreach name {FLOW_ODB FLOW_SPEF FLOW_LIB FLOW_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts stderr "timing: $name is not set or not readable"
        exit 1
    }
}

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# the sign-off's derate, set here too so that it holds whatever the SDC says
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# Every endpoint must be timed, so any complaint of check_setup fails the run
sta::redirect_string_begin
check_setup -verbose
set complaints [string trim [sta::redirect_string_end]]
if {$complaints ne ""} {
    puts stderr "timing: check_setup reports\n$complaints"
    exit 1
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

foreach {figure kind} {setup_slack_ns max hold_slack_ns min} {
    set slack [sta::worst_slack_cmd $kind]
    if {abs($slack) > 1e6} {
        puts stderr "timing: no $kind path was timed"
        exit 1
    }
    puts [format "%s = %.4f" $figure [sta::time_sta_ui $slack]]
}
