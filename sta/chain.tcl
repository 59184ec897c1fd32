foreach name {liberty verilog spef} {
    set path [set $name]
    if {![file readable $path]} {
        puts "chain: cannot read the $name $path"
        exit 1
    }
}
read_liberty $liberty
read_verilog $verilog
link_design chain
read_spef $spef
set_cmd_units -time ps -capacitance fF
report_parasitic_annotation

# the open end carries the first stage's pin, whose wire is in the SPEF
set_load -rise $rise_load [get_ports y]
set_load -fall $fall_load [get_ports y]

# the ring's first stage sees the last stage's edge, so the input slew of each edge
# is set to the output slew of the same edge until neither moves by 0.1 ps
set rise_slew $start_slew
set fall_slew $start_slew
set converged 0
for {set pass 1} {$pass <= $passes} {incr pass} {
    set_input_transition -rise $rise_slew [get_ports a]
    set_input_transition -fall $fall_slew [get_ports a]
    set next_rise [get_property [get_ports y] slew_max_rise]
    set next_fall [get_property [get_ports y] slew_max_fall]
    puts "chain: pass $pass input slews $rise_slew $fall_slew ps, output slews $next_rise $next_fall ps"
    set moved [expr {max(abs($next_rise - $rise_slew), abs($next_fall - $fall_slew))}]
    set rise_slew $next_rise
    set fall_slew $next_fall
    if {$moved < 0.1} {
        set converged $pass
        break
    }
}
if {!$converged} {
    puts "chain: the input slews still moved by $moved ps after $passes passes"
    exit 1
}
set_input_transition -rise $rise_slew [get_ports a]
set_input_transition -fall $fall_slew [get_ports a]
puts "chain: converged after $converged passes"
report_checks -rise_from [get_ports a] -to [get_ports y] -unconstrained -digits 6 -fields {slew cap input_pins}
report_checks -fall_from [get_ports a] -to [get_ports y] -unconstrained -digits 6 -fields {slew cap input_pins}
