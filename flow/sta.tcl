# ------------------------------------------------------------------------------
# sta.tcl  --  routed khalba_testmode timed at one Liberty corner
# ------------------------------------------------------------------------------

# inputs from scripts/flow.sh
foreach name {STA_LIB STA_NETLIST STA_SPEF STA_SDC STA_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "sta.tcl: $name is not set"
        exit 1
    }
}

foreach lib $::env(STA_LIB) {
    read_liberty $lib
}
read_verilog $::env(STA_NETLIST)
link_design khalba_testmode
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)
report_parasitic_annotation

# paths for the log
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators
check_setup -verbose

# figures
set corner $::env(STA_CORNER)
puts [format "%s_setup_ns = %.4f" $corner [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "%s_hold_ns = %.4f"  $corner [sta::time_sta_ui [sta::worst_slack_cmd min]]]
exit 0
