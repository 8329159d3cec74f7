# Gate on-resistance of the delay cell

namespace eval gate_ron {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Figure, schematic instances in parallel and deck suffix of each gate
    variable gates {
        r0_mux1 {instances xt1f suffix f1}
        r0_mux2 {instances {xt2f xt2fb} suffix f2}
        r1_mux1 {instances xt1s suffix s1}
        r1_mux2 {instances xt2s suffix s2}
    }

    # Common-mode levels in V and the drop across each gate
    variable levels {0.005 0.105 0.205 0.305 0.405 0.505 0.605 0.705 0.805 0.905 1.005 1.105 1.185}
    variable step 0.01
    variable supply 1.2

    # R1/R0 band of each multiplexer, both ends inclusive
    variable band {3.2 3.5}

    variable usage "usage: tclsh bench/gate_ron.tcl \[--schematic PATH\] \[--out DIR\]"
}

source [file join $gate_ron::root lib schematic.tcl]
source [file join $gate_ron::root model ngspice.tcl]
source [file join $gate_ron::root bench paths.tcl]

# Sizes of the four gates in the schematic: figure -> list of
# {instance wn wp l}, one for each instance in parallel
proc gate_ron::sizes {path} {
    variable gates
    set found [sch::sizes $path]
    set sizes {}
    dict for {figure gate} $gates {
        foreach instance [dict get $gate instances] {
            if {![dict exists $found $instance]} {
                error "schematic $path has no gate $instance"
            }
            if {[dict get $found $instance primitive] ne "tgate"} {
                error "schematic $path: $instance is the primitive [dict get $found $instance primitive], not tgate"
            }
            dict lappend sizes $figure [dict merge [dict create instance $instance] [dict get $found $instance sizes]]
        }
    }
    return $sizes
}

# Write the deck: each gate fully on with its own pair of sources, the
# common mode stepped and the conductance summed at each level
proc gate_ron::write_deck {path sizes} {
    variable gates
    variable levels
    variable step
    variable supply
    set lines [list "mean on-resistance of the delay cell's transmission gates" \
        "* Written by bench/gate_ron.tcl from the schematic's sizes. Run it from a" \
        "* folder that holds the kit's .spiceinit, which puts the model folder on" \
        "* the source path." \
        ".lib cornerMOSlv.lib mos_tt" ".temp 27" ".param vcm=0.6 vstep=$step" {} \
        "* Gates fully on, each with its own pair of sources" "vdd vdd 0 $supply"]
    dict for {figure gate} $gates {
        set suffix [dict get $gate suffix]
        lappend lines "va$suffix a$suffix 0 {vcm}" "vb$suffix b$suffix 0 {vcm+vstep}"
        set part 0
        foreach size [dict get $sizes $figure] {
            set device x$suffix[expr {$part ? $part : {}}]
            dict with size {
                lappend lines "${device}n a$suffix vdd b$suffix 0 sg13_lv_nmos w=${wn}u l=${l}u ng=1 m=1" \
                    "${device}p a$suffix 0 b$suffix vdd sg13_lv_pmos w=${wp}u l=${l}u ng=1 m=1"
            }
            incr part
        }
    }

    # Sum the conductance over the levels, then R = count / sum
    lappend lines {} .control "let count = 0"
    dict for {figure gate} $gates {
        lappend lines "let g[dict get $gate suffix] = 0"
    }
    lappend lines "foreach level $levels" "  alterparam vcm = \$level" "  reset" "  op"
    dict for {figure gate} $gates {
        set suffix [dict get $gate suffix]
        lappend lines "  let g$suffix = g$suffix + abs(i(vb$suffix))/$step"
    }
    lappend lines "  let count = count + 1" end

    # Print from the last plot alone, so that ngspice gives no plot prefix
    lappend lines "let levels = count"
    set printed levels
    dict for {figure gate} $gates {
        lappend lines "let ${figure}_ohm = count/g[dict get $gate suffix]"
        lappend printed ${figure}_ohm
    }
    lappend lines "print $printed" .endc .end

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Run the deck with ngspice in its folder beside the kit's .spiceinit
proc gate_ron::simulate {deck} {
    ngspice::run_kit $deck [file rootname $deck].log
}

# Read the four resistances from ngspice's output, in ohm. A report of
# ngspice or a short sweep refuses the whole run.
proc gate_ron::read_figures {text} {
    variable gates
    variable levels
    set figures {}
    foreach line [split $text \n] {
        if {[regexp -nocase {error|warning|ignored|failed|abort|singular|could not} $line]} {
            error "ngspice reports: [string trim $line]"
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            continue
        }
        if {$name eq "levels"} {
            if {![string is double -strict $value] || $value != [llength $levels]} {
                error "ngspice ran '$value' common-mode levels, not [llength $levels]"
            }
            dict set figures levels $value
        } elseif {[dict exists $gates [regsub {_ohm$} $name {}]]} {
            if {![string is double -strict $value] || $value <= 0} {
                error "gate-ron figure $name is '$value'"
            }
            dict set figures $name [expr {double($value)}]
        }
    }
    if {![dict exists $figures levels]} {
        error "ngspice printed no levels"
    }
    dict for {figure gate} $gates {
        if {![dict exists $figures ${figure}_ohm]} {
            error "ngspice printed no ${figure}_ohm"
        }
    }
    dict unset figures levels
    return $figures
}

# R1/R0 of each multiplexer against the band: mux -> {ratio R pass 0|1}
proc gate_ron::judge {figures} {
    variable band
    lassign $band low high
    set verdicts {}
    foreach mux {mux1 mux2} {
        set ratio [expr {[dict get $figures r1_${mux}_ohm] / [dict get $figures r0_${mux}_ohm]}]
        dict set verdicts $mux [dict create ratio $ratio pass [expr {$ratio >= $low && $ratio <= $high}]]
    }
    return $verdicts
}

# Print the sizes, the figures and a verdict per multiplexer; give 1 when
# a ratio lies outside the band
proc gate_ron::main {arguments} {
    variable root
    variable usage
    variable band
    set schematic [file join $root xschem delay_cell.sch]
    set out [file join $root build gate_ron]
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {option value} $arguments {
        switch -- $option {
            --schematic {set schematic $value}
            --out {set out $value}
            default {error $usage}
        }
    }

    # Read the sizes
    puts "gate-ron: sizes from [paths::relative $schematic], in um"
    set sizes [sizes $schematic]
    dict for {figure group} $sizes {
        foreach size $group {
            dict with size {
                puts [format "%-8s %-5s wn %s wp %s l %s" $figure $instance $wn $wp $l]
            }
        }
    }

    # Simulate at tt, 27 C
    file mkdir $out
    set deck [file join $out gate_ron.sp]
    write_deck $deck $sizes
    puts "gate-ron: running ngspice on [paths::relative $deck]"
    set figures [read_figures [simulate $deck]]
    set verdicts [judge $figures]

    # Print the figures, then judge each multiplexer
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    dict for {mux verdict} $verdicts {
        puts [format "ratio_%s = %.6g" $mux [dict get $verdict ratio]]
    }
    set status 0
    dict for {mux verdict} $verdicts {
        if {[dict get $verdict pass]} {
            set word PASS
        } else {
            set word FAIL
            set status 1
        }
        puts [format "%s %s: R1/R0 = %.3f, band %s to %s" $word $mux [dict get $verdict ratio] {*}$band]
    }
    return $status
}

# Exit 1 on a ratio outside the band and on any error
if {[info script] eq $::argv0} {
    if {[catch {gate_ron::main $argv} status]} {
        puts stderr "gate-ron: $status"
        exit 1
    }
    exit $status
}
