# Delay cell bench figures

namespace eval measure {
    # Crossings and cycles
    variable level 0.5
    variable periods {1g 1000.0 2g 500.0}
    variable first_cycle 2
    variable min_pairs 2
    variable max_delay_periods 2.0
    variable no_delay 9999.0

    # Files of a run, columns and tstop in ps
    variable delay_columns {v(in) v(out) i(vdut)}
    variable swing_columns {v(in) v(out)}
    variable zero_columns {v(in) v(out) v(xdut.int2) v(c3) v(c2) v(c1) v(c0)}
    variable code_columns {v(c3) v(c2) v(c1) v(c0)}
    variable tstops {delay_1g 4000.0 delay_2g 2500.0 swing_2g 3000.0 swing_2g_zero 3500.0}
    variable tstop_slack 1.0

    # Power and swing
    variable min_power_periods 2
    variable high 0.9
    variable low 0.1
    variable swing_settle_periods 2
    variable min_windows 2
    variable zero_wait_periods 2
    variable zero_hold_periods 2

    # Code sets and code book
    variable coarse_codes {0111 1001 1101 0101}
    variable fine_codes {1011 1010 1110 0110 1111 0010}
    variable coarse_enables {1001 0101 0111 1101}
    variable codebook_columns {code enables class rise_ps fall_ps rank}
    variable codebook_vdd 1.2

    variable notes {}
}

# List the non-zero codes
proc measure::codes {} {
    set codes {}
    for {set code 1} {$code < 16} {incr code} {
        lappend codes [format %04b $code]
    }
    return $codes
}

# Decode a code into its enables e3e2e1e0
proc measure::decode {code} {
    lassign [split $code {}] c3 c2 c1 c0
    set e3 [expr {$c3 | ($c0 & !$c2)}]
    set e0 [expr {$c0 | (!$c1 & ($c3 | $c2))}]
    return $e3$c2$c1$e0
}

proc measure::class {code} {
    variable coarse_enables
    if {$code eq "0000"} {
        return blocked
    }
    return [expr {[decode $code] in $coarse_enables ? "coarse" : "fine"}]
}

proc measure::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Parse a supply voltage
proc measure::supply {name text} {
    if {![is_number $text] || $text <= 0} {
        error "$name '$text' is not a supply voltage"
    }
    return [expr {double($text)}]
}

proc measure::note {text} {
    variable notes
    lappend notes $text
}

