# Refit of the delay model to the code book

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model delay_model.tcl]
source [file join $root model ngspice.tcl]
source [file join $root bench paths.tcl]
source [file join $root bench gate_ron.tcl]
package require math::linearalgebra

namespace eval refit {
    variable supply 1.2
    variable frequency 1e9
    variable levels {0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2}
    variable device_models {sg13_lv_nmos n sg13_lv_pmos p}
    variable supplies {vdd vdd vss 0 gnd 0 0 0}

    # Fit
    variable max_iterations 200
    variable converged 1e-12
    variable derivative_step 1e-6

    # Largest relative distance of a fitted gate resistance from the gate's
    # on-resistance plus its driver's, which a factor of 2 exceeds
    variable agreement 0.3
    variable ratios {1.0 1.5 2.0 2.5 3.0 3.5 4.0}

    # Largest standard error, relative to the value, at which the code book
    # resolves R1 of each multiplexer
    variable resolution 0.25

    # Fit variants and their parameters, times in ps and resistances in ohm.
    # late is 2 tau3 + tau5, which is all that the crossings see of tau3 and tau5.
    variable variants {
        paper {tau0 late r0c r1c}
        cell {tau0 late r0_mux1 r0_mux2 r1}
        separate {tau0 late r0_mux1 r0_mux2 r1_mux1 r1_mux2}
    }
    variable gate_ron_figures {r0_mux1_ohm r0_mux2_ohm r1_mux1_ohm r1_mux2_ohm}
}

proc refit::is_number {text} {
    delay_model::is_number $text
}

# Value of a SPICE number with an optional scale suffix
proc refit::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> value suffix]} {
        error "'$text' is not a SPICE number"
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set scale 1.0
    if {$suffix ne {}} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    expr {$value * $scale}
}

# Read the code book: mean of the rise and fall delays of each code, in ps
proc refit::read_codebook {path} {
    if {![file isfile $path]} {
        error "no code book $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set lines [lsearch -all -inline -not -glob $lines #*]
    if {[lindex $lines 0] ne "code,enables,class,rise_ps,fall_ps,rank"} {
        error "code book $path has the header '[lindex $lines 0]'"
    }
    set book {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 6} {
            error "code book line '$line' has [llength $fields] fields, not 6"
        }
        lassign $fields code enables class rise fall rank
        delay_model::check_code $code
        if {[dict exists $book $code]} {
            error "code $code is in the code book twice"
        }
        if {$code eq "0000"} {
            if {$rise ne {} || $fall ne {}} {
                error "code 0000 has delays in the code book"
            }
            dict set book $code {}
            continue
        }
        if {$enables ne [delay_model::decode $code]} {
            error "code $code has the enables '$enables' in the code book, the model decodes [delay_model::decode $code]"
        }
        foreach value [list $rise $fall] {
            if {![is_number $value] || $value <= 0} {
                error "code $code has the delay '$value' in the code book"
            }
        }
        dict set book $code [expr {($rise + $fall) / 2.0}]
    }
    for {set i 0} {$i < 16} {incr i} {
        if {![dict exists $book [format %04b $i]]} {
            error "code [format %04b $i] is missing from the code book"
        }
    }
    return [dict remove $book 0000]
}

# Read the device and capacitor lines of a flat netlist or one subcircuit
proc refit::read_netlist {path} {
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Join continuation lines
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set devices {}
    set capacitors {}
    set resistors {}
    foreach line $lines {
        if {[regexp {^[*.]} $line] || $line eq {}} {
            continue
        }
        switch -glob -- [string tolower [string index $line 0]] {
            x {
                if {[llength $line] < 6} {
                    error "device line '$line' has too few fields"
                }
                lappend devices [dict create name [lindex $line 0] terminals [lrange $line 1 4] \
                    model [lindex $line 5] parameters [lrange $line 6 end]]
            }
            c {
                if {[llength $line] < 4} {
                    error "capacitor line '$line' has too few fields"
                }
                set value [regsub -nocase {^c=} [lindex $line 3] {}]
                lappend capacitors [list {*}[lrange $line 1 2] [spice_number $value]]
            }
            r {
                if {[llength $line] < 4} {
                    error "resistor line '$line' has too few fields"
                }
                set value [regsub -nocase {^r=} [lindex $line 3] {}]
                lappend resistors [list {*}[lrange $line 1 2] [spice_number $value]]
            }
        }
    }
    return [dict create devices $devices capacitors $capacitors resistors $resistors]
}

