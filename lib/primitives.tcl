# Primitive cells

namespace eval lib {
    # Facts about each drawn cell: ports, boxes, transistor and ring counts
    variable facts

    proc um_text {nm_value} {
        format %g [expr {$nm_value / 1000.0}]
    }

    # Start a cell; returns 0 when a cell of that name is already drawn
    proc open_cell {name} {
        variable facts
        if {[info exists facts($name)]} {
            return 0
        }
        if {[cellname list exists $name] ne "0"} {
            error "cell $name exists but was not drawn by the library"
        }
        load $name -silent
        return 1
    }

    proc close_cell {name shapes info} {
        variable facts
        draw::paint_shapes $shapes
        set facts($name) $info
        return $name
    }

    proc fact {cell key} {
        variable facts
        if {![info exists facts($cell)]} {
            error "no cell $cell was drawn by the library"
        }
        dict get $facts($cell) $key
    }

    # Checked parameters in nm, and the cell name made from them
    proc sizes {primitive defaults given checks} {
        set values [params::merge $primitive $defaults $given]
        set sizes {}
        set normal {}
        foreach {name kind limit} $checks {
            switch -- $kind {
                length {
                    set value [params::length $primitive $values $name $limit]
                    dict set normal $name [um_text $value]
                }
                count {
                    set value [params::count $primitive $values $name $limit]
                    dict set normal $name $value
                }
                choice {
                    set value [params::choice $primitive $values $name $limit]
                    dict set normal $name $value
                }
            }
            dict set sizes $name $value
        }

        # Name cells in the order of the defaults
        set ordered {}
        foreach name [dict keys $defaults] {
            dict set ordered $name [dict get $normal $name]
        }
        list $sizes $ordered
    }

    proc too_small {primitive name value minimum} {
        error "$primitive: parameter $name = [um_text $value] is below its minimum [um_text $minimum] um"
    }

    # Mirror a core about y = 0 for a gate bar below its diffusion
    proc flipped {core} {
        dict set core shapes [draw::mirror_y [dict get $core shapes] 0]
        lassign [dict get $core keepout] x0 y0 x1 y1
        dict set core keepout [list $x0 [expr {-$y1}] $x1 [expr {-$y0}]]
        dict set core gate_y [expr {-[dict get $core gate_y]}]
        set strips {}
        foreach strip [dict get $core strips] {
            lassign $strip x0 y0 x1 y1
            lappend strips [list $x0 [expr {-$y1}] $x1 [expr {-$y0}]]
        }
        dict set core strips $strips
        return $core
    }

    # Via1 y centre at the top or bottom end of a column strip
    proc strip_via_y {strip end} {
        set offset [expr {[rules::nm V1.c1] + [rules::nm V1.a] / 2}]
        if {$end eq "top"} {
            return [expr {[lindex $strip 3] - $offset}]
        }
        expr {[lindex $strip 1] + $offset}
    }

    # Metal2 half width, and a via pad's reach along its line
    proc m2_half {} { expr {[rules::nm V1.a] / 2 + [rules::nm M2.c]} }
    proc m2_reach {} { expr {[rules::nm V1.a] / 2 + [rules::nm M2.c1]} }

    # Centre to centre space of Metal2 lines of different nets that run side
    # by side through a stacked primitive. The kit's thick Metal2 couples
    # about 0.15 fF per um at 0.31 um edge to edge and 0.08 fF per um at
    # this pitch, and a wider one gains less than it adds in longer tracks.
    proc line_pitch {} { return 720 }

    # Size checks shared by the stacked primitives
    proc stacked_checks {} {
        list wn length [rules::contacted_width] wp length [rules::contacted_width] \
            l length [rules::min_l] height length 0
    }

