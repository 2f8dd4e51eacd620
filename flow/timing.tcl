#------------------------------------------------------------------------------
# timing.tcl  Routed timing of gruvic_control at one corner
#------------------------------------------------------------------------------
# One Liberty corner a session, so that the comparator clocks' latency is not
# mixed between corners.
read_liberty $::env(TIMING_LIBERTY)
read_db      $::env(RESULTS_DIR)/6_final.odb
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(RESULTS_DIR)/6_final.spef

# constraints as read
check_setup -verbose
report_clock_properties
report_clock_latency

# paths
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# comparator clocks
foreach port {cclk_a cclk_b} {
    set enable_pin [lindex [clock_gate_pins $port] 1]
    report_checks -to $enable_pin -path_delay max
    report_checks -to $enable_pin -path_delay min
}
report_checks -from [get_ports {dec_a dec_b}] -path_delay max -format end
report_checks -from [get_ports {dec_a dec_b}] -path_delay min -format end

# figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
