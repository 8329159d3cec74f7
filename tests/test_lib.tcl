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
set base {wn 0.6 wp 1.2 l 0.13 fingers 2 height 0}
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

# Check a height whose minimum depends on the other sizes: the refusal
# of a far too small height names the minimum
proc height_limit {primitive base} {
    global step
    catch {lib::$primitive [dict replace $base height 0.5]} message
    if {![regexp {below its minimum ([0-9.]+) um} $message -> minimum]} {
        harness::holds $primitive.height.minimum_named 0 "no minimum in '$message'"
        return
    }
    set limit [expr {round($minimum * 1000)}]
    puts "-- $primitive height, limit [um $limit] um"
    drawn $primitive.height.at_limit $primitive [dict replace $base height [um $limit]]
    refused_cleanly $primitive.height.below_limit "parameter height = .* below its minimum" \
        $primitive [dict replace $base height [um [expr {$limit - $step}]]]
    drawn $primitive.height.natural $primitive [dict replace $base height 0]
}

set base {wn 0.6 wp 1.2 l 0.13 fingers 1 height 0}
height_limit inverter $base
set base {wn 0.72 wp 1.2 l 0.13 height 0}
height_limit tgate $base

# NAND2
set base {wn 0.6 wp 0.6 l 0.13 height 0}
length_limit nand2 $base wn $contacted
length_limit nand2 $base wp $contacted
length_limit nand2 $base l $length
height_limit nand2 $base
garbage nand2 $base wn

# pull-down
set base {wn 0.3 l 0.13 height 0}
length_limit pulldown $base wn $contacted
length_limit pulldown $base l $length
height_limit pulldown $base
garbage pulldown $base wn

# Metal3 tracks
puts "-- route tracks"
set height 9000
set middle 4500
set pitch [route::pitch]
set tracks [route::tracks $height]
harness::holds route.middle_first [expr {[lindex $tracks 0] == $middle}] "first track at [lindex $tracks 0]"
set edge [expr {[rules::nm M3.b] / 2 + [rules::nm M3.a] / 2}]
harness::holds route.inside [expr {[tcl::mathfunc::min {*}$tracks] >= $edge && [tcl::mathfunc::max {*}$tracks] <= $height - $edge}] "tracks $tracks"
set wide {{1000 0} {9000 0}}
set narrow {{3000 0} {4000 0}}
set apart {{20000 0} {21000 0}}
set chosen [route::assign [list [list A $wide] [list B $narrow]] $height]
harness::holds route.overlap_first [expr {[dict get $chosen A] == $middle && [dict get $chosen B] != $middle}] $chosen
set chosen [route::assign [list [list B $narrow] [list A $wide]] $height]
harness::holds route.overlap_second [expr {[dict get $chosen B] == $middle && [dict get $chosen A] != $middle}] $chosen
set chosen [route::assign [list [list A $wide] [list C $apart]] $height]
harness::holds route.share [expr {[dict get $chosen A] == $middle && [dict get $chosen C] == $middle}] $chosen
set chosen [route::assign [list [list A $wide] [list B $narrow]] $height {A}]
harness::holds route.alone [expr {abs([dict get $chosen B] - $middle) == 2 * $pitch}] $chosen
set chosen [route::assign [list [list A $wide] [list B $narrow]] $height {B}]
harness::holds route.alone_later [expr {abs([dict get $chosen B] - $middle) == 2 * $pitch}] $chosen
set crowd {}
foreach index [lsearch -all $tracks *] {
    lappend crowd [list N$index $wide]
}
harness::accepts route.full [list route::assign $crowd $height]
lappend crowd [list extra $narrow]
harness::refuses route.no_track {no free Metal3 track for net extra} [list route::assign $crowd $height]
harness::refuses route.no_pins {net E has no pins} [list route::assign {{E {}}} $height]
harness::refuses route.twice {net A is listed twice} [list route::assign [list [list A $wide] [list A $apart]] $height]
lassign [route::span {5000}] x0 x1
set least [expr {int(ceil([rules::value M3.d] * 1e6 / [rules::nm M3.a] / 5.0)) * 5}]
harness::holds route.least_area [expr {$x1 - $x0 >= $least}] "track from $x0 to $x1"