    proc m2_line {x y0 y1} {
        set half [m2_half]
        draw::rect m2 [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
    }

    # Smallest row height that holds both rings of a stacked pair in a frame
    proc frame_height {n_height p_height} {
        set low [expr {2 * ($n_height + [frame::margin bottom] + [rules::nm NW.f])}]
        set high [expr {2 * ($p_height + [frame::margin top] + [rules::nm NW.e])}]
        expr {int(ceil(max($low, $high) / 10.0)) * 10}
    }

    # nMOS core under a pMOS core, each in its own ring, sharing column x.
    # With height 0 the rings are as small as the cores allow and the
    # nMOS ring's lower left corner is 0 0. With a height the cell fills a
    # frame of that height: the well boundary lies on its middle and the
    # rings keep the frame's margins.
    proc stacked_pair {primitive ncore pcore height} {
        set width [ring::min_width]
        set gap [expr {[rules::nm NW.f] + [rules::nm NW.e]}]
        set pcore [flipped $pcore]
        lassign [dict get $ncore keepout] nx0 ny0 nx1 ny1
        lassign [dict get $pcore keepout] px0 py0 px1 py1
        set x0 [expr {min($nx0, $px0)}]
        set x1 [expr {max($nx1, $px1)}]
        set n_height [expr {$ny1 - $ny0 + 2 * $width}]
        set p_height [expr {$py1 - $py0 + 2 * $width}]
        set ring_width [expr {$x1 - $x0 + 2 * $width}]

        if {$height == 0} {
            set side 0
            set n_outer [list 0 0 $ring_width $n_height]
            set p_outer [list 0 [expr {$n_height + $gap}] $ring_width [expr {$n_height + $gap + $p_height}]]
            set box [list 0 0 $ring_width [lindex $p_outer 3]]
        } else {
            set minimum [frame_height $n_height $p_height]
            if {$height < $minimum} {
                too_small $primitive height $height $minimum
            }
            set side [frame::margin side]
            set split [frame::split $height]
            set n_outer [list $side [frame::margin bottom] [expr {$side + $ring_width}] [expr {$split - [rules::nm NW.f]}]]
            set p_outer [list $side [expr {$split + [rules::nm NW.e]}] [expr {$side + $ring_width}] [expr {$height - [frame::margin top]}]]
            set box [list 0 0 [expr {$ring_width + 2 * $side}] $height]
        }
        set n_inner [draw::grow $n_outer -$width]
        set p_inner [draw::grow $p_outer -$width]

        # Put both cores against the well boundary, gate bars facing, so
        # that the signal lines between them stay short in a tall frame.
        # The sources then reach the outer ring edges on Metal1.
        set dx [expr {[lindex $n_inner 0] - $x0}]
        set n_dy [expr {[lindex $n_inner 3] - $ny1}]
        set p_dy [expr {[lindex $p_inner 1] - $py0}]
        set shapes {}
        lappend shapes {*}[draw::move [dict get $ncore shapes] $dx $n_dy]
        lappend shapes {*}[draw::move [dict get $pcore shapes] $dx $p_dy]
        lappend shapes {*}[ring::shapes p $n_inner $width]
        lappend shapes {*}[ring::shapes n $p_inner $width]
        if {$height != 0} {
            lappend shapes [draw::rect nwell 0 [frame::split $height] [lindex $box 2] $height]
        }

        set n_top [lindex $n_outer 3]
        set p_bottom [lindex $p_outer 1]
        dict create shapes $shapes dx $dx n_dy $n_dy p_dy $p_dy \
            n_outer $n_outer p_outer $p_outer box $box ring $width \
            gap [list $n_top $p_bottom] middle [draw::snap [expr {($n_top + $p_bottom) / 2.0}]] \
            ncore $ncore pcore $pcore
    }

    # Places in a stacked pair, in cell coordinates
    proc column {pair side c} {
        expr {[lindex [dict get $pair ${side}core columns] $c] + [dict get $pair dx]}
    }

    proc column_via {pair side c} {
        set strip [lindex [dict get $pair ${side}core strips] $c]
        set end [expr {$side eq "n" ? "top" : "bottom"}]
        expr {[strip_via_y $strip $end] + [dict get $pair ${side}_dy]}
    }

    # x of the Via1 on a column, moved off it where the core says so
    proc column_line {pair side c} {
        expr {[dict get $pair ${side}core via_x $c] + [dict get $pair dx]}
    }

    proc gate_via {pair side} {
        expr {[dict get $pair ${side}core gate_y] + [dict get $pair ${side}_dy]}
    }

    # Metal1 from source columns into the rings, on the sides given
    proc sources_to_rings {pair columns {sides {n p}}} {
        set shapes {}
        set ring [dict get $pair ring]
        foreach c $columns {
            if {"n" in $sides} {
                lassign [lindex [dict get $pair ncore strips] $c] x0 y0 x1 y1
                set bottom [expr {[lindex [dict get $pair n_outer] 1] + $ring / 2}]
                lappend shapes [draw::rect m1 [expr {$x0 + [dict get $pair dx]}] $bottom \
                    [expr {$x1 + [dict get $pair dx]}] [expr {$y1 + [dict get $pair n_dy]}]]
            }
            if {"p" in $sides} {
                lassign [lindex [dict get $pair pcore strips] $c] x0 y0 x1 y1
                set top [expr {[lindex [dict get $pair p_outer] 3] - $ring / 2}]
                lappend shapes [draw::rect m1 [expr {$x0 + [dict get $pair dx]}] [expr {$y0 + [dict get $pair p_dy]}] \
                    [expr {$x1 + [dict get $pair dx]}] $top]
            }
        }
        return $shapes
    }

    proc supply_ports {pair} {
        set ring [dict get $pair ring]
        lassign [dict get $pair n_outer] x0 y0 x1 y1
        set vss [list m1 [draw::snap [expr {($x0 + $x1) / 2.0}]] [expr {$y0 + $ring / 2}] inout]
        lassign [dict get $pair p_outer] x0 y0 x1 y1
        set vdd [list m1 [draw::snap [expr {($x0 + $x1) / 2.0}]] [expr {$y1 - $ring / 2}] inout]
        dict create VSS $vss VDD $vdd
    }

    proc pair_facts {pair ports transistors} {
        dict create ports $ports box [dict get $pair box] transistors $transistors rings 2 \
            n_ring [dict get $pair n_outer] p_ring [dict get $pair p_outer]
    }

    # Inverter with fingers; wn and wp are widths of one finger
    proc inverter {{given {}}} {
        lassign [sizes inverter {wn 0.6 wp 1.2 l 0.13 fingers 1 height 0} $given \
            [list {*}[stacked_checks] fingers count 1]] size normal
        dict with size {}
        set drains {}
        for {set c 1} {$c <= $fingers} {incr c 2} {
            lappend drains $c
        }
        set sources {}
        for {set c 0} {$c <= $fingers} {incr c 2} {
            lappend sources $c
        }

        # gate line a line pitch left of the first drain, beside the diffusion
        set gate_x [expr {min([mos::column_x $l 0], [mos::column_x $l 1] - [line_pitch])}]
        set gates [list [list 0 [expr {$fingers - 1}] $gate_x]]
        set pair [stacked_pair inverter [mos::core n $wn $l $fingers $gates $drains] \
            [mos::core p $wp $l $fingers $gates $drains] $height]

        set name [params::cell_name inv $normal]
        if {![open_cell $name]} {
            return $name
        }
        set middle [dict get $pair middle]
        set shapes [dict get $pair shapes]
        lappend shapes {*}[sources_to_rings $pair $sources]

        # drains to the output
        foreach c $drains {
            lappend shapes [m2_line [column $pair n $c] [expr {[column_via $pair n $c] - [m2_reach]}] \
                [expr {[column_via $pair p $c] + [m2_reach]}]]
        }
        set first [column $pair n [lindex $drains 0]]
        set last [column $pair n [lindex $drains end]]
        if {$last > $first} {
            set half [m2_half]
            lappend shapes [draw::rect m2 [expr {$first - $half}] [expr {$middle - $half}] [expr {$last + $half}] [expr {$middle + $half}]]
        }

        # gates joined on Metal2
        set x [expr {$gate_x + [dict get $pair dx]}]
        lappend shapes [m2_line $x [expr {[gate_via $pair n] - [m2_reach]}] [expr {[gate_via $pair p] + [m2_reach]}]]

        set ports [dict merge [dict create \
            IN [list m2 $x $middle input] \
            OUT [list m2 $first $middle output]] [supply_ports $pair]]
        close_cell $name $shapes [pair_facts $pair $ports [expr {2 * $fingers}]]
    }

    # Transmission gate: nMOS gate EN, pMOS gate ENB, between A and B
    proc tgate {{given {}}} {
        lassign [sizes tgate {wn 0.6 wp 1.0 l 0.13 height 0} $given [stacked_checks]] size normal
        dict with size {}

        # A and B vias moved out on arms to a line pitch apart, and the
        # gate vias a line pitch outside them on opposite sides
        set pitch [line_pitch]
        set arm [draw::snap [expr {max(0, $pitch - [mos::column_x $l 1] + [mos::column_x $l 0]) / 2.0}]]
        set a_x [expr {[mos::column_x $l 0] - $arm}]
        set b_x [expr {[mos::column_x $l 1] + $arm}]
        set en_x [expr {$a_x - $pitch}]
        set enb_x [expr {$b_x + $pitch}]
        set lines [list [list 0 -$arm] [list 1 $arm]]
        set pair [stacked_pair tgate [mos::core n $wn $l 1 [list [list 0 0 $en_x]] $lines] \
            [mos::core p $wp $l 1 [list [list 0 0 $enb_x]] $lines] $height]

        set name [params::cell_name tg $normal]
        if {![open_cell $name]} {
            return $name
        }
        set middle [dict get $pair middle]
        set shapes [dict get $pair shapes]
        set reach [m2_reach]
        set half [m2_half]

        # A and B straight from nMOS to pMOS
        foreach c {0 1} {
            lappend shapes [m2_line [column_line $pair n $c] [expr {[column_via $pair n $c] - $reach}] \
                [expr {[column_via $pair p $c] + $reach}]]
        }

        # EN up and ENB down into the gap
        set en [expr {$en_x + [dict get $pair dx]}]
        set enb [expr {$enb_x + [dict get $pair dx]}]
        lappend shapes [m2_line $en [expr {[gate_via $pair n] - $reach}] [expr {$middle + $half}]]
        lappend shapes [m2_line $enb [expr {$middle - $half}] [expr {[gate_via $pair p] + $reach}]]

        set ports [dict merge [dict create \
            A [list m2 [column_line $pair n 0] $middle inout] \
            B [list m2 [column_line $pair n 1] $middle inout] \
            EN [list m2 $en $middle input] \
            ENB [list m2 $enb $middle input]] [supply_ports $pair]]
        close_cell $name $shapes [pair_facts $pair $ports 2]
    }

    # Two-input NAND: series nMOS with A next to VSS, parallel pMOS
    proc nand2 {{given {}}} {
        lassign [sizes nand2 {wn 0.6 wp 0.6 l 0.13 height 0} $given [stacked_checks]] size normal
        dict with size {}

        # A via left of column 0 and B via right of column 2, each a line
        # pitch from the output lines
        set a_x [expr {min([mos::column_x $l 0], [mos::column_x $l 1] - [line_pitch])}]
        set b_x [expr {[mos::column_x $l 2] + [line_pitch]}]
        set gates [list [list 0 0 $a_x] [list 1 1 $b_x]]
        set pair [stacked_pair nand2 [mos::core n $wn $l 2 $gates {2}] \
            [mos::core p $wp $l 2 $gates {1}] $height]

        set name [params::cell_name nand2 $normal]
        if {![open_cell $name]} {
            return $name
        }
        set middle [dict get $pair middle]
        set shapes [dict get $pair shapes]
        set reach [m2_reach]
        set half [m2_half]
        lappend shapes {*}[sources_to_rings $pair {0}]
        lappend shapes {*}[sources_to_rings $pair {2} p]

        # output: nMOS column 2 and pMOS column 1 meet in the gap
        set n_out [column $pair n 2]
        set p_out [column $pair p 1]
        lappend shapes [m2_line $n_out [expr {[column_via $pair n 2] - $reach}] [expr {$middle + $half}]]
        lappend shapes [m2_line $p_out [expr {$middle - $half}] [expr {[column_via $pair p 1] + $reach}]]
        lappend shapes [draw::rect m2 [expr {$p_out - $half}] [expr {$middle - $half}] [expr {$n_out + $half}] [expr {$middle + $half}]]

        # inputs straight from nMOS to pMOS
        foreach x [list $a_x $b_x] {
            set x [expr {$x + [dict get $pair dx]}]
            lappend shapes [m2_line $x [expr {[gate_via $pair n] - $reach}] [expr {[gate_via $pair p] + $reach}]]
        }

        set ports [dict merge [dict create \
            A [list m2 [expr {$a_x + [dict get $pair dx]}] $middle input] \
            B [list m2 [expr {$b_x + [dict get $pair dx]}] $middle input] \
            Y [list m2 $p_out $middle output]] [supply_ports $pair]]
        close_cell $name $shapes [pair_facts $pair $ports 4]
    }

    # nMOS pull-down with its source on the ring, under an empty n+ ring
    # that ties the frame's n-well
    proc pulldown {{given {}}} {
        lassign [sizes pulldown {wn 0.3 l 0.13 height 0} $given [list \
            wn length [rules::contacted_width] \
            l length [rules::min_l] \
            height length 0]] size normal
        dict with size {}

        # gate line a line pitch left of the drain
        set gate_x [expr {min([mos::column_x $l 0], [mos::column_x $l 1] - [line_pitch])}]
        set ncore [mos::core n $wn $l 1 [list [list 0 0 $gate_x]] {1}]
        lassign [dict get $ncore keepout] x0 y0 x1 y1
        set inner [ring::min_inner]
        set empty [dict create shapes {} strips {} columns {} gate_y 0 \
            keepout [list $x0 0 [expr {max($x1, $x0 + $inner)}] $inner]]
        set pair [stacked_pair pulldown $ncore $empty $height]

        set name [params::cell_name pulldown $normal]
        if {![open_cell $name]} {
            return $name
        }
        set middle [dict get $pair middle]
        set shapes [dict get $pair shapes]
        set reach [m2_reach]
        set half [m2_half]

        lappend shapes {*}[sources_to_rings $pair {0} n]

        # drain and gate up into the gap
        set drain [column $pair n 1]
        set gate [expr {$gate_x + [dict get $pair dx]}]
        lappend shapes [m2_line $drain [expr {[column_via $pair n 1] - $reach}] [expr {$middle + $half}]]
        lappend shapes [m2_line $gate [expr {[gate_via $pair n] - $reach}] [expr {$middle + $half}]]

        set ports [dict merge [dict create \
            G [list m2 $gate $middle input] \
            D [list m2 $drain $middle inout]] [supply_ports $pair]]
        close_cell $name $shapes [pair_facts $pair $ports 1]
    }

    # Matched pair: devices A and B interdigitated ABBA with a common
    # source, dummy fingers tied to the body at both ends, in one ring
    proc matched_pair {{given {}}} {
        lassign [sizes matched_pair {type n w 1.0 l 0.13 fingers 2 dummies 1} $given [list \
            type choice {n p} \
            w length [rules::contacted_width] \
            l length [rules::min_l] \
            fingers count 2 \
            dummies count 1]] size normal
        dict with size {}
        if {$fingers % 2} {
            error "matched_pair: parameter fingers = $fingers is not even"
        }

        # finger order and the net of each diffusion column
        set order [lrepeat $dummies X]
        for {set i 0} {$i < $fingers / 2} {incr i} {
            lappend order A B B A
        }
        lappend order {*}[lrepeat $dummies X]
        set total [llength $order]
        set nets {}
        for {set c 0} {$c <= $total} {incr c} {
            set left [expr {$c > 0 ? [lindex $order [expr {$c - 1}]] : "X"}]
            set right [expr {$c < $total ? [lindex $order $c] : "X"}]
            switch -- [lsort [list $left $right]] {
                {X X} { lappend nets BODY }
                {A X} - {A A} { lappend nets DA }
                {B B} { lappend nets DB }
                default { lappend nets S }
            }
        }

        # gate groups: single A fingers, B pairs, dummies without vias
        set gates {}
        for {set i 0} {$i < $total} {incr i} {
            switch -- [lindex $order $i] {
                A { lappend gates [list $i $i [draw::snap [expr {[mos::gate_x $l $i] + $l / 2.0}]]] }
                B {
                    lappend gates [list $i [expr {$i + 1}] [mos::column_x $l [expr {$i + 1}]]]
                    incr i
                }
                X { lappend gates [list $i $i {}] }
            }
        }
        set via_columns {}
        for {set c 0} {$c <= $total} {incr c} {
            if {[lindex $nets $c] ne "BODY"} {
                lappend via_columns $c
            }
        }
        set core [mos::core $type $w $l $total $gates $via_columns bottom]
        set shapes [dict get $core shapes]
        set strips [dict get $core strips]
        set columns [dict get $core columns]

        # Tie the dummy gates of each end to the body columns outside them
        # with one Metal1 bar, since separate pads of neighbouring dummies
        # would break M1.b
        foreach side {left right} {
            set bar {}
            foreach group $gates m1 [dict get $core gate_m1] {
                lassign $group first last via
                if {$via ne {} || [lindex $order $first] ne "X"} {
                    continue
                }
                set outer [expr {$first < $total / 2 ? $first : $first + 1}]
                if {($side eq "left") != ($first < $total / 2)} {
                    continue
                }
                lassign [lindex $strips $outer] sx0 sy0 sx1 sy1
                lassign $m1 gx0 gy0 gx1 gy1
                set bar [draw::union $bar [list [expr {min($sx0, $gx0)}] $gy0 [expr {max($sx1, $gx1)}] $gy1]]
                lappend shapes [draw::rect m1 $sx0 $sy1 $sx1 $gy1]
            }
            if {$bar ne {}} {
                lappend shapes [draw::rect m1 {*}$bar]
            }
        }

        # ring around the core
        set width [ring::min_width]
        set inner [dict get $core keepout]
        lassign $inner ix0 iy0 ix1 iy1
        set kind [expr {$type eq "n" ? "p" : "n"}]
        lappend shapes {*}[ring::shapes $kind $inner $width]

        # body columns into the ring's bottom edge
        foreach c [lsearch -all $nets BODY] {
            lassign [lindex $strips $c] x0 y0 x1 y1
            lappend shapes [draw::rect m1 $x0 [expr {$iy0 - $width / 2}] $x1 $y1]
        }

        # Metal1 buses outside the ring, one level for each net
        set half1 [expr {[rules::nm V1.a] / 2 + [rules::nm V1.c]}]
        set pitch [expr {2 * $half1 + [rules::nm M1.e]}]
        set first_level [expr {$width + [rules::nm M1.e] + $half1}]
        set ports {}
        set levels {}
        foreach net {DB S DA} level {1 2 3} {
            dict set levels $net [expr {$iy0 - $first_level - ($level - 1) * $pitch}]
        }
        foreach net {GB GA} level {1 2} {
            dict set levels $net [expr {$iy1 + $first_level + ($level - 1) * $pitch}]
        }
        set lines {}
        for {set c 0} {$c <= $total} {incr c} {
            set net [lindex $nets $c]
            if {$net ne "BODY"} {
                dict lappend lines $net [list [lindex $columns $c] [strip_via_y [lindex $strips $c] bottom]]
            }
        }
        foreach group $gates {
            lassign $group first last via
            if {$via ne {}} {
                dict lappend lines G[lindex $order $first] [list $via [dict get $core gate_y]]
            }
        }
        set reach [m2_reach]
        set min_bus [expr {int(ceil([rules::value M1.d] * 1e6 / (2.0 * $half1) / 5.0)) * 5}]
        dict for {net places} $lines {
            set y [dict get $levels $net]
            set xs {}
            foreach place $places {
                lassign $place x from
                lappend xs $x
                if {$y < $from} {
                    lappend shapes [m2_line $x [expr {$from + $reach}] [expr {$y - $reach}]]
                } else {
                    lappend shapes [m2_line $x [expr {$from - $reach}] [expr {$y + $reach}]]
                }
                lappend shapes {*}[draw::via1 $x $y x y]
            }
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - $reach}]
            set x1 [expr {max([tcl::mathfunc::max {*}$xs] + $reach, $x0 + $min_bus)}]
            lappend shapes [draw::rect m1 $x0 [expr {$y - $half1}] $x1 [expr {$y + $half1}]]
            dict set ports $net [list m1 [lindex $xs 0] $y [expr {[string match G* $net] ? "input" : "inout"}]]
        }
        dict set ports BODY [list m1 [draw::snap [expr {($ix0 + $ix1) / 2.0}]] [expr {$iy0 - $width / 2}] inout]

