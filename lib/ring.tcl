# Guard ring

namespace eval ring {
    # Ring of kind p (p+ substrate ring) or n (n+ ring in n-well) whose inner
    # edge is the box inner, width in nm. Contacts fill every edge, and the
    # corners belong to the horizontal edges, so that two rings that share a
    # vertical edge of the same height draw the same contacts on it.
    proc shapes {kind inner width} {
        lassign $inner x0 y0 x1 y1
        set ox0 [expr {$x0 - $width}]
        set oy0 [expr {$y0 - $width}]
        set ox1 [expr {$x1 + $width}]
        set oy1 [expr {$y1 + $width}]
        set tap [expr {$kind eq "p" ? "psd" : "nsd"}]
        set contact [expr {$kind eq "p" ? "psc" : "nsc"}]

        set edges [list \
            [list $ox0 $oy0 $ox1 $y0] [list $ox0 $y1 $ox1 $oy1] \
            [list $ox0 $y0 $x0 $y1] [list $x1 $y0 $ox1 $y1]]
        set shapes {}
        foreach edge $edges {
            lappend shapes [draw::rect $tap {*}$edge]
            lappend shapes [draw::rect m1 {*}$edge]
        }

        # contacts centred across the ring width, one fixed in each corner so
        # that neighbours sharing an edge of the same height draw the same cuts
        set cnt [rules::nm Cnt.a]
        set space [rules::nm Cnt.b]
        set inset [draw::snap [expr {($width - $cnt) / 2.0}]]
        foreach y [list [expr {$oy0 + $inset}] [expr {$y1 + $inset}]] {
            set left [expr {$ox0 + $inset}]
            set right [expr {$ox1 - $inset - $cnt}]
            if {$right - $left < $cnt + $space} {
                lappend shapes {*}[draw::contact_row $contact x [expr {$ox0 + [rules::nm Cnt.c]}] [expr {$ox1 - [rules::nm Cnt.c]}] $y]
                continue
            }
            lappend shapes [draw::rect $contact $left $y [expr {$left + $cnt}] [expr {$y + $cnt}]]
            lappend shapes [draw::rect $contact $right $y [expr {$right + $cnt}] [expr {$y + $cnt}]]
            lappend shapes {*}[draw::contact_row $contact x [expr {$left + $cnt + $space}] [expr {$right - $space}] $y]
        }
        set clear [expr {$inset + $cnt + $space}]
        foreach x [list [expr {$ox0 + $inset}] [expr {$x1 + $inset}]] {
            lappend shapes {*}[draw::contact_row $contact y [expr {$oy0 + $clear}] [expr {$oy1 - $clear}] $x]
        }

        if {$kind eq "n"} {
            lappend shapes [draw::rect nwell {*}[draw::grow [list $ox0 $oy0 $ox1 $oy1] [rules::nm NW.e]]]
        }
        return $shapes
    }

    # Smallest inner side: the hole in the ring's implant must meet pSD.b,
    # and the enclosed diffusion area must meet Act.e
    proc min_inner {} {
        set implant [expr {[rules::nm pSD.b] + 2 * round($rules::tap_implant * 1000)}]
        set area [expr {int(ceil(sqrt([rules::value Act.e]) * 1000 / 5.0)) * 5}]
        expr {max($implant, $area)}
    }

    proc min_width {} {
        rules::contacted_width
    }
}
