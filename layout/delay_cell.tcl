# Programmable delay cell

source [file join [file dirname [info script]] .. lib library.tcl]

layout delay_cell {
    top::expect transistors 114
    set height 9.0

    # Cells left to right: decode, then the delay path with V2, V4,
    # multiplexer 2 and the output stage together at the right. Widths are
    # per finger here, half the schematic's totals on two-finger inverters.
    set decoder {wn 0.6 wp 1.2 l 0.13 fingers 1}
    set driver {wn 0.8 wp 1.6 l 0.13 fingers 2}
    set gate {wn 0.9 wp 0.9 l 0.13}
    set cells [subst {
        xc3b inverter {$decoder}  xc2b inverter {$driver}  xe2 inverter {$driver}
        xc0b inverter {$decoder}
        xn3 nand2 {$gate}  xe3n nand2 {$gate}  xe3b inverter {$driver}  xe3 inverter {$driver}
        xhn1 nand2 {$gate}  xhold1 inverter {$decoder}
        xn0a nand2 {$gate}  xc1b inverter {$driver}  xn0b nand2 {$gate}
        xe0n nand2 {$gate}  xe0b inverter {$driver}  xe0 inverter {$driver}
        xnlo nand2 {$gate}  xzb inverter {$decoder}  xza inverter {$decoder}  xhn2 nand2 {$gate}
        xhold2 inverter {$decoder}  xe1 inverter {$driver}
        xv3 inverter {wn 0.8 wp 1.6 l 0.13 fingers 1}
        xh1 pulldown {wn 0.3 l 0.13}
        xt1f tgate {wn 0.72 wp 1.2 l 0.13}
        xt1s tgate {wn 0.6 wp 1.2 l 0.13}
        xv1c inverter {wn 0.8 wp 1.6 l 0.13 fingers 1}
        xv1b inverter {wn 0.6 wp 1.2 l 0.13 fingers 1}
        xv1a inverter {wn 0.3 wp 0.6 l 0.13 fingers 1}
        xv0 inverter {wn 0.3 wp 0.625 l 0.13 fingers 2}
        xv2 inverter {wn 0.4 wp 0.8 l 0.13 fingers 2}
        xv4 inverter {wn 0.5 wp 1.0 l 0.13 fingers 2}
        xt2f tgate {wn 0.8 wp 1.6 l 0.13}
        xh2 pulldown {wn 0.3 l 0.13}
        xt2s tgate {wn 0.45 wp 0.9 l 0.13}
        xo1 inverter {wn 0.3 wp 0.6 l 0.13 fingers 2}
        xo2 inverter {wn 0.6 wp 1.2 l 0.13 fingers 2}
    }]
    set items {}
    foreach {instance primitive sizes} $cells {
        lappend items $instance [lib::$primitive [dict replace $sizes height $height]]
    }
    set placed [top::row $height 0.48 $items]

    # Route the fast path nearest the middle, then the delay path, then the decode
    top::route $placed $height {
        INT2 {xt2f B xh2 D xt2s B xo1 IN}
        V4 {xv4 OUT xt2f A}
        V2 {xv2 OUT xv4 IN}
        OB {xo1 OUT xo2 IN}
        IN {xv1a IN xv0 IN xv2 IN}
        INT1 {xv3 IN xh1 D xt1f B xt1s B}
        V3 {xv3 OUT xt2s A}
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
        C2B {xc2b OUT xe2 IN xn3 B xhn1 B xn0a B xt1s ENB}
        HOLD1 {xhold1 OUT xh1 G}
        C3 {xc3b IN}
        C0 {xc0b IN xn3 A}
        C1 {xc1b IN}
        C3B {xc3b OUT xe3n A xn0a A}
        C0B {xc0b OUT xe0n A xnlo B}
        N3 {xn3 Y xe3n B}
        HN1 {xhn1 Y xhold1 IN}
        N0A {xn0a Y xn0b B xza IN}
        NLO {xnlo Y xzb IN}
        ZA {xza OUT xhn2 A}
        ZB {xzb OUT xhn2 B}
        N0B {xn0b Y xe0n B}
        HN2 {xhn2 Y xhold2 IN}
    } {INT2 V4 V2 OB IN INT1 V3 V0 V1 V1B V1A}

    # Carry OUT from the output inverter's drain to the right edge
    set half [expr {[rules::nm M3.a] / 2}]
    lassign [top::pin $placed xo2 OUT] out_x out_y
    lassign [lib::fact [lindex [dict get $placed frame] 0] box] x0 y0 right
    set start [expr {$out_x - [route::m3_reach]}]
    set end [expr {$right - [rules::nm M3.b] / 2}]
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
