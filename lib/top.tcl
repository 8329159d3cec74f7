# Top cells of layout scripts

namespace eval top {
    variable name {}
    variable index 0

    # Open the top cell, which must not exist yet
    proc begin {cell} {
        variable name
        variable index
        if {([cellname list exists $cell] ne "0")} {
            error "top cell $cell exists already"
        }
        load $cell -silent
        variable expected
        set name $cell
        set index 0
        set expected {}
    }

    # Magic's names for the orientations R0, MX (upside down), MY and R180
    variable turns {R0 {} MX v MY h R180 180}

    # Place a library cell with its origin at x y (nm)
    proc place {cell x y {orientation R0}} {
        variable name
        variable turns
        lib::fact $cell box
        if {![dict exists $turns $orientation]} {
            error "unknown orientation $orientation"
        }
        load $name
        box values 0 0 0 0
        getcell $cell {*}[dict get $turns $orientation] child 0 0 parent [draw::um $x] [draw::um $y]
    }

    # Point px py of a cell placed at x y
    proc point {px py x y orientation} {
        switch -- $orientation {
            R0 { list [expr {$x + $px}] [expr {$y + $py}] }
            MX { list [expr {$x + $px}] [expr {$y - $py}] }
            MY { list [expr {$x - $px}] [expr {$y + $py}] }
            R180 { list [expr {$x - $px}] [expr {$y - $py}] }
        }
    }

    # Label the ports of a placed cell in the top cell; rename maps a port
    # to its top-level name, or to {} to leave it unlabelled
    proc ports {cell x y {orientation R0} {rename {}}} {
        variable index
        dict for {port where} [lib::fact $cell ports] {
            lassign $where layer px py direction
            if {[dict exists $rename $port]} {
                set port [dict get $rename $port]
                if {$port eq {}} {
                    continue
                }
            }
            draw::label_port $port $layer {*}[point $px $py $x $y $orientation] [incr index] $direction
        }
    }

    # Declare the gate count that the ring check expects of this cell
    variable expected {}
    proc expect {what count} {
        variable expected
        if {$what ne "transistors" || ![string is integer -strict $count]} {
            error "top::expect takes transistors and a count"
        }
        set expected $count
    }

    # Paint shapes into the top cell
    proc shapes {shapes} {
        variable name
        load $name
        draw::paint_shapes $shapes
    }

    # Write the GDS and check it
    proc finish {folder} {
        variable name
        variable expected
        load $name
        select top cell
        set path [file join $folder $name.gds]
        file mkdir $folder
        file delete -force $path
        gds write $path
        if {![file exists $path] || [file size $path] == 0} {
            error "no GDS written for $name"
        }
        puts "layout $name: [file size $path] bytes in $path, $expected gates expected"
    }
}

# Run a layout script body; any error exits Magic with status 1
proc layout {cell body} {
    if {[catch {
        top::begin $cell
        uplevel #0 $body
        top::finish [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/gds"}]
    } message]} {
        puts stderr "layout $cell failed: $message"
        exit 1
    }
    exit 0
}
