# Top cells of layout scripts

namespace eval top {
    variable name {}
    variable index 0
    variable labelled {}
    variable outline {}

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
        variable labelled {}
        variable outline {}
    }

    # Label a port of the top cell, and keep it for cells that import this one
    proc port_label {port layer x y {direction inout}} {
        variable index
        variable labelled
        draw::label_port $port $layer $x $y [incr index] $direction
        dict set labelled $port [list $layer $x $y $direction]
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
            port_label $port $layer {*}[point $px $py $x $y $orientation] $direction
        }
    }

    # Place cells of one frame height left to right, each sharing its left
    # ring edge with its neighbour, over one frame of the whole width.
    # items is a list of {instance cell}; returns {instance {cell x} ...}.
    proc row {height rail items} {
        set height_nm [expr {round($height * 1000)}]
        set overlap [expr {2 * [frame::margin side] + [ring::min_width]}]
        set x 0
        set placed {}
        foreach {instance cell} $items {
            lassign [lib::fact $cell box] x0 y0 width cell_height
            if {$cell_height != $height_nm} {
                error "cell $cell of $instance is [lib::um_text $cell_height] um high, not $height um"
            }
            if {[dict exists $placed $instance]} {
                error "instance $instance is placed twice"
            }
            dict set placed $instance [list $cell $x]
            set right [expr {$x + $width}]
            set x [expr {$right - $overlap}]
        }
        set frame [lib::frame [list width [lib::um_text $right] height $height rail $rail]]
        top::place $frame 0 0
        dict for {instance where} $placed {
            top::place {*}$where 0
        }
        top::ports $frame 0 0
        dict set placed frame [list $frame 0]
        variable outline [list 0 0 $right $height_nm]
        return $placed
    }

    # Position of an instance's port in a row
    proc pin {placed instance port} {
        if {![dict exists $placed $instance]} {
            error "no instance $instance in the row"
        }
        lassign [dict get $placed $instance] cell x
        set ports [lib::fact $cell ports]
        if {![dict exists $ports $port]} {
            error "instance $instance ($cell) has no port $port"
        }
        lassign [dict get $ports $port] layer px py
        list [expr {$x + $px}] $py
    }

    # Label one port of a placed instance as a port of the top cell
    proc pin_port {placed instance port name {direction inout}} {
        lassign [dict get [lib::fact [lindex [dict get $placed $instance] 0] ports] $port] layer
        port_label $name $layer {*}[pin $placed $instance $port] $direction
    }

    # Route nets of a row on Metal3 tracks; nets is {name {instance port ...} ...},
    # nearest the middle first, and the nets in alone keep their neighbouring
    # tracks free. Returns {name track_y ...}.
    proc route {placed height nets {alone {}}} {
        set pinned {}
        foreach {name ports} $nets {
            set pins {}
            foreach {instance port} $ports {
                lappend pins [pin $placed $instance $port]
            }
            lappend pinned [list $name $pins]
        }
        set chosen [route::assign $pinned [expr {round($height * 1000)}] $alone]
        shapes [route::shapes $pinned $chosen]
        return $chosen
    }

    # Name an inner net in the top cell with a label that is not a port
    proc label {net layer x y} {
        variable name
        load $name
        draw::label_net $net $layer $x $y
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

        # Keep the ports and outline beside the GDS for cells that place this one
        variable labelled
        variable outline
        set channel [open [file join $folder $name.facts] w]
        puts $channel [list ports $labelled box $outline transistors $expected]
        close $channel
    }

    # Read a cell built by another layout script, with its ports and outline
    proc import {folder cell} {
        set gds [file join $folder $cell.gds]
        set facts [file join $folder $cell.facts]
        foreach path [list $gds $facts] {
            if {![file exists $path]} {
                error "no $path; build $cell first"
            }
        }
        set channel [open $facts]
        set known [read $channel]
        close $channel
        if {[catch {dict size $known}] || ![dict exists $known ports] || ![dict exists $known box]} {
            error "$facts holds no ports and outline"
        }
        if {[llength [dict get $known box]] != 4} {
            error "$cell was not drawn in a frame, so it has no outline"
        }
        variable name
        gds read $gds
        load $name
        set lib::facts($cell) [dict merge $known {rings 0}]
        return $cell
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
