# Delay code decode table

namespace eval decode {
    variable columns {code enables hold1 hold2 class}
    variable classes {blocked coarse fine}
    variable default [file join [file dirname [file normalize [info script]]] decode.csv]
    variable tables {}
}

# Read the rows of a table with a header line, leaving out comments and blank lines
proc decode::csv_rows {path columns what} {
    if {![file isfile $path]} {
        error "no $what $path"
    }
    set channel [open $path]
    set lines [lsearch -all -inline -not -regexp [split [::read $channel] \n] {^\s*(#|$)}]
    close $channel
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "$what $path does not start with the header [join $columns ,]"
    }
    lrange $lines 1 end
}

# Read a decode table into a dict of rows by code
proc decode::read {path} {
    variable columns
    variable classes

    # Check each row
    set table {}
    foreach line [csv_rows $path $columns "decode table"] {
        set fields [split $line ,]
        lassign $fields code enables hold1 hold2 class
        if {[llength $fields] != [llength $columns] || ![regexp {^[01]{4}$} $code]
                || ![regexp {^[01]{4}$} $enables] || $hold1 ni {0 1} || $hold2 ni {0 1} || $class ni $classes} {
            error "decode table $path has a garbled row '$line'"
        }
        if {[dict exists $table $code]} {
            error "decode table $path has two rows for code $code"
        }
        dict set table $code [dict create enables $enables hold1 $hold1 hold2 $hold2 class $class]
    }
    for {set value 0} {$value < 16} {incr value} {
        if {![dict exists $table [format %04b $value]]} {
            error "decode table $path has no row for code [format %04b $value]"
        }
    }

    # Check that only 0000 blocks and that each path decodes to itself
    dict for {code row} $table {
        if {($code eq "0000") != ([dict get $row class] eq "blocked")} {
            error "decode table $path gives code $code the class [dict get $row class]"
        }
        set path_row [dict get $table [dict get $row enables]]
        if {$code ne "0000" && [dict get $path_row enables] ne [dict get $row enables]} {
            error "decode table $path decodes $code to [dict get $row enables], which is no path of its own"
        }
    }
    return $table
}

# Give the table at a path, read once
proc decode::table {{path {}}} {
    variable default
    variable tables
    if {$path eq {}} {
        set path $default
    }
    if {![dict exists $tables $path]} {
        dict set tables $path [read $path]
    }
    dict get $tables $path
}

proc decode::check_code {code} {
    if {![regexp {^[01]{4}$} $code]} {
        error "code '$code' is not four bits"
    }
}

proc decode::field {code name {path {}}} {
    check_code $code
    dict get [table $path] $code $name
}

proc decode::enables {code {path {}}} {
    field $code enables $path
}

proc decode::class {code {path {}}} {
    field $code class $path
}

# List the non-zero codes, 0001 first
proc decode::codes {{path {}}} {
    lrange [dict keys [lsort -stride 2 -index 0 [table $path]]] 1 end
}

# List the distinct paths of the non-zero codes, each named by its enables
proc decode::paths {{path {}}} {
    set paths {}
    foreach code [codes $path] {
        set enables [enables $code $path]
        if {$enables ni $paths} {
            lappend paths $enables
        }
    }
    lsort $paths
}
