# Delay cell model of equation system (2)

source [file join [file dirname [file dirname [file normalize [info script]]]] bench decode.tcl]

namespace eval delay_model {
    # Times in ps, resistances in ohm, capacitances in fF
    variable required {tau0 tau3 tau5 r0 r1 c}

    # Values of one multiplexer, each with the shared value it defaults to
    variable per_multiplexer {r0_mux1 r0 r0_mux2 r0 r1_mux1 r1 r1_mux2 r1 c_int1 c c_int2 c}
    variable level 0.5

    # Two poles closer than this are solved as one double pole
    variable double_pole 1e-6

    # The response is taken as settled this many time constants after its onset
    variable settle 60.0
    variable resolution 1e-9
}

proc delay_model::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Check a code of four bits, C3 first
proc delay_model::check_code {code} {
    if {![regexp {^[01]{4}$} $code]} {
        error "code '$code' is not four bits"
    }
}

# Decode C[3:0] into the cell's gate enables e3e2e1e0, from the decode table
proc delay_model::decode {code} {
    check_code $code
    decode::enables $code
}

# Give the enables of a code, raw as the paper's bits or decoded as the cell's
proc delay_model::enables {code mode} {
    check_code $code
    switch -- $mode {
        raw {return $code}
        decoded {return [decode $code]}
        default {error "mode '$mode' is neither raw nor decoded"}
    }
}

# Check a parameter set and fill in the values of each multiplexer
proc delay_model::values {parameters} {
    variable required
    variable per_multiplexer
    if {[catch {dict size $parameters}]} {
        error "parameters '$parameters' are not a dictionary"
    }
    set known [concat $required [dict keys $per_multiplexer]]
    dict for {name value} $parameters {
        if {$name ni $known} {
            error "unknown parameter '$name'"
        }
        if {![is_number $value]} {
            error "parameter $name '$value' is not a number"
        }
    }
    foreach name $required {
        if {![dict exists $parameters $name]} {
            error "parameter $name is missing"
        }
    }
    set values {}
    foreach name $required {
        dict set values $name [expr {double([dict get $parameters $name])}]
    }
    dict for {name base} $per_multiplexer {
        if {[dict exists $parameters $name]} {
            dict set values $name [expr {double([dict get $parameters $name])}]
        } else {
            dict set values $name [dict get $values $base]
        }
    }
    dict for {name value} $values {
        if {[string match tau* $name] ? $value < 0 : $value <= 0} {
            error "parameter $name '$value' is out of range"
        }
    }
    return $values
}

# Time constant in ps of a capacitance in fF on a conductance in 1/ohm
proc delay_model::pole {capacitance conductance} {
    expr {1e-3 * $capacitance / $conductance}
}

# Transfer function of a code as terms {weight delay poles}, where
# OUT/IN = sum of weight exp(-s delay) / prod(1 + s pole)
proc delay_model::transfer {code parameters {mode raw}} {
    set values [values $parameters]
    lassign [split [enables $code $mode] {}] e3 e2 e1 e0
    dict with values {}

    # Sum the conductances into INT1 and INT2
    set g1 [expr {$e3 / $r0_mux1 + $e2 / $r1_mux1}]
    set g2 [expr {$e1 / $r0_mux2 + $e0 / $r1_mux2}]

    # Leave an undriven INT2 at zero, so OUT stays at zero
    set terms {}
    if {$g2 == 0} {
        return $terms
    }
    set late [expr {2 * $tau3 + $tau5}]
    set pole2 [pole $c_int2 $g2]

    # V4 through the fast gate of multiplexer 2
    if {$e1} {
        lappend terms [list [expr {1.0 / ($r0_mux2 * $g2)}] [expr {$tau0 + $late}] [list $pole2]]
    }

    # V3 through the slow gate, from V0 or V1 through multiplexer 1
    if {$e0 && $g1 > 0} {
        set pole1 [pole $c_int1 $g1]
        set share [expr {1.0 / ($r1_mux2 * $g2 * $g1)}]
        if {$e3} {
            lappend terms [list [expr {$share / $r0_mux1}] [expr {$tau0 + $late}] [list $pole1 $pole2]]
        }
        if {$e2} {
            lappend terms [list [expr {$share / $r1_mux1}] [expr {3 * $tau0 + $late}] [list $pole1 $pole2]]
        }
    }
    return $terms
}

