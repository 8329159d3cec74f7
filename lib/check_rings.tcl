# Closed guard ring check

set lib_dir [file dirname [file normalize [info script]]]
source [file join $lib_dir rules.tcl]
source [file join $lib_dir draw.tcl]

namespace eval check_rings {
    variable ring_types {nmos {psubdiff psubdiffcont} pmos {nsubdiff nsubdiffcont}}
    variable ring_names {nmos p+ pmos n+}

    # Expected gate counts, {cell count ...}, from the layout scripts
    proc expected {folder only} {
        set scripts [lsort [glob -nocomplain -directory $folder *.tcl]]
        if {![llength $scripts]} {
            error "no layout scripts in $folder"
        }
        set counts {}
        foreach script $scripts {
            set channel [open $script]
            set text [read $channel]
            close $channel
            if {![regexp -line {^layout\s+(\S+)\s+\{} $text -> cell]} {
                error "$script has no layout line"
            }
            if {$only ne {} && $cell ni $only} {
                continue
            }
            if {![regexp {top::expect\s+transistors\s+(\d+)} $text -> count]} {
                error "$script declares no transistor count"
            }
            dict set counts $cell $count
        }
        foreach cell $only {
            if {![dict exists $counts $cell]} {
                error "no layout script draws $cell"
            }
        }
        return $counts
    }

    # A GDS stream ends with the ENDLIB record
    proc gds_state {path} {
        if {![file exists $path]} {
            return "no GDS $path"
        }
        if {[file size $path] == 0} {
            return "empty GDS $path"
        }
        set channel [open $path rb]
        seek $channel -4 end
        set tail [read $channel 4]
        close $channel
        if {$tail ne "\x00\x04\x04\x00"} {
            return "truncated GDS $path, no ENDLIB record at its end"
        }
        return {}
    }

    # Rectangles of a saved .mag file, {type {rect ...} ...}
    proc rectangles {path} {
        set channel [open $path]
        set type {}
        set found {}
        foreach line [split [read $channel] \n] {
            if {[regexp {^<< (\S+) >>$} $line -> type]} {
                continue
            }
            if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
                dict lappend found $type [list $x0 $y0 $x1 $y1]
            }
        }
        close $channel
        return $found
    }

    # Groups of touching rectangles, as bounding boxes, or as pairs of
    # bounding box and member rectangles
    proc groups {boxes {with_members 0}} {
        set count [llength $boxes]
        set parent {}
        for {set i 0} {$i < $count} {incr i} {
            lappend parent $i
        }

        # sweep in order of left edges, so only boxes that can touch are compared
        set order [lsort -integer -indices [lmap box $boxes {lindex $box 0}]]
        for {set k 0} {$k < $count} {incr k} {
            set i [lindex $order $k]
            lassign [lindex $boxes $i] ax0 ay0 ax1 ay1
            for {set m [expr {$k + 1}]} {$m < $count} {incr m} {
                set j [lindex $order $m]
                lassign [lindex $boxes $j] bx0 by0 bx1 by1
                if {$bx0 > $ax1} {
                    break
                }
                if {$ay0 <= $by1 && $by0 <= $ay1} {
                    lset parent [root $parent $i] [root $parent $j]
                }
            }
        }
        set merged {}
        set members {}
        for {set i 0} {$i < $count} {incr i} {
            set r [root $parent $i]
            set box [lindex $boxes $i]
            dict set merged $r [draw::union [expr {[dict exists $merged $r] ? [dict get $merged $r] : {}}] $box]
            dict lappend members $r $box
        }
        if {$with_members} {
            return [lmap r [dict keys $merged] {list [dict get $merged $r] [dict get $members $r]}]
        }
        dict values $merged
    }

    proc root {parent i} {
        while {[lindex $parent $i] != $i} {
            set i [lindex $parent $i]
        }
        return $i
    }

