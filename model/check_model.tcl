# Model check against the ideal ngspice deck

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model delay_model.tcl]
source [file join $root model ngspice.tcl]

namespace eval check_model {
    variable tolerance 0.10
    variable block_level 0.1
    variable level 0.5

    # Parameter sets in ps, ohm and fF. The unequal set gives each
    # multiplexer its own gates and node, as the cell has them.
    variable sets {
        table1 {tau0 11 tau3 12 tau5 14 r0 600 r1 700 c 1}
        table1_c20 {tau0 11 tau3 12 tau5 14 r0 600 r1 700 c 20}
        unequal {tau0 11 tau3 12 tau5 14 r0 600 r1 700 c 1
            r0_mux1 4000 r0_mux2 2500 r1_mux1 9000 r1_mux2 8000 c_int1 5 c_int2 7}
    }

    # Input edge and run length in ps and poles. The transmission lines
    # smear a sharper step over one time step. With 25 steps on the fastest
    # pole the crossings come within about 0.5% of their RC part.
    variable input_start 1.0
    variable input_rise 0.1
    variable steps_per_pole 25.0
    variable settle_poles 10.0
    variable slack 5.0
    variable modes {raw decoded}
}

proc check_model::codes {} {
    set codes {}
    for {set i 0} {$i < 16} {incr i} {
        lappend codes [format %04b $i]
    }
    return $codes
}

# Pure delay of the earliest path that a set of enables opens, in ps
proc check_model::pure_delay {enables values} {
    lassign [split $enables {}] e3 e2 e1 e0
    dict with values {}
    set late [expr {2 * $tau3 + $tau5}]
    if {$e1 || ($e0 && $e3)} {
        return [expr {$tau0 + $late}]
    }
    if {$e0 && $e2} {
        return [expr {3 * $tau0 + $late}]
    }
    return {}
}

# Pick the case with the greatest value of a key
proc check_model::worst {cases key} {
    set found {}
    set greatest -1.0
    foreach {name case} $cases {
        if {[dict exists $case $key] && [dict get $case $key] > $greatest} {
            set greatest [dict get $case $key]
            set found $name
        }
    }
    return $found
}

# Write the deck of one parameter set, one instance for each code
proc check_model::write_deck {path ideal parameters} {
    variable input_start
    variable input_rise
    variable steps_per_pole
    variable settle_poles
    variable slack
    variable level
    set values [delay_model::values $parameters]
    dict with values {}

    # Size the time step on the fastest pole and the run on the slowest
    set fastest [expr {1e-3 * min($c_int1 * $r0_mux1 * $r1_mux1 / ($r0_mux1 + $r1_mux1),
        $c_int2 * $r0_mux2 * $r1_mux2 / ($r0_mux2 + $r1_mux2))}]
    set slowest [expr {1e-3 * max($c_int1 * $r1_mux1, $c_int1 * $r0_mux1, $c_int2 * $r1_mux2, $c_int2 * $r0_mux2)}]
    set step [expr {$fastest / $steps_per_pole}]
    set tstop [expr {$input_start + 3 * $tau0 + 2 * $tau3 + $tau5 + $settle_poles * $slowest + $slack}]

    set lines [list "ideal delay cell model check, written by model/check_model.tcl" \
        ".include [file normalize $ideal]" \
        [format "vin in 0 pwl(0 0 %.6gp 0 %.6gp 1)" $input_start [expr {$input_start + $input_rise}]]]
    set cell [format "tau0=%.9gp tau3=%.9gp tau5=%.9gp r0_mux1=%.9g r0_mux2=%.9g r1_mux1=%.9g r1_mux2=%.9g c_int1=%.9gf c_int2=%.9gf" \
        $tau0 $tau3 $tau5 $r0_mux1 $r0_mux2 $r1_mux1 $r1_mux2 $c_int1 $c_int2]
    foreach code [codes] {
        lassign [split $code {}] e3 e2 e1 e0
        lappend lines "x$code in out_$code ideal_cell $cell e3=$e3 e2=$e2 e1=$e1 e0=$e0"
    }

    # Measure the peak of every output, and the crossing of those that reach one half
    lappend lines .control [format "tran %.6gp %.6gp 0 %.6gp" $step $tstop $step]
    foreach code [codes] {
        lappend lines "meas tran max_$code max v(out_$code)" "if max_$code >= $level" \
            "meas tran cross_$code trig v(in) val=$level rise=1 targ v(out_$code) val=$level rise=1" end
    }
    lappend lines .endc .end
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return [expr {round($tstop / $step)}]
}

# Run ngspice on a deck in its folder and give its output
proc check_model::run_deck {path} {
    ngspice::run $path [file join [file dirname $path] ngspice.log]
}

# Read the peak and crossing of every code from ngspice's output, in V and ps
proc check_model::parse_log {text} {
    variable level
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set results {}
    foreach line [split $text \n] {
        if {[regexp -nocase {error|warning|ignored|failed|abort|singular|too small} $line]} {
            error "ngspice reports: [string trim $line]"
        }
        if {![regexp {^\s*(max|cross)_} $line]} {
            continue
        }
        if {![regexp "^(max|cross)_(\[01\]{4})\\s+=\\s+($number)\\s+(at|targ)=" $line -> kind code value]} {
            error "unparsed line '[string trim $line]'"
        }
        if {[dict exists $results $code $kind]} {
            error "code $code has two $kind lines"
        }
        if {$kind eq "cross"} {
            set value [expr {$value * 1e12}]
        }
        dict set results $code $kind [expr {double($value)}]
    }

    # Require a peak for every code and a crossing exactly where it reaches one half
    foreach code [codes] {
        if {![dict exists $results $code max]} {
            error "no peak of code $code in the ngspice output"
        }
        set reaches [expr {[dict get $results $code max] >= $level}]
        if {$reaches && ![dict exists $results $code cross]} {
            error "code $code reaches one half but has no crossing in the ngspice output"
        }
        if {!$reaches && [dict exists $results $code cross]} {
            error "code $code has a crossing but never reaches one half"
        }
    }
    if {[llength [dict keys $results]] != 16} {
        error "the ngspice output names [llength [dict keys $results]] codes, not 16"
    }
    return $results
}