# Name of the net that a piece belongs to, in lower case: int1 for
# int1__label0xt2 and v0 for v0__a_7361_517t1
proc refit::base_net {net} {
    regsub {__.*$} [string tolower $net] {}
}

proc refit::on_node {net node} {
    expr {[base_net $net] eq [string tolower $node]}
}

# Sum of the wiring resistors between pieces of a node, in ohm. It bounds
# the resistance between any two of the node's pieces.
proc refit::wire_resistance {netlist node} {
    set total 0.0
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor first second value
        if {[on_node $first $node] && [on_node $second $node]} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

# Sum of the wiring capacitors on a node, in fF
proc refit::wire_capacitance {netlist node} {
    set total 0.0
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor first second value
        if {[on_node $first $node] != [on_node $second $node]} {
            set total [expr {$total + $value * 1e15}]
        }
    }
    return $total
}

# Write the ac deck of the devices on a node. Every gate on the node
# conducts with its far side at the node's level, a gate that ties the
# node to a supply is off, and an inverter whose gate is on the node has
# its output held at the opposite level, so it adds no Miller charge.
proc refit::write_capacitance_deck {path netlist node} {
    variable device_models
    variable supplies
    variable supply
    variable frequency
    variable levels
    set lines [list "capacitance of $node, written by model/refit.tcl" \
        ".lib cornerMOSlv.lib mos_tt" ".temp 27" ".param level=0.6" \
        "vdd vdd 0 $supply" "vnode node 0 dc {level} ac 1"]
    set held {}
    set count 0
    foreach device [dict get $netlist devices] {
        lassign [dict get $device terminals] drain gate source bulk
        if {![on_node $drain $node] && ![on_node $gate $node] && ![on_node $source $node]} {
            continue
        }
        set model [string tolower [dict get $device model]]
        if {![dict exists $device_models $model]} {
            error "device [dict get $device name] on $node is a '[dict get $device model]', not a kit transistor"
        }
        set type [dict get $device_models $model]
        set on [expr {$type eq "n" ? $supply : 0}]
        set off [expr {$supply - $on}]

        # Name each terminal's net in the deck
        set far {}
        foreach net [list $drain $source] {
            if {![on_node $net $node]} {
                set far $net
            }
        }
        set mapped {}
        foreach role {drain gate source bulk} net [list $drain $gate $source $bulk] {
            set key [base_net $net]
            if {[on_node $net $node]} {
                lappend mapped node
            } elseif {[dict exists $supplies $key]} {
                lappend mapped [dict get $supplies $key]
            } else {
                lappend mapped n_$key
                if {$role eq "gate"} {
                    set level [expr {[dict exists $supplies [base_net $far]] ? $off : $on}]
                } elseif {[on_node $gate $node]} {
                    set level "{$supply-level}"
                } else {
                    set level "{level}"
                }
                if {[dict exists $held $key] && [dict get $held $key] ne $level} {
                    error "net $net near $node takes two levels"
                }
                dict set held $key $level
            }
        }
        lappend lines "[dict get $device name] [join $mapped] [dict get $device model] [join [dict get $device parameters]]"
        incr count
    }
    if {!$count} {
        error "no device on $node"
    }
    dict for {net level} $held {
        lappend lines "v_$net n_$net 0 $level"
    }

    # Sweep the node's level and print the capacitance at each, in fF
    lappend lines .control "foreach level $levels" "alterparam level = \$level" reset \
        "ac lin 1 $frequency $frequency" \
        "let capacitance = imag(-i(vnode)) / (2 * pi * $frequency) * 1e15" \
        "echo \"capacitance \$level \$&capacitance\"" end .endc .end
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $count
}