# Unit-step response of 1 / prod(1 + s pole), x after the onset
proc delay_model::rise {x poles} {
    variable double_pole
    if {$x <= 0} {
        return 0.0
    }
    if {[llength $poles] == 1} {
        return [expr {1.0 - exp(-$x / [lindex $poles 0])}]
    }
    lassign $poles first second
    if {abs($first - $second) <= $double_pole * max($first, $second)} {
        set pole [expr {($first + $second) / 2.0}]
        return [expr {1.0 - exp(-$x / $pole) * (1.0 + $x / $pole)}]
    }
    expr {1.0 - ($first * exp(-$x / $first) - $second * exp(-$x / $second)) / ($first - $second)}
}

# Response of a transfer function to a unit step at t = 0
proc delay_model::respond {terms t} {
    set value 0.0
    foreach term $terms {
        lassign $term weight delay poles
        set value [expr {$value + $weight * [rise [expr {$t - $delay}] $poles]}]
    }
    return $value
}

proc delay_model::step {code parameters t {mode raw}} {
    respond [transfer $code $parameters $mode] $t
}

proc delay_model::response {code parameters times {mode raw}} {
    set terms [transfer $code $parameters $mode]
    lmap t $times {respond $terms $t}
}

proc delay_model::final {code parameters {mode raw}} {
    set value 0.0
    foreach term [transfer $code $parameters $mode] {
        set value [expr {$value + [lindex $term 0]}]
    }
    return $value
}

# Pure delay of a code, the earliest onset of its terms; empty when it blocks
proc delay_model::onset {code parameters {mode raw}} {
    set delays [lmap term [transfer $code $parameters $mode] {lindex $term 1}]
    if {![llength $delays]} {
        return {}
    }
    tcl::mathfunc::min {*}$delays
}

# Time in ps at which the unit-step response first reaches one half;
# empty when it never does. Every weight is positive, so the response
# rises monotonically and bisection finds the crossing.
proc delay_model::crossing {code parameters {mode raw}} {
    variable level
    variable settle
    variable resolution
    set terms [transfer $code $parameters $mode]
    if {![llength $terms]} {
        return {}
    }

    # Bracket the crossing
    set low [tcl::mathfunc::min {*}[lmap term $terms {lindex $term 1}]]
    set high $low
    foreach term $terms {
        lassign $term weight delay poles
        set high [expr {max($high, $delay + $settle * [tcl::mathfunc::max {*}$poles])}]
    }
    if {[respond $terms $high] < $level} {
        return {}
    }

    # Bisect to the resolution
    while {$high - $low > $resolution} {
        set middle [expr {($low + $high) / 2.0}]
        if {[respond $terms $middle] < $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# Crossing time less the pure delay, the RC part of the delay
proc delay_model::rc_part {code parameters {mode raw}} {
    set crossing [crossing $code $parameters $mode]
    if {$crossing eq {}} {
        return {}
    }
    expr {$crossing - [onset $code $parameters $mode]}
}

# Print a transfer function as text
proc delay_model::describe {code parameters {mode raw}} {
    set terms [transfer $code $parameters $mode]
    if {![llength $terms]} {
        return 0
    }
    set parts {}
    foreach term $terms {
        lassign $term weight delay poles
        set denominator [join [lmap pole $poles {format "(1 + %.4g s)" $pole}] {}]
        lappend parts [format "%.4g exp(-%.4g s) / %s" $weight $delay $denominator]
    }
    join $parts " + "
}
