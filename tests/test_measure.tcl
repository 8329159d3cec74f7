# Bench measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root bench measure.tcl]
source [file join $root tests cases measure_cases.tcl]
harness::read_misses [file join $root signoff pending]
cd $root

set out [file join build tests measure]
set ramp 20.0
set step 5.0
set first_edge 130.0
set glitch_width 50.0
set pulse_width 20.0
file delete -force $out
file mkdir $out

# Sample a piecewise-linear wave, given as a flat list of times and values
proc sample {points times} {
    set values {}
    set last [expr {[llength $points] / 2 - 1}]
    set i 0
    foreach t $times {
        while {$i < $last && [lindex $points [expr {2 * $i + 2}]] <= $t} {
            incr i
        }
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] t0 v0 t1 v1
        if {$i == $last} {
            lappend values $v0
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

# Build a wave from a start value and ramps, each a start time and a target value
proc ramps {initial edges} {
    global ramp
    set points [list 0.0 $initial]
    set level $initial
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge start target
        lappend points $start $level [expr {$start + $ramp}] $target
        set level $target
    }
    return $points
}

# Give a key of a file description, or a default when it has none
proc option {spec key default} {
    if {[dict exists $spec $key]} {
        return [dict get $spec $key]
    }
    return $default
}

# List the start times of the rising and falling IN ramps
proc in_starts {spec period tstop} {
    global first_edge
    set rise {}
    set fall {}
    set cycles [option $spec in_cycles 1000]
    for {set t [option $spec in_start $first_edge]} {$t < $tstop && [llength $rise] < $cycles} {set t [expr {$t + $period}]} {
        lappend rise $t
        lappend fall [expr {$t + $period / 2}]
    }
    return [list $rise $fall]
}

# Delay the IN ramps by the given delays, at the given levels
proc follow {starts rise fall low high} {
    lassign $starts rises falls
    set edges {}
    foreach t $rises {
        lappend edges [list [expr {$t + $rise}] $high]
    }
    foreach t $falls {
        lappend edges [list [expr {$t + $fall}] $low]
    }
    return $edges
}

# Build the columns of one synthetic file
proc synth {spec period tstop} {
    global vdd pulse_width glitch_width
    set starts [in_starts $spec $period $tstop]
    set high [expr {[dict get $spec high] * $vdd}]
    set low [expr {[dict get $spec low] * $vdd}]
    dict set columns v(in) [ramps 0.0 [follow $starts 0 0 0.0 $vdd]]

    # Shape OUT
    switch [dict get $spec out] {
        toggle {
            set rise [dict get $spec rise]
            set fall [dict get $spec fall]
            set last [expr {[option $spec cycles 1000] - 1}]
            set edges [concat \
                [follow [lmap list $starts {lrange $list 0 0}] [option $spec first $rise] [option $spec first $fall] $low $high] \
                [follow [lmap list $starts {lrange $list 1 $last}] $rise $fall $low $high]]
        }
        high {set edges [list [list [expr {[lindex $starts 0 0] + [dict get $spec rise]}] $high]]}
        low {set edges {}}
    }
    if {[dict exists $spec glitch]} {
        set t [dict get $spec glitch]
        lappend edges [list $t $high] [list [expr {$t + $glitch_width}] $low]
    }
    dict set columns v(out) [ramps $low $edges]

    # Draw the supply current with a triangle of charge at each rising IN ramp
    set steady [expr {-[dict get $spec current] * 1e-6}]
    set peak [expr {-2.0 * [dict get $spec charge] * 1e-15 / ($pulse_width * 1e-12)}]
    set points [list 0.0 $steady]
    foreach t [lindex $starts 0] {
        lappend points $t $steady [expr {$t + $pulse_width / 2}] [expr {$steady + $peak}] \
            [expr {$t + $pulse_width}] $steady
    }
    dict set columns i(vdut) [lappend points $tstop $steady]
    return $columns
}

# Build the columns of the zero file
proc synth_zero {spec zero period tstop} {
    global vdd
    set spec [dict merge $spec $zero]
    set columns [synth $spec $period $tstop]
    set starts [in_starts $spec $period $tstop]
    set hold [dict get $zero hold]

    # Cut OUT at the hold and send it to the hold level
    set edges {}
    foreach edge [follow $starts [dict get $spec rise] [dict get $spec fall] 0.0 $vdd] {
        if {[lindex $edge 0] + $::ramp <= $hold} {
            lappend edges $edge
        }
    }
    lappend edges [list $hold [expr {[dict get $zero hold_level] * $vdd}]]
    dict set columns v(out) [ramps 0.0 $edges]

    set delay [dict get $zero int2_delay]
    dict set columns v(xdut.int2) [ramps 0.0 [follow $starts $delay $delay 0.0 [expr {[dict get $zero int2] * $vdd}]]]

    # Switch the code columns, each crossing VDD/2 at its switch time
    foreach bit [split [dict get $zero code] {}] name {v(c3) v(c2) v(c1) v(c0)} {
        set switch [option [dict get $zero late] $name [dict get $zero switch]]
        set level [expr {$bit * $vdd}]
        dict set columns $name [ramps $level [list [list [expr {$switch - $::ramp / 2}] 0.0]]]
    }
    return $columns
}

# Write columns as wrdata does, time in s
proc write_wave {path columns tstop} {
    global step
    set times {}
    for {set t 0.0} {$t <= $tstop} {set t [expr {$t + $step}]} {
        lappend times $t
    }
    dict for {name points} $columns {
        foreach {t v} $points {
            if {$t >= 0 && $t <= $tstop} {
                lappend times $t
            }
        }
    }
    set times [lsort -real -unique $times]
    set table [list [lmap t $times {expr {$t * 1e-12}}]]
    foreach {name points} $columns {
        lappend table [sample $points $times]
    }
    set channel [open $path w]
    puts $channel [join [lmap name [list time {*}[dict keys $columns]] {format " %-15s" $name}] {}]
    for {set row 0} {$row < [llength $times]} {incr row} {
        puts $channel [join [lmap column $table {format " %.9e" [lindex $column $row]}] {}]
    }
    close $channel
}

# Describe one file by the base, its code's delays and the changes
proc file_spec {changes frequency code} {
    global base base_order
    set rank [expr {[lsearch -exact $base_order $code] + 1}]
    set spec [dict replace $base \
        rise [expr {[dict get $base rise] + $rank * [dict get $base step]}] \
        fall [expr {[dict get $base fall] + $rank * [dict get $base step]}]]
    foreach key [list $code ${frequency}_$code] {
        set spec [dict merge $spec [option $changes $key {}]]
    }
    return $spec
}

proc write_delay_run {dir changes {frequencies {1g 2g}}} {
    file mkdir $dir
    foreach frequency $frequencies {
        set period [dict get $measure::periods $frequency]
        set tstop [dict get $measure::tstops delay_$frequency]
        foreach code [measure::codes] {
            set columns [synth [file_spec $changes $frequency $code] $period $tstop]
            write_wave [file join $dir delay_${frequency}_$code] $columns $tstop
        }
    }
}

proc write_swing_run {dir changes} {
    file mkdir $dir
    set period [dict get $measure::periods 2g]
    set tstop [dict get $measure::tstops swing_2g]
    foreach code [measure::codes] {
        set columns [synth [file_spec $changes 2g $code] $period $tstop]
        write_wave [file join $dir swing_2g_$code] [dict remove $columns i(vdut)] $tstop
    }
    set zero [dict merge $::zero_base [option $changes zero {}]]
    set tstop [dict get $measure::tstops swing_2g_zero]
    set columns [synth_zero [file_spec $changes 2g [dict get $zero code]] $zero $period $tstop]
    write_wave [file join $dir swing_2g_zero] [dict remove $columns i(vdut)] $tstop
}

# Write the code book of the synthetic runs, in base_order
proc write_codebook {path} {
    global code_table base base_order
    set lines [list "# Code book of the synthetic measure runs" [join $measure::codebook_columns ,]]
    foreach {code enables class} $code_table {
        if {$code eq "0000"} {
            lappend lines "0000,0000,blocked,,,"
            continue
        }
        set spec [file_spec {} 1g $code]
        lappend lines [join [list $code $enables $class [dict get $spec rise] [dict get $spec fall] \
            [expr {[lsearch -exact $base_order $code] + 1}]] ,]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Run a script with the given environment and give its status, stdout lines
# and stderr lines. An empty value leaves a name unset.
proc run {script arguments settings} {
    global out
    set command [list env -u SIGNOFF_DIR -u SIGNOFF_VDD -u CODEBOOK]
    dict for {name value} $settings {
        if {$value ne {}} {
            lappend command $name=$value
        }
    }
    set failed [catch {exec {*}$command tclsh $script {*}$arguments \
        > [file join $out stdout] 2> [file join $out stderr]} message options]
    set result [dict create status [harness::status $failed $options]]
    foreach stream {stdout stderr} {
        set channel [open [file join $out $stream]]
        dict set result $stream [lsearch -all -inline -not -exact [split [read $channel] \n] {}]
        close $channel
    }
    return $result
}

proc run_measure {bench dir} {
    global vdd out
    run bench/measure.tcl [list $bench] \
        [dict create SIGNOFF_DIR $dir SIGNOFF_VDD $vdd CODEBOOK [file join $out codebook.csv]]
}

# Compare the printed figures with the expected ones
proc judge {name result expected} {
    set problems {}
    if {[dict get $result status] != 0} {
        lappend problems "exit status [dict get $result status]: [join [dict get $result stderr] { / }]"
    }
    set figures {}
    foreach line [dict get $result stdout] {
        if {[regexp {^(\w+) = (-?[0-9]+(?:\.[0-9]+)?)$} $line -> figure value]} {
            dict lappend figures $figure $value
        } else {
            lappend problems "stdout line '$line' is not a figure"
        }
    }
    foreach {figure want} $expected {
        set got absent
        if {[dict exists $figures $figure]} {
            set got [dict get $figures $figure]
        }
        if {$got ne [list {*}$want]} {
            lappend problems "$figure is '$got', expected '$want'"
        }
    }
    harness::holds $name [expr {![llength $problems]}] [join $problems {; }]
}

write_codebook [file join $out codebook.csv]

# Delay runs
puts "-- delay runs"
foreach {case changes expected} $delay_cases {
    set dir [file join $out $case]
    write_delay_run $dir $changes
    judge delay.$case [run_measure delay $dir] $expected
}

# Swing runs
puts "-- swing runs"
foreach {case changes expected} $swing_cases {
    set dir [file join $out $case]
    write_swing_run $dir $changes
    judge swing.$case [run_measure swing $dir] $expected
}

# Rewrite a file through a change, a script on lines and argument
proc edit {path change {argument {}}} {
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set lines [apply [list {lines argument} $change] $lines $argument]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# Damage a copy of a good run and give the environment changes
proc damage {dir codebook action} {
    set settings {}
    lassign $action verb target argument
    set path [file join $dir $target]
    switch $verb {
        delete {file delete $path}
        empty {close [open $path w]}
        header {edit $path {lrange $lines 0 0}}
        garble {edit $path {lset lines 9 [regsub {^(\s*\S+\s+\S+\s+)\S+} [lindex $lines 9] {\10.6x}]}}
        chop {edit $path {lset lines end [join [lrange [lindex $lines end] 0 1]]}}
        halve {edit $path {lrange $lines 0 [expr {[llength $lines] / 2}]}}
        backwards {edit $path {lreplace $lines 20 21 [lindex $lines 21] [lindex $lines 20]}}
        unheader {edit $path {lrange $lines 1 end}}
        drop_column {edit $path {lmap line $lines {join [lreplace $line $argument $argument]}} $argument}
        unset {dict set settings $target {}}
        set {dict set settings $target $argument}
        codebook_drop {edit $codebook {lsearch -all -inline -not -glob $lines $argument,*} $target}
        codebook_delete {file delete $codebook}
        codebook_rank {
            edit $codebook {
                lassign $argument code rank
                lmap line $lines {regsub "^($code,.*,)\\d+$" $line "\\1$rank"}
            } [list $target $argument]
        }
    }
    return $settings
}

# Input failures
puts "-- input failures"
set good [file join $out good]
write_delay_run $good {}
write_swing_run $good {}
foreach {case bench action pattern} $failure_cases {
    set dir [file join $out $case]
    file copy -force $good $dir
    set codebook [file join $dir codebook.csv]
    file copy -force [file join $out codebook.csv] $codebook
    set result [run bench/measure.tcl [list $bench] [dict merge \
        [dict create SIGNOFF_DIR $dir SIGNOFF_VDD $vdd CODEBOOK $codebook] [damage $dir $codebook $action]]]
    set stderr [dict get $result stderr]
    set message [lindex $stderr 0]
    set ok [expr {[dict get $result status] == 1 && [llength $stderr] == 1
        && ![llength [dict get $result stdout]] && [regsub {^measure: } $message {} message]
        && [regexp -- $pattern $message]}]
    harness::holds input.$case $ok "exit status [dict get $result status], stdout [llength [dict get $result stdout]] lines, stderr '[join $stderr { / }]'"
}

# Code book generator
puts "-- code book"
set run_dir [file join $out codebook_run]
set changes {}
foreach {code delays} $codebook_delays {
    dict set changes $code [dict create rise [lindex $delays 0] fall [lindex $delays 1]]
}
write_delay_run $run_dir $changes 1g
set book [file join $out codebook_generated.csv]
set result [run bench/codebook.tcl [list [file join $root $run_dir] $book] {}]
harness::holds codebook.runs [expr {[dict get $result status] == 0}] "exit status [dict get $result status]: [join [dict get $result stderr] { / }]"
set lines {}
if {[file exists $book]} {
    set channel [open $book]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
}
harness::holds codebook.title [expr {[lindex $lines 0] eq "# Generated by bench/codebook.tcl from $run_dir; do not edit."}] \
    "first line '[lindex $lines 0]'"
harness::holds codebook.header [expr {[lindex $lines 1] eq "code,enables,class,rise_ps,fall_ps,rank"}] \
    "header '[lindex $lines 1]'"

# Check every row against the code table
set problems {}
foreach {code enables class} $code_table {
    if {$code eq "0000"} {
        set want "0000,0000,blocked,,,"
    } else {
        lassign [dict get $codebook_delays $code] rise fall
        set want [format "%s,%s,%s,%.2f,%.2f,%d" $code $enables $class $rise $fall [dict get $codebook_ranks $code]]
    }
    if {[set line [lsearch -inline -glob [lrange $lines 2 end] $code,*]] ne $want} {
        lappend problems "row '$line', expected '$want'"
    }
}
harness::holds codebook.rows [expr {![llength $problems] && [llength $lines] == 18}] \
    "[llength $lines] lines; [join $problems {; }]"
if {[catch {
    set read [measure::read_codebook $book]
    list [measure::ranked $read $measure::coarse_codes] [measure::ranked $read $measure::fine_codes]
} order]} {
    set order "refused: $order"
}
harness::holds codebook.order [expr {$order eq {{0111 1001 1101 0101} {1011 1010 1110 0110 1111 0010}}}] \
    "coarse and fine order '$order'"

# Refuse a missing or stuck code and write nothing
foreach {case action pattern} {
    missing_file {file delete [file join $dir delay_1g_1110]} {no waveform file \S*delay_1g_1110$}
    stuck_code {write_delay_run $dir {0110 {out low}} 1g} {code 0110 is stuck at 1 GHz}
} {
    set dir [file join $out codebook_$case]
    file copy -force $run_dir $dir
    eval $action
    set book [file join $out codebook_$case.csv]
    set result [run bench/codebook.tcl [list $dir $book] {}]
    set stderr [dict get $result stderr]
    harness::holds codebook.$case [expr {[dict get $result status] == 1 && ![file exists $book]
        && [llength $stderr] == 1 && [regexp -- $pattern [lindex $stderr 0]]}] \
        "exit status [dict get $result status], stderr '[join $stderr { / }]'"
}

# Run a deck of tests/cases with ngspice in its own folder
proc ngspice {deck} {
    global out env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set dir [file join $out [file rootname $deck]]
    file mkdir $dir
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    file copy -force [file join tests cases $deck] $dir
    set here [pwd]
    cd $dir
    set failed [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $deck > ngspice.log 2>@1} message]
    cd $here
    if {$failed} {
        set channel [open [file join $dir ngspice.log]]
        set last [lindex [split [string trim [read $channel]] \n] end]
        close $channel
        error "ngspice failed on $deck: $last"
    }
    return $dir
}

# Power against C V^2 f
puts "-- power against a hand calculation"
set capacitance 1e-12
set supply 1.2
set frequency 1e9
set expected [expr {$capacitance * $supply * $supply * $frequency * 1e6}]
if {[catch {
    set dir [ngspice measure_power.cir]
    set wave [measure::read_wave [file join $dir delay_1g_power] $measure::delay_columns]
    measure::power_uw $wave $supply 1000.0
} power]} {
    harness::holds ngspice.power 0 $power
} else {
    puts [format "      power %.2f uW, hand calculation %.2f uW" $power $expected]
    harness::holds ngspice.power [expr {abs($power - $expected) <= 0.03 * $expected}] \
        [format "%.2f uW against %.2f uW" $power $expected]
}

# Cycle 2 delays against ngspice's meas on the same run
puts "-- delays against ngspice meas"
if {[catch {
    set dir [ngspice measure_inverters.cir]
    set channel [open [file join $dir ngspice.log]]
    set log [read $channel]
    close $channel
    if {![regexp -line {^meas rise (\S+) fall (\S+)$} $log -> rise fall] || ![measure::is_number $rise] || ![measure::is_number $fall]} {
        error "no meas results in $dir/ngspice.log"
    }
    set wave [measure::read_wave [file join $dir delay_1g_inverters] $measure::delay_columns]
    set cycle_rise [lindex [measure::cycle_delays $wave $supply rise] 1]
    set cycle_fall [lindex [measure::cycle_delays $wave $supply fall] 1]
    if {$cycle_rise eq {} || $cycle_fall eq {}} {
        error "the inverters' OUT has no cycle 2"
    }
    list [expr {$rise * 1e12}] [expr {$fall * 1e12}] $cycle_rise $cycle_fall
} delays]} {
    harness::holds ngspice.delays 0 $delays
} else {
    lassign $delays meas_rise meas_fall rise fall
    puts [format "      rise %.2f ps against meas %.2f ps, fall %.2f ps against meas %.2f ps" $rise $meas_rise $fall $meas_fall]
    harness::holds ngspice.rise [expr {abs($rise - $meas_rise) <= 0.5}] "rise $rise ps, meas $meas_rise ps"
    harness::holds ngspice.fall [expr {abs($fall - $meas_fall) <= 0.5}] "fall $fall ps, meas $meas_fall ps"
    harness::holds ngspice.edges_differ [expr {abs($meas_rise - $meas_fall) >= 3.0}] "rise and fall differ by less than 3 ps"
}

harness::expect 67
harness::finish