# tap strip
set base {length 2.0 kind p}
length_limit tap_strip $base length $contacted
puts "-- tap_strip kind"
drawn tap_strip.kind.n tap_strip [dict replace $base kind n]
refused_cleanly tap_strip.kind.unknown "parameter kind = 'x' is not one of" tap_strip [dict replace $base kind x]
garbage tap_strip $base length

# frame
set base {width 5.0 height 6.0 rail 0.48}
length_limit frame $base width [rules::nm NW.a]
length_limit frame $base height [expr {2 * [rules::nm NW.a]}]
length_limit frame $base rail [rules::nm M1.a]
puts "-- frame height against its rails"
set rails [expr {(2 * [rules::nm NW.a] - [rules::nm M1.b]) / 2 + 100}]
set limit [expr {2 * $rails + [rules::nm M1.b]}]
drawn frame.height.rails_at_limit frame [dict create width 5.0 height [um $limit] rail [um $rails]]
refused_cleanly frame.height.rails_below_limit "parameter height = .* below its minimum" \
    frame [dict create width 5.0 height [um [expr {$limit - $step}]] rail [um $rails]]
garbage frame $base rail

# matched pair
set base {type n w 1.0 l 0.13 fingers 2 dummies 1}
length_limit matched_pair $base w $contacted
length_limit matched_pair $base l $length
puts "-- matched_pair counts and type"
drawn matched_pair.fingers.at_limit matched_pair [dict replace $base fingers 2]
drawn matched_pair.fingers.four matched_pair [dict replace $base fingers 4]
refused_cleanly matched_pair.fingers.below_limit "parameter fingers = 0 is below its minimum 2" matched_pair [dict replace $base fingers 0]
refused_cleanly matched_pair.fingers.odd "parameter fingers = 3 is not even" matched_pair [dict replace $base fingers 3]
drawn matched_pair.dummies.at_limit matched_pair [dict replace $base dummies 1]
drawn matched_pair.dummies.two matched_pair [dict replace $base dummies 2]
refused_cleanly matched_pair.dummies.zero "parameter dummies = 0 is below its minimum 1" matched_pair [dict replace $base dummies 0]
drawn matched_pair.type.p matched_pair [dict replace $base type p]
refused_cleanly matched_pair.type.unknown "parameter type = 'q' is not one of" matched_pair [dict replace $base type q]
garbage matched_pair $base w

# same parameters give the same cell
puts "-- cell names"
set first [lib::inverter {wn 0.5 wp 1.0 l 0.13 fingers 2}]
set second [lib::inverter {wn 0.50 wp 1 l 0.130 fingers 2}]
harness::holds names.same_sizes [expr {$first eq $second}] "$first differs from $second"
harness::holds names.sizes_in_name [expr {$first eq "inv_wn0p5_wp1_l0p13_fingers2_height0"}] "got $first"

# missing cells
puts "-- missing cells"
harness::refuses missing.fact "no cell nocell was drawn" {lib::fact nocell ports}
top::begin test_top
harness::refuses missing.place "no cell nocell was drawn" {top::place nocell 0 0}
harness::refuses missing.top_twice "top cell test_top exists already" {top::begin test_top}
set facts [file join $root build tests import]
file mkdir $facts
harness::refuses import.missing {no .*nocell.gds} [list top::import $facts nocell]
set channel [open [file join $facts garbled.gds] w]
close $channel
set channel [open [file join $facts garbled.facts] w]
puts $channel "ports \{"
close $channel
harness::refuses import.garbled {holds no ports and outline} [list top::import $facts garbled]

