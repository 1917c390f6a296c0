foreach liberty $::env(STA_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(STA_ODB)
read_spef $::env(STA_SPEF)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

report_parasitic_annotation
puts "clock period [format %.4f [get_property [get_clocks clk] period]]"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
