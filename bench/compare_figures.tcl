# Bench figure comparison

namespace eval compare {
    variable usage "usage: tclsh bench/compare_figures.tcl \[--ps TOL\] \[--pct TOL\] \[--common\] FIGURES_A FIGURES_B"
}

proc compare::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Read the "name = value" lines of a post or command log into a dict, a
# repeated name numbered by its place (fastest_ps#2). The notes of the
# measure script and the deck runner are skipped.
proc compare::read_figures {path} {
    if {![file isfile $path]} {
        error "no figure file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set figures {}
    set seen {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq {} || [string match "measure: *" $line] || [string match "run_decks: *" $line]} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![is_number $value]} {
            error "$path line $number is not a figure: '$line'"
        }
        dict incr seen $name
        dict set figures $name#[dict get $seen $name] $value
    }
    if {![dict size $figures]} {
        error "$path holds no figure"
    }
    return $figures
}

# A delay is compared in ps, any other figure relative to its size
proc compare::is_delay {name} {
    regexp {^(rise|fall)_|_ps#} $name
}

# Compare two sets of figures, giving the lines of the report and the count of misses
proc compare::figures {first second ps pct common} {
    set lines {}
    set misses 0
    set names [lsort -unique [concat [dict keys $first] [dict keys $second]]]
    foreach name $names {
        set label [regsub {#1$} $name {}]
        if {![dict exists $first $name] || ![dict exists $second $name]} {
            set side [expr {[dict exists $first $name] ? "first" : "second"}]
            if {$common} {
                lappend lines "only   $label in the $side"
            } else {
                lappend lines "MISS   $label is only in the $side"
                incr misses
            }
            continue
        }
        set a [dict get $first $name]
        set b [dict get $second $name]
        set difference [expr {abs($b - $a)}]
        if {[is_delay $name]} {
            set ok [expr {$difference <= $ps}]
            set text [format "%.3f ps" $difference]
        } else {
            set scale [expr {max(abs($a), abs($b))}]
            set relative [expr {$scale > 0 ? 100.0 * $difference / $scale : 0.0}]
            set ok [expr {$relative <= $pct}]
            set text [format "%.3f %%" $relative]
        }
        lappend lines [format "%-6s %s %s against %s, %s" [expr {$ok ? "equal" : "MISS"}] $label $a $b $text]
        if {!$ok} {
            incr misses
        }
    }
    list $lines $misses
}

proc compare::main {arguments} {
    variable usage
    set ps 0.05
    set pct 0.1
    set common 0
    while {[string match --* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --ps - --pct {
                set arguments [lassign $arguments value]
                if {![is_number $value] || $value < 0} {
                    error "$option needs a tolerance, not '$value'"
                }
                set [string range $option 2 end] $value
            }
            --common {set common 1}
            default {error $usage}
        }
    }
    if {[llength $arguments] != 2} {
        error $usage
    }
    lassign [figures [read_figures [lindex $arguments 0]] [read_figures [lindex $arguments 1]] $ps $pct $common] lines misses
    puts [join $lines \n]
    puts "compare: $misses figures differ by more than $ps ps or $pct %"
    return [expr {$misses ? 1 : 0}]
}

if {[info script] eq $::argv0} {
    if {[catch {compare::main $argv} status]} {
        puts stderr "compare: $status"
        exit 2
    }
    exit $status
}
