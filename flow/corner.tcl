# Timing of the routed sequencer at one corner, or its antenna check

read_db $::env(KASH_ODB)

if {$::env(KASH_CHECK) eq "antenna"} {
    check_antennas
    exit
}

puts "library $::env(KASH_LIBERTY)"
read_liberty $::env(KASH_LIBERTY)
read_sdc $::env(KASH_SDC)
set_propagated_clock [all_clocks]

# The flow's OpenRCX extraction has one RC model, so both corners share it.
puts "parasitics $::env(KASH_SPEF)"
read_spef $::env(KASH_SPEF)

# Unannotated drivers with no load (a tie cell's spare output, the tree's dummy
# loads, a half adder's unused sum) are left out of the count.
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts -nonewline $annotation
set unannotated 0
foreach line [split $annotation "\n"] {
    if {![string match " *" $line]} continue
    set pin [get_pins -quiet [string trim $line]]
    if {$pin ne ""} {
        set net [$pin net]
        if {$net eq "NULL"} continue
        set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
        set ports [get_ports -quiet -of_objects $net -filter "direction == output"]
        if {$loads eq "" && $ports eq ""} continue
    }
    incr unannotated
}
puts "unannotated loaded drivers $unannotated"

# 5% derate
foreach type {-cell_delay -net_delay} {
    set_timing_derate -early $type 0.95
    set_timing_derate -late $type 1.05
}
puts "derate early 0.95 late 1.05"

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "check types begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "check types end"

# The pins on each input port's net, so that a violator can be traced to its port
foreach port [get_ports -quiet [all_inputs]] {
    set net [get_nets -quiet [get_full_name $port]]
    set pins {}
    if {$net ne ""} {
        foreach pin [get_pins -quiet -of_objects $net] { lappend pins [get_full_name $pin] }
    }
    puts "port [get_full_name $port] loads [lsort $pins]"
}

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
