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
        set name $cell
        set index 0
    }

    # Place a library cell with its origin at x y (nm), optionally mirrored
    proc place {cell x y {orientation {}}} {
        variable name
        lib::fact $cell box
        load $name
        box values 0 0 0 0
        if {$orientation eq {}} {
            getcell $cell child 0 0 parent [draw::um $x] [draw::um $y]
        } else {
            getcell $cell $orientation child 0 0 parent [draw::um $x] [draw::um $y]
        }
    }

    # Label the ports of a placed cell in the top cell
    proc ports {cell x y {rename {}}} {
        variable index
        dict for {port where} [lib::fact $cell ports] {
            lassign $where layer px py direction
            if {[dict exists $rename $port]} {
                set port [dict get $rename $port]
            }
            draw::label_port $port $layer [expr {$px + $x}] [expr {$py + $y}] [incr index] $direction
        }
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
        load $name
        select top cell
        set path [file join $folder $name.gds]
        file mkdir $folder
        file delete -force $path
        gds write $path
        if {![file exists $path] || [file size $path] == 0} {
            error "no GDS written for $name"
        }
        puts "layout $name: [file size $path] bytes in $path"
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