        # Move so that the cell's lower left corner is 0 0
        lassign [draw::bbox $shapes] bx0 by0 bx1 by1
        set shapes [draw::move $shapes [expr {-$bx0}] [expr {-$by0}]]
        set moved {}
        dict for {port where} $ports {
            lassign $where layer x y direction
            dict set moved $port [list $layer [expr {$x - $bx0}] [expr {$y - $by0}] $direction]
        }

        set name [params::cell_name pair $normal]
        if {![open_cell $name]} {
            return $name
        }
        close_cell $name $shapes [dict create ports $moved box [list 0 0 [expr {$bx1 - $bx0}] [expr {$by1 - $by0}]] \
            transistors $total rings 1]
    }

    # Bare transistor for use inside a guard ring; keepout gives the ring's inner box
    proc transistor {{given {}}} {
        lassign [sizes transistor {type n w 0.6 l 0.13} $given [list \
            type choice {n p} \
            w length [rules::contacted_width] \
            l length [rules::min_l]]] size normal
        dict with size {}
        set core [mos::core $type $w $l 1 {{0 0 {}}} {}]

        set name [params::cell_name mos $normal]
        if {![open_cell $name]} {
            return $name
        }
        set columns [dict get $core columns]
        set ports [dict create \
            G [list m1 [expr {[lindex [dict get $core gate_m1] 0 0] + 80}] [dict get $core gate_y] input]]
        foreach c {0 1} port {S D} {
            lassign [lindex [dict get $core strips] $c] x0 y0 x1 y1
            dict set ports $port [list m1 [lindex $columns $c] [draw::snap [expr {($y0 + $y1) / 2.0}]] inout]
        }
        close_cell $name [dict get $core shapes] [dict create ports $ports \
            keepout [dict get $core keepout] box [draw::bbox [dict get $core shapes]] \
            transistors 1 rings 0]
    }

    # Guard ring of kind p or n around an inner box of width by height
    proc guard_ring {{given {}}} {
        lassign [sizes guard_ring {kind p width 1.0 height 1.0 ring 0.3} $given [list \
            kind choice {p n} \
            width length [ring::min_inner] \
            height length [ring::min_inner] \
            ring length [ring::min_width]]] size normal
        dict with size {}

        set name [params::cell_name ring $normal]
        if {![open_cell $name]} {
            return $name
        }
        set inner [list $ring $ring [expr {$ring + $width}] [expr {$ring + $height}]]
        set shapes [ring::shapes $kind $inner $ring]
        set ports [dict create [expr {$kind eq "p" ? "VSS" : "VDD"}] \
            [list m1 [expr {$ring + $width / 2}] [expr {$ring / 2}] inout]]
        close_cell $name $shapes [dict create ports $ports \
            box [list 0 0 [expr {$width + 2 * $ring}] [expr {$height + 2 * $ring}]] \
            inner $inner transistors 0 rings 1]
    }

    # Vertical tap strip: p+ to the substrate or n+ in an n-well
    proc tap_strip {{given {}}} {
        lassign [sizes tap_strip {length 1.0 kind p} $given [list \
            length length [rules::contacted_width] \
            kind choice {p n}]] size normal
        dict with size {}

        set name [params::cell_name tap $normal]
        if {![open_cell $name]} {
            return $name
        }
        set width [rules::contacted_width]
        set tap [expr {$kind eq "p" ? "psd" : "nsd"}]
        set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
        set enclosure [rules::nm Cnt.c]
        set shapes [list [draw::rect $tap 0 0 $width $length] [draw::rect m1 0 0 $width $length]]
        lappend shapes {*}[draw::contact_row $contact y $enclosure [expr {$length - $enclosure}] $enclosure]
        if {$kind eq "n"} {
            lappend shapes [draw::rect nwell {*}[draw::grow [list 0 0 $width $length] [rules::nm NW.e]]]
        }
        set ports [dict create [expr {$kind eq "p" ? "VSS" : "VDD"}] \
            [list m1 [expr {$width / 2}] [draw::snap [expr {$length / 2.0}]] inout]]
        close_cell $name $shapes [dict create ports $ports box [list 0 0 $width $length] \
            transistors 0 rings 0]
    }

    # Row frame: VSS rail at the bottom, VDD rail and n-well in the upper half
    proc frame {{given {}}} {
        lassign [sizes frame {width 5.0 height 6.0 rail 0.48} $given [list \
            width length [rules::nm NW.a] \
            height length [expr {2 * [rules::nm NW.a]}] \
            rail length [rules::nm M1.a]]] size normal
        dict with size {}
        set minimum [expr {2 * $rail + [rules::nm M1.b]}]
        if {$height < $minimum} {
            too_small frame height $height $minimum
        }

        set name [params::cell_name frame $normal]
        if {![open_cell $name]} {
            return $name
        }
        set split [frame::split $height]
        set shapes [list \
            [draw::rect m1 0 0 $width $rail] \
            [draw::rect m1 0 [expr {$height - $rail}] $width $height] \
            [draw::rect nwell 0 $split $width $height]]
        set middle [draw::snap [expr {$width / 2.0}]]
        set ports [dict create \
            VSS [list m1 $middle [draw::snap [expr {$rail / 2.0}]] inout] \
            VDD [list m1 $middle [expr {$height - [draw::snap [expr {$rail / 2.0}]]}] inout]]
        close_cell $name $shapes [dict create ports $ports box [list 0 0 $width $height] \
            split $split transistors 0 rings 0]
    }
}

namespace eval frame {
    # Space from the frame's edges to the rings inside it. Mirrored
    # neighbours then keep pSD.b between their p+ rings, and the n-well
    # reaches each edge of the upper half.
    proc margin {side} {
        switch -- $side {
            bottom { expr {[rules::nm pSD.b] / 2 + round($rules::tap_implant * 1000)} }
            side - top { rules::nm NW.e }
        }
    }

    proc split {height} {
        draw::snap [expr {$height / 2.0}]
    }
}
