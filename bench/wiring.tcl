# Wiring capacitance budget of nets in an extracted netlist

namespace eval wiring {
    variable scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}

    # A sum that equals its limit can carry float rounding of a few
    # 1e-15 fF. Allow 1e-6 fF so that it reads as within.
    variable rounding 1e-6

    variable usage "usage: tclsh bench/wiring.tcl NETLIST --nets 'NET ...' \[--limits 'NET=fF ...'\] \[--fast-path 'NET ...' --fast-path-limit fF\]"
}

# Read a SPICE value with an optional scale letter, in farads
proc wiring::value {text} {
    variable scale
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp -nocase {^([-+0-9.eE]+)([afpnum])$} $text -> number letter] && [string is double -strict $number]} {
        return [expr {$number * [dict get $scale [string tolower $letter]]}]
    }
    error "'$text' is not a capacitance"
}

# Net of a node: Magic writes the pieces of net N as N__piece
proc wiring::net {node} {
    string toupper [lindex [split [string map {__ \x01} $node] \x01] 0]
}

# Sum every capacitor on each net, and between each pair of nets, in fF
proc wiring::load {path} {
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set totals {}
    set pairs {}
    set number 0
    set count 0
    set open {}
    foreach line $lines {
        incr number

        # Track subcircuits, so that a cut-off file is caught
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            if {$open ne {}} {
                error "$path line $number: subcircuit $name starts inside $open"
            }
            set open $name
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            if {$open eq {}} {
                error "$path line $number: .ends without a subcircuit"
            }
            set open {}
            continue
        }

        if {![regexp -nocase {^c} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            error "$path line $number: capacitor with fewer than two nodes and a value"
        }
        lassign $fields name a b text
        if {[catch {value $text} farads]} {
            error "$path line $number: $farads"
        }
        set a [net $a]
        set b [net $b]
        incr count
        if {$a eq $b} {
            continue
        }

        # Add the capacitor to both nets and to their pair
        set femto [expr {$farads * 1e15}]
        foreach side [list $a $b] {
            dict set totals $side [expr {([dict exists $totals $side] ? [dict get $totals $side] : 0.0) + $femto}]
        }
        set key [lsort [list $a $b]]
        dict set pairs $key [expr {([dict exists $pairs $key] ? [dict get $pairs $key] : 0.0) + $femto}]
    }
    if {$open ne {}} {
        error "$path ends inside subcircuit $open, without its .ends"
    }
    if {!$count} {
        error "$path holds no capacitors"
    }
    dict create totals $totals pairs $pairs
}

# Capacitance of each net asked for, and of the group, counting a
# capacitor between two nets of the group once
proc wiring::group {caps nets} {
    set totals [dict get $caps totals]
    set each {}
    set sum 0.0
    foreach net $nets {
        set net [string toupper $net]
        if {![dict exists $totals $net]} {
            error "net $net has no capacitance in the netlist"
        }
        dict set each $net [dict get $totals $net]
        set sum [expr {$sum + [dict get $totals $net]}]
    }
    dict for {key femto} [dict get $caps pairs] {
        lassign $key a b
        if {[dict exists $each $a] && [dict exists $each $b]} {
            set sum [expr {$sum - $femto}]
        }
    }
    list $each $sum
}

# Read a limit in fF: a plain positive decimal number
proc wiring::limit {text what} {
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)$} $text] || $text <= 0} {
        error "limit '$text' of $what is not a positive number of fF"
    }
    expr {double($text)}
}

# Read a list of net names, upper case, each once
proc wiring::names {text what} {
    if {[catch {llength $text}]} {
        error "$what '$text' is not a list of nets"
    }
    set names {}
    foreach word $text {
        if {![regexp {^[A-Za-z0-9_]+$} $word]} {
            error "$what: '$word' is not a net name"
        }
        set word [string toupper $word]
        if {$word in $names} {
            error "$what: net $word is named twice"
        }
        lappend names $word
    }
    if {![llength $names]} {
        error "$what: no nets"
    }
    return $names
}

