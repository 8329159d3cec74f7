# Wiring capacitance of nets in an extracted netlist

namespace eval wiring {
    variable scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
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
    foreach line $lines {
        incr number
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
        set femto [expr {$farads * 1e15}]
        foreach side [list $a $b] {
            dict set totals $side [expr {([dict exists $totals $side] ? [dict get $totals $side] : 0.0) + $femto}]
        }
        set key [lsort [list $a $b]]
        dict set pairs $key [expr {([dict exists $pairs $key] ? [dict get $pairs $key] : 0.0) + $femto}]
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

proc wiring::main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: tclsh bench/wiring.tcl NETLIST NET ..."
    }
    set nets [lassign $arguments path]
    lassign [group [load $path] $nets] each sum
    puts [format "%-8s %8s" net fF]
    dict for {net femto} $each {
        puts [format "%-8s %8.2f" $net $femto]
    }
    puts [format "%-8s %8.2f" together $sum]
}

if {[info script] eq $::argv0} {
    if {[catch {wiring::main $argv} message]} {
        puts stderr "wiring: $message"
        exit 1
    }
}
