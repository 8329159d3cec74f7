# Transistor core

namespace eval mos {
    # Source or drain extension past the outer gates, and the space between gates
    proc end_extension {} {
        expr {[rules::nm Cnt.c] + [rules::nm Cnt.a] + [rules::nm Cnt.f]}
    }

    proc gate_space {} {
        expr {2 * [rules::nm Cnt.f] + [rules::nm Cnt.a]}
    }

    # Centre of diffusion column c, counted from the left
    proc column_x {l c} {
        set pitch [expr {$l + [gate_space]}]
        if {$c == 0} {
            return [expr {[rules::nm Cnt.c] + [rules::nm Cnt.a] / 2}]
        }
        expr {[end_extension] + ($c - 1) * $pitch + $l + [rules::nm Cnt.f] + [rules::nm Cnt.a] / 2}
    }

    proc gate_x {l i} {
        expr {[end_extension] + $i * ($l + [gate_space])}
    }

    proc diffusion_length {l fingers} {
        expr {2 * [end_extension] + $fingers * $l + ($fingers - 1) * [gate_space]}
    }

    # Height of the gate bar's contact row above the diffusion
    proc bar_contact_y {w} {
        expr {$w + [rules::nm Gat.c] + [rules::nm Cnt.d]}
    }

    # Draw a core: type n or p, sizes in nm, the diffusion's lower left
    # corner at 0 0, gates vertical and the gate bars on top (callers mirror
    # it for bars below). Returns a dict:
    #   shapes     shape list
    #   keepout    box that a guard ring must stay outside
    #   columns    x of each diffusion column
    #   strips     Metal1 box of each column
    #   gate_y     y of the gate bars' Metal1 centre line
    #   gate_m1    Metal1 box of each gate group
    #   via_x      x of each Via1 on a column, by column
    # gates lists groups {first last via_x}: fingers first to last share one
    # poly bar and Metal1 strip, with a Via1 at via_x ({} for none).
    # via_columns lists the columns that get a Via1 at their via_end, top
    # (next to the gate bars) or bottom. An entry {c dx} moves the Via1 of
    # an outer column c by dx, outwards, on a Metal1 arm from its strip.
    proc core {type w l fingers gates via_columns {via_end top}} {
        set diffusion [expr {$type eq "n" ? "ndiff" : "pdiff"}]
        set contact [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
        set length [diffusion_length $l $fingers]
        set shapes [list [draw::rect $diffusion 0 0 $length $w]]

        # gate fingers
        set cnt [rules::nm Cnt.a]
        set bar_y0 [expr {$w + [rules::nm Gat.c]}]
        set contact_y [bar_contact_y $w]
        set bar_y1 [expr {$contact_y + $cnt + [rules::nm Cnt.d]}]
        for {set i 0} {$i < $fingers} {incr i} {
            set x0 [gate_x $l $i]
            lappend shapes [draw::rect poly $x0 [expr {-[rules::nm Gat.c]}] [expr {$x0 + $l}] $bar_y0]
        }

        # gate bars, each with its contacts and a Metal1 strip wide enough for a Via1
        set gate_y [expr {$contact_y + $cnt / 2}]
        set half_m1 [expr {[rules::nm V1.a] / 2 + [rules::nm V1.c]}]
        set min_area [expr {[rules::value M1.d] * 1e6}]
        set gate_m1 {}
        foreach group $gates {
            lassign $group first last gate_via
            set bar_x0 {}
            set bar_x1 {}
            set contacts {}
            for {set i $first} {$i <= $last} {incr i} {
                set x0 [gate_x $l $i]
                set centre [draw::snap [expr {$x0 + $l / 2.0}]]
                set cx0 [expr {$centre - $cnt / 2}]
                lappend contacts [draw::rect polycont $cx0 $contact_y [expr {$cx0 + $cnt}] [expr {$contact_y + $cnt}]]
                set left [expr {min($x0, $cx0 - [rules::nm Cnt.d])}]
                set right [expr {max($x0 + $l, $cx0 + $cnt + [rules::nm Cnt.d])}]
                set bar_x0 [expr {$bar_x0 eq {} ? $left : min($bar_x0, $left)}]
                set bar_x1 [expr {$bar_x1 eq {} ? $right : max($bar_x1, $right)}]
            }
            lappend shapes [draw::rect poly $bar_x0 $bar_y0 $bar_x1 $bar_y1]
            lappend shapes {*}$contacts

            set x0 [expr {[lindex $contacts 0 1] - [rules::nm M1.c1]}]
            set x1 [expr {[lindex $contacts end 3] + [rules::nm M1.c1]}]
            if {$gate_via ne {}} {
                set reach [expr {[rules::nm V1.a] / 2 + [rules::nm V1.c1]}]
                set x0 [expr {min($x0, $gate_via - $reach)}]
                set x1 [expr {max($x1, $gate_via + $reach)}]
                lappend shapes {*}[draw::via1 $gate_via $gate_y x y]
            }
            # Grow a short strip away from the diffusion to meet M1.d, so
            # that neighbouring single-finger strips keep their spacing
            set y0 [expr {$gate_y - $half_m1}]
            set y1 [expr {$gate_y + $half_m1}]
            if {($x1 - $x0) * ($y1 - $y0) < $min_area} {
                set y1 [expr {$y0 + int(ceil($min_area / double($x1 - $x0) / 5.0)) * 5}]
            }
            set box [list $x0 $y0 $x1 $y1]
            lappend gate_m1 $box
            lappend shapes [draw::rect m1 {*}$box]
        }

        # source and drain columns
        set shifts {}
        foreach entry $via_columns {
            lassign $entry c dx
            dict set shifts $c [expr {$dx eq {} ? 0 : $dx}]
        }
        set columns {}
        set strips {}
        set via_x {}
        set strip_half [expr {[rules::nm V1.a] / 2 + [rules::nm V1.c]}]
        set min_strip [expr {int(ceil($min_area / (2.0 * $strip_half) / 5.0)) * 5}]
        for {set c 0} {$c <= $fingers} {incr c} {
            set x [column_x $l $c]
            lappend columns $x
            set row [draw::contact_row $contact y [rules::nm Cnt.c] [expr {$w - [rules::nm Cnt.c]}] [expr {$x - $cnt / 2}]]
            if {![llength $row]} {
                error "no contact fits a width of $w nm"
            }
            lappend shapes {*}$row
            set top [expr {[lindex $row end 4] + [rules::nm M1.c1]}]
            set bottom [expr {min([lindex $row 0 2] - [rules::nm M1.c1], $top - $min_strip)}]
            set strip [list [expr {$x - $strip_half}] $bottom [expr {$x + $strip_half}] $top]
            lappend strips $strip
            lappend shapes [draw::rect m1 {*}$strip]
            if {![dict exists $shifts $c]} {
                continue
            }
            set offset [expr {[rules::nm V1.c1] + [rules::nm V1.a] / 2}]
            set via_y [expr {$via_end eq "top" ? $top - $offset : $bottom + $offset}]
            set dx [dict get $shifts $c]
            dict set via_x $c [expr {$x + $dx}]
            if {$dx == 0} {
                lappend shapes {*}[draw::via1 $x $via_y y y]
                continue
            }

            # Metal1 arm to a moved via
            set x0 [expr {min($x, $x + $dx)}]
            set x1 [expr {max($x, $x + $dx)}]
            lappend shapes [draw::rect m1 $x0 [expr {$via_y - $strip_half}] $x1 [expr {$via_y + $strip_half}]]
            lappend shapes {*}[draw::via1 [expr {$x + $dx}] $via_y x y]
        }

        # keep-out for a guard ring: implant spacing around diffusion and gates,
        # poly spacing, and wide Metal1 spacing
        set implant [expr {[rules::nm pSD.j] + $rules::tap_implant * 1000}]
        set side [expr {[rules::nm pSD.d] + $rules::tap_implant * 1000}]
        set keepout [list [expr {-$side}] [expr {-$implant}] [expr {$length + $side}] [expr {$w + $implant}]]
        set keepout [draw::union $keepout [draw::grow [draw::bbox $shapes poly] [rules::nm Gat.d]]]
        set keepout [draw::union $keepout [draw::grow [draw::bbox $shapes m1] [rules::nm M1.e]]]
        set keepout [lmap v $keepout {expr {int(round($v))}}]

        dict create shapes $shapes keepout $keepout columns $columns strips $strips \
            gate_y $gate_y gate_m1 $gate_m1 length $length via_x $via_x
    }
}