# Read the command line into the netlist path and the budget
proc wiring::budget {arguments} {
    variable usage
    if {[llength $arguments] < 3 || [llength $arguments] % 2 == 0} {
        error $usage
    }
    set options [lassign $arguments path]

    # Take each option once
    set given {}
    foreach {option text} $options {
        if {$option ni {--nets --limits --fast-path --fast-path-limit}} {
            error "unknown option '$option'; $usage"
        }
        if {[dict exists $given $option]} {
            error "option $option is given twice"
        }
        dict set given $option $text
    }
    if {![dict exists $given --nets]} {
        error "no --nets; $usage"
    }
    set nets [names [dict get $given --nets] --nets]

    # Read the limits of single nets
    set limits {}
    if {[dict exists $given --limits]} {
        set text [dict get $given --limits]
        if {[catch {llength $text}] || ![llength $text]} {
            error "--limits '$text' is not a list of NET=fF"
        }
        foreach word $text {
            if {![regexp {^([A-Za-z0-9_]+)=(.*)$} $word -> net number]} {
                error "--limits: '$word' is not NET=fF"
            }
            set net [string toupper $net]
            if {$net ni $nets} {
                error "--limits: net $net is not among the --nets"
            }
            if {[dict exists $limits $net]} {
                error "--limits: net $net has two limits"
            }
            dict set limits $net [limit $number $net]
        }
    }

    # Read the fast path and its limit, which come together
    set fast {}
    set fast_limit {}
    if {[dict exists $given --fast-path] != [dict exists $given --fast-path-limit]} {
        error "--fast-path and --fast-path-limit must be given together"
    }
    if {[dict exists $given --fast-path]} {
        set fast [names [dict get $given --fast-path] --fast-path]
        foreach net $fast {
            if {$net ni $nets} {
                error "--fast-path: net $net is not among the --nets"
            }
        }
        set fast_limit [limit [dict get $given --fast-path-limit] "the fast path"]
    }

    dict create netlist $path nets $nets limits $limits fast_path $fast fast_path_limit $fast_limit
}

# Judge every net and the fast path against the budget. Each row is
# {name fF limit verdict}, with an empty limit and verdict on a net
# without a limit of its own.
proc wiring::judge {caps budget} {
    variable rounding
    set rows {}
    lassign [group $caps [dict get $budget nets]] each
    dict for {net femto} $each {
        set limit {}
        set verdict {}
        if {[dict exists $budget limits $net]} {
            set limit [dict get $budget limits $net]
            set verdict [expr {$femto > $limit + $rounding ? "over" : "within"}]
        }
        lappend rows [list $net $femto $limit $verdict]
    }

    # Add the fast path as one more row
    if {[llength [dict get $budget fast_path]]} {
        lassign [group $caps [dict get $budget fast_path]] each sum
        set limit [dict get $budget fast_path_limit]
        lappend rows [list "fast path" $sum $limit [expr {$sum > $limit + $rounding ? "over" : "within"}]]
    }
    return $rows
}

# Closing line: every row over, and the worst by fF past its limit
proc wiring::verdict {rows} {
    set over {}
    set worst {}
    set excess 0.0
    set checked 0
    foreach row $rows {
        lassign $row name femto limit verdict
        if {$verdict ne {}} {
            incr checked
        }
        if {$verdict ne "over"} {
            continue
        }
        lappend over $name
        if {$worst eq {} || $femto - $limit > $excess} {
            set worst $name
            set excess [expr {$femto - $limit}]
        }
    }
    if {!$checked} {
        return "wiring: no limits given"
    }
    if {![llength $over]} {
        return "wiring within budget: no net or path over its limit"
    }
    format "wiring over budget: %s; worst %s, %.3f fF past its limit" [join $over ", "] $worst $excess
}

# Print the table and the closing line; return 1 when a budget is over
proc wiring::main {arguments} {
    set budget [budget $arguments]
    set path [dict get $budget netlist]

    # Read the netlist
    puts "wiring: reading $path"
    set rows [judge [load $path] $budget]

    # Print one row per net, then the fast path with its nets
    puts [format "%-10s %8s %8s  %s" net fF limit verdict]
    foreach row $rows {
        lassign $row name femto limit verdict
        if {$limit eq {}} {
            puts [format "%-10s %8.3f %8s  %s" $name $femto - -]
        } elseif {$name eq "fast path"} {
            puts [format "%-10s %8.3f %8.3f  %-7s (%s)" $name $femto $limit $verdict [dict get $budget fast_path]]
        } else {
            puts [format "%-10s %8.3f %8.3f  %s" $name $femto $limit $verdict]
        }
    }

    # Close with the verdict
    puts [verdict $rows]
    foreach row $rows {
        if {[lindex $row 3] eq "over"} {
            return 1
        }
    }
    return 0
}

# Exit 1 when over budget, 2 when the input cannot be read
if {[info script] eq $::argv0} {
    if {[catch {wiring::main $argv} status]} {
        puts stderr "wiring: $status"
        exit 2
    }
    exit $status
}
