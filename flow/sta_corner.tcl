# pa_seq's routed timing at one corner alone: its Liberty only, the flow's extraction, a 5 % derate
# (run by flow/flow.sh: LIB, ODB, SDC, SPEF from the environment)
foreach v {LIB ODB SDC SPEF} {
    if {![info exists ::env($v)] || ![file readable $::env($v)]} {
        puts stderr "sta_corner: $v missing or unreadable"
        exit 1
    }
}
if {[catch {
    read_liberty $::env(LIB)
    read_db $::env(ODB)
    read_sdc $::env(SDC)
    read_spef $::env(SPEF)
    set_propagated_clock [all_clocks]
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
    report_checks -path_delay max -format full_clock_expanded -digits 3
    report_checks -path_delay min -format full_clock_expanded -digits 3
    report_check_types -max_slew -max_capacitance -max_fanout -violators
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
} err]} {
    puts stderr "sta_corner: $err"
    exit 1
}
exit 0
