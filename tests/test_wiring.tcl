# Wiring report tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root bench wiring.tcl]
harness::read_misses [file join $root signoff pending]
set cases [file join $root tests cases]

proc near {a b} { expr {abs($a - $b) < 1e-9} }

# Sum pieces, and count a coupling inside the group once
puts "-- known netlist"
set caps [wiring::load [file join $cases wiring_known.spice]]
lassign [wiring::group $caps {A B}] each sum
harness::holds known.a [near [dict get $each A] 1.75] "A is [dict get $each A] fF, expected 1.75"
harness::holds known.b [near [dict get $each B] 2.25] "B is [dict get $each B] fF, expected 2.25"
harness::holds known.together [near $sum 3.75] "A and B together are $sum fF, expected 3.75"
lassign [wiring::group $caps {b}] each sum
harness::holds known.lower_case [near $sum 2.25] "b alone is $sum fF, expected 2.25"
lassign [wiring::group $caps {B A}] each sum
harness::holds known.order [near $sum 3.75] "B and A together are $sum fF, expected 3.75"

# Refuse what cannot be read
puts "-- bad input"
harness::refuses missing.file {no netlist} [list wiring::load [file join $cases wiring_absent.spice]]
harness::refuses garbled.value {'1.0q' is not a capacitance} [list wiring::load [file join $cases wiring_garbled.spice]]
harness::refuses short.line {fewer than two nodes} [list wiring::load [file join $cases wiring_short.spice]]
harness::refuses no.capacitors {holds no capacitors} [list wiring::load [file join $cases wiring_none.spice]]
harness::refuses missing.net {net INT2 has no capacitance} [list wiring::group $caps {A INT2}]

# The script exits non-zero on a bad input
puts "-- script exit status"
set failed [catch {exec tclsh [file join $root bench wiring.tcl] [file join $cases wiring_garbled.spice] A} message options]
harness::holds script.garbled [expr {[harness::status $failed $options] == 1}] "exit status [harness::status $failed $options]"
set failed [catch {exec tclsh [file join $root bench wiring.tcl] [file join $cases wiring_known.spice] A B} message options]
harness::holds script.known [expr {[harness::status $failed $options] == 0 && [string match "*together*3.75*" $message]}] $message

harness::expect 12
harness::finish
