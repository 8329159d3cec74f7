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
set driver_delay 30.0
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

# List the IN cycles of a bench's schedule as {segment period start} each
proc in_cycles {spec bench tstop} {
    global driver_delay
    set cycles {}
    set limit [option $spec in_cycles 1000]
    set segments [dict get $measure::schedules $bench]
    foreach {segment start} $segments next [lrange $segments 3 end] {
        set period [dict get $measure::periods $segment]
        set stop [expr {$next eq {} ? $tstop : $next}]
        set first [expr {$start + [option $spec in_delay $driver_delay]}]
        if {$start == [lindex $segments 1]} {
            set first [option $spec in_start $first]
        } else {
            set first [expr {$first - [option $spec in_early 0.0]}]
        }
        for {set t $first} {$t < $stop && $t < $tstop && [llength $cycles] < $limit} {set t [expr {$t + $period}]} {
            lappend cycles [list $segment $period $t]
        }
    }
    return $cycles
}

# List the IN ramps of some cycles
proc in_edges {cycles} {
    global vdd
    set edges {}
    foreach cycle $cycles {
        lassign $cycle segment period t
        lappend edges [list $t $vdd] [list [expr {$t + $period / 2}] 0.0]
    }
    return $edges
}

# List the OUT ramps that follow some cycles
proc out_edges {spec cycles} {
    global vdd
    set high [expr {[dict get $spec high] * $vdd}]
    set low [expr {[dict get $spec low] * $vdd}]
    set edges {}
    set count 0
    foreach cycle $cycles {
        lassign $cycle segment period t
        incr count
        if {$count > [option $spec cycles 1000]} {
            break
        }
        if {[lsearch -exact -real [option $spec drop {}] $t] >= 0} {
            continue
        }
        if {[dict exists $spec tops]} {
            set tops [dict get $spec tops]
            set high [expr {[lindex $tops [expr {($count - 1) % [llength $tops]}]] * $vdd}]
        }
        set rise [option $spec rise_$segment [dict get $spec rise]]
        set fall [option $spec fall_$segment [dict get $spec fall]]
        if {$count == 1} {
            set rise [option $spec first $rise]
            set fall [option $spec first $fall]
        }
        lappend edges [list [expr {$t + $rise}] $high] [list [expr {$t + $period / 2 + $fall}] $low]
    }
    return $edges
}