    # For each gate, given as its rectangles, the number of the closed
    # region of the plane that holds it, or -1 when its region reaches the
    # border. The plane is cut along every edge of the material, so a gap of
    # one grid step is its own column of free cells. Each closed region is
    # the hole of one ring.
    proc enclosed {gates material} {
        set seeds [concat {*}$gates]
        set xs {}
        set ys {}
        foreach box [concat $seeds $material] {
            lassign $box x0 y0 x1 y1
            lappend xs $x0 $x1
            lappend ys $y0 $y1
        }
        set xs [lsort -integer -unique $xs]
        set ys [lsort -integer -unique $ys]
        set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
        set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
        set columns [expr {[llength $xs] - 1}]
        set rows [expr {[llength $ys] - 1}]

        # mark the cells covered by material
        set blocked [dict create]
        foreach box $material {
            lassign $box x0 y0 x1 y1
            set i0 [lsearch -sorted -integer -exact $xs $x0]
            set i1 [lsearch -sorted -integer -exact $xs $x1]
            set j0 [lsearch -sorted -integer -exact $ys $y0]
            set j1 [lsearch -sorted -integer -exact $ys $y1]
            for {set i $i0} {$i < $i1} {incr i} {
                for {set j $j0} {$j < $j1} {incr j} {
                    dict set blocked $i,$j 1
                }
            }
        }

        # Fill the region of each gate rectangle, once for rectangles that
        # share one. The fill starts in a corner of the rectangle itself,
        # never of a gate's bounding box, because a bent gate's box can have
        # that corner in ring material beside a hole it does not lie in.
        set region [dict create]
        set open_regions {}
        set seed_numbers {}
        set count 0
        foreach box $seeds {
            lassign $box x0 y0
            set start [lsearch -sorted -integer -exact $xs $x0],[lsearch -sorted -integer -exact $ys $y0]
            if {![dict exists $region $start]} {
                set number [incr count]
                dict set region $start $number
                set queue [list $start]
                for {set head 0} {$head < [llength $queue]} {incr head} {
                    lassign [split [lindex $queue $head] ,] i j
                    foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                        set ni [expr {$i + $di}]
                        set nj [expr {$j + $dj}]
                        if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} {
                            lappend open_regions $number
                            continue
                        }
                        set next $ni,$nj
                        if {[dict exists $blocked $next] || [dict exists $region $next]} {
                            continue
                        }
                        dict set region $next $number
                        lappend queue $next
                    }
                }
            }
            lappend seed_numbers [dict get $region $start]
        }

        # Enclose a gate only when every rectangle of it is enclosed
        set results {}
        set first 0
        foreach rectangles $gates {
            set last [expr {$first + [llength $rectangles] - 1}]
            set number [lindex $seed_numbers $first]
            foreach other [lrange $seed_numbers $first $last] {
                if {$other in $open_regions} {
                    set number -1
                }
            }
            lappend results $number
            set first [expr {$last + 1}]
        }
        return $results
    }

    # Check one cell; returns {ok message}
    proc cell {cell gds expected work} {
        variable ring_types
        variable ring_names
        set problem [gds_state $gds]
        if {$problem ne {}} {
            return [list 0 $problem]
        }

        # Flatten with KLayout first, because Magic reads the layers of each
        # GDS cell on their own, and a pMOS whose n-well lies in the ring's
        # cell would come back as a varactor
        file mkdir $work
        set flat_gds [file join $work $cell.gds]
        file delete -force $flat_gds
        set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
        if {[catch {exec $python [file join $::lib_dir flatten_gds.py] $gds $cell $flat_gds 2>@1} message]} {
            return [list 0 "GDS $gds does not flatten: [string trim $message]"]
        }
        if {[catch {gds read $flat_gds} message]} {
            return [list 0 "GDS $flat_gds does not read: $message"]
        }
        if {[cellname list exists $cell] eq "0"} {
            return [list 0 "cell $cell is not in $flat_gds"]
        }
        load $cell
        set saved [file join $work ${cell}_flat]
        file delete -force $saved.mag
        save $saved
        if {![file exists $saved.mag]} {
            return [list 0 "flattened $cell was not saved"]
        }
        set found [rectangles $saved.mag]

        set gates 0
        set closed 0
        set rings {}
        set faults {}
        dict for {type material_types} $ring_types {
            if {![dict exists $found $type]} {
                continue
            }
            set gate_groups [groups [dict get $found $type] 1]
            set boxes [lmap group $gate_groups {lindex $group 0}]
            set material {}
            foreach material_type $material_types {
                if {[dict exists $found $material_type]} {
                    lappend material {*}[dict get $found $material_type]
                }
            }

            # A ring is tied through its contacts
            set contacts [dict create]
            set contact_type [lindex $material_types 1]
            if {[dict exists $found $contact_type]} {
                foreach box [dict get $found $contact_type] {
                    dict set contacts $box 1
                }
            }

            # Fill inside each piece of connected ring material that spans a
            # gate, on a grid of that piece alone. Visit the pieces from the
            # smallest outline up, so that a gate in nested rings is credited
            # to the innermost tied one, whatever the order of the file.
            set pieces [lsort -integer -index 0 [lmap group [groups $material 1] {
                lassign [lindex $group 0] ox0 oy0 ox1 oy1
                list [expr {($ox1 - $ox0) * ($oy1 - $oy0)}] {*}$group
            }]]
            set holes [lrepeat [llength $boxes] -1]
            set untied {}
            set piece 0
            foreach entry $pieces {
                incr piece
                lassign $entry area outline members
                set tied 0
                foreach box $members {
                    if {[dict exists $contacts $box]} {
                        set tied 1
                        break
                    }
                }
                lassign $outline ox0 oy0 ox1 oy1
                set inside {}
                set indexes {}
                set index -1
                foreach box $boxes {
                    incr index
                    lassign $box x0 y0 x1 y1
                    if {$x0 > $ox0 && $y0 > $oy0 && $x1 < $ox1 && $y1 < $oy1 && [lindex $holes $index] < 0} {
                        lappend inside [lindex $gate_groups $index 1]
                        lappend indexes $index
                    }
                }
                if {![llength $inside]} {
                    continue
                }

                # Leave a gate untied until some tied piece closes around it
                foreach index $indexes hole [enclosed $inside $members] {
                    if {$hole < 0} {
                        continue
                    }
                    if {$tied} {
                        lset holes $index $piece.$hole
                        set untied [lsearch -all -inline -not -exact $untied $index]
                    } else {
                        lappend untied $index
                    }
                }
            }

            set index -1
            foreach box $boxes hole $holes {
                incr index
                incr gates
                lassign $box x0 y0
                set place "$type gate at ([format %.3f [expr {$x0 * 0.005}]], [format %.3f [expr {$y0 * 0.005}]]) um"
                set kind [dict get $ring_names $type]
                if {$index in $untied} {
                    lappend faults "$place is in a $kind ring with no contact"
                } elseif {$hole < 0} {
                    lappend faults "$place has no closed $kind ring"
                } else {
                    incr closed
                    dict set rings $type,$hole 1
                }
            }
        }
        set summary "$gates gates, $closed inside closed rings, [dict size $rings] rings checked, $expected gates expected"
        if {[llength $faults]} {
            return [list 0 "$summary; [join $faults {; }]"]
        }
        if {$gates != $expected} {
            return [list 0 "$summary; the gate count differs from the layout script"]
        }
        return [list 1 $summary]
    }

    proc run {} {
        global env
        set layouts [expr {[info exists env(RINGS_LAYOUTS)] ? $env(RINGS_LAYOUTS) : "layout"}]
        set gds_folder [expr {[info exists env(RINGS_GDS)] ? $env(RINGS_GDS) : "build/gds"}]
        set only [expr {[info exists env(RINGS_ONLY)] ? $env(RINGS_ONLY) : {}}]
        set work [file join build rings]
        set failed 0
        set counts [expected $layouts $only]
        dict for {name count} $counts {
            lassign [cell $name [file join $gds_folder $name.gds] $count $work] ok message
            puts "[expr {$ok ? "pass" : "FAIL"}]  rings $name: $message"
            incr failed [expr {!$ok}]
        }
        puts "rings: [dict size $counts] cells checked, $failed failed"
        return $failed
    }
}

if {[catch {check_rings::run} failed]} {
    puts "FAIL  rings: $failed"
    exit 1
}
exit [expr {$failed ? 1 : 0}]
