# Guard ring check tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
harness::read_misses [file join $root signoff pending]
cd $root

set cases [file join tests cases rings]
set out [file join build tests rings]
set magic [list magic -dnull -noconsole -rcfile $env(MAGICRC)]
file delete -force $out
file mkdir $out

# Case, expected verdict, and a pattern of what the check must print
set expected {
    ring_closed           pass {1 gates, 1 inside closed rings, 1 rings checked, 1 gates expected}
    ring_edge_cut         fail {nmos gate at .* has no closed p\+ ring}
    ring_gap_one_step     fail {nmos gate at .* has no closed p\+ ring}
    pmos_ring_p           fail {pmos gate at .* has no closed n\+ ring}
    ring_no_contacts      fail {nmos gate at .* is in a p\+ ring with no contact}
    ring_shared_neighbour pass {2 gates, 2 inside closed rings, 2 rings checked, 2 gates expected}
    ring_abutting         pass {4 gates, 4 inside closed rings, 4 rings checked, 4 gates expected}
    ring_split_cells      pass {1 gates, 1 inside closed rings, 1 rings checked, 1 gates expected}
    ring_nested_inner_no_contacts pass {1 gates, 1 inside closed rings, 1 rings checked, 1 gates expected}
    ring_nested_outer_no_contacts pass {1 gates, 1 inside closed rings, 1 rings checked, 1 gates expected}
    ring_nested_outer_drawn_first pass {1 gates, 1 inside closed rings, 1 rings checked, 1 gates expected}
    ring_nested_both_contacts pass {1 gates, 1 inside closed rings, 1 rings checked, 1 gates expected}
    ring_nested_gate_between pass {2 gates, 2 inside closed rings, 2 rings checked, 2 gates expected}
    ring_gate_on_outline_edge fail {2 gates, 1 inside closed rings, 1 rings checked, 2 gates expected; nmos gate at \(-0\.510, -0\.280\) um has no closed p\+ ring$}
    ring_bent_gate_corner fail {2 gates, 1 inside closed rings, 1 rings checked, 2 gates expected; nmos gate at \(-0\.410, -0\.280\) um has no closed p\+ ring$}
    gds_missing           fail {no GDS}
    gds_empty             fail {empty GDS}
    gds_truncated         fail {truncated GDS}
    gds_wrong_top         fail {cell gds_wrong_top is not in}
    count_differs         fail {2 gates, 2 inside closed rings, 2 rings checked, 3 gates expected; the gate count differs}
    no_count              fail {declares no transistor count}
}

# Draw every case
puts "-- drawing the cases"
foreach {case verdict pattern} $expected {
    if {[catch {exec env LAYOUT_OUT=$out {*}$magic [file join $cases $case.tcl] >& [file join $out $case.log]} message]} {
        harness::holds draw.$case 0 "layout script failed: $message"
    }
}

# Damage the GDS of the input cases
set gds [file join $out gds_missing.gds]
file delete $gds
close [open [file join $out gds_empty.gds] w]
set channel [open [file join $out gds_truncated.gds] rb]
set bytes [read $channel]
close $channel
set channel [open [file join $out gds_truncated.gds] wb]
puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] / 2}]]
close $channel
file copy -force [file join $out ring_closed.gds] [file join $out gds_wrong_top.gds]

# Run the check on each case alone
puts "-- checking the cases"
foreach {case verdict pattern} $expected {
    set failed [catch {exec env RINGS_LAYOUTS=$cases RINGS_GDS=$out RINGS_ONLY=$case {*}$magic lib/check_rings.tcl 2>@1} output options]
    set status [harness::status $failed $options]
    set line [lindex [regexp -all -inline -line {^(?:pass|FAIL)  rings.*$} $output] 0]
    puts "      $case: $line"
    harness::holds rings.$case.verdict [expr {$verdict eq "pass" ? $status == 0 : $status == 1}] \
        "exit status $status, expected $verdict"
    harness::holds rings.$case.message [regexp -- $pattern $line] "printed '$line'"
}

# The whole check over every case must stop on the script without a count
puts "-- checking all cases together"
set failed [catch {exec env RINGS_LAYOUTS=$cases RINGS_GDS=$out {*}$magic lib/check_rings.tcl 2>@1} output options]
set status [harness::status $failed $options]
harness::holds rings.all.status [expr {$status == 1}] "exit status $status"
harness::holds rings.all.no_count [regexp {declares no transistor count} $output] "a script without a count was not refused"

harness::expect 44
harness::finish
