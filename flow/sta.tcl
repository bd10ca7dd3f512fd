# One corner alone on the routed netlist with its extracted parasitics

read_liberty $::env(STA_LIBERTY)
read_verilog $::env(FLOW_RESULTS)/6_final.v
link_design ptk_trim_search
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# 5% on-chip variation
foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early $kind 0.95
  set_timing_derate -late $kind 1.05
}

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures for figures.py
set figures [open $::env(STA_FIGURES) w]
puts $figures "corner $::env(STA_CORNER)"
puts $figures "endpoints [llength [sta::endpoints]]"
puts $figures "registers [llength [all_registers]]"
puts $figures "clocked_registers [llength [all_registers -clock [all_clocks]]]"
puts $figures "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $figures "hold_slack_ns [format %.4f [worst_slack -min]]"
close $figures
