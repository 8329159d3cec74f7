# Device sizes read from an xschem schematic, so that a layout script
# draws each primitive at the sizes that the schematic holds and the
# sizes stand in one place

namespace eval sch {
    # Library primitive and the schematic parameters that each symbol
    # of xschem/prim carries
    variable symbols {
        inverter {primitive inverter keys {wn wp l ng}}
        tgate {primitive tgate keys {wn wp l}}
        nand2 {primitive nand2 keys {wn wp l}}
        nmos {primitive pulldown keys {w l}}
    }

    # Read every instance of a prim/ symbol. Returns a dict: instance name
    # -> {primitive NAME sizes DICT}, with the sizes as the primitive takes
    # them (an inverter's widths per finger, its fingers from ng).
    proc sizes {path} {
        variable symbols
        if {![file readable $path]} {
            error "schematic $path: cannot read it"
        }
        set f [open $path]
        set text [read $f]
        close $f
        set found {}
        set number 0
        foreach line [split $text \n] {
            incr number
            if {![regexp {^C \{prim/([^.]+)\.sym\}} $line -> symbol]} {
                continue
            }
            if {![dict exists $symbols $symbol]} {
                error "schematic $path line $number: unknown primitive symbol $symbol"
            }
            if {![regexp {\{([^{}]*)\}\s*$} $line -> body]} {
                error "schematic $path line $number: no attribute block"
            }
            set attributes {}
            foreach word [split [string trim $body]] {
                if {$word eq {}} {
                    continue
                }
                if {![regexp {^([A-Za-z_]+)=(.*)$} $word -> key value]} {
                    error "schematic $path line $number: attribute '$word' is not name=value"
                }
                dict set attributes $key $value
            }
            if {![dict exists $attributes name]} {
                error "schematic $path line $number: instance has no name"
            }
            set name [dict get $attributes name]
            if {[dict exists $found $name]} {
                error "schematic $path line $number: instance $name appears twice"
            }
            set kind [dict get $symbols $symbol]
            set values {}
            foreach key [dict get $kind keys] {
                if {![dict exists $attributes $key]} {
                    error "schematic $path line $number: $name has no $key"
                }
                set value [dict get $attributes $key]
                if {![string is double -strict $value] || $value <= 0} {
                    error "schematic $path line $number: $name has $key = '$value', not a positive number"
                }
                dict set values $key $value
            }
            dict set found $name [dict create primitive [dict get $kind primitive] \
                sizes [layout_sizes $symbol $name $values]]
        }
        if {[dict size $found] == 0} {
            error "schematic $path: no primitive instance"
        }
        return $found
    }

    # Schematic values to the primitive's parameters
    proc layout_sizes {symbol name values} {
        dict with values {}
        switch $symbol {
            inverter {
                if {![string is integer -strict $ng] || $ng < 1} {
                    error "schematic: $name has ng = '$ng', not a whole number of fingers"
                }
                return [dict create wn [per_finger $wn $ng] wp [per_finger $wp $ng] l $l fingers $ng]
            }
            tgate - nand2 {
                return [dict create wn $wn wp $wp l $l]
            }
            nmos {
                return [dict create wn $w l $l]
            }
        }
    }

    # A total width shared by the fingers, to the nm; the primitive
    # refuses a width off its grid
    proc per_finger {total fingers} {
        format %g [expr {round($total * 1e6 / $fingers) / 1e6}]
    }

    # The entries of a row: instance name, primitive, sizes, in the order
    # given. Every named instance must be in the schematic.
    proc row {found instances} {
        set items {}
        foreach name $instances {
            if {![dict exists $found $name]} {
                error "schematic: no instance $name"
            }
            lappend items $name [dict get $found $name primitive] [dict get $found $name sizes]
        }
        return $items
    }

    # Every instance of the schematic must be placed once in the rows
    proc all_placed {found rows} {
        set placed {}
        foreach name [concat {*}$rows] {
            if {$name in $placed} {
                error "schematic: instance $name is placed twice"
            }
            lappend placed $name
        }
        set missing {}
        foreach name [dict keys $found] {
            if {$name ni $placed} {
                lappend missing $name
            }
        }
        if {[llength $missing]} {
            error "schematic: instances not placed: [join [lsort $missing] {, }]"
        }
    }
}

# Instances of a bench that copy instances of the cell, such as the
# driver and the load, as {copy original} pairs. Returns one line for
# each copy whose primitive or sizes differ from its original.
proc sch::copies {cell bench pairs} {
    set differences {}
    foreach {copy original} $pairs {
        foreach {found name} [list $bench $copy $cell $original] {
            if {![dict exists $found $name]} {
                error "schematic: no instance $name"
            }
        }
        if {[dict get $bench $copy] ne [dict get $cell $original]} {
            lappend differences "$copy is [dict get $bench $copy sizes], $original is [dict get $cell $original sizes]"
        }
    }
    return $differences
}
