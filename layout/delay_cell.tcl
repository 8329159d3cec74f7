# Programmable delay cell

source [file join [file dirname [info script]] .. lib library.tcl]

layout delay_cell {
    top::expect transistors 114
    set height 9.0
    set rail 0.48

    # Widths are per finger here, half the schematic's totals on
    # two-finger inverters
    set decoder {wn 0.6 wp 1.2 l 0.13 fingers 1}
    set driver {wn 0.8 wp 1.6 l 0.13 fingers 2}
    set gate {wn 0.9 wp 0.9 l 0.13}

    # Upper row: C0B and N0A for the decode below, the decode of
    # multiplexer 1, then V0 beside V1A above V2 so that IN stays short,
    # V1 into the slow gate, and INT1 between the gates and V3
    set upper [subst {
        xc0b inverter {$decoder}  xn0a nand2 {$gate}
        xc2b inverter {$driver}  xc3b inverter {$decoder}  xn3 nand2 {$gate}  xe3n nand2 {$gate}
        xe3b inverter {$driver}  xe3 inverter {$driver}  xhn1 nand2 {$gate}  xhold1 inverter {$decoder}
        xe2 inverter {$driver}
        xv0 inverter {wn 0.3 wp 0.625 l 0.13 fingers 2}
        xv1a inverter {wn 0.3 wp 0.6 l 0.13 fingers 1}
        xv1b inverter {wn 0.6 wp 1.2 l 0.13 fingers 1}
        xv1c inverter {wn 0.8 wp 1.6 l 0.13 fingers 1}
        xt1s tgate {wn 0.6 wp 1.2 l 0.13}
        xv3 inverter {wn 0.8 wp 1.6 l 0.13 fingers 1}
        xh1 pulldown {wn 0.3 l 0.13}
        xt1f tgate {wn 0.72 wp 1.2 l 0.13}
    }]

    # Lower row: decode of multiplexer 2, then the fast path with
    # multiplexer 2 and the output stage
    set lower [subst {
        xc1b inverter {$driver}  xnlo nand2 {$gate}
        xza inverter {$decoder}  xzb inverter {$decoder}  xhn2 nand2 {$gate}  xhold2 inverter {$decoder}
        xn0b nand2 {$gate}  xe0n nand2 {$gate}  xe0b inverter {$driver}  xe0 inverter {$driver}
        xe1 inverter {$driver}
        xv2 inverter {wn 0.4 wp 0.8 l 0.13 fingers 2}
        xv4 inverter {wn 0.5 wp 1.0 l 0.13 fingers 2}
        xt2f tgate {wn 0.8 wp 1.6 l 0.13}
        xh2 pulldown {wn 0.3 l 0.13}
        xt2s tgate {wn 0.45 wp 0.9 l 0.13}
        xo1 inverter {wn 0.3 wp 0.6 l 0.13 fingers 2}
        xo2 inverter {wn 0.6 wp 1.2 l 0.13 fingers 2}
    }]

    # Draw each row's cells at the frame height
    foreach row {upper lower} {
        set items {}
        foreach {instance primitive sizes} [set $row] {
            lappend items $instance [lib::$primitive [dict replace $sizes height $height]]
        }
        set ${row}_items $items
    }

    # Place the lower row upright and the upper row mirrored onto the
    # shared VDD rail, both frames as wide as the wider row
    set width [expr {max([top::row_width $height $upper_items], [top::row_width $height $lower_items])}]
    set height_nm [expr {round($height * 1000)}]
    set placed [top::row $height $rail $lower_items 0 R0 $width]
    set placed [dict merge $placed [top::row $height $rail $upper_items [expr {2 * $height_nm}] MX $width]]

    # Route the fast path nearest the middle, then the delay path, then the decode
    top::route $placed $height {
        INT2 {xt2f B xh2 D xt2s B xo1 IN}
        V4 {xv4 OUT xt2f A}
        V2 {xv2 OUT xv4 IN}
        OB {xo1 OUT xo2 IN}
        IN {xv2 IN xv1a IN xv0 IN}
        INT1 {xv3 IN xh1 D xt1f B xt1s B}
        V3 {xt2s A xv3 OUT}
        V0 {xv0 OUT xt1f A}
        V1 {xv1c OUT xt1s A}
        V1B {xv1b OUT xv1c IN}
        V1A {xv1a OUT xv1b IN}
        E1 {xe1 OUT xt2f EN}
        C1B {xc1b OUT xn0b A xnlo A xe1 IN xt2f ENB}
        E0 {xe0 OUT xt2s EN}
        E0B {xe0b OUT xe0 IN xt2s ENB}
        E0N {xe0n Y xe0b IN}
        HOLD2 {xhold2 OUT xh2 G}
        E3 {xe3 OUT xt1f EN}
        E3B {xe3b OUT xe3 IN xhn1 A xt1f ENB}
        E3N {xe3n Y xe3b IN}
        C2 {xc2b IN}
        E2 {xe2 OUT xt1s EN}
        C2B {xc2b OUT xn0a B xe2 IN xn3 B xhn1 B xt1s ENB}
        HOLD1 {xhold1 OUT xh1 G}
        C3 {xc3b IN}
        C0 {xc0b IN xn3 A}
        C1 {xc1b IN}
        C3B {xc3b OUT xn0a A xe3n A}
        C0B {xe0n A xnlo B xc0b OUT}
        N3 {xn3 Y xe3n B}
        HN1 {xhn1 Y xhold1 IN}
        N0A {xn0b B xza IN xn0a Y}
        NLO {xnlo Y xzb IN}
        ZA {xza OUT xhn2 A}
        ZB {xzb OUT xhn2 B}
        N0B {xn0b Y xe0n B}
        HN2 {xhn2 Y xhold2 IN}
    } {INT2 V4 V2 OB IN INT1 V3 {V0 2} V1 V1B V1A}

    # Strap the outer VSS rails on Metal2 at the left end. The vias sit
    # 20 nm inside the rails' centres, so that a cell stacked on either
    # rail keeps M2.b from their Metal2 pads.
    set strap {}
    set low [expr {round($rail * 1000) / 2 + 20}]
    set high [expr {2 * $height_nm - $low}]
    set x [expr {[frame::margin side] / 2}]
    lappend strap {*}[draw::via1 $x $low y y] {*}[draw::via1 $x $high y y] [lib::m2_line $x $low $high]
    top::shapes $strap

    # Carry OUT from the output inverter's drain to the right edge
    set half [expr {[rules::nm M3.a] / 2}]
    lassign [top::pin $placed xo2 OUT] out_x out_y
    set start [expr {$out_x - [route::m3_reach]}]
    set end [expr {$width - [rules::nm M3.b] / 2}]
    top::shapes [list {*}[draw::via2 $out_x $out_y] \
        [draw::rect m3 $start [expr {$out_y - $half}] $end [expr {$out_y + $half}]]]

    # Label the ports, and INT1 and INT2 for the benches
    top::port_label OUT m3 [expr {$end - 100}] $out_y output
    foreach {name instance port} {IN xv1a IN C3 xc3b IN C2 xc2b IN C1 xc1b IN C0 xc0b IN} {
        top::pin_port $placed $instance $port $name input
    }
    top::label INT1 m2 {*}[top::pin $placed xt1f B]
    top::label INT2 m2 {*}[top::pin $placed xt2f B]
}