# Build the columns of one synthetic file
proc synth {spec bench tstop} {
    global vdd pulse_width glitch_width
    set cycles [in_cycles $spec $bench $tstop]
    dict set columns v(in) [ramps 0.0 [in_edges $cycles]]

    # Shape OUT
    set high [expr {[dict get $spec high] * $vdd}]
    set low [expr {[dict get $spec low] * $vdd}]
    switch [dict get $spec out] {
        toggle {set edges [out_edges $spec $cycles]}
        high {set edges [list [list [expr {[lindex $cycles 0 2] + [dict get $spec rise]}] $high]]}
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
    foreach cycle $cycles {
        set t [lindex $cycle 2]
        lappend points $t $steady [expr {$t + $pulse_width / 2}] [expr {$steady + $peak}] \
            [expr {$t + $pulse_width}] $steady
    }
    dict set columns i(vdut) [lappend points $tstop $steady]
    return $columns
}

# Build the columns of the zero file
proc synth_zero {spec zero tstop} {
    global vdd
    set spec [dict merge $spec $zero]
    set columns [synth $spec swing $tstop]
    set cycles [in_cycles $spec swing $tstop]
    set hold [dict get $zero hold]

    # Cut OUT at the hold and send it to the hold level
    set edges {}
    foreach edge [out_edges [dict replace $spec high 1.0 low 0.0] $cycles] {
        if {[lindex $edge 0] + $::ramp <= $hold} {
            lappend edges $edge
        }
    }
    lappend edges [list $hold [expr {[dict get $zero hold_level] * $vdd}]]
    dict set columns v(out) [ramps 0.0 $edges]

    set delay [dict get $zero int2_delay]
    set int2 [dict create rise $delay fall $delay high [dict get $zero int2] low 0.0]
    dict set columns v(xdut.int2) [ramps 0.0 [out_edges $int2 $cycles]]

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

# Write the operating point of one code as wrdata does after op, from the decode table
proc write_point {path code} {
    global vdd
    set row [dict get [decode::table] $code]
    set values {}
    foreach bit [split [dict get $row enables] {}] {
        lappend values [expr {$bit * $vdd}] [expr {(1 - $bit) * $vdd}]
    }
    lappend values [expr {[dict get $row hold1] * $vdd}] [expr {[dict get $row hold2] * $vdd}]
    set names [concat $measure::enable_nets $measure::hold_nets]
    set channel [open $path w]
    puts $channel [join [lmap name [list [lindex $names 0] {*}$names] {format " %-15s" $name}] {}]
    puts $channel [join [lmap value [list [lindex $values 0] {*}$values] {format " %.9e" $value}] {}]
    close $channel
}

proc write_points {dir} {
    foreach code [measure::codes] {
        write_point [file join $dir decode_$code] $code
    }
}

# Describe one file by the base, its path's delays and the changes. An
# alias takes the changes of its path and then its own.
proc file_spec {changes code} {
    global base base_order
    set path [measure::decode $code]
    set rank [expr {[lsearch -exact $base_order $path] + 1}]
    set spec [dict replace $base \
        rise [expr {[dict get $base rise] + $rank * [dict get $base step]}] \
        fall [expr {[dict get $base fall] + $rank * [dict get $base step]}]]
    dict merge $spec [option $changes $path {}] [option $changes $code {}]
}

# Write the delay files of some codes, by default the paths and the alias runs
proc write_delay_run {dir changes {codes {}}} {
    file mkdir $dir
    if {![llength $codes]} {
        set codes [concat [measure::paths] $measure::alias_codes]
    }
    set tstop [dict get $measure::tstops delay]
    foreach code $codes {
        write_wave [file join $dir delay_$code] [synth [file_spec $changes $code] delay $tstop] $tstop
    }
    write_points $dir
}

proc write_swing_run {dir changes} {
    file mkdir $dir
    set tstop [dict get $measure::tstops swing]
    foreach path [measure::paths] {
        set columns [synth [file_spec $changes $path] swing $tstop]
        write_wave [file join $dir swing_$path] [dict remove $columns i(vdut)] $tstop
    }

    # Write one chained file for each coarse path, with its own changes only
    set tstop [dict get $measure::tstops swing_chain]
    foreach path [measure::class_paths coarse] {
        set spec [dict merge [file_spec {} $path] $::chain_base [option $changes chain_$path {}]]
        set columns [synth $spec swing_chain $tstop]
        write_wave [file join $dir swing_chain_$path] [dict remove $columns i(vdut)] $tstop
    }

    # Write one zero file for each origin code
    set tstop [dict get $measure::tstops swing_zero]
    foreach origin $measure::zero_origins {
        set zero [dict merge $::zero_base [list code $origin] [option $changes zero_$origin {}]]
        set columns [synth_zero [file_spec $changes [dict get $zero code]] $zero $tstop]
        write_wave [file join $dir swing_zero_$origin] [dict remove $columns i(vdut)] $tstop
    }
    write_points $dir
}

# Write the code book of the synthetic runs, every code ranked as its path
proc write_codebook {path} {
    global base_order
    set lines [list "# Code book of the synthetic measure runs" [join $measure::codebook_columns ,] "0000,0000,blocked,,,"]
    set ranked {}
    foreach code [measure::codes] {
        lappend ranked [list $code [lsearch -exact $base_order [measure::decode $code]]]
    }
    set rank 0
    foreach pair [lsort -integer -index 1 [lsort -index 0 $ranked]] {
        dict set ranks [lindex $pair 0] [incr rank]
    }
    foreach code [measure::codes] {
        set spec [file_spec {} $code]
        lappend lines [join [list $code [measure::decode $code] [measure::class $code] \
            [dict get $spec rise] [dict get $spec fall] [dict get $ranks $code]] ,]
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

# Segment windows
puts "-- segment windows"
foreach {case times start end kept} $within_cases {
    set got [measure::within $times $start $end]
    harness::holds within.$case [expr {$got eq $kept}] "kept '$got' of '$times' in \[$start, $end), expected '$kept'"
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

# Name the origin of each failing zero test in the notes
set result [run_measure swing [file join $out zero_both_fail]]
set stderr [dict get $result stderr]
harness::holds swing.zero_notes_name_origins [expr {[llength $stderr] == 2
    && [regexp {^measure: the zero test from 1011 fails: OUT reaches 20.0 % of VDD} [lindex $stderr 0]]
    && [regexp {^measure: the zero test from 0101 fails: INT2 is at 0.0 % of VDD} [lindex $stderr 1]]}] \
    "stderr '[join $stderr { / }]'"

# Leave the chained runs out at another supply: a failing chained file and
# missing ones change nothing, and no chain figure is printed
set dir [file join $out no_chain]
write_swing_run $dir {0110 {high 0.899} chain_1001 {high 0.5}}
file delete [file join $dir swing_chain_0111] [file join $dir swing_chain_1101]
set result [run bench/measure.tcl {swing --no-chain} \
    [dict create SIGNOFF_DIR $dir SIGNOFF_VDD $vdd CODEBOOK [file join $out codebook.csv]]]
judge swing.no_chain $result {failing_codes 1 swing_min_pct 89.90 chain_failing_codes absent chain_peak_pct_1001 absent}
set result [run bench/measure.tcl {swing --no-chains} [dict create SIGNOFF_DIR $dir SIGNOFF_VDD $vdd]]
harness::holds swing.no_chain_misspelt [expr {[dict get $result status] == 1
    && [regexp {^measure: usage: } [lindex [dict get $result stderr] 0]]}] "exit status [dict get $result status]"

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
        garble_point {edit $path {lset lines 1 [regsub {^(\s*\S+\s+\S+\s+)\S+} [lindex $lines 1] {\11.2x}]}}
        double_point {edit $path {linsert $lines end [lindex $lines 1]}}
        point {
            edit $path {
                set names [regexp -all -inline {\S+} [lindex $lines 0]]
                set values [regexp -all -inline {\S+} [lindex $lines 1]]
                foreach {name value} $argument {
                    foreach index [lsearch -all -exact $names $name] {
                        lset values $index $value
                    }
                }
                lset lines 1 [join $values]
            } [lrange $action 2 end]
        }
        codebook_enables {
            edit $codebook {
                lassign $argument code enables
                lmap line $lines {regsub "^($code,)\[01\]{4}," $line "\\1$enables,"}
            } [list $target $argument]
        }
        rewrite {
            set code [regsub {^delay_} $target {}]
            set tstop [dict get $measure::tstops delay]
            write_wave $path [synth [file_spec [list $code $argument] $code] delay $tstop] $tstop
        }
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

# Refuse an alias run of a code that is a path
set alias_codes $measure::alias_codes
set measure::alias_codes 0101
harness::refuses input.alias_is_path {^code 0101 is run as an alias but is a path of its own$} \
    [list measure::alias_figures $good $vdd {}]
set measure::alias_codes $alias_codes

# Refuse a zero file run from the other origin
foreach {origin other} {1011 0101 0101 1011} {
    set dir [file join $out zero_from_$other]
    write_swing_run $dir [list zero_$origin [list code $other]]
    harness::refuses input.zero_${origin}_from_$other "swing_zero_$origin starts at code $other, not $origin\$" \
        [list measure::swing_figures $dir $vdd]
}

# Decode table reader
puts "-- decode table"
harness::holds decode.paths [expr {[measure::paths] eq {0010 0101 0110 0111 1001 1010 1011 1101 1110 1111}}] \
    "paths '[measure::paths]'"
harness::holds decode.codes [expr {[llength [measure::codes]] == 15 && [lindex [measure::codes] 0] eq "0001"}] \
    "codes '[measure::codes]'"
harness::holds decode.classes [expr {[measure::class_paths coarse] eq {0101 0111 1001 1101}
    && [measure::class_paths fine] eq {0010 0110 1010 1011 1110 1111}}] \
    "coarse '[measure::class_paths coarse]', fine '[measure::class_paths fine]'"

# Check that every non-zero code drives both nodes it needs and holds the other
set problems {}
dict for {code row} [decode::table] {
    lassign [split [dict get $row enables] {}] e3 e2 e1 e0
    if {$code ne "0000" && (!($e1 || $e0) || ($e0 && !($e3 || $e2)))} {
        lappend problems "$code leaves a node it uses undriven"
    }
    if {[dict get $row hold1] != !($e3 || $e2) || [dict get $row hold2] != !($e1 || $e0)} {
        lappend problems "$code holds [dict get $row hold1][dict get $row hold2] with enables [dict get $row enables]"
    }
}
harness::holds decode.driven [expr {![llength $problems]}] [join $problems {; }]
harness::refuses decode.code_garbled {code '01x0' is not four bits} {decode::enables 01x0}

# Refuse damaged copies of the table
set channel [open $decode::default]
set table_lines [split [string trimright [read $channel] \n] \n]
close $channel
foreach {case change pattern} $decode_table_cases {
    set path [file join $out decode_$case.csv]
    set lines $table_lines
    lassign $change verb number text
    switch $verb {
        line {lset lines [expr {$number - 1}] $text}
        delete_line {set lines [lreplace $lines [expr {$number - 1}] [expr {$number - 1}]]}
    }
    if {$verb ne "delete"} {
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
    }
    harness::refuses decode.table.$case $pattern [list decode::read $path]
}

# Code book generator
puts "-- code book"
set run_dir [file join $out codebook_run]
set changes {}
foreach {code delays} $codebook_delays {
    dict set changes $code [dict create rise [lindex $delays 0] fall [lindex $delays 1]]
}
write_delay_run $run_dir $changes [measure::codes]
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

# Check every row against the decode table
set problems {}
dict for {code row} [decode::table] {
    if {$code eq "0000"} {
        set want "0000,0000,blocked,,,"
    } else {
        lassign [dict get $codebook_delays $code] rise fall
        set want [format "%s,%s,%s,%.2f,%.2f,%d" $code [dict get $row enables] [dict get $row class] \
            $rise $fall [dict get $codebook_ranks $code]]
    }
    if {[set line [lsearch -inline -glob [lrange $lines 2 end] $code,*]] ne $want} {
        lappend problems "row '$line', expected '$want'"
    }
}
harness::holds codebook.rows [expr {![llength $problems] && [llength $lines] == 18}] \
    "[llength $lines] lines; [join $problems {; }]"
if {[catch {
    set read [measure::read_codebook $book]
    list [measure::ranked $read [measure::class_paths coarse]] [measure::ranked $read [measure::class_paths fine]]
} order]} {
    set order "refused: $order"
}
harness::holds codebook.order [expr {$order eq {{0111 1001 1101 0101} {1011 1010 1110 0110 1111 0010}}}] \
    "coarse and fine order '$order'"

# Refuse a missing or stuck code, or an alias off its path, and write nothing
foreach {case action pattern} {
    missing_file {file delete [file join $dir delay_1110]} {no waveform file \S*delay_1110$}
    stuck_code {write_delay_run $dir {0100 {out low}} 0100} {code 0100 is stuck at 1 GHz}
    alias_slower_0.11 {write_delay_run $dir {0100 {rise 380.11 fall 400}} 0100}
        {by more than 0.1 ps in \S+: code 0100 gives rise 380.11 ps at 1 GHz, its path 0101 380.00 ps$}
    alias_faster_0.11 {write_delay_run $dir {0100 {rise 380 fall 399.89}} 0100}
        {by more than 0.1 ps in \S+: code 0100 gives fall 399.89 ps at 1 GHz, its path 0101 400.00 ps$}
    path_off_aliases {write_delay_run $dir {1001 {rise 240.11 fall 260}} 1001}
        {: code 0001 gives rise 240.00 ps at 1 GHz, its path 1001 240.11 ps; code 1000 gives rise 240.00 ps at 1 GHz, its path 1001 240.11 ps$}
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

# Accept an alias just inside the tolerance on either side
foreach {case changes row} {
    alias_slower_0.09 {0100 {rise 380.09 fall 400}} 0100,0101,coarse,380.09,400.00,
    alias_faster_0.09 {0100 {rise 380 fall 399.91}} 0100,0101,coarse,380.00,399.91,
} {
    set dir [file join $out codebook_$case]
    file copy -force $run_dir $dir
    write_delay_run $dir $changes 0100
    set book [file join $out codebook_$case.csv]
    set result [run bench/codebook.tcl [list $dir $book] {}]
    set lines {}
    if {[file exists $book]} {
        set channel [open $book]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
    }
    harness::holds codebook.$case [expr {[dict get $result status] == 0 && [llength $lines] == 18
        && [llength [lsearch -all -glob $lines $row*]] == 1}] \
        "exit status [dict get $result status], [llength $lines] lines, stderr '[join [dict get $result stderr] { / }]'"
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
    measure::power_uw $wave $supply delay
} power]} {
    harness::holds ngspice.power 0 $power
} else {
    puts [format "      power %.2f uW, hand calculation %.2f uW" $power $expected]
    harness::holds ngspice.power [expr {abs($power - $expected) <= 0.03 * $expected}] \
        [format "%.2f uW against %.2f uW" $power $expected]
}

# Lowest OUT peak of the chained swing test against the steady state of
# an RC low pass driven by a square wave, 1 / (1 + exp(-T / 2 tau))
puts "-- swing peak against a hand calculation"
set expected [expr {100.0 / (1.0 + exp(-500e-12 / (2.0 * 10e3 * 20e-15)))}]
if {[catch {
    set dir [ngspice measure_peak.cir]
    set wave [measure::read_wave [file join $dir swing_chain_rc] $measure::swing_columns \
        [dict get $measure::tstops swing_chain]]
    dict get [measure::swing_check $wave $supply swing_chain] peak
} peak]} {
    harness::holds ngspice.peak 0 $peak
} else {
    puts [format "      peak %.2f %% of VDD, hand calculation %.2f %%" $peak $expected]
    harness::holds ngspice.peak [expr {abs($peak - $expected) <= 0.2}] \
        [format "%.2f %% against %.2f %%" $peak $expected]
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
    set cycles [dict get [measure::edge_delays $wave $supply delay] 1g]
    set cycle_rise [lindex [dict get $cycles rise] 0]
    set cycle_fall [lindex [dict get $cycles fall] 0]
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

harness::expect 179
harness::finish
