# Programmable delay cell

source [file join [file dirname [info script]] .. lib library.tcl]

layout delay_cell {
    top::expect transistors 128
    set height 9.0
    set rail 0.48

    # Every size comes from the schematic, which holds them once
    set sizes [sch::sizes [file join [file dirname [info script]] .. xschem delay_cell.sch]]

    # Upper row: C0B and N0A for the decode below, the decode of
    # multiplexer 1, then V0 beside V1A above V2 so that IN stays short,
    # V1 into the slow gate, and INT1 between the gates and V3
    set upper {
        xc0b xn0a xc2b xc3b xn3 xe3n xe3b xe3 xhn1 xhold1 xe2
        xv0 xv1a xv1b xv1c xt1s xv3 xh1 xt1f
    }

    # Lower row: decode of multiplexer 2, then the fast path with
    # multiplexer 2 and the output stage
    set lower {
        xc1b xnlo xza xzb xhn2 xhold2 xn0b xe0n xe0b xe0 xe1
        xv2 xv4 xt2f xt2fb xh2 xt2s xo1 xo2
    }
    sch::all_placed $sizes [list $upper $lower]

    # Draw each row's cells at the frame height
    foreach row {upper lower} {
        set items {}
        foreach {instance primitive given} [sch::row $sizes [set $row]] {
            lappend items $instance [lib::$primitive [dict replace $given height $height]]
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
        INT2 {xt2f B xt2fb B xh2 D xt2s B xo1 IN}
        V4 {xv4 OUT xt2f A xt2fb A}
        V2 {xv2 OUT xv4 IN}
        OB {xo1 OUT xo2 IN}
        IN {xv2 IN xv1a IN xv0 IN}
        INT1 {xv3 IN xh1 D xt1f B xt1s B}
        V3 {xt2s A xv3 OUT}
        V0 {xv0 OUT xt1f A}
        V1 {xv1c OUT xt1s A}
        V1B {xv1b OUT xv1c IN}
        V1A {xv1a OUT xv1b IN}
        E1 {xe1 OUT xt2f EN xt2fb EN}
        C1B {xc1b OUT xn0b A xnlo A xe1 IN xt2f ENB xt2fb ENB}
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