# Compare one code of the model with ngspice. model holds crossing and
# final, ngspice holds max and cross, pure is the pure delay of the path.
proc check_model::judge {model ngspice pure} {
    variable tolerance
    variable block_level
    set result [dict create ok 1]
    set crossing [dict get $model crossing]
    set peak [dict get $ngspice max]

    # Blocking codes
    if {[dict get $model final] < $block_level} {
        dict set result text [format "blocks: OUT at most %.1f%% of the step in ngspice" [expr {100 * $peak}]]
        if {$peak >= $block_level} {
            dict set result ok 0
            dict append result text ", not under [expr {round(100 * $block_level)}]%"
        }
        return $result
    }
    if {$crossing eq {}} {
        dict set result text [format "never reaches one half in the model, ngspice peak %.3f" $peak]
        if {[dict exists $ngspice cross]} {
            dict set result ok 0
            dict append result text [format ", but ngspice crosses at %.3f ps" [dict get $ngspice cross]]
        }
        return $result
    }
    if {![dict exists $ngspice cross]} {
        dict set result ok 0
        dict set result text [format "crosses at %.3f ps in the model, never in ngspice (peak %.3f)" $crossing $peak]
        return $result
    }

    # Crossing time and its RC part, each against ngspice
    set reference [dict get $ngspice cross]
    set part [expr {$crossing - $pure}]
    set reference_part [expr {$reference - $pure}]
    if {$reference_part <= 0} {
        dict set result ok 0
        dict set result text [format "ngspice crosses at %.3f ps, not after the pure delay %.3f ps" $reference $pure]
        return $result
    }
    set crossing_difference [expr {abs($crossing - $reference) / $reference}]
    set part_difference [expr {abs($part - $reference_part) / $reference_part}]
    dict set result crossing_difference $crossing_difference
    dict set result part_difference $part_difference
    dict set result text [format "crossing %.3f ps, ngspice %.3f ps (%.2f%%); RC part %.4f ps, ngspice %.4f ps (%.2f%%)" \
        $crossing $reference [expr {100 * $crossing_difference}] $part $reference_part [expr {100 * $part_difference}]]
    if {$crossing_difference > $tolerance} {
        dict set result ok 0
        dict append result text [format "; crossing differs by %.1f%%" [expr {100 * $crossing_difference}]]
    }
    if {$part_difference > $tolerance} {
        dict set result ok 0
        dict append result text [format "; RC part differs by %.1f%%" [expr {100 * $part_difference}]]
    }
    return $result
}

# Run every set and code, print a line for each and give the cases
proc check_model::run {ideal out} {
    variable sets
    variable modes
    if {![file isfile $ideal]} {
        error "no deck $ideal"
    }
    set cases {}
    dict for {name parameters} $sets {
        set dir [file join $out $name]
        file delete -force $dir
        file mkdir $dir
        set deck [file join $dir ideal_$name.sp]
        set points [write_deck $deck $ideal $parameters]
        puts "-- $name: [join [lmap {key value} $parameters {set key "$key $value"}] {, }] (about $points points)"
        set results [parse_log [run_deck $deck]]
        set values [delay_model::values $parameters]
        foreach mode $modes {
            foreach code [codes] {
                set enables [delay_model::enables $code $mode]
                set model [dict create crossing [delay_model::crossing $code $parameters $mode] \
                    final [delay_model::final $code $parameters $mode]]
                set case [judge $model [dict get $results $enables] [pure_delay $enables $values]]
                dict set case set $name
                set label [format "%-10s %-7s %s" $name $mode $code]
                if {$mode eq "decoded"} {
                    append label " ($enables)"
                }
                puts [format "%s  %s  %s" [expr {[dict get $case ok] ? "PASS" : "FAIL"}] $label [dict get $case text]]
                dict set cases $label $case
            }
        }
    }
    return $cases
}

proc check_model::main {arguments} {
    global root
    set ideal [file join $root model ideal.sp]
    set out [file join $root build model check]
    foreach {option value} $arguments {
        switch -- $option {
            --deck {set ideal $value}
            --out {set out $value}
            default {error "usage: tclsh model/check_model.tcl \[--deck PATH\] \[--out DIR\]"}
        }
    }
    if {[catch {run $ideal $out} cases]} {
        puts "check-model FAIL: $cases"
        return 1
    }

    # Summarize
    set failed [llength [lmap {label case} $cases {expr {[dict get $case ok] ? [continue] : $label}}]]
    set total [expr {[llength $cases] / 2}]
    foreach {key name} {crossing_difference crossing part_difference "RC part"} {
        set label [worst $cases $key]
        puts [format "worst %s difference %.2f%% (%s)" $name [expr {100 * [dict get $cases $label $key]}] $label]
    }
    if {$failed} {
        puts "check-model FAIL: $failed of $total cases differ from ngspice"
        return 1
    }
    puts "check-model PASS: $total cases agree with ngspice within [expr {round(100 * $check_model::tolerance)}]%"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [check_model::main $argv]
}