# sizes read from a schematic
puts "-- schematic sizes"
set cases [file join $root tests cases sizes]
set found [harness::accepts sizes.good [list sch::sizes [file join $cases good.sch]]]
harness::holds sizes.good.count [expr {[dict size $found] == 4}] "read [dict size $found] instances, expected 4"
if {[dict size $found] == 4} {
    harness::holds sizes.inverter.per_finger \
        [expr {[dict get $found xa sizes] eq {wn 0.3 wp 0.625 l 0.13 fingers 2}}] [dict get $found xa sizes]
    harness::holds sizes.tgate [expr {[dict get $found xt] eq {primitive tgate sizes {wn 0.72 wp 1.2 l 0.25}}}] \
        [dict get $found xt]
    harness::holds sizes.nmos_pulldown \
        [expr {[dict get $found xh] eq {primitive pulldown sizes {wn 0.3 l 0.13}}}] [dict get $found xh]
    harness::holds sizes.nand2 [expr {[dict get $found xn sizes] eq {wn 0.9 wp 0.9 l 0.13}}] [dict get $found xn sizes]
}
harness::refuses sizes.missing "cannot read it" [list sch::sizes [file join $cases nofile.sch]]
foreach {case pattern} {
    garbled {xa has wn = '0.6x', not a positive number}
    no_length {xt has no l}
    fraction {xa has ng = '1.5', not a whole number}
    twice {instance xa appears twice}
    unknown {unknown primitive symbol nor2}
    empty {no primitive instance}
    unclosed {no attribute block}
    zero {xn has wp = '0', not a positive number}
} {
    harness::refuses sizes.$case $pattern [list sch::sizes [file join $cases $case.sch]]
}
harness::refuses sizes.row_missing "no instance xz" [list sch::row $found {xa xz}]
harness::refuses sizes.unplaced {instances not placed: xh, xn} [list sch::all_placed $found {{xa} {xt}}]
harness::refuses sizes.placed_twice "instance xa is placed twice" [list sch::all_placed $found {{xa xt} {xa xn xh}}]
harness::accepts sizes.all_placed [list sch::all_placed $found {{xa xt} {xn xh}}]
set real [harness::accepts sizes.delay_cell [list sch::sizes [file join $root xschem delay_cell.sch]]]
harness::holds sizes.delay_cell.count [expr {[dict size $real] == 38}] "read [dict size $real] instances, expected 38"

# benches drive and load the cell with copies of its own stages
set copies {xd1 xo1 xd2 xo2 xl0 xv0 xl1a xv1a xl2 xv2}
foreach bench {delay swing} {
    set found [harness::accepts sizes.bench_$bench [list sch::sizes [file join $root bench $bench.sch]]]
    if {$found ne {}} {
        set differences [sch::copies $real $found $copies]
        harness::holds sizes.copies.$bench [expr {$differences eq {}}] [join $differences {; }]
    }
}

# the chained swing deck copies the driver only, its load is a whole cell
set chained [harness::accepts sizes.bench_swing_chain [list sch::sizes [file join $root bench swing_chain.sch]]]
if {$chained ne {}} {
    set differences [sch::copies $real $chained {xd1 xo1 xd2 xo2}]
    harness::holds sizes.copies.swing_chain [expr {$differences eq {}}] [join $differences {; }]
}
set changed [dict replace $real xo1 [dict replace [dict get $real xo1] sizes {wn 0.3 wp 0.6 l 0.13 fingers 3}]]
harness::holds sizes.copies.original_differs [expr {[llength [sch::copies $changed $found {xd1 xo1 xd2 xo2}]] == 1}] \
    "a changed original was not reported"
set changed [dict replace $found xd2 [dict replace [dict get $found xd2] sizes {wn 0.3 wp 0.6 l 0.13 fingers 3}]]
harness::holds sizes.copies.copy_differs [expr {[llength [sch::copies $real $changed {xd1 xo1 xd2 xo2}]] == 1}] \
    "a changed copy was not reported"
harness::refuses sizes.copies.missing "no instance xq" [list sch::copies $real $real {xq xo1}]

# layout scripts that fail must exit non-zero and write no GDS
puts "-- layout scripts"
set out [file join $root build tests layout]
file mkdir $out
foreach {case expected} {layout_ok 0 layout_error 1 layout_unknown_cell 1} {
    file delete -force [file join $out $case.gds]
    set failed [catch {exec env LAYOUT_OUT=$out magic -dnull -noconsole -rcfile $env(MAGICRC) \
        [file join $root tests cases $case.tcl] >& [file join $out $case.log]} message options]
    set status [harness::status $failed $options]
    harness::holds script.$case.status [expr {$status == $expected}] "exit status $status, expected $expected"
    set written [file exists [file join $out $case.gds]]
    harness::holds script.$case.gds [expr {$written == ($expected == 0)}] "GDS written: $written"
}

harness::expect 297
harness::finish
