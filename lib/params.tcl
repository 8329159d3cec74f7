# Parameter checking

namespace eval params {
    # Merge a parameter dict with its defaults, refusing unknown names
    proc merge {primitive defaults given} {
        if {[catch {dict size $given}]} {
            error "$primitive: parameters must be a dict of name value pairs"
        }
        set merged $defaults
        dict for {name value} $given {
            if {![dict exists $defaults $name]} {
                error "$primitive: unknown parameter $name"
            }
            dict set merged $name $value
        }
        return $merged
    }

    # Check a length in um: numeric, on the grid, at least min_nm; return it in nm
    proc length {primitive values name min_nm {max_nm {}}} {
        set value [dict get $values $name]
        if {![string is double -strict $value]} {
            error "$primitive: parameter $name is not a number: '$value'"
        }
        set nm_value [expr {$value * 1000.0}]
        set grid [rules::nm grid]
        set snapped [expr {round($nm_value / $grid) * $grid}]
        if {abs($nm_value - $snapped) > 1e-6} {
            error "$primitive: parameter $name = $value is off the [rules::value grid] um grid"
        }
        if {$snapped < $min_nm} {
            error "$primitive: parameter $name = $value is below its minimum [format %g [expr {$min_nm / 1000.0}]] um"
        }
        if {$max_nm ne {} && $snapped > $max_nm} {
            error "$primitive: parameter $name = $value is above its maximum [format %g [expr {$max_nm / 1000.0}]] um"
        }
        return $snapped
    }

    # Check a whole count of at least min
    proc count {primitive values name min {max {}}} {
        set value [dict get $values $name]
        if {![string is integer -strict $value]} {
            error "$primitive: parameter $name is not a whole number: '$value'"
        }
        if {$value < $min} {
            error "$primitive: parameter $name = $value is below its minimum $min"
        }
        if {$max ne {} && $value > $max} {
            error "$primitive: parameter $name = $value is above its maximum $max"
        }
        return [expr {int($value)}]
    }

    # Check a word against its allowed values
    proc choice {primitive values name allowed} {
        set value [dict get $values $name]
        if {$value ni $allowed} {
            error "$primitive: parameter $name = '$value' is not one of [join $allowed {, }]"
        }
        return $value
    }

    # Name a cell after its parameters, 0.13 becoming 0p13
    proc cell_name {prefix values} {
        set name $prefix
        dict for {key value} $values {
            append name _ $key [string map {. p - m} $value]
        }
        return $name
    }
}
