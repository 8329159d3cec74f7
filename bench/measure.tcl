# Delay cell bench figures

source [file join [file dirname [file normalize [info script]]] decode.tcl]

namespace eval measure {
    variable level 0.5

    # Input schedule in ps. A transient holds one segment of each named
    # frequency, each starting with a rising edge at the time given.
    variable periods {1g 1000.0 2g 500.0}
    variable schedules {
        delay {1g 100.0 2g 3100.0}
        swing {2g 100.0}
        swing_chain {1g 100.0 2g 3100.0}
    }
    variable tstops {delay 6000.0 swing 3200.0 swing_zero 3500.0 swing_chain 6600.0}
    variable tstop_slack 1.0

    # Cycles of a segment that settle before any is counted
    variable settle_cycles {1g 1 2g 3}
    variable min_pairs 2
    variable no_delay 9999.0

    # Alias runs of the delay bench, each beside the path it decodes onto,
    # and the greatest difference in ps allowed between the two
    variable alias_codes {0100}
    variable alias_tolerance 0.1

    # Files of a run
    variable delay_columns {v(in) v(out) i(vdut)}
    variable swing_columns {v(in) v(out)}
    variable chain_class coarse
    variable zero_columns {v(in) v(out) v(xdut.int2) v(c3) v(c2) v(c1) v(c0)}
    variable code_columns {v(c3) v(c2) v(c1) v(c0)}

    # Decode nets: each enable with its complement, then the holds
    variable enable_nets {v(xdut.e3) v(xdut.e3b) v(xdut.e2) v(xdut.c2b) v(xdut.e1) v(xdut.c1b) v(xdut.e0) v(xdut.e0b)}
    variable hold_nets {v(xdut.hold1) v(xdut.hold2)}

    # Power and swing. The next segment's first IN crossing may come a
    # fraction of a period early, because the driver's delay moves by a few
    # fs with the cell's input load.
    variable min_power_periods 2
    variable period_slack 0.001
    variable high 0.9
    variable low 0.1
    variable min_cycles 2
    variable cycle_tolerance 0.2
    variable zero_wait_periods 2
    variable zero_hold_periods 2

    # Codes that the zero test switches from, each in a file of its own.
    # C1 alone enables the fast gate of multiplexer 2, so one origin sets
    # it and the other clears it.
    variable zero_origins {1011 0101}

    # Code book
    variable codebook_columns {code enables class rise_ps fall_ps rank}
    variable codebook_vdd 1.2

    variable notes {}
}

proc measure::codes {} {
    decode::codes
}

proc measure::paths {} {
    decode::paths
}

proc measure::decode {code} {
    decode::enables $code
}

proc measure::class {code} {
    decode::class $code
}

# List the non-zero codes that decode onto a path
proc measure::aliases {path} {
    lmap code [codes] {
        if {[decode $code] ne $path} {
            continue
        }
        set code
    }
}