# Read a wrdata file into a dict of columns, time in ps
proc measure::read_wave {path columns {tstop {}}} {
    variable tstop_slack
    if {![file isfile $path]} {
        error "no waveform file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {![llength $lines]} {
        error "empty waveform file $path"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "time"} {
        error "$path does not start with a header of column names"
    }
    set wave [dict create path $path]
    foreach column [list time {*}$columns] {
        if {[set index [lsearch -exact $header $column]] < 0} {
            error "$path has no column $column"
        }
        lappend indices $index
        dict set wave $column {}
    }
    if {[llength $lines] < 3} {
        error "$path has fewer than 2 data rows"
    }

    # Check and keep each row
    set last -Inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $header]} {
            error "$path line $number has [llength $values] values, expected [llength $header]"
        }
        foreach value $values {
            if {![is_number $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        set time [expr {[lindex $values 0] * 1e12}]
        if {$time <= $last} {
            error "$path line $number: time does not increase"
        }
        set last $time
        dict lappend wave time $time
        foreach column $columns index [lrange $indices 1 end] {
            dict lappend wave $column [expr {double([lindex $values $index])}]
        }
    }

    # Refuse a file that stops short of its tstop. A run cut short leaves
    # whole rows, which would otherwise read as a good file.
    if {$tstop ne {} && $last < $tstop - $tstop_slack} {
        error "$path ends at [format %.1f $last] ps, before its tstop of [format %.0f $tstop] ps"
    }
    return $wave
}

# Find the VDD/2 crossings of one column, as a dict of rise and fall times
proc measure::crossings {wave column vdd} {
    variable level
    set threshold [expr {$level * $vdd}]
    set rise {}
    set fall {}
    set t0 {}
    foreach t1 [dict get $wave time] v1 [dict get $wave $column] {
        set above1 [expr {$v1 >= $threshold}]
        if {$t0 ne {} && $above1 != $above0} {
            set t [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$above1} {
                lappend rise $t
            } else {
                lappend fall $t
            }
        }
        lassign [list $t1 $v1 $above1] t0 v0 above0
    }
    return [dict create rise $rise fall $fall]
}

# Subtract the k-th times of two lists
proc measure::pairs {from to} {
    set spans {}
    foreach a $from b $to {
        if {$a eq {} || $b eq {}} {
            break
        }
        lappend spans [expr {$b - $a}]
    }
    return $spans
}

proc measure::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# List the delays of one edge by cycle, cycle 1 first
proc measure::cycle_delays {wave vdd edge} {
    pairs [dict get [crossings $wave v(in) $vdd] $edge] [dict get [crossings $wave v(out) $vdd] $edge]
}

# Average the delay of one edge over cycles 2 on, giving {} when the code is stuck
proc measure::edge_delay {wave vdd edge period} {
    variable first_cycle
    variable min_pairs
    variable max_delay_periods
    set in [dict get [crossings $wave v(in) $vdd] $edge]
    set out [dict get [crossings $wave v(out) $vdd] $edge]
    if {[llength $out] > [llength $in]} {
        return {}
    }
    set delays [lrange [pairs $in $out] $first_cycle-1 end]
    if {[llength $delays] < $min_pairs} {
        return {}
    }
    foreach delay $delays {
        if {$delay <= 0 || $delay >= $max_delay_periods * $period} {
            return {}
        }
    }
    return [mean $delays]
}

# Find the greatest distance of the OUT duty cycle from 50 %, over cycles 2 on
proc measure::duty_distortion {wave vdd period} {
    variable first_cycle
    set out [crossings $wave v(out) $vdd]
    set worst 0.0
    foreach width [lrange [pairs [dict get $out rise] [dict get $out fall]] $first_cycle-1 end] {
        set worst [expr {max($worst, abs(100.0 * $width / $period - 50.0))}]
    }
    return $worst
}

# Integrate a column between two times by trapezoids
proc measure::integral {wave column begin end} {
    set sum 0.0
    set t0 {}
    foreach t1 [dict get $wave time] v1 [dict get $wave $column] {
        if {$t0 ne {} && $t1 > $begin && $t0 < $end} {
            set a [expr {max($t0, $begin)}]
            set b [expr {min($t1, $end)}]
            set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
            set va [expr {$v0 + $slope * ($a - $t0)}]
            set vb [expr {$v0 + $slope * ($b - $t0)}]
            set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        lassign [list $t1 $v1] t0 v0
    }
    return $sum
}

# Average the supply power in uW over whole periods from the 2nd rising IN crossing
proc measure::power_uw {wave vdd period} {
    variable min_power_periods
    set path [dict get $wave path]
    set starts [dict get [crossings $wave v(in) $vdd] rise]
    if {[llength $starts] < 2} {
        error "$path: IN rises fewer than 2 times"
    }
    set begin [lindex $starts 1]
    set count [expr {int(([lindex [dict get $wave time] end] - $begin) / $period)}]
    if {$count < $min_power_periods} {
        error "$path: only $count whole periods after the 2nd rising IN crossing"
    }
    set end [expr {$begin + $count * $period}]
    return [expr {-$vdd * [integral $wave i(vdut) $begin $end] / ($end - $begin) * 1e6}]
}

# Count adjacent pairs, in the given order, whose delays do not increase
proc measure::swaps {order delays} {
    set count 0
    foreach a [lrange $order 0 end-1] b [lrange $order 1 end] {
        set first [dict get $delays $a]
        set second [dict get $delays $b]
        if {$first eq {} || $second eq {} || $second <= $first} {
            incr count
        }
    }
    return $count
}

# Read the code book into a dict of rows by code
proc measure::read_codebook {path} {
    variable codebook_columns
    if {![file isfile $path]} {
        error "no code book $path"
    }
    set channel [open $path]
    set lines [lsearch -all -inline -not -regexp [split [read $channel] \n] {^\s*(#|$)}]
    close $channel
    if {[lindex $lines 0] ne [join $codebook_columns ,]} {
        error "code book $path does not start with the header [join $codebook_columns ,]"
    }
    set book {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        set code [lindex $fields 0]
        if {[llength $fields] != [llength $codebook_columns] || ![regexp {^[01]{4}$} $code]} {
            error "code book $path has a garbled row '$line'"
        }
        if {[dict exists $book $code]} {
            error "code book $path has two rows for code $code"
        }
        set rank [lindex $fields end]
        if {$code ne "0000" && ![string is digit -strict $rank]} {
            error "code book $path gives code $code the rank '$rank'"
        }
        foreach column $codebook_columns value $fields {
            dict set book $code $column $value
        }
    }
    foreach code [list 0000 {*}[codes]] {
        if {![dict exists $book $code]} {
            error "code book $path has no row for code $code"
        }
    }
    return $book
}

# Order codes by their code book rank
proc measure::ranked {book codes} {
    set ranks {}
    foreach code $codes {
        lappend ranks [list $code [dict get $book $code rank]]
    }
    return [lmap pair [lsort -integer -index 1 $ranks] {lindex $pair 0}]
}

proc measure::fixed {value} {
    format %.2f $value
}

# Summarize one frequency and edge
proc measure::edge_figures {delays book} {
    variable no_delay
    variable coarse_codes
    variable fine_codes
    set known [lsearch -all -inline -not -exact [dict values $delays] {}]
    set stuck [expr {[dict size $delays] - [llength $known]}]
    set fastest [expr {[llength $known] ? [tcl::mathfunc::min {*}$known] : $no_delay}]
    set span [expr {$stuck ? 0.0 : [tcl::mathfunc::max {*}$known] - $fastest}]
    list fastest_ps [fixed $fastest] span_ps [fixed $span] \
        coarse_swaps [swaps [ranked $book $coarse_codes] $delays] \
        fine_swaps [swaps [ranked $book $fine_codes] $delays] \
        stuck_codes $stuck
}

# Measure a delay run
proc measure::delay_figures {dir vdd book} {
    variable periods
    variable tstops
    variable delay_columns
    set figures {}
    set power_max {}
    set duty 0.0
    foreach {frequency period} $periods {
        foreach code [codes] {
            set wave [read_wave [file join $dir delay_${frequency}_$code] $delay_columns \
                [dict get $tstops delay_$frequency]]
            set stuck 0
            foreach edge {rise fall} {
                set delay [edge_delay $wave $vdd $edge $period]
                dict set delays $frequency $edge $code $delay
                if {$delay eq {}} {
                    set stuck 1
                    note "code $code is stuck at $frequency ($edge)"
                } else {
                    lappend figures ${edge}_${frequency}_$code [fixed $delay]
                }
            }
            if {!$stuck} {
                set duty [expr {max($duty, [duty_distortion $wave $vdd $period])}]
            }
            if {$frequency eq "1g"} {
                set power [power_uw $wave $vdd $period]
                lappend figures power_1g_$code [fixed $power]
                set power_max [expr {$power_max eq {} ? $power : max($power_max, $power)}]
            }
        }
    }

    foreach frequency [dict keys $periods] {
        foreach edge {rise fall} {
            lappend figures {*}[edge_figures [dict get $delays $frequency $edge] $book]
        }
    }
    lappend figures power_max_uw [fixed $power_max] duty_distortion_pct [fixed $duty]
    return $figures
}

# Test one code rail to rail, giving pass, the least swing in % and the reason of a failure
proc measure::swing_check {wave vdd period} {
    variable high
    variable low
    variable swing_settle_periods
    variable min_windows
    set starts [dict get [crossings $wave v(in) $vdd] rise]
    set end [lindex [dict get $wave time] end]
    set count 0
    if {[llength $starts]} {
        set begin [expr {[lindex $starts 0] + $swing_settle_periods * $period}]
        set count [expr {max(0, int(($end - $begin) / $period))}]
    }
    if {$count < $min_windows} {
        return [dict create pass 0 swing {} reason "only $count windows"]
    }

    # Collect extremes and crossings per window
    for {set j 0} {$j < $count} {incr j} {
        array set window [list top,$j -Inf bottom,$j Inf rise,$j 0 fall,$j 0]
    }
    foreach t [dict get $wave time] v [dict get $wave v(out)] {
        set j [expr {int(floor(($t - $begin) / $period))}]
        if {$j >= 0 && $j < $count} {
            set window(top,$j) [expr {max($window(top,$j), $v)}]
            set window(bottom,$j) [expr {min($window(bottom,$j), $v)}]
        }
    }
    set out [crossings $wave v(out) $vdd]
    foreach edge {rise fall} {
        foreach t [dict get $out $edge] {
            set j [expr {int(floor(($t - $begin) / $period))}]
            if {$j >= 0 && $j < $count} {
                incr window($edge,$j)
            }
        }
    }

    # Judge each window
    set pass 1
    set reason {}
    set swing Inf
    for {set j 0} {$j < $count} {incr j} {
        set top [expr {100.0 * $window(top,$j) / $vdd}]
        set bottom [expr {100.0 * $window(bottom,$j) / $vdd}]
        set swing [expr {min($swing, $top, 100.0 - $bottom)}]
        if {$top < 100.0 * $high || $bottom > 100.0 * $low || $window(rise,$j) != 1 || $window(fall,$j) != 1} {
            set pass 0
            set reason [format "window %d has OUT from %.1f %% to %.1f %% of VDD, %d rising and %d falling crossings" \
                [expr {$j + 1}] $bottom $top $window(rise,$j) $window(fall,$j)]
        }
    }
    return [dict create pass $pass swing $swing reason $reason]
}

# Interpolate a column at a time
proc measure::value_at {wave column time} {
    set t0 {}
    foreach t1 [dict get $wave time] v1 [dict get $wave $column] {
        if {$t1 >= $time} {
            if {$t0 eq {}} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        lassign [list $t1 $v1] t0 v0
    }
    return $v0
}

# Find the greatest value of a column from a time on
proc measure::max_after {wave column begin} {
    set top -Inf
    foreach t [dict get $wave time] v [dict get $wave $column] {
        if {$t >= $begin} {
            set top [expr {max($top, $v)}]
        }
    }
    return $top
}

# Count the times at or after a start
proc measure::later {times begin} {
    llength [lmap t $times {if {$t < $begin} continue; set t}]
}

# Find the time of the switch to 0000, giving {} when the code columns do not switch
proc measure::switch_time {wave vdd} {
    variable level
    variable code_columns
    set started 0
    set times {}
    foreach column $code_columns {
        set values [dict get $wave $column]
        if {[lindex $values end] >= $level * $vdd} {
            return {}
        }
        if {[lindex $values 0] >= $level * $vdd} {
            set started 1
        }
        lappend times {*}[dict get [crossings $wave $column $vdd] fall]
    }
    if {!$started} {
        return {}
    }
    return [tcl::mathfunc::max {*}$times]
}

# Check that OUT stays low after the switch to 0000 while IN toggles
proc measure::zero_check {wave vdd period} {
    variable high
    variable low
    variable zero_wait_periods
    variable zero_hold_periods
    set switch [switch_time $wave $vdd]
    if {$switch eq {}} {
        set out [expr {100.0 * [max_after $wave v(out) 0] / $vdd}]
        return [dict create pass 0 int2 0.0 out $out reason "the code columns do not switch to 0000"]
    }

    set int2 [expr {100.0 * [value_at $wave v(xdut.int2) $switch] / $vdd}]
    set begin [expr {$switch + $zero_wait_periods * $period}]
    set out [expr {100.0 * [max_after $wave v(out) $begin] / $vdd}]
    set in [crossings $wave v(in) $vdd]
    set toggles [tcl::mathfunc::min [later [dict get $in rise] $begin] [later [dict get $in fall] $begin]]
    set reason {}
    if {$int2 < 100.0 * $high} {
        set reason [format "INT2 is at %.1f %% of VDD at the switch" $int2]
    } elseif {[lindex [dict get $wave time] end] - $begin < $zero_hold_periods * $period} {
        set reason "the file ends too soon after the switch"
    } elseif {$toggles < 1} {
        set reason "IN stops toggling after the switch"
    } elseif {$out > 100.0 * $low} {
        set reason [format "OUT reaches %.1f %% of VDD after the switch" $out]
    }
    return [dict create pass [expr {$reason eq {}}] int2 $int2 out $out reason $reason]
}

# Measure a swing run
proc measure::swing_figures {dir vdd} {
    variable periods
    variable tstops
    variable swing_columns
    variable zero_columns
    set period [dict get $periods 2g]
    set failing 0
    set least Inf
    foreach code [codes] {
        set wave [read_wave [file join $dir swing_2g_$code] $swing_columns [dict get $tstops swing_2g]]
        set result [swing_check $wave $vdd $period]
        if {![dict get $result pass]} {
            incr failing
            note "code $code fails the swing test: [dict get $result reason]"
        }
        if {[dict get $result swing] ne {}} {
            set least [expr {min($least, [dict get $result swing])}]
        }
    }
    if {$least == Inf} {
        set least 0.0
    }

    set wave [read_wave [file join $dir swing_2g_zero] $zero_columns [dict get $tstops swing_2g_zero]]
    set zero [zero_check $wave $vdd $period]
    if {![dict get $zero pass]} {
        incr failing
        note "the zero test fails: [dict get $zero reason]"
    }
    list failing_codes $failing swing_min_pct [fixed $least] zero_pass [dict get $zero pass] \
        zero_int2_at_switch_pct [fixed [dict get $zero int2]] zero_out_max_pct [fixed [dict get $zero out]]
}

proc measure::main {arguments} {
    variable notes
    global env
    if {[llength $arguments] != 1 || [lindex $arguments 0] ni {delay swing}} {
        error "usage: tclsh bench/measure.tcl delay|swing"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq {}} {
            error "$name is not set"
        }
    }
    set dir $env(SIGNOFF_DIR)
    if {![file isdirectory $dir]} {
        error "no run folder $dir"
    }
    set vdd [supply SIGNOFF_VDD $env(SIGNOFF_VDD)]

    if {[lindex $arguments 0] eq "delay"} {
        set path [file join bench codebook.csv]
        if {[info exists env(CODEBOOK)]} {
            set path $env(CODEBOOK)
        }
        set figures [delay_figures $dir $vdd [read_codebook $path]]
    } else {
        set figures [swing_figures $dir $vdd]
    }

    foreach {name value} $figures {
        puts "$name = $value"
    }
    foreach line $notes {
        puts stderr "measure: $line"
    }
}

if {[info script] eq $::argv0} {
    if {[catch {measure::main $argv} message]} {
        puts stderr "measure: $message"
        exit 1
    }
}