# Run a kit deck with ngspice in its folder and give its output
proc refit::ngspice {path} {
    set log [file join [file dirname $path] ngspice_[file rootname [file tail $path]].log]
    set text [ngspice::run_kit $path $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {error|warning|ignored|failed|abort|singular|could not} $line]} {
            error "ngspice reports on $path: [string trim $line]"
        }
    }
    return $text
}

# Read the values in fF of the capacitance lines that a capacitance deck prints
proc refit::read_capacitance {text} {
    set values {}
    foreach line [split $text \n] {
        if {![regexp {^capacitance} $line]} {
            continue
        }
        if {![regexp {^capacitance (\S+) (\S+)$} $line -> level value] || ![is_number $value] || $value <= 0} {
            error "unparsed capacitance line '$line'"
        }
        lappend values $value
    }
    return $values
}

# Capacitance of a node in fF: the devices' mean over the node's levels, and the wiring
proc refit::node_capacitance {netlist node dir} {
    variable levels
    file mkdir $dir
    set deck [file join $dir capacitance_[string tolower $node].sp]
    set count [write_capacitance_deck $deck $netlist $node]
    set values [read_capacitance [ngspice $deck]]
    if {[llength $values] != [llength $levels]} {
        error "the capacitance run of $node gave [llength $values] values, not [llength $levels]"
    }
    set devices [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set wires [wire_capacitance $netlist $node]
    dict create devices $devices wires $wires total [expr {$devices + $wires}] count $count \
        least [tcl::mathfunc::min {*}$values] greatest [tcl::mathfunc::max {*}$values]
}

# Whether a device ties a net to a supply. An extracted finger may have
# its drain and source swapped, so both orientations count.
proc refit::pulls {device net} {
    variable supplies
    lassign [dict get $device terminals] drain gate source
    foreach near [list $drain $source] far [list $source $drain] {
        if {[base_net $near] eq $net && [dict exists $supplies [base_net $far]]} {
            return 1
        }
    }
    return 0
}

# Transmission gates on a node, the fast one first: each its far net, the
# devices of the gate, and the devices of the inverter that drives it
proc refit::gates {netlist node} {
    variable supplies
    set channels {}
    foreach device [dict get $netlist devices] {
        lassign [dict get $device terminals] drain gate source
        foreach near [list $drain $source] far [list $source $drain] {
            if {[on_node $near $node] && ![on_node $far $node] && ![dict exists $supplies [base_net $far]]} {
                dict lappend channels [base_net $far] $device
            }
        }
    }
    if {[dict size $channels] != 2} {
        error "$node has [dict size $channels] transmission gates, not 2"
    }

    # Order by total channel width, so the wider gate is the fast one
    set gates {}
    dict for {far devices} $channels {
        set width 0.0
        foreach device $devices {
            set parameters [dict get $device parameters]
            if {![regexp -nocase {(?:^|\s)w=(\S+)} $parameters -> w]} {
                error "device [dict get $device name] has no width"
            }
            set width [expr {$width + [spice_number $w]}]
        }
        set drivers {}
        foreach device [dict get $netlist devices] {
            if {[pulls $device $far]} {
                lappend drivers $device
            }
        }
        if {![llength $drivers]} {
            error "no inverter drives $far on $node"
        }
        lappend gates [list $far $width $devices $drivers]
    }
    lmap gate [lsort -real -decreasing -index 1 $gates] {lreplace $gate 1 1}
}

# Write the deck of the drivers' equivalent resistance: the mean of V/I of
# each pull-down and pull-up while its drain swings over the half of the
# supply that a 50% delay spends, as for an inverter's switching resistance
proc refit::write_driver_deck {path nets netlist} {
    variable supply
    variable device_models
    set half [expr {$supply / 2.0}]
    set lines [list "equivalent resistance of the gates' drivers, written by model/refit.tcl" \
        ".lib cornerMOSlv.lib mos_tt" ".temp 27" "vdd vdd 0 $supply"]
    set control {}
    foreach net $nets {
        foreach type {n p} {
            lappend lines "v${type}_$net d${type}_$net 0 $half"
        }
        foreach device [dict get $netlist devices] {
            if {![pulls $device $net]} {
                continue
            }
            set type [dict get $device_models [string tolower [dict get $device model]]]
            set on [expr {$type eq "n" ? "vdd" : "0"}]
            set rail [expr {$type eq "n" ? "0" : "vdd"}]
            lappend lines "[dict get $device name] d${type}_$net $on $rail $rail [dict get $device model] [join [dict get $device parameters]]"
        }
        lappend control "dc vn_$net $half $supply 0.05" \
            "let resistance = mean(v(dn_$net) / abs(i(vn_$net)))" "echo \"driver $net n \$&resistance\"" \
            "dc vp_$net 0 $half 0.05" \
            "let resistance = mean(($supply - v(dp_$net)) / abs(i(vp_$net)))" "echo \"driver $net p \$&resistance\""
    }
    set channel [open $path w]
    puts $channel [join [concat $lines .control $control .endc .end] \n]
    close $channel
}

# Equivalent resistance of each driver in ohm, the mean of its pull-down and pull-up
proc refit::driver_resistance {netlist nets dir} {
    file mkdir $dir
    set deck [file join $dir driver_ron.sp]
    write_driver_deck $deck $nets $netlist
    set found {}
    foreach line [split [ngspice $deck] \n] {
        if {![regexp {^driver} $line]} {
            continue
        }
        if {![regexp {^driver (\S+) ([np]) (\S+)$} $line -> net type value] || ![is_number $value] || $value <= 0} {
            error "unparsed driver line '$line'"
        }
        dict set found $net $type $value
    }
    set resistances {}
    foreach net $nets {
        foreach type {n p} {
            if {![dict exists $found $net $type]} {
                error "the driver run gave no $type resistance for $net"
            }
        }
        dict set resistances $net [expr {([dict get $found $net n] + [dict get $found $net p]) / 2.0}]
    }
    return $resistances
}

# Model parameters of a variant's vector, with the node capacitances in fF
proc refit::parameters {variant vector c_int1 c_int2} {
    variable variants
    foreach name [dict get $variants $variant] value $vector {
        set $name $value
    }
    set values [dict create tau0 $tau0 tau3 0.0 tau5 $late r0 1.0 r1 1.0 c 1.0]
    if {[info exists r0c]} {
        # C is 1 fF, so R in kohm is the product R C in ps
        dict set values r0 [expr {1e3 * $r0c}]
        dict set values r1 [expr {1e3 * $r1c}]
        return $values
    }
    foreach name [dict get $variants $variant] {
        if {[string match r* $name]} {
            dict set values $name [set $name]
        }
    }
    dict set values c_int1 $c_int1
    dict set values c_int2 $c_int2
    return $values
}

# Model crossing less the code book's delay of every code, in ps
proc refit::residuals {book variant vector c_int1 c_int2} {
    set values [parameters $variant $vector $c_int1 $c_int2]
    set residuals {}
    dict for {code delay} $book {
        set crossing [delay_model::crossing $code $values decoded]
        if {$crossing eq {}} {
            return {}
        }
        lappend residuals [expr {$crossing - $delay}]
    }
    return $residuals
}

proc refit::sum_of_squares {residuals} {
    set sum 0.0
    foreach residual $residuals {
        set sum [expr {$sum + $residual * $residual}]
    }
    return $sum
}

# Start from the code book: a third of the fastest code in each delay,
# the V1 branch's extra delay over V0 in tau0
proc refit::start {book variant c_int1 c_int2} {
    variable variants
    set fastest [tcl::mathfunc::min {*}[dict values $book]]
    set tau0 [expr {max(1.0, ([dict get $book 0101] - [dict get $book 1001]) / 2.0)}]
    set late [expr {max(1.0, $fastest / 3.0)}]
    set rc [expr {$fastest / 3.0}]
    set r0 [expr {1e3 * $rc / $c_int2}]
    set starts [dict create tau0 $tau0 late $late r0c $rc r1c [expr {2 * $rc}] \
        r0_mux1 $r0 r0_mux2 $r0 r1 [expr {2 * $r0}] r1_mux1 [expr {2 * $r0}] r1_mux2 [expr {2 * $r0}]]
    lmap name [dict get $variants $variant] {dict get $starts $name}
}

# Least squares by Levenberg-Marquardt with a numerical Jacobian
proc refit::fit {book variant c_int1 c_int2} {
    variable variants
    variable max_iterations
    variable converged
    variable derivative_step
    namespace import -force ::math::linearalgebra::transpose ::math::linearalgebra::matmul \
        ::math::linearalgebra::solveGauss ::math::linearalgebra::mkIdentity
    set vector [start $book $variant $c_int1 $c_int2]
    set residuals [residuals $book $variant $vector $c_int1 $c_int2]
    if {$residuals eq {}} {
        error "the starting point blocks a code"
    }
    set sum [sum_of_squares $residuals]
    set damping 1e-3
    set size [llength $vector]
    for {set iteration 1} {$iteration <= $max_iterations} {incr iteration} {
        # Differentiate each parameter
        set columns {}
        for {set k 0} {$k < $size} {incr k} {
            set moved $vector
            set h [expr {$derivative_step * abs([lindex $vector $k])}]
            lset moved $k [expr {[lindex $vector $k] + $h}]
            set shifted [residuals $book $variant $moved $c_int1 $c_int2]
            set column [lmap a $shifted b $residuals {expr {($a - $b) / $h}}]
            if {[tcl::mathfunc::max {*}[lmap value $column {expr {abs($value)}}]] == 0.0} {
                error "no code of the code book depends on [lindex [dict get $variants $variant] $k]"
            }
            lappend columns $column
        }
        set jacobian [transpose $columns]
        set normal [matmul $columns $jacobian]
        set gradient [matmul $columns $residuals]

        # Raise the damping until a step lowers the sum of squares
        set improved 0
        while {$damping < 1e12} {
            set damped $normal
            for {set i 0} {$i < $size} {incr i} {
                lset damped $i $i [expr {[lindex $normal $i $i] * (1.0 + $damping)}]
            }
            set step [solveGauss $damped [lmap g $gradient {expr {-$g}}]]
            set trial [lmap value $vector change $step {expr {$value + $change}}]
            set trial_residuals {}
            if {[tcl::mathfunc::min {*}$trial] > 0} {
                set trial_residuals [residuals $book $variant $trial $c_int1 $c_int2]
            }
            if {$trial_residuals ne {} && [set trial_sum [sum_of_squares $trial_residuals]] < $sum} {
                set improved 1
                set damping [expr {max($damping / 10.0, 1e-9)}]
                break
            }
            set damping [expr {$damping * 10.0}]
        }
        if {!$improved} {
            break
        }
        set done [expr {$sum - $trial_sum <= $converged * max($sum, 1e-6)}]
        set vector $trial
        set residuals $trial_residuals
        set sum $trial_sum
        if {$done} {
            break
        }
    }
    if {$iteration > $max_iterations} {
        error "the $variant fit did not converge in $max_iterations iterations"
    }

    # Standard errors from the Jacobian at the optimum
    set freedom [expr {[llength $residuals] - $size}]
    set errors {}
    if {$freedom > 0} {
        set covariance [solveGauss $normal [mkIdentity $size]]
        set variance [expr {$sum / $freedom}]
        for {set i 0} {$i < $size} {incr i} {
            lappend errors [expr {sqrt(abs([lindex $covariance $i $i]) * $variance)}]
        }
    }
    dict create vector $vector residuals $residuals errors $errors iterations $iteration \
        rms [expr {sqrt($sum / [llength $residuals])}]
}

# Read the gate resistances that the gate-ron deck prints, in ohm
proc refit::read_gate_ron {text} {
    variable gate_ron_figures
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+_ohm) = (\S+)$} $line -> name value] && $name in $gate_ron_figures} {
            if {![is_number $value] || $value <= 0} {
                error "gate-ron figure $name is '$value'"
            }
            dict set figures $name $value
        }
    }
    foreach name $gate_ron_figures {
        if {![dict exists $figures $name]} {
            error "gate-ron printed no $name"
        }
    }
    return $figures
}

