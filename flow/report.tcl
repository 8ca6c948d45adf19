# hs_decim timing and power of the routed layout, one Liberty corner a session

read_db $::env(REPORT_ODB)
read_liberty $::env(REPORT_LIBERTY)
read_sdc $::env(REPORT_SDC)
read_spef $::env(REPORT_SPEF)

# Print the worst paths and the slacks in ns
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "report setup_slack_ns [worst_slack -max]"
puts "report hold_slack_ns [worst_slack -min]"

# Write the constraints back, so the derate that was applied can be read
write_sdc $::env(REPORT_READBACK)

# Count the logic cells, leaving out fill and tap cells
set logic_cells 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {![string match sg13g2_fill_* $master] && ![string match sg13g2_decap_* $master]} {
        incr logic_cells
    }
}
puts "report cells $logic_cells"

report_power
