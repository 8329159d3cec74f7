# Bench decks under a sign-off command

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval decks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc decks::read_file {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# List the subcircuits that a netlist defines
proc decks::subcircuits {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# Write a bench deck as a run deck: its title, the corner's header and the
# cells' netlist, then its own lines without its copies of those cells
proc decks::compose {deck header netlist} {
    variable root
    set cells [subcircuits [read_file $netlist]]
    if {![llength $cells]} {
        error "$netlist defines no subcircuit"
    }
    set lines [split [string trimright [read_file $deck] \n] \n]
    if {[llength $lines] < 2} {
        error "$deck holds no circuit"
    }

    # Keep the title, then include the corner and the cells
    set out [list [lindex $lines 0] ".include $header" ".include $netlist"]
    set dropping {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {$dropping ne {}} {
            if {[regexp -nocase {^\s*\.ends\M} $line]} {
                set dropping {}
            }
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            if {[string tolower $name] ni $cells} {
                error "$deck line $number defines subcircuit $name, which the netlist does not hold"
            }
            set dropping $name
            continue
        }
        if {[regexp -nocase {^\s*\.(lib|model)\M} $line]} {
            error "$deck line $number brings its own models"
        }
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        lappend out [string map [list {$ROOT} $root] $line]
    }
    if {$dropping ne {}} {
        error "$deck ends inside subcircuit $dropping"
    }
    lappend out .end
    return [join $out \n]\n
}

# Run one deck in the run folder, failing on a non-zero exit or an error line
proc decks::run {dir name text} {
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    puts stderr "run_decks: ngspice $name.sp"
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $name.sp << {} > $log 2>@1}]
    cd $here
    if {$failed} {
        error "ngspice $name.sp failed: see $log"
    }
    set problems [lsearch -all -inline -regexp [split [read_file $log] \n] {(?i)\m(error|aborted)\M}]
    if {[llength $problems]} {
        error "ngspice $name.sp: [lindex $problems 0]"
    }
}

proc decks::main {arguments} {
    global env
    set usage "usage: tclsh bench/run_decks.tcl delay|swing DECK... \[--chained-at VDD DECK\]"
    set kind [lindex $arguments 0]
    set decks [lrange $arguments 1 end]
    set chained {}
    if {[set index [lsearch -exact $decks --chained-at]] >= 0} {
        if {$index != [llength $decks] - 3 || $kind ne "swing"} {
            error $usage
        }
        set chained [lrange $decks end-1 end]
        set decks [lrange $decks 0 end-3]
        if {![measure::is_number [lindex $chained 0]]} {
            error "--chained-at '[lindex $chained 0]' is not a supply voltage"
        }
    }
    if {![llength $decks]} {
        error $usage
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq {}} {
            error "$name is not set"
        }
    }
    set dir $env(SIGNOFF_DIR)
    set vdd [measure::supply SIGNOFF_VDD $env(SIGNOFF_VDD)]

    # Run the chained deck only at its own supply
    set measure [list $kind]
    if {[llength $chained]} {
        lassign $chained at deck
        if {abs($vdd - $at) < 1e-6} {
            lappend decks $deck
        } else {
            puts stderr "run_decks: [file tail $deck] runs at $at V only, not at $vdd V"
            lappend measure --no-chain
        }
    }
    foreach deck $decks {
        set name [file rootname [file tail $deck]]
        run $dir $name [compose $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    }
    measure::main $measure
}

if {[info script] eq $::argv0} {
    if {[catch {decks::main $argv} message]} {
        puts stderr "run_decks: $message"
        exit 1
    }
}
