# Delay model tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root model check_model.tcl]
source [file join $root model refit.tcl]
harness::read_misses [file join $root signoff pending]
cd $root

set out [file join build tests model]
file delete -force $out
file mkdir $out

# Table I values in ps, ohm and fF
set table1 {tau0 11 tau3 12 tau5 14 r0 600 r1 700 c 1}
dict with table1 {}
set r0c [expr {1e-3 * $r0 * $c}]
set r1c [expr {1e-3 * $r1 * $c}]
set delta_a [expr {$tau0 + 2 * $tau3 + $tau5}]
set delta_c [expr {3 * $tau0 + 2 * $tau3 + $tau5}]

# Closed forms A(t), B(t) and C(t) of Table I
proc closed_a {t} {
    global delta_a r0c
    if {$t <= $delta_a} {return 0.0}
    expr {1.0 - exp(-($t - $delta_a) / $r0c)}
}

proc closed_b {t} {
    global delta_a r0 r1 r0c r1c
    if {$t <= $delta_a} {return 0.0}
    set x [expr {$t - $delta_a}]
    expr {1.0 - ($r0 * exp(-$x / $r0c) - $r1 * exp(-$x / $r1c)) / ($r0 - $r1)}
}

proc closed_c {t} {
    global delta_c r1c
    if {$t <= $delta_c} {return 0.0}
    set x [expr {($t - $delta_c) / $r1c}]
    expr {1.0 - exp(-$x) * (1.0 + $x)}
}

