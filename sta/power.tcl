# an ideal clock's slew is zero, and report_power would take it in place of the chain's own
# slews, so the clock is propagated
create_clock -name ring -period $period [get_ports a]
set_propagated_clock [get_clocks ring]

# set per pin, because -global would also toggle the tied inputs, which OpenSTA does not
# take for constants
set_power_activity -pins [get_pins [list x*/$driven x*/$output]] -activity 2 -duty 0.5
foreach {pin level} $ties {
    set_power_activity -pins [get_pins x*/$pin] -activity 0 -duty $level
}

report_power -digits 6
report_power -instances [get_cells x$stage] -digits 6
