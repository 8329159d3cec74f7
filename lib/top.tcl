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
    # items is a list of {instance cell}. A row may sit at y with an
    # orientation (MX puts its VDD rail at the bottom), and its frame may be
    # wider than its cells. Returns {instance {cell x y orientation} ...}.
    proc row {height rail items {y 0} {orientation R0} {width 0}} {
        set height_nm [expr {round($height * 1000)}]
        lassign [row_places $height $items] xs right
        set right [expr {max($right, $width)}]
        set placed {}
        foreach {instance cell} $items x $xs {
            if {[dict exists $placed $instance]} {
                error "instance $instance is placed twice"
            }
            dict set placed $instance [list $cell $x $y $orientation]
        }
        set frame [lib::frame [list width [lib::um_text $right] height $height rail $rail]]
        top::place $frame 0 $y $orientation
        dict for {instance where} $placed {
            top::place {*}$where
        }
        dict set placed frame [list $frame 0 $y $orientation]

        # Label the rails once, on the first row
        variable labelled
        if {![dict exists $labelled VDD]} {
            top::ports $frame 0 $y $orientation
        }
        variable outline
        set bottom [expr {$orientation eq "MX" ? $y - $height_nm : $y}]
        set outline [draw::union $outline [list 0 $bottom $right [expr {$bottom + $height_nm}]]]
        return $placed
    }

    # Width of a row of cells that share their ring edges
    proc row_width {height items} {
        lindex [row_places $height $items] 1
    }

    # x of each cell of a row, and the row's right edge
    proc row_places {height items} {
        set height_nm [expr {round($height * 1000)}]
        set overlap [expr {2 * [frame::margin side] + [ring::min_width]}]
        set x 0
        set right 0
        set xs {}
        foreach {instance cell} $items {
            lassign [lib::fact $cell box] x0 y0 width cell_height
            if {$cell_height != $height_nm} {
                error "cell $cell of $instance is [lib::um_text $cell_height] um high, not $height um"
            }
            lappend xs $x
            set right [expr {$x + $width}]
            set x [expr {$right - $overlap}]
        }
        list $xs $right
    }

    # Position of an instance's port in a row
    proc pin {placed instance port} {
        if {![dict exists $placed $instance]} {
            error "no instance $instance in the row"
        }
        lassign [dict get $placed $instance] cell x y orientation
        set ports [lib::fact $cell ports]
        if {![dict exists $ports $port]} {
            error "instance $instance ($cell) has no port $port"
        }
        lassign [dict get $ports $port] layer px py
        if {$y eq {}} {
            return [list [expr {$x + $px}] $py]
        }
        point $px $py $x $y $orientation
    }

    # Label one port of a placed instance as a port of the top cell
    proc pin_port {placed instance port name {direction inout}} {
        lassign [dict get [lib::fact [lindex [dict get $placed $instance] 0] ports] $port] layer
        port_label $name $layer {*}[pin $placed $instance $port] $direction
    }

    # Route nets on Metal3 tracks of their rows; nets is {name {instance
    # port ...} ...}, nearest the middle first, and the nets in alone keep
    # their neighbouring tracks free, one on each side or {name count}. A net with pins in two rows gets a
    # track in each, joined by Metal4 at the x of its first pin in the
    # lower row. Returns {name {track_y ...} ...} in the top cell.
    proc route {placed height nets {alone {}}} {
        set height_nm [expr {round($height * 1000)}]

        # Sort the pins of each net by row, in row coordinates
        set rows {}
        set joins {}
        foreach {name ports} $nets {
            set pins {}
            foreach {instance port} $ports {
                lassign [dict get $placed $instance] cell x y orientation
                if {$y eq {}} {
                    set y 0
                    set orientation R0
                }
                lassign [pin $placed $instance $port] px py
                set key [list $y $orientation]
                dict lappend pins $key [list $px [local_y $py $y $orientation]]
            }
            if {[dict size $pins] > 2} {
                error "net $name spans more than two rows"
            }
            if {[dict size $pins] == 2} {
                set keys [lsort -index 0 -integer [dict keys $pins]]
                lassign $keys below above
                set stacked [stacked_pins $name $placed $ports $below $above]
                if {$stacked ne {}} {

                    # Run Metal2 straight across the rail, and drop the
                    # lower row's part when that pin was its only one
                    shapes [list [lib::m2_line {*}$stacked]]
                    if {[llength [dict get $pins $below]] == 1} {
                        dict unset pins $below
                    }
                } else {
                    set join [lindex [dict get $pins $below] 0 0]
                    foreach key $keys {
                        dict lappend pins $key [list $join {} join]
                    }
                    dict set joins $name [list $join $keys]
                }
            }
            dict for {key list} $pins {
                dict lappend rows $key [list $name $list]
            }
        }

        # Route each row in its own coordinates, then place its shapes
        set tracks {}
        dict for {key pinned} $rows {
            lassign $key y orientation
            set chosen [route::assign $pinned $height_nm $alone]
            set shapes [route::shapes $pinned $chosen]
            if {$orientation eq "MX"} {
                set shapes [draw::mirror_y $shapes [expr {$y / 2.0}]]
            } elseif {$orientation ne "R0"} {
                error "rows route only in R0 and MX, not $orientation"
            }
            shapes [draw::move $shapes 0 [expr {$orientation eq "MX" ? 0 : $y}]]
            dict for {name track} $chosen {
                dict set tracks $name $key [expr {$orientation eq "MX" ? $y - $track : $y + $track}]
            }
        }

        # Join the two tracks of a net on Metal4
        set result {}
        dict for {name where} $tracks {
            dict set result $name [dict values $where]
        }
        dict for {name join} $joins {
            lassign $join x keys
            set ys [lsort -integer [lmap key $keys {dict get $tracks $name $key}]]
            lassign $ys low high
            set half [expr {[rules::nm M4.a] / 2}]
            set reach [expr {[rules::nm V3.a] / 2 + [rules::nm M4.c1]}]
            shapes [list {*}[draw::via3 $x $low] {*}[draw::via3 $x $high] \
                [draw::rect m4 [expr {$x - $half}] [expr {$low - $reach}] [expr {$x + $half}] [expr {$high + $reach}]]]
        }
        return $result
    }

    # Two pins of a net, one in each row, on one x: returns {x y0 y1}
    proc stacked_pins {name placed ports below above} {
        set found {}
        foreach {instance port} $ports {
            lassign [dict get $placed $instance] cell x y orientation
            lappend found [list [list $y $orientation] {*}[pin $placed $instance $port]]
        }
        foreach low $found {
            lassign $low key x y
            if {$key ne $below} {
                continue
            }
            foreach high $found {
                lassign $high other hx hy
                if {$other eq $above && $hx == $x} {
                    return [list $x $y $hy]
                }
            }
        }
        return {}
    }

    # A y of the top cell in the coordinates of a row at y0
    proc local_y {py y0 orientation} {
        expr {$orientation eq "MX" ? $y0 - $py : $py - $y0}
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
