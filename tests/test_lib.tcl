# Primitive library parameter tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib library.tcl]
source [file join $root tests harness.tcl]
harness::read_misses [file join $root signoff pending]

proc um {nm_value} { format %g [expr {$nm_value / 1000.0}] }
set step [rules::nm grid]

# Call a primitive and check that a refusal drew no cell
proc refused_cleanly {name pattern primitive given} {
    set before [lsort [cellname list allcells]]
    harness::refuses $name $pattern [list lib::$primitive $given]
    set after [lsort [cellname list allcells]]
    harness::holds "$name.no_cell" [expr {$after eq $before}] "a refused call left a cell"
}

# Call a primitive and check that it drew a cell with shapes in it
proc drawn {name primitive given} {
    set cell [harness::accepts $name [list lib::$primitive $given]]
    if {$cell ne {} && ([cellname list exists $cell] ne "0")} {
        load $cell
        select top cell
        lassign [box values] x0 y0 x1 y1
        harness::holds "$name.not_empty" [expr {$x1 > $x0 && $y1 > $y0}] "cell $cell is empty"
    }
}

# Check a length parameter at its limit and one grid step below it
proc length_limit {primitive base name limit} {
    global step
    puts "-- $primitive $name, limit [um $limit] um"
    drawn $primitive.$name.at_limit $primitive [dict replace $base $name [um $limit]]
    refused_cleanly $primitive.$name.below_limit "parameter $name = .* below its minimum" \
        $primitive [dict replace $base $name [um [expr {$limit - $step}]]]
}

# Check the faults every primitive must refuse
proc garbage {primitive base name} {
    puts "-- $primitive unknown, garbled and off-grid values"
    refused_cleanly $primitive.unknown "unknown parameter colour" $primitive [dict replace $base colour red]
    refused_cleanly $primitive.$name.garbled "parameter $name is not a number" $primitive [dict replace $base $name 0.3x]
    refused_cleanly $primitive.$name.empty "parameter $name is not a number" $primitive [dict replace $base $name {}]
    refused_cleanly $primitive.$name.off_grid "parameter $name = .* off the" $primitive [dict replace $base $name 0.3012]
    refused_cleanly $primitive.odd_list "must be a dict" $primitive [list $name]
}

set contacted [rules::contacted_width]
set length [rules::min_l]

# inverter
set base {wn 0.6 wp 1.2 l 0.13 fingers 2}
length_limit inverter $base wn $contacted
length_limit inverter $base wp $contacted
length_limit inverter $base l $length
puts "-- inverter fingers"
drawn inverter.fingers.at_limit inverter [dict replace $base fingers 1]
refused_cleanly inverter.fingers.zero "parameter fingers = 0 is below its minimum 1" inverter [dict replace $base fingers 0]
refused_cleanly inverter.fingers.fraction "parameter fingers is not a whole number" inverter [dict replace $base fingers 1.5]
garbage inverter $base wn

# transmission gate
set base {wn 0.72 wp 1.2 l 0.13}
length_limit tgate $base wn $contacted
length_limit tgate $base wp $contacted
length_limit tgate $base l $length
garbage tgate $base wp

# bare transistor
set base {type n w 1.0 l 0.13}
length_limit transistor $base w $contacted
length_limit transistor $base l $length
puts "-- transistor type"
drawn transistor.type.p transistor [dict replace $base type p]
refused_cleanly transistor.type.unknown "parameter type = 'q' is not one of" transistor [dict replace $base type q]
garbage transistor $base w

# guard ring
set base {kind p width 1.0 height 1.0 ring 0.3}
length_limit guard_ring $base width [ring::min_inner]
length_limit guard_ring $base height [ring::min_inner]
length_limit guard_ring $base ring [ring::min_width]
puts "-- guard_ring kind"
drawn guard_ring.kind.n guard_ring [dict replace $base kind n]
refused_cleanly guard_ring.kind.unknown "parameter kind = 'x' is not one of" guard_ring [dict replace $base kind x]
garbage guard_ring $base height

# same parameters give the same cell
puts "-- cell names"
set first [lib::inverter {wn 0.5 wp 1.0 l 0.13 fingers 2}]
set second [lib::inverter {wn 0.50 wp 1 l 0.130 fingers 2}]
harness::holds names.same_sizes [expr {$first eq $second}] "$first differs from $second"
harness::holds names.sizes_in_name [expr {$first eq "inv_wn0p5_wp1_l0p13_fingers2"}] "got $first"

# missing cells
puts "-- missing cells"
harness::refuses missing.fact "no cell nocell was drawn" {lib::fact nocell ports}
top::begin test_top
harness::refuses missing.place "no cell nocell was drawn" {top::place nocell 0 0}
harness::refuses missing.top_twice "top cell test_top exists already" {top::begin test_top}

# layout scripts that fail must exit non-zero and write no GDS
puts "-- layout scripts"
set out [file join $root build tests layout]
file mkdir $out
foreach {case expected} {layout_ok 0 layout_error 1 layout_unknown_cell 1} {
    file delete -force [file join $out $case.gds]
    set status 0
    if {[catch {exec env LAYOUT_OUT=$out magic -dnull -noconsole -rcfile $env(MAGICRC) \
            [file join $root tests cases $case.tcl] >& [file join $out $case.log]} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : -1}]
    }
    harness::holds script.$case.status [expr {$status == $expected}] "exit status $status, expected $expected"
    set written [file exists [file join $out $case.gds]]
    harness::holds script.$case.gds [expr {$written == ($expected == 0)}] "GDS written: $written"
}

harness::finish