# Bisect a rising closed form to its half crossing
proc half {form low high} {
    while {$high - $low > 1e-9} {
        set middle [expr {($low + $high) / 2.0}]
        if {[$form $middle] < 0.5} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# Table I against the model. Both sides are the same functions in double
# precision, the model's written as partial fractions over its poles, so they
# differ by rounding only. 1e-9 of the step leaves room for that and is far
# under the 1e-3 that a 0.1% change of C makes near the crossing.
puts "-- Table I, codes 5, 7 and 9"
set times {}
for {set i 0} {$i <= 1000} {incr i} {
    lappend times [expr {40.0 + 0.05 * $i}]
}
foreach {number code form} {5 0010 closed_a 7 1001 closed_b 9 0101 closed_c} {
    set worst 0.0
    foreach t $times value [delay_model::response $code $table1 $times] {
        set worst [expr {max($worst, abs($value - [$form $t]))}]
    }
    harness::holds table1.code$number.response [expr {$worst <= 1e-9}] "largest difference $worst at [llength $times] points"
    set crossing [delay_model::crossing $code $table1]
    set expected [half $form 40.0 90.0]
    puts [format "      code %d (%s): largest difference %.2g, model crosses at %.4f ps, closed form at %.4f ps" \
        $number $code $worst $crossing $expected]
    harness::holds table1.code$number.crossing [expr {abs($crossing - $expected) <= 1e-6}] "$crossing ps against $expected ps"
}

# Hand values: code 5 crosses ln 2 R0 C after its pure delay
harness::holds table1.code5.hand [expr {abs([delay_model::crossing 0010 $table1] - (49.0 + log(2) * 0.6)) <= 1e-6}] \
    "[delay_model::crossing 0010 $table1] ps against 49.4159 ps"

puts "-- codes and enables"
set code_table {}
dict for {code row} [decode::table] {
    lappend code_table $code [dict get $row enables]
}
set problems {}
foreach {code enables} $code_table {
    if {[delay_model::decode $code] ne $enables} {
        lappend problems "$code decodes to [delay_model::decode $code], not $enables"
    }
}
harness::holds decode.table [expr {[llength $code_table] == 32 && ![llength $problems]}] [join $problems {; }]

# Decode against the committed code book
set problems {}
set channel [open [file join bench codebook.csv]]
foreach line [split [read $channel] \n] {
    if {[regexp {^([01]{4}),([01]{4}),} $line -> code enables] && [delay_model::decode $code] ne $enables} {
        lappend problems "$code decodes to [delay_model::decode $code], the code book has $enables"
    }
}
close $channel
harness::holds decode.codebook [expr {![llength $problems]}] [join $problems {; }]

# Blocking codes stay at zero
foreach {code mode} {0000 raw 0000 decoded 0001 raw 0100 raw 1000 raw 1100 raw} {
    set values [delay_model::response $code $table1 $times $mode]
    harness::holds block.$mode.$code [expr {[tcl::mathfunc::max {*}$values] == 0.0 && [tcl::mathfunc::min {*}$values] == 0.0
        && [delay_model::crossing $code $table1 $mode] eq {}}] "peak [tcl::mathfunc::max {*}$values]"
}

# An undriven INT1 leaves OUT at the divider R1 / (R0 + R1) of V4
set final [delay_model::final 0011 $table1]
harness::holds undriven.int1 [expr {abs($final - 700.0 / 1300.0) <= 1e-12}] "final value $final"

# A decoded code is its enables' raw code
set problems {}
foreach {code enables} $code_table {
    if {[delay_model::crossing $code $table1 decoded] ne [delay_model::crossing $enables $table1 raw]} {
        lappend problems $code
    }
}
harness::holds decoded.raw [expr {![llength $problems]}] "codes [join $problems {, }]"

# The two poles of code 7 in both orders, 0.6 and 0.7 ps either way round
set forward [delay_model::crossing 1001 $table1]
set backward [delay_model::crossing 1001 [dict merge $table1 [list c_int1 [expr {7.0 / 6.0}] c_int2 [expr {6.0 / 7.0}]]]]
harness::holds poles.both_orders [expr {abs($forward - $backward) <= 1e-6 && abs($forward - [half closed_b 40.0 90.0]) <= 1e-6}] \
    "$forward ps and $backward ps"
harness::holds rise.both_orders [expr {[delay_model::rise 2.0 {1.0 3.0}] == [delay_model::rise 2.0 {3.0 1.0}]}] \
    "[delay_model::rise 2.0 {1.0 3.0}] and [delay_model::rise 2.0 {3.0 1.0}]"

# The fast gates of the two multiplexers in both orders
set mux2_slow [delay_model::crossing 0010 [dict merge $table1 {r0_mux1 600 r0_mux2 900}]]
set mux1_slow [delay_model::crossing 0010 [dict merge $table1 {r0_mux1 900 r0_mux2 600}]]
harness::holds multiplexers.both_orders [expr {$mux2_slow > $mux1_slow && abs($mux1_slow - [delay_model::crossing 0010 $table1]) <= 1e-6}] \
    "0010 crosses at $mux2_slow ps with the slower gate in multiplexer 2, $mux1_slow ps in multiplexer 1"

puts "-- pure delay and RC part"

# Hand values in both modes. Code 0010 takes the fast gate of multiplexer 2
# alone, 11 + 2 * 12 + 14 ps and then ln 2 R0 C. Code 0100 blocks raw and
# decodes to 0101, the slow path through both multiplexers, 3 * 11 + 2 * 12
# + 14 ps and then a double pole R1 C, where (1 + x) exp(-x) = 1/2 at
# x = 1.678347.
foreach {code mode pure part} [list \
    0010 raw 49.0 [expr {log(2) * 0.6}] \
    0010 decoded 49.0 [expr {log(2) * 0.6}] \
    0100 raw {} {} \
    0100 decoded 71.0 [expr {1.678347 * 0.7}]] {
    foreach {name want} [list onset $pure rc_part $part] {
        if {[catch {delay_model::$name $code $table1 $mode} found]} {
            harness::holds $name.$mode.$code 0 "refused: $found"
            continue
        }
        harness::holds $name.$mode.$code [expr {$want eq {} ? $found eq {} : $found ne {} && abs($found - $want) <= 1e-6}] \
            "'$found' ps, expected '$want' ps"
    }
}

puts "-- model inputs"
foreach {case pattern script} {
    code_letter {not four bits} {delay_model::crossing 10a1 $table1}
    code_short {not four bits} {delay_model::crossing 101 $table1}
    mode {neither raw nor decoded} {delay_model::crossing 1001 $table1 both}
    missing {parameter c is missing} {delay_model::crossing 1001 [dict remove $table1 c]}
    garbled {not a number} {delay_model::crossing 1001 [dict replace $table1 r0 6x0]}
    empty {not a number} {delay_model::crossing 1001 [dict replace $table1 r0 {}]}
    negative {out of range} {delay_model::crossing 1001 [dict replace $table1 r1 -700]}
    unknown {unknown parameter} {delay_model::crossing 1001 [dict replace $table1 tau_0 11]}
} {
    harness::refuses input.$case $pattern $script
}

puts "-- check limits"
proc judge_case {crossing final peak cross pure} {
    set ngspice [dict create max $peak]
    if {$cross ne {}} {
        dict set ngspice cross $cross
    }
    dict get [check_model::judge [dict create crossing $crossing final $final] $ngspice $pure] ok
}
foreach {case crossing final peak cross pure want} {
    crossing_over_9.9    109.9 1.0 1.0 100.0 0.0 1
    crossing_over_10.1   110.1 1.0 1.0 100.0 0.0 0
    crossing_under_9.9   90.1  1.0 1.0 100.0 0.0 1
    crossing_under_10.1  89.9  1.0 1.0 100.0 0.0 0
    rc_over_9.9          100.99 1.0 1.0 100.0 90.0 1
    rc_over_10.1         101.01 1.0 1.0 100.0 90.0 0
    rc_under_9.9         99.01 1.0 1.0 100.0 90.0 1
    rc_under_10.1        98.99 1.0 1.0 100.0 90.0 0
    block_9.9            {} 0.0 0.099 {} {} 1
    block_10.1           {} 0.0 0.101 {} {} 0
    model_only           50.0 1.0 0.45 {} 49.0 0
    ngspice_only         {} 0.4 0.55 60.0 49.0 0
    before_pure_delay    50.0 1.0 1.0 48.0 49.0 0
} {
    harness::holds limit.$case [expr {[judge_case $crossing $final $peak $cross $pure] == $want}] "judged [expr {$want ? "fail" : "pass"}]"
}

# The worst case in both orders
foreach {case cases} {
    worst.first_greater {a {crossing_difference 0.07} b {crossing_difference 0.05}}
    worst.second_greater {a {crossing_difference 0.05} b {crossing_difference 0.07}}
} {
    set found [check_model::worst $cases crossing_difference]
    set want [expr {$case eq "worst.first_greater" ? "a" : "b"}]
    harness::holds $case [expr {$found eq $want}] "picked '$found'"
}

puts "-- deck time step and run length"

# Poles of the two multiplexers in ps, each C_INT on R0 || R1 and the slowest on R0 or R1 alone
proc deck_poles {parameters} {
    set values [delay_model::values $parameters]
    dict with values {}
    set fast1 [expr {1e-3 * $c_int1 * $r0_mux1 * $r1_mux1 / ($r0_mux1 + $r1_mux1)}]
    set fast2 [expr {1e-3 * $c_int2 * $r0_mux2 * $r1_mux2 / ($r0_mux2 + $r1_mux2)}]
    set slow [expr {1e-3 * max($c_int1 * $r0_mux1, $c_int1 * $r1_mux1, $c_int2 * $r0_mux2, $c_int2 * $r1_mux2)}]
    list $fast1 $fast2 $slow [expr {3 * $tau0 + 2 * $tau3 + $tau5}]
}

# Write a deck and read the step and stop time of its tran line, in ps
proc deck_tran {name parameters} {
    global out
    set deck [file join $out deck_$name.sp]
    check_model::write_deck $deck [file join model ideal.sp] $parameters
    set channel [open $deck]
    set text [read $channel]
    close $channel
    if {![regexp -line {^tran (\S+)p (\S+)p 0 (\S+)p$} $text -> step tstop largest]} {
        error "no tran line in $deck"
    }
    list $step $tstop $largest
}

# Step on the faster pole and run on the slowest, with either multiplexer the faster
foreach {case parameters} {
    mux1_faster {tau0 11 tau3 12 tau5 14 r0 600 r1 700 c 1 c_int1 2 c_int2 7 r1_mux2 2100}
    mux2_faster {tau0 11 tau3 12 tau5 14 r0 600 r1 700 c 1 c_int1 7 c_int2 2 r1_mux1 2100}
} {
    lassign [deck_poles $parameters] fast1 fast2 slow pure
    set want_step [expr {min($fast1, $fast2) / $check_model::steps_per_pole}]
    set want_tstop [expr {$check_model::input_start + $pure + $check_model::settle_poles * $slow + $check_model::slack}]
    if {[catch {deck_tran $case $parameters} found]} {
        harness::holds deck.step.$case 0 $found
        harness::holds deck.tstop.$case 0 $found
        continue
    }
    lassign $found step tstop largest
    puts [format "      %s: poles %.4f and %.4f ps, step %s ps, stop %s ps" $case $fast1 $fast2 $step $tstop]
    harness::holds deck.step.$case [expr {abs($step - $want_step) <= 1e-5 * $want_step && $largest == $step}] \
        "step $step ps and largest step $largest ps, expected $want_step ps"
    harness::holds deck.tstop.$case [expr {abs($tstop - $want_tstop) <= 1e-5 * $want_tstop}] \
        "stop $tstop ps, expected $want_tstop ps"
}
harness::refuses deck.garbled {parameter c_int1 '7x' is not a number} \
    [list check_model::write_deck [file join $out deck_garbled.sp] [file join model ideal.sp] [dict replace $table1 c_int1 7x]]

puts "-- ngspice output"
set dir [file join $out parse]
file mkdir $dir
set deck [file join $dir ideal_table1.sp]
check_model::write_deck $deck [file join model ideal.sp] $table1
if {[catch {check_model::run_deck $deck} log]} {
    harness::holds parse.run 0 $log
    set log {}
}
set results [harness::accepts parse.good {check_model::parse_log $log}]
harness::holds parse.values [expr {[dict size $results] == 16 && abs([dict get $results 0010 cross] - 49.4159) < 0.01
    && [dict get $results 0000 max] < 0.01}] "[dict size $results] codes"

# Damage a copy of the good output
proc damage {log action} {
    set lines [split $log \n]
    switch $action {
        garble {return [regsub {(cross_0010\s+=\s+)[0-9.]+} $log {\14.94x}]}
        empty {return [regsub {(cross_0010\s+=\s+)\S+} $log {\1}]}
        drop_peak {return [join [lsearch -all -inline -not -regexp $lines {^max_0101\s}] \n]}
        drop_crossing {return [join [lsearch -all -inline -not -regexp $lines {^cross_1001\s}] \n]}
        error_line {return "$log\nError: measure cross_0011 failed\n"}
        warning_line {return "Warning: 'r.x0000.rfast1 x0000.v0 x0000.int1 ' is not a valid resistor instance line, ignored!\n$log"}
        twice {return "$log\n[lsearch -inline -regexp $lines {^max_0010\s}]\n"}
        blank {return {}}
    }
}
foreach {case pattern} {
    garble {unparsed line}
    empty {unparsed line}
    drop_peak {no peak of code 0101}
    drop_crossing {code 1001 reaches one half but has no crossing}
    error_line {ngspice reports: Error}
    warning_line {ngspice reports: Warning}
    twice {two max lines}
    blank {no peak of code 0000}
} {
    harness::refuses parse.$case $pattern [list check_model::parse_log [damage $log $case]]
}

# Run the check on a broken input and read its verdict
proc run_check {name arguments {environment {}}} {
    global out
    set failed [catch {exec env {*}$environment tclsh model/check_model.tcl {*}$arguments \
        --out [file join $out $name] 2>@1} output options]
    set output [regsub {\n?child process exited abnormally$} [string trim $output] {}]
    list [harness::status $failed $options] [lindex [split $output \n] end]
}
puts "-- check on broken inputs"
set broken [file join $out broken.sp]
set channel [open [file join model ideal.sp]]
set text [regsub {rfast1 v0 int1 \{[^\n]*\}} [read $channel] {rfast1 v0 int1}]
close $channel
set channel [open $broken w]
puts -nonewline $channel $text
close $channel
foreach {case arguments environment pattern} [list \
    missing_deck [list --deck [file join $out missing.sp]] {} {check-model FAIL: no deck} \
    deck_error [list --deck $broken] {} {check-model FAIL: ngspice reports: Warning: .* is not a valid resistor} \
    no_ngspice {} [list PATH=[file dirname [info nameofexecutable]]] {check-model FAIL: ngspice did not run}] {
    lassign [run_check $case $arguments $environment] status last
    harness::holds check.$case [expr {$status == 1 && [regexp -- $pattern $last]}] "exit status $status, last line '$last'"
}

puts "-- refit on synthetic code books"
proc write_book {path book} {
    set lines [list "# Synthetic code book written by tests/test_model.tcl" code,enables,class,rise_ps,fall_ps,rank "0000,0000,blocked,,,"]
    set rank 0
    dict for {code delay} $book {
        lappend lines [format "%s,%s,fine,%.6f,%.6f,%d" $code [delay_model::decode $code] \
            [expr {$delay + 2.0}] [expr {$delay - 2.0}] [incr rank]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
proc synthetic {variant vector c_int1 c_int2} {
    set values [refit::parameters $variant $vector $c_int1 $c_int2]
    set book {}
    for {set i 1} {$i < 16} {incr i} {
        set code [format %04b $i]
        dict set book $code [delay_model::crossing $code $values decoded]
    }
    return $book
}
foreach {variant vector} {
    cell {20.0 60.0 4000.0 3000.0 9000.0}
    separate {20.0 60.0 4000.0 3000.0 9000.0 7000.0}
    paper {15.0 50.0 20.0 45.0}
} {
    set path [file join $out synthetic_$variant.csv]
    write_book $path [synthetic $variant $vector 5.0 6.0]
    if {[catch {refit::fit [refit::read_codebook $path] $variant 5.0 6.0} fit]} {
        harness::holds refit.synthetic.$variant 0 $fit
        continue
    }
    set worst 0.0
    foreach want $vector got [dict get $fit vector] {
        set worst [expr {max($worst, abs($got - $want) / $want)}]
    }
    puts "      $variant: [lmap value [dict get $fit vector] {format %.4f $value}] against $vector"
    harness::holds refit.synthetic.$variant [expr {$worst <= 1e-4}] "largest relative error $worst"
}

# Broken code books
set good [file join $out synthetic_cell.csv]
proc edit_book {from to change} {
    set channel [open $from]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set channel [open $to w]
    puts $channel [join [apply [list lines $change] $lines] \n]
    close $channel
}
foreach {case change pattern} {
    missing_code {lsearch -all -inline -not -glob $lines 0110,*} {code 0110 is missing}
    garbled {lmap line $lines {regsub {^(1001,1001,fine,)[0-9.]+} $line {\114x.2}}} {code 1001 has the delay '14x.2'}
    empty {lmap line $lines {regsub {^(1001,1001,fine,[0-9.]+,)[0-9.]+} $line {\1}}} {code 1001 has the delay ''}
    enables {lmap line $lines {regsub {^0001,1001,} $line {0001,0001,}}} {code 0001 has the enables '0001'}
    header {lreplace $lines 1 1} {has the header}
    twice {concat $lines [lsearch -inline -glob $lines 0101,*]} {code 0101 is in the code book twice}
} {
    set path [file join $out book_$case.csv]
    edit_book $good $path $change
    harness::refuses book.$case $pattern [list refit::read_codebook $path]
}
harness::refuses book.no_file {no code book} [list refit::read_codebook [file join $out none.csv]]

# Total width in um of the inverter that drives each gate on INT1 and INT2
proc driver_widths {netlist} {
    set widths {}
    foreach node {INT1 INT2} {
        foreach gate [refit::gates $netlist $node] {
            lassign $gate far devices drivers
            set total 0.0
            foreach device $drivers {
                regexp -nocase {(?:^|\s)w=(\S+)} [dict get $device parameters] -> width
                set total [expr {$total + [refit::spice_number $width]}]
            }
            lappend widths $far [format %.3f [expr {1e6 * $total}]]
        }
    }
    return $widths
}

puts "-- node capacitance"
set schematic [file join build xschem delay_cell.spice]
set extracted [file join tests cases model_extracted.spice]
set built [file join build extracted delay_cell.spice]
if {[catch {
    set from_schematic [refit::read_netlist $schematic]
    set from_extraction [refit::read_netlist $extracted]
} message]} {
    harness::holds netlist.read 0 $message
} else {
    foreach {node want resistance} {INT1 1.45 24.5 INT2 1.35 10.0} {
        set wires [refit::wire_capacitance $from_extraction $node]
        harness::holds wires.$node [expr {abs($wires - $want) <= 1e-9}] "$wires fF, expected $want fF"
        harness::holds wires.$node.schematic [expr {[refit::wire_capacitance $from_schematic $node] == 0.0}] \
            "[refit::wire_capacitance $from_schematic $node] fF"
        set found [refit::wire_resistance $from_extraction $node]
        harness::holds resistance.$node [expr {abs($found - $resistance) <= 1e-9}] "$found ohm, expected $resistance ohm"
        if {[catch {
            list [refit::node_capacitance $from_schematic $node [file join $out schematic]] \
                [refit::node_capacitance $from_extraction $node [file join $out extracted]]
        } pair]} {
            harness::holds extracted.$node 0 $pair
            continue
        }
        lassign $pair first second
        puts [format "      %s: schematic %.4f fF, extracted %.4f fF (devices %.4f fF)" $node \
            [dict get $first total] [dict get $second total] [dict get $second devices]]
        harness::holds extracted.$node [expr {abs([dict get $second devices] - [dict get $first devices]) <= 1e-6
            && abs([dict get $second total] - [dict get $first total] - $want) <= 1e-6}] \
            "schematic [dict get $first total] fF, extracted [dict get $second total] fF"
    }

    # The fast gate first, each with its driver
    set netlists [list $from_schematic schematic $from_extraction extracted]
    set want_widths [driver_widths $from_schematic]
    foreach {netlist label} $netlists {
        set found [lmap node {INT1 INT2} {lmap gate [refit::gates $netlist $node] {lindex $gate 0}}]
        harness::holds gates.$label [expr {$found eq {{v0 v1} {v4 v3}}}] "far nets $found"
        set widths [driver_widths $netlist]
        harness::holds drivers.$label [expr {$widths eq $want_widths}] "driver widths $widths, schematic $want_widths"
    }
}

# INT1 at 0.6 V against the sum of its devices' PSP capacitances, read
# from the operating point: gate side for V3, drain side for the others
puts "-- capacitance against the devices' own"
if {[catch {
    set dir [file join $out psp]
    file mkdir $dir
    set deck [file join $dir capacitance_int1.sp]
    refit::write_capacitance_deck $deck $from_schematic INT1
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set text [string range $text 0 [string first .control $text]-1]
    set control [list .control "alterparam level = 0.6" reset op \
        "ac lin 1 $refit::frequency $refit::frequency" \
        "let admittance = imag(-i(vnode))" "echo \"ac \$&admittance\""]
    set devices {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(x\S+) (\S+) (\S+) (\S+) \S+ (sg13_lv_[np]mos)} $line -> name drain gate source model]} {
            set role [expr {$gate eq "node" ? "gate" : "drain"}]
            lappend devices $name $role
            set instance "@n.[string tolower $name].n$model"
            set names [expr {$role eq "gate" ? {cgg cgsol cgdol} : {cdd cgdol cjd}}]
            foreach name $names {
                lappend control "print $instance\[$name\]"
            }
        }
    }
    set channel [open $deck w]
    puts $channel [join [concat [list $text] $control .endc .end] \n]
    close $channel
    set output [refit::ngspice $deck]
    set sum 0.0
    set count 0
    foreach line [split $output \n] {
        if {[regexp {^@\S+\[(\w+)\] = (\S+)$} $line -> name value]} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {![regexp -line {^ac (\S+)$} $output -> admittance] || $count != 3 * [llength $devices] / 2} {
        error "no ac line or [expr {3 * [llength $devices] / 2}] device capacitances in the output ($count)"
    }
    list [expr {$admittance / (2 * acos(-1) * $refit::frequency) * 1e15}] [expr {$sum * 1e15}]
} pair]} {
    harness::holds capacitance.psp 0 $pair
} else {
    lassign $pair ac psp
    puts [format "      INT1 at 0.6 V: ac %.4f fF, sum of device capacitances %.4f fF" $ac $psp]
    harness::holds capacitance.psp [expr {abs($ac - $psp) <= 0.02 * $psp}] "ac $ac fF, devices $psp fF"
}

puts "-- netlist inputs"
proc write_netlist {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
set no_node [write_netlist [file join $out no_node.spice] {{X0 V3 IN VSS VSS sg13_lv_nmos w=0.45u l=0.13u}}]
set other_kit [write_netlist [file join $out other_kit.spice] {{X0 V3 INT1 VSS VSS nokit_lv_nmos w=0.45u l=0.13u}}]
set bad_capacitor [write_netlist [file join $out bad_capacitor.spice] {{C0 INT1 VSS 0,8f}}]
set bad_resistor [write_netlist [file join $out bad_resistor.spice] {{Rw0 int1 int1__label0xt0 12,5}}]
set short_resistor [write_netlist [file join $out short_resistor.spice] {{Rw0 int1 int1__label0xt0}}]
harness::refuses netlist.missing {no netlist} [list refit::read_netlist [file join $out none.spice]]
harness::refuses netlist.no_device {no device on INT1} \
    [list refit::write_capacitance_deck [file join $out no_node.sp] [refit::read_netlist $no_node] INT1]
harness::refuses netlist.other_kit {not a kit transistor} \
    [list refit::write_capacitance_deck [file join $out other_kit.sp] [refit::read_netlist $other_kit] INT1]
harness::refuses netlist.bad_capacitor {not a SPICE number} [list refit::read_netlist $bad_capacitor]
harness::refuses netlist.bad_resistor {not a SPICE number} [list refit::read_netlist $bad_resistor]
harness::refuses netlist.short_resistor {resistor line .* has too few fields} [list refit::read_netlist $short_resistor]

# Refit without ngspice on PATH
set failed [catch {exec env PATH=[file dirname [info nameofexecutable]] tclsh model/refit.tcl \
    --out [file join $out no_ngspice_refit] 2>@1} output options]
set status [harness::status $failed $options]
set output [regsub {\n?child process exited abnormally$} [string trim $output] {}]
harness::holds refit.no_ngspice [expr {$status == 1 && [regexp {refit: ngspice did not run} [lindex [split $output \n] end]]}] \
    "exit status $status, last line '[lindex [split $output \n] end]'"

puts "-- gate comparison limits"
set gate_ron_ok {r0_mux1_ohm 1000.0 r0_mux2_ohm 1000.0 r1_mux1_ohm 1000.0 r1_mux2_ohm 1000.0}
set drivers_ok {fast1 1000.0 fast2 1000.0 slow1 1000.0 slow2 1000.0}
foreach {case ratio want} {over_29 1.29 1 over_31 1.31 0 under_29 0.71 1 under_31 0.69 0} {
    set rows [refit::compare_gates [dict create r0_mux1 [expr {$ratio * 2000.0}] r0_mux2 2000.0 r1 2000.0] \
        $gate_ron_ok $drivers_ok]
    set others [lmap row [lrange $rows 1 end] {dict get $row within}]
    harness::holds gates.$case [expr {[dict get [lindex $rows 0] within] == $want && $others eq {1 1 1}}] \
        "ratio [dict get [lindex $rows 0] ratio], other gates within $others"
}

# One R1 is compared with both slow gates, each R1 of its own with its own gate
foreach {case fitted gate_ron drivers want} [list \
    shared_r1_first_outside {r0_mux1 2000.0 r0_mux2 2000.0 r1 2000.0} \
        [dict replace $gate_ron_ok r1_mux1_ohm 500.0] $drivers_ok {1 1 0 1} \
    shared_r1_second_outside {r0_mux1 2000.0 r0_mux2 2000.0 r1 2000.0} \
        [dict replace $gate_ron_ok r1_mux2_ohm 500.0] $drivers_ok {1 1 1 0} \
    own_r1_first_outside {r0_mux1 2000.0 r0_mux2 2000.0 r1_mux1 2620.0 r1_mux2 2000.0} \
        $gate_ron_ok $drivers_ok {1 1 0 1} \
    own_r1_second_outside {r0_mux1 2000.0 r0_mux2 2000.0 r1_mux1 2000.0 r1_mux2 2620.0} \
        $gate_ron_ok $drivers_ok {1 1 1 0} \
    own_driver_second_outside {r0_mux1 2000.0 r0_mux2 2000.0 r1 2000.0} \
        $gate_ron_ok [dict replace $drivers_ok slow2 2100.0] {1 1 1 0}] {
    set rows [refit::compare_gates $fitted $gate_ron $drivers]
    set found [lmap row $rows {dict get $row within}]
    harness::holds gates.$case [expr {$found eq $want}] "within $found, expected $want"
}

puts "-- R1 of each multiplexer resolved"
proc separate_fit {first second} {
    dict create vector [list 20.0 60.0 4000.0 3000.0 10000.0 8000.0] \
        errors [list 1.0 1.0 100.0 100.0 [expr {$first * 10000.0}] [expr {$second * 8000.0}]]
}
foreach {case first second want} {
    both_under       0.249 0.249 1
    first_over       0.251 0.249 0
    second_over      0.249 0.251 0
    both_over        0.251 0.251 0
} {
    lassign [refit::resolves [separate_fit $first $second]] resolved worst
    harness::holds resolves.$case [expr {$resolved == $want && abs($worst - max($first, $second)) <= 1e-12}] \
        "resolved $resolved, largest relative error $worst"
}
harness::holds resolves.no_errors [expr {[lindex [refit::resolves [dict create vector {1 1 1 1 1 1} errors {}]] 0] == 0}] \
    "a fit without standard errors resolves nothing"

puts "-- R1/R0 study"
set study_fitted [refit::parameters cell {20.0 60.0 4000.0 3000.0 9000.0} 5.0 6.0]
set study_rows [harness::accepts study.rows [list refit::ratio_rows $study_fitted]]
set found [lmap row $study_rows {dict get $row ratio}]
puts "      ratios $found"

# Seven ratios from 1 to 4 in steps of 0.5, after the fitted 9000 / 3000
set want {}
for {set i 0} {$i < 7} {incr i} {
    lappend want [expr {1.0 + 0.5 * $i}]
}
set increasing [expr {[llength $found] == 8}]
foreach earlier [lrange $found 1 end-1] later [lrange $found 2 end] {
    set increasing [expr {$increasing && $later > $earlier}]
}
harness::holds study.fitted_ratio [expr {[llength $found] && abs([lindex $found 0] - 3.0) <= 1e-12}] "first ratio '[lindex $found 0]', expected 3.0"
set same [expr {[llength $found] == 8}]
foreach ratio [lrange $found 1 end] expected $want {
    set same [expr {$same && $ratio ne {} && $expected ne {} && $ratio == $expected}]
}
harness::holds study.ratios $same "ratios [lrange $found 1 end], expected $want"
harness::holds study.increasing $increasing "ratios [lrange $found 1 end]"

# Multiplexer 1 keeps its own 9000 / 4000 to multiplexer 2's 9000 / 3000 either way
set problems {}
foreach row $study_rows {
    foreach held {r0 r1} {
        if {abs([dict get $row $held mux1] - 0.75 * [dict get $row ratio]) > 1e-9} {
            lappend problems "[dict get $row ratio] with $held held: [dict get $row $held mux1]"
        }
    }
}
harness::holds study.multiplexer1 [expr {[llength $study_rows] && ![llength $problems]}] [join $problems {; }]
harness::refuses study.missing {the fitted set has no r0_mux2} [list refit::ratio_rows [dict remove $study_fitted r0_mux2]]
harness::refuses study.garbled {parameter r1 '9x000' is not a number} [list refit::ratio_rows [dict replace $study_fitted r1 9x000]]

puts "-- largest residual"

# Greatest magnitude first, last, negative, and two equal magnitudes in both orders
foreach {case residuals want} {
    first_largest    {5.0 -1.0 2.0}  {5.0 0001}
    last_largest     {1.0 -2.0 5.0}  {5.0 0011}
    middle_largest   {1.0 4.0 -2.0}  {4.0 0010}
    negative_largest {1.0 -6.0 5.0}  {-6.0 0010}
    negative_first   {-6.0 1.0 5.0}  {-6.0 0001}
    tie_positive_first {3.0 -3.0 1.0} {3.0 0001}
    tie_negative_first {-3.0 3.0 1.0} {-3.0 0001}
} {
    if {[catch {refit::largest_residual {0001 0010 0011} $residuals} found]} {
        harness::holds largest.$case 0 "refused: $found"
        continue
    }
    harness::holds largest.$case [expr {[lindex $found 0] == [lindex $want 0] && [lindex $found 1] eq [lindex $want 1]}] \
        "residuals $residuals gave '$found', expected '$want'"
}
foreach {case codes residuals pattern} {
    missing {0001 0010 0011} {1.0 2.0} {2 residuals for 3 codes}
    empty {} {} {0 residuals for 0 codes}
    garbled {0001 0010 0011} {1.0 1x5 2.0} {code 0010 has the residual '1x5'}
} {
    harness::refuses largest.$case $pattern [list refit::largest_residual $codes $residuals]
}

puts "-- gate-ron output"
set gate_ron_text "r0_mux1_ohm = 3.192983e+03\nr0_mux2_ohm = 2.582729e+03\nr1_mux1_ohm = 3.513395e+03\nr1_mux2_ohm = 4.763900e+03"
set figures [harness::accepts gate_ron.good [list refit::read_gate_ron $gate_ron_text]]
harness::holds gate_ron.values [expr {[dict size $figures] == 4 && [dict get $figures r1_mux2_ohm] == 4763.9}] "$figures"
foreach {case text pattern} [list \
    missing [join [lrange [split $gate_ron_text \n] 0 2] \n] {printed no r1_mux2_ohm} \
    garbled [string map {4.763900e+03 4.7639x0e+03} $gate_ron_text] {r1_mux2_ohm is '4.7639x0e\+03'} \
    negative [string map {3.513395e+03 -3.513395e+03} $gate_ron_text] {r1_mux1_ohm is '-3.513395e\+03'} \
    old_bench [string map {r1_mux1_ohm r1_ohm} $gate_ron_text] {printed no r1_mux1_ohm} \
    blank {} {printed no r0_mux1_ohm}] {
    harness::refuses gate_ron.$case $pattern [list refit::read_gate_ron $text]
}

puts "-- capacitance output"
set capacitance_text "Circuit: capacitance of INT1\ncapacitance 0.0 1.2345\nNote: no compatibility mode selected\ncapacitance 0.1 1.2512"
set values [harness::accepts capacitance.good [list refit::read_capacitance $capacitance_text]]
harness::holds capacitance.values [expr {$values eq {1.2345 1.2512}}] "values '$values'"
foreach {case line} {
    garbled {capacitance 0.6 1.2x}
    short {capacitance 0.6}
    negative {capacitance 0.6 -1.2}
} {
    harness::refuses capacitance.$case "unparsed capacitance line '$line'" \
        [list refit::read_capacitance "$capacitance_text\n$line"]
}

puts "-- project paths"
set sibling [file join [file dirname $root] elsewhere bench codebook.csv]
set same_prefix [file join ${root}_copy bench codebook.csv]
foreach {case path want} [list \
    inside [file join $root bench codebook.csv] [file join bench codebook.csv] \
    root $root $root \
    root_dot [file join $root .] $root \
    outside $sibling $sibling \
    outside_dots [file join $root .. elsewhere . bench codebook.csv] $sibling \
    same_prefix $same_prefix $same_prefix \
    reenter [file join $root .. [file tail $root] bench codebook.csv] [file join bench codebook.csv] \
    relative_inside [file join bench codebook.csv] [file join bench codebook.csv] \
    relative_outside [file join .. elsewhere bench codebook.csv] $sibling] {
    if {[catch {paths::relative $path} found]} {
        set found "refused: $found"
    }
    harness::holds relative.$case [expr {$found eq $want}] "'$path' gave '$found', expected '$want'"
}
harness::refuses relative.empty {no path given} {paths::relative {}}

# The committed code book on the extracted cell, gates against make
# gate-ron plus their drivers
puts "-- refit of the committed code book"
if {[catch {refit::run [file join bench codebook.csv] $built [file join $out refit]} result]} {
    harness::holds refit.run 0 $result
} else {
    foreach row [dict get $result gates] {
        harness::holds refit.gate_ron.[dict get $row name] [dict get $row within] \
            [format "%s fit, fitted %.0f ohm, gate-ron and driver %.0f ohm (x%.3f)" [dict get $result chosen] \
            [dict get $row fitted] [dict get $row sum] [dict get $row ratio]]
    }
}

harness::expect 156
harness::finish
