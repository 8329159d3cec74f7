# Inverter driving a pull-down, routed on Metal3

source [file join [file dirname [info script]] .. lib library.tcl]

layout pulldown {
    top::expect transistors 3
    set height 6.6
    set placed [top::row $height 0.48 [list \
        driver [lib::inverter [list wn 0.3 wp 0.45 l 0.13 fingers 1 height $height]] \
        hold [lib::pulldown [list wn 0.3 l 0.13 height $height]]]]
    top::route $placed $height {GATE {driver OUT hold G}}
    top::ports {*}[dict get $placed driver] {OUT {} VDD {} VSS {}}
    top::ports {*}[dict get $placed hold] {G {} VDD {} VSS {}}
}