# Write the gate-ron deck with the schematic's sizes, as make gate-ron
# does, run it and read its figures
proc refit::gate_ron {dir} {
    global root
    file mkdir $dir
    set deck [file join $dir gate_ron.sp]
    gate_ron::write_deck $deck [gate_ron::sizes [file join $root xschem delay_cell.sch]]
    read_gate_ron [ngspice $deck]
}

# Whether a fit resolves R1 of each multiplexer: the larger of the two
# standard errors, each relative to its value, within the resolution
proc refit::resolves {fit} {
    variable variants
    variable resolution
    set worst 0.0
    foreach name [dict get $variants separate] value [dict get $fit vector] error [dict get $fit errors] {
        if {$name in {r1_mux1 r1_mux2}} {
            if {$error eq {}} {
                return [list 0 Inf]
            }
            set worst [expr {max($worst, $error / $value)}]
        }
    }
    list [expr {$worst <= $resolution}] $worst
}

# A gate resistance of a parameter set, or the shared one that stands for it
proc refit::resistance {values name} {
    if {[dict exists $values $name]} {
        return [dict get $values $name]
    }
    dict get $values [regsub {_mux[12]$} $name {}]
}

# Compare each fitted gate resistance with the gate's on-resistance plus
# its driver's. A fit with one R1 gives it to both slow gates.
proc refit::compare_gates {fitted gate_ron drivers} {
    variable agreement
    set rows {}
    foreach {name label driver} {
        r0_mux1 "multiplexer 1 fast gate (R0)" fast1
        r0_mux2 "multiplexer 2 fast gate (R0)" fast2
        r1_mux1 "multiplexer 1 slow gate (R1)" slow1
        r1_mux2 "multiplexer 2 slow gate (R1)" slow2
    } {
        set fit [resistance $fitted $name]
        set gate [dict get $gate_ron ${name}_ohm]
        set driver [dict get $drivers $driver]
        set sum [expr {$gate + $driver}]
        set ratio [expr {$fit / $sum}]
        lappend rows [dict create name $name label $label fitted $fit gate $gate driver $driver sum $sum \
            gate_ratio [expr {$fit / $gate}] ratio $ratio within [expr {abs($ratio - 1.0) <= $agreement}]]
    }
    return $rows
}

