# Figure comparison tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root tests cases compare_cases.tcl]
harness::read_misses [file join $root signoff pending]
cd $root

set out [file join build tests compare]
file delete -force $out
file mkdir $out

# Write figures as a post log prints them
proc write_figures {path figures} {
    set channel [open $path w]
    foreach {name value} $figures {
        switch -- $name {
            note {puts $channel "measure: $value"}
            note2 {puts $channel "signoff: $value"}
            note3 {puts $channel "run_decks: $value"}
            default {puts $channel "$name = $value"}
        }
    }
    close $channel
}

# Apply a case's changes to the base figures, a name#place setting one of a repeated name
proc changed {figures changes} {
    set lines {}
    foreach {name value} $figures {
        dict incr places $name
        lappend lines [list $name $value [dict get $places $name]]
    }
    foreach {name value} $changes {
        switch -- $name {
            + {lappend lines [list {*}[split $value] 0]}
            note - note2 - note3 {lappend lines [list $name $value 0]}
            - {set lines [lsearch -all -inline -not -index 0 $lines $value]}
            default {
                lassign [split $name #] figure place
                set index 0
                foreach line $lines {
                    if {[lindex $line 0] eq $figure && ($place eq {} || [lindex $line 2] == $place)} {
                        lset lines $index 1 $value
                    }
                    incr index
                }
            }
        }
    }
    concat {*}[lmap line $lines {lrange $line 0 1}]
}

# Run the comparison and give its status and output lines
proc report {arguments} {
    set failed [catch {exec tclsh bench/compare_figures.tcl {*}$arguments 2>@1} output options]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    list [harness::status $failed $options] $lines
}

# Run the comparison and give its status and last line
proc compare {arguments} {
    lassign [report $arguments] status lines
    list $status [lindex $lines end]
}

puts "-- comparisons"
foreach {case options changes status pattern} $compare_cases {
    set first [file join $out $case.first]
    set second [file join $out $case.second]
    write_figures $first $base_figures
    switch -- $changes {
        empty {close [open $second w]}
        delete {}
        default {write_figures $second [changed $base_figures $changes]}
    }
    lassign [compare [list {*}$options $first $second]] got last
    harness::holds compare.$case [expr {$got == $status && [regexp -- $pattern $last]}] "exit status $got, last line '$last'"

    # Swap the two runs, which must give the same verdict
    if {$status != 2} {
        lassign [compare [list {*}$options $second $first]] got last
        harness::holds compare.$case.swapped [expr {$got == $status && [regexp -- $pattern $last]}] "exit status $got, last line '$last'"
    }
}

# Name a figure of one file only on its own side
puts "-- figures of one file only"
set files [lmap name $side_files {file join tests cases $name}]
foreach {case options status wanted} $side_cases {
    lassign [report [list {*}$options {*}$files]] got lines
    harness::holds compare.$case.status [expr {$got == $status}] "exit status $got, expected $status"
    foreach {name line} $wanted {
        harness::holds compare.$case.$name [expr {$line in $lines}] "no line '$line' in '[join $lines { / }]'"
    }
}

harness::expect 50
harness::finish