# List the paths of one class
proc measure::class_paths {class} {
    lmap path [paths] {
        if {[decode::class $path] ne $class} {
            continue
        }
        set path
    }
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

# Read the one row of an operating point file into a dict by column
proc measure::read_point {path columns} {
    if {![file isfile $path]} {
        error "no operating point file $path"
    }
    set channel [open $path]
    set lines [lsearch -all -inline -not -regexp [split [read $channel] \n] {^\s*$}]
    close $channel
    if {[llength $lines] != 2} {
        error "$path holds [llength $lines] lines, not a header and one row"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set values [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $values] != [llength $header]} {
        error "$path has [llength $values] values under [llength $header] names"
    }
    set point {}
    foreach column $columns {
        if {[set index [lsearch -exact $header $column]] < 0} {
            error "$path has no column $column"
        }
        set value [lindex $values $index]
        if {![is_number $value]} {
            error "$path: '$value' is not a number"
        }
        dict set point $column [expr {double($value)}]
    }
    return $point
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

# Give the segments of a bench's transient as frequency, period, start and end
proc measure::segments {bench end} {
    variable schedules
    variable periods
    set segments {}
    set schedule [dict get $schedules $bench]
    foreach {frequency start} $schedule next [lrange $schedule 3 end] {
        lappend segments [list $frequency [dict get $periods $frequency] $start \
            [expr {$next eq {} ? $end : $next}]]
    }
    return $segments
}

# List the times of one column's edges that fall in a segment
proc measure::within {times start end} {
    lmap t $times {expr {$t >= $start && $t < $end ? $t : [continue]}}
}

# Pair the IN and OUT edges of the first segment by their count from the
# reset state, giving the delays of the settled cycles; {} when stuck. Each
# delay must lie within one period, so that a lost first pulse, which pairs
# every IN edge with the next cycle's OUT edge, reads as stuck.
proc measure::counted_delays {in out period settle} {
    set delays [lrange [pairs $in $out] $settle end]
    if {[llength $delays] < [llength $in] - $settle} {
        return {}
    }
    foreach delay $delays {
        if {$delay <= 0 || $delay >= $period} {
            return {}
        }
    }
    return $delays
}

# Pair each settled IN edge of a later segment with the one OUT edge
# within half a period of the earlier segment's delay after it. The whole
# periods between an IN edge and its OUT edge come from that delay, so a
# lost first pulse shifts nothing. An edge whose window the file cuts off
# is left out; {} when a window holds no OUT edge or more than one.
proc measure::windowed_delays {in out period settle reference end} {
    set delays {}
    foreach t [lrange $in $settle end] {
        set from [expr {$t + $reference - $period / 2.0}]
        set to [expr {$t + $reference + $period / 2.0}]
        set found [lmap t_out $out {expr {$t_out >= $from && $t_out < $to ? $t_out : [continue]}}]
        if {$to > $end && ![llength $found]} {
            continue
        }
        if {[llength $found] != 1 || [lindex $found 0] <= $t} {
            return {}
        }
        lappend delays [expr {[lindex $found 0] - $t}]
    }
    return $delays
}

# Measure the delays of both edges in every segment of a transient, as a
# dict by frequency and edge of the settled cycles' delays, {} when stuck,
# and the IN times of those cycles
proc measure::edge_delays {wave vdd bench} {
    variable settle_cycles
    variable min_pairs
    set end [lindex [dict get $wave time] end]
    set in [crossings $wave v(in) $vdd]
    set out [crossings $wave v(out) $vdd]
    set result {}
    set reference {}
    foreach segment [segments $bench $end] {
        lassign $segment frequency period start stop
        set settle [dict get $settle_cycles $frequency]
        foreach edge {rise fall} {
            set edges [within [dict get $in $edge] $start $stop]
            if {![llength $reference]} {
                set delays [counted_delays $edges [dict get $out $edge] $period $settle]
            } elseif {[dict get $reference $edge] eq {}} {
                set delays {}
            } else {
                set delays [windowed_delays $edges [dict get $out $edge] $period $settle \
                    [dict get $reference $edge] $end]
            }
            if {[llength $delays] < $min_pairs} {
                set delays {}
            }
            dict set result $frequency $edge $delays
            dict set result $frequency ${edge}_in [lrange $edges $settle end]
        }
        foreach edge {rise fall} {
            set delays [dict get $result $frequency $edge]
            dict set reference $edge [expr {[llength $delays] ? [mean $delays] : {}}]
        }
    }
    return $result
}

# Find the greatest distance of the OUT duty cycle from 50 % over the
# settled cycles whose two edges were both measured
proc measure::duty_distortion {delays period} {
    set worst 0.0
    foreach t_rise [dict get $delays rise_in] rise [dict get $delays rise] \
            t_fall [dict get $delays fall_in] fall [dict get $delays fall] {
        if {$rise eq {} || $fall eq {}} {
            break
        }
        set width [expr {$t_fall + $fall - $t_rise - $rise}]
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

# Average the supply power in uW over the whole periods of the first
# segment from its 2nd rising IN crossing
proc measure::power_uw {wave vdd bench} {
    variable min_power_periods
    variable period_slack
    set path [dict get $wave path]
    set end [lindex [dict get $wave time] end]
    lassign [lindex [segments $bench $end] 0] frequency period start stop
    set starts [dict get [crossings $wave v(in) $vdd] rise]
    set first [within $starts $start $stop]
    if {[llength $first] < 2} {
        error "$path: IN rises fewer than 2 times at $frequency"
    }
    set begin [lindex $first 1]

    # End at the next segment's first rising crossing, which lies whole periods on
    set limit [expr {$stop < $end ? [lindex [within $starts $stop $end] 0] : $end}]
    if {$limit eq {}} {
        error "$path: IN does not rise after $stop ps"
    }
    set count [expr {int(($limit - $begin) / $period + $period_slack)}]
    if {$count < $min_power_periods} {
        error "$path: only $count whole periods after the 2nd rising IN crossing"
    }
    set end [expr {min($begin + $count * $period, $limit)}]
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
    set book {}
    foreach line [decode::csv_rows $path $codebook_columns "code book"] {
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
        if {[dict get $book $code enables] ne [decode $code]} {
            error "code book $path gives code $code the enables [dict get $book $code enables], the decode table [decode $code]"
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

# Summarize one frequency and edge, counting each code of a stuck path
proc measure::edge_figures {delays book} {
    variable no_delay
    set known [lsearch -all -inline -not -exact [dict values $delays] {}]
    set stuck 0
    dict for {path delay} $delays {
        if {$delay eq {}} {
            incr stuck [llength [aliases $path]]
        }
    }
    set fastest [expr {[llength $known] ? [tcl::mathfunc::min {*}$known] : $no_delay}]
    set span [expr {$stuck ? 0.0 : [tcl::mathfunc::max {*}$known] - $fastest}]
    list fastest_ps [fixed $fastest] span_ps [fixed $span] \
        coarse_swaps [swaps [ranked $book [class_paths coarse]] $delays] \
        fine_swaps [swaps [ranked $book [class_paths fine]] $delays] \
        stuck_codes $stuck
}

# Check the decode of every non-zero code at its operating point
proc measure::check_decode {dir vdd} {
    variable enable_nets
    variable hold_nets
    variable high
    variable low
    foreach code [codes] {
        set point [read_point [file join $dir decode_$code] [concat $enable_nets $hold_nets]]
        set levels {}
        foreach net [concat $enable_nets $hold_nets] {
            set value [expr {[dict get $point $net] / $vdd}]
            if {$value >= $high} {
                lappend levels 1
            } elseif {$value <= $low} {
                lappend levels 0
            } else {
                error [format "code %s leaves %s at %.1f %% of VDD" $code $net [expr {100.0 * $value}]]
            }
        }

        # Compare enables, complements and holds with the table
        set enables {}
        foreach {true complement} [lrange $levels 0 7] net [lmap {net -} $enable_nets {set net}] {
            if {$true == $complement} {
                error "code $code drives $net and its complement both to $true"
            }
            append enables $true
        }
        set want [dict get [decode::table] $code]
        lassign [lrange $levels 8 9] hold1 hold2
        if {$enables ne [dict get $want enables] || $hold1 != [dict get $want hold1] || $hold2 != [dict get $want hold2]} {
            error "code $code decodes to enables $enables, holds $hold1$hold2; the decode table gives\
                [dict get $want enables], [dict get $want hold1][dict get $want hold2]"
        }
    }
}

# Compare each alias run with its path's means, giving the alias's own
# delays and the greatest difference over aliases, edges and frequencies.
# An edge stuck in both runs agrees, because the path already counts in
# stuck_codes and the run must still give its figures. An edge stuck in
# only one of the two fails the run, as does a difference over the tolerance.
proc measure::alias_figures {dir vdd means} {
    variable alias_codes
    variable alias_tolerance
    variable periods
    variable tstops
    variable delay_columns
    set figures {}
    set spread 0.0
    set worst {}
    foreach alias $alias_codes {
        set path [decode $alias]
        if {$path eq $alias} {
            error "code $alias is run as an alias but is a path of its own"
        }
        set wave [read_wave [file join $dir delay_$alias] $delay_columns [dict get $tstops delay]]
        set measured [edge_delays $wave $vdd delay]
        foreach frequency [dict keys $periods] {
            foreach edge {rise fall} {
                set delays [dict get $measured $frequency $edge]
                set own [expr {[llength $delays] ? [mean $delays] : {}}]
                set reference [dict get $means $frequency $edge $path]

                # Pass an edge stuck in both
                if {$own eq {} && $reference eq {}} {
                    continue
                }
                if {$own eq {}} {
                    error "alias $alias is stuck at $frequency ($edge) while its path $path gives [fixed $reference] ps"
                }
                if {$reference eq {}} {
                    error "path $path is stuck at $frequency ($edge) while its alias $alias gives [fixed $own] ps"
                }

                # Keep the greatest difference
                lappend figures alias_${edge}_${frequency}_$alias [fixed $own]
                set difference [expr {abs($own - $reference)}]
                if {$difference > $spread} {
                    set spread $difference
                    set worst [list $alias $path $frequency $edge $own $reference]
                }
            }
        }
    }

    if {$spread > $alias_tolerance} {
        lassign $worst alias path frequency edge own reference
        error [format "alias %s differs from its path %s by %.3f ps at %s (%s), %.2f ps against %.2f ps, over the %s ps allowed" \
            $alias $path $spread $frequency $edge $own $reference $alias_tolerance]
    }
    lappend figures alias_spread_ps [fixed $spread]
    return $figures
}

# Measure a delay run
proc measure::delay_figures {dir vdd book} {
    variable periods
    variable tstops
    variable delay_columns
    check_decode $dir $vdd
    set figures {}
    set power_max {}
    set duty 0.0
    foreach path [paths] {
        set wave [read_wave [file join $dir delay_$path] $delay_columns [dict get $tstops delay]]
        set measured [edge_delays $wave $vdd delay]
        foreach {frequency period} $periods {
            set cycles [dict get $measured $frequency]
            set stuck 0
            foreach edge {rise fall} {
                set delays [dict get $cycles $edge]
                if {![llength $delays]} {
                    set stuck 1
                    dict set means $frequency $edge $path {}
                    note "path $path is stuck at $frequency ($edge)"
                } else {
                    dict set means $frequency $edge $path [mean $delays]
                    lappend figures ${edge}_${frequency}_$path [fixed [mean $delays]]
                }
            }
            if {!$stuck} {
                set duty [expr {max($duty, [duty_distortion $cycles $period])}]
            }
        }
        set power [power_uw $wave $vdd delay]
        lappend figures power_1g_$path [fixed $power]
        set power_max [expr {$power_max eq {} ? $power : max($power_max, $power)}]
    }

    foreach frequency [dict keys $periods] {
        foreach edge {rise fall} {
            lappend figures {*}[edge_figures [dict get $means $frequency $edge] $book]
        }
    }
    lappend figures power_max_uw [fixed $power_max] duty_distortion_pct [fixed $duty]
    lappend figures {*}[alias_figures $dir $vdd $means]
    return $figures
}

# Find the extremes of a column between two times
proc measure::extremes {wave column begin end} {
    set top -Inf
    set bottom Inf
    foreach t [dict get $wave time] v [dict get $wave $column] {
        if {$t >= $begin && $t <= $end} {
            set top [expr {max($top, $v)}]
            set bottom [expr {min($bottom, $v)}]
        }
    }
    list $top $bottom
}

# Test one path rail to rail on OUT's own cycles after settling, giving
# pass, the least swing in % and the reason of a failure. Each cycle runs
# from one rising OUT crossing to the next, so a delay near a whole number
# of periods splits no cycle.
proc measure::swing_check {wave vdd bench} {
    variable high
    variable low
    variable settle_cycles
    variable min_cycles
    variable cycle_tolerance
    set end [lindex [dict get $wave time] end]
    lassign [lindex [segments $bench $end] end] frequency period start
    set starts [within [dict get [crossings $wave v(in) $vdd] rise] $start $end]
    if {![llength $starts]} {
        return [dict create pass 0 swing 0.0 peak 0.0 reason "IN never rises"]
    }
    set begin [expr {[lindex $starts 0] + [dict get $settle_cycles $frequency] * $period}]
    set out [crossings $wave v(out) $vdd]
    set rises [within [dict get $out rise] $begin $end]
    set falls [within [dict get $out fall] $begin $end]

    # Judge an output with too few cycles on whole IN periods after settling
    if {[llength $rises] < $min_cycles + 1} {
        set swing Inf
        set peak Inf
        for {set from $begin} {$from + $period <= $end} {set from [expr {$from + $period}]} {
            lassign [extremes $wave v(out) $from [expr {$from + $period}]] top bottom
            set swing [expr {min($swing, 100.0 * $top / $vdd, 100.0 - 100.0 * $bottom / $vdd)}]
            set peak [expr {min($peak, 100.0 * $top / $vdd)}]
        }
        lassign [extremes $wave v(out) $begin $end] top bottom
        return [dict create pass 0 swing [expr {$swing == Inf ? 0.0 : max(0.0, $swing)}] \
            peak [expr {$peak == Inf ? 0.0 : $peak}] reason [format "OUT rises %d times after settling, from %.1f %% to %.1f %% of VDD" \
            [llength $rises] [expr {100.0 * $bottom / $vdd}] [expr {100.0 * $top / $vdd}]]]
    }

    # Judge each cycle, and the spans before the first and after the last
    set pass 1
    set reason {}
    set swing Inf
    set peak Inf
    set longest [expr {(1.0 + $cycle_tolerance) * $period}]
    set shortest [expr {(1.0 - $cycle_tolerance) * $period}]
    foreach {from to} [list $begin [lindex $rises 0] [lindex $rises end] $end] side {first last} {
        if {$to - $from > $longest} {
            set pass 0
            set reason [format "OUT does not rise for %.1f ps at the %s cycle" [expr {$to - $from}] $side]
        }
    }
    foreach from [lrange $rises 0 end-1] to [lrange $rises 1 end] {
        lassign [extremes $wave v(out) $from $to] top bottom
        set top [expr {100.0 * $top / $vdd}]
        set bottom [expr {100.0 * $bottom / $vdd}]
        set swing [expr {min($swing, $top, 100.0 - $bottom)}]
        set peak [expr {min($peak, $top)}]
        set count [llength [within $falls $from $to]]
        if {$top < 100.0 * $high || $bottom > 100.0 * $low || $count != 1
                || $to - $from > $longest || $to - $from < $shortest} {
            set pass 0
            set reason [format "the cycle at %.1f ps lasts %.1f ps, has OUT from %.1f %% to %.1f %% of VDD and %d falling crossings" \
                $from [expr {$to - $from}] $bottom $top $count]
        }
    }
    return [dict create pass $pass swing $swing peak $peak reason $reason]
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

# Read the code of a zero file's first row
proc measure::start_code {wave vdd} {
    variable level
    variable code_columns
    set code {}
    foreach column $code_columns {
        append code [expr {[lindex [dict get $wave $column] 0] >= $level * $vdd}]
    }
    return $code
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
proc measure::swing_figures {dir vdd {chained 1}} {
    variable periods
    variable tstops
    variable swing_columns
    variable zero_columns
    variable zero_origins
    variable chain_class
    check_decode $dir $vdd
    set failed {}
    set least Inf
    foreach path [paths] {
        set wave [read_wave [file join $dir swing_$path] $swing_columns [dict get $tstops swing]]
        set result [swing_check $wave $vdd swing]
        if {![dict get $result pass]} {
            dict set failed $path 1
            note "path $path fails the swing test: [dict get $result reason]"
        }
        set least [expr {min($least, [dict get $result swing])}]
    }

    # Run the same test with a delay cell driving IN and a whole cell as load
    set chain_failing 0
    set chain_least Inf
    set chain_figures {}
    foreach path [expr {$chained ? [class_paths $chain_class] : {}}] {
        set wave [read_wave [file join $dir swing_chain_$path] $swing_columns [dict get $tstops swing_chain]]
        set result [swing_check $wave $vdd swing_chain]
        if {![dict get $result pass]} {
            dict set failed $path 1
            incr chain_failing [llength [aliases $path]]
            note "path $path fails the swing test in the chain: [dict get $result reason]"
        }
        set chain_least [expr {min($chain_least, [dict get $result swing])}]
        lappend chain_figures chain_peak_pct_$path [fixed [dict get $result peak]]
    }

    # Count each code once, whichever drive fails its path
    set failing 0
    foreach path [dict keys $failed] {
        incr failing [llength [aliases $path]]
    }

    # Run the zero test from each origin, counting code 0000 once
    set zero_figures {}
    set zero_failed 0
    foreach origin $zero_origins {
        set path [file join $dir swing_zero_$origin]
        set wave [read_wave $path $zero_columns [dict get $tstops swing_zero]]

        # Refuse a file run from another code
        if {[set start [start_code $wave $vdd]] ne $origin} {
            error "$path starts at code $start, not $origin"
        }

        # Judge it and keep its own figures
        set zero [zero_check $wave $vdd [dict get $periods 2g]]
        if {![dict get $zero pass]} {
            set zero_failed 1
            note "the zero test from $origin fails: [dict get $zero reason]"
        }
        lappend zero_figures zero_pass_$origin [dict get $zero pass] \
            zero_int2_at_switch_pct_$origin [fixed [dict get $zero int2]] \
            zero_out_max_pct_$origin [fixed [dict get $zero out]]
    }
    incr failing $zero_failed
    set figures [list failing_codes $failing swing_min_pct [fixed $least] zero_pass [expr {!$zero_failed}] {*}$zero_figures]
    if {$chained} {
        lappend figures chain_failing_codes $chain_failing chain_swing_min_pct [fixed $chain_least] {*}$chain_figures
    }
    return $figures
}

proc measure::main {arguments} {
    variable notes
    global env
    if {$arguments ni {delay swing {swing --no-chain}}} {
        error "usage: tclsh bench/measure.tcl delay|swing \[--no-chain\]"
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
        set figures [swing_figures $dir $vdd [expr {[lindex $arguments 1] ne "--no-chain"}]]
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