# Residual of the greatest magnitude, with its sign, and its code. Of two
# equal magnitudes the first is kept.
proc refit::largest_residual {codes residuals} {
    if {![llength $codes] || [llength $codes] != [llength $residuals]} {
        error "[llength $residuals] residuals for [llength $codes] codes"
    }

    # Keep the first of the greatest magnitude
    set largest {}
    foreach code $codes residual $residuals {
        if {![is_number $residual]} {
            error "code $code has the residual '$residual'"
        }
        if {$largest eq {} || abs($residual) > abs([lindex $largest 0])} {
            set largest [list $residual $code]
        }
    }
    return $largest
}

# Rows of the R1/R0 study of multiplexer 2: the fitted ratio, then each of
# the study's. Each row holds the ratio and, once with R0 held and once
# with R1 held, R1/R0 of multiplexer 1 and the crossings of 1001 and 0111.
proc refit::ratio_rows {fitted} {
    variable ratios

    # Check the fitted set
    delay_model::values $fitted
    foreach name {r0_mux1 r0_mux2} {
        if {![dict exists $fitted $name]} {
            error "the fitted set has no $name"
        }
    }

    # Step from the fitted ratio to each of the study's
    set r0_mux1 [dict get $fitted r0_mux1]
    set r0_mux2 [dict get $fitted r0_mux2]
    set r1_names [lsearch -all -inline -glob [dict keys $fitted] r1*]
    set fit_ratio [expr {[resistance $fitted r1_mux2] / $r0_mux2}]
    set rows {}
    foreach ratio [concat $fit_ratio $ratios] {
        set scale [expr {$ratio / $fit_ratio}]

        # Scale every R1, or both R0 the other way
        set raised $fitted
        foreach name $r1_names {
            dict set raised $name [expr {[dict get $fitted $name] * $scale}]
        }
        set lowered [dict replace $fitted r0_mux1 [expr {$r0_mux1 / $scale}] r0_mux2 [expr {$r0_mux2 / $scale}]]

        # Cross 1001 and 0111 with each
        set row [dict create ratio $ratio]
        foreach held {r0 r1} values [list $raised $lowered] {
            dict set row $held [dict create mux1 [expr {[resistance $values r1_mux1] / [dict get $values r0_mux1]}] \
                slow [delay_model::crossing 1001 $values decoded] fast [delay_model::crossing 0111 $values decoded]]
        }
        lappend rows $row
    }
    return $rows
}

proc refit::main {arguments} {
    global root
    set usage "usage: tclsh model/refit.tcl \[--codebook PATH\] \[--netlist PATH\] \[--out DIR\]"
    set codebook [file join $root bench codebook.csv]
    set netlist_path [file join $root build extracted delay_cell.spice]
    set out [file join $root build model refit]
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {option value} $arguments {
        switch -- $option {
            --codebook {set codebook $value}
            --netlist {set netlist_path $value}
            --out {set out $value}
            default {error $usage}
        }
    }
    run $codebook $netlist_path $out
    puts "refit done"
}

# Fit the model to a code book and compare its gates; give the results
proc refit::run {codebook netlist_path out} {
    variable variants
    variable ratios
    variable agreement
    variable resolution
    file delete -force $out
    file mkdir $out

    # Read the code book and the node capacitances
    set book [read_codebook $codebook]
    puts "-- code book [paths::relative $codebook]: [dict size $book] codes, mean of the rise and fall delays"
    puts "-- capacitance of INT1 and INT2 from [paths::relative $netlist_path]"
    set netlist [read_netlist $netlist_path]
    foreach node {INT1 INT2} {
        set capacitance [node_capacitance $netlist $node $out]
        dict set capacitances $node [dict get $capacitance total]
        puts [format "%s %.3f fF: devices %.3f fF (%d devices, %.3f to %.3f fF over the node's levels), wiring %.3f fF" \
            $node [dict get $capacitance total] [dict get $capacitance devices] [dict get $capacitance count] \
            [dict get $capacitance least] [dict get $capacitance greatest] [dict get $capacitance wires]]
        puts [format "%s wiring resistance %.1f ohm in all, left out of the model" $node [wire_resistance $netlist $node]]
    }
    set c_int1 [dict get $capacitances INT1]
    set c_int2 [dict get $capacitances INT2]
    set c_mean [expr {($c_int1 + $c_int2) / 2.0}]

    # Fit every variant
    set fits {}
    foreach variant [dict keys $variants] {
        puts "-- $variant fit"
        set fit [fit $book $variant $c_int1 $c_int2]
        dict set fits $variant $fit
        foreach name [dict get $variants $variant] value [dict get $fit vector] error [dict get $fit errors] {
            switch -glob $name {
                tau0 - late {puts [format "%-8s %9.2f ps   +- %.2f" $name $value $error]}
                r?c {puts [format "%-8s %9.2f ps   +- %.2f   %s = %.2f kohm with C = %.3f fF" $name $value $error \
                    [string range $name 0 1] [expr {$value / $c_mean}] $c_mean]}
                *_mux1 - *_mux2 {puts [format "%-8s %9.2f kohm +- %.2f   %s C = %.2f ps" $name [expr {$value / 1e3}] [expr {$error / 1e3}] \
                    $name [expr {1e-3 * $value * ([string match *_mux1 $name] ? $c_int1 : $c_int2)}]]}
                default {puts [format "%-8s %9.2f kohm +- %.2f   %s C = %.2f ps on INT1, %.2f ps on INT2" $name [expr {$value / 1e3}] \
                    [expr {$error / 1e3}] $name [expr {1e-3 * $value * $c_int1}] [expr {1e-3 * $value * $c_int2}]]}
            }
        }
        puts [format "rms residual %.2f ps after %d iterations" [dict get $fit rms] [dict get $fit iterations]]
    }

    # Use R1 of each multiplexer only where the code book resolves it
    lassign [resolves [dict get $fits separate]] resolved worst
    set chosen [expr {$resolved ? "separate" : "cell"}]
    puts [format "R1 of each multiplexer %s: largest standard error %.0f%% of its value, limit %.0f%%; the %s fit is used below" \
        [expr {$resolved ? "resolved" : "not resolved"}] [expr {100 * $worst}] [expr {100 * $resolution}] $chosen]

    # Print the residual of every code
    puts "-- residuals, model crossing minus code book, ps"
    puts [format "%-6s %9s %9s %9s %9s" code book {*}[dict keys $variants]]
    set index 0
    dict for {code delay} $book {
        set row [format "%-6s %9.2f" $code $delay]
        foreach variant [dict keys $variants] {
            append row [format " %+9.2f" [lindex [dict get $fits $variant residuals] $index]]
        }
        puts $row
        incr index
    }
    foreach variant [dict keys $variants] {
        puts [format "largest %s fit residual %+.2f ps (code %s)" $variant \
            {*}[largest_residual [dict keys $book] [dict get $fits $variant residuals]]]
    }

    # Compare the chosen fit's gates with gate-ron and the drivers
    puts "-- gates of the $chosen fit against make gate-ron and the drivers' equivalent resistance"
    set gate_ron [gate_ron [file join $out gate_ron]]
    set nets {}
    foreach node {INT1 INT2} {
        lassign [gates $netlist $node] fast slow
        dict set nets $node [list [lindex $fast 0] [lindex $slow 0]]
    }
    set resistances [driver_resistance $netlist [concat {*}[dict values $nets]] $out]
    lassign [dict get $nets INT1] fast1 slow1
    lassign [dict get $nets INT2] fast2 slow2
    set drivers {}
    foreach {name net} [list fast1 $fast1 slow1 $slow1 fast2 $fast2 slow2 $slow2] {
        dict set drivers $name [dict get $resistances $net]
        puts [format "driver of %s: %s, %.2f kohm" $name [string toupper $net] [expr {[dict get $resistances $net] / 1e3}]]
    }
    set fitted [parameters $chosen [dict get $fits $chosen vector] $c_int1 $c_int2]
    set rows [compare_gates $fitted $gate_ron $drivers]
    foreach row $rows {
        puts [format "%-30s fitted %.2f kohm, gate-ron %.2f kohm (x%.2f), gate-ron and driver %.2f kohm (x%.3f): %s" \
            [dict get $row label] [expr {[dict get $row fitted] / 1e3}] [expr {[dict get $row gate] / 1e3}] \
            [dict get $row gate_ratio] [expr {[dict get $row sum] / 1e3}] [dict get $row ratio] \
            [expr {[dict get $row within] ? "within [expr {round(100 * $agreement)}]%" : "outside [expr {round(100 * $agreement)}]%"}]]
    }

    # Sweep R1/R0 of multiplexer 2, once holding R0 and once holding R1
    puts "-- gap d(1001) - d(0111) against R1/R0 of multiplexer 2, $chosen fit, ps"
    puts "R0 held on the left and R1 held on the right. mux1 is R1/R0 of multiplexer 1."
    puts [format "%-6s  %6s %8s %8s %8s  %6s %8s %8s %8s" R1/R0 mux1 1001 0111 gap mux1 1001 0111 gap]
    foreach row [ratio_rows $fitted] {
        set line [format %-6.2f [dict get $row ratio]]
        foreach held {r0 r1} {
            set column [dict get $row $held]
            append line [format "  %6.2f %8.2f %8.2f %8.2f" [dict get $column mux1] [dict get $column slow] \
                [dict get $column fast] [expr {[dict get $column slow] - [dict get $column fast]}]]
        }
        puts $line
    }
    dict create c_int1 $c_int1 c_int2 $c_int2 fits $fits chosen $chosen fitted $fitted gates $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {refit::main $argv} message]} {
        puts stderr "refit: $message"
        exit 1
    }
}
