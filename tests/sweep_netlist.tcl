# Library sweep schematic

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests cases sweep_table.tcl]

proc device {name d g s b model w l fingers} {
    format "X%s %s %s %s %s %s w=%su l=%su ng=%d m=1" $name $d $g $s $b $model \
        [format %g $w] [format %g $l] $fingers
}

# Write the devices that each instance must hold, from its parameters alone
if {$argc != 1} {
    puts stderr "usage: tclsh tests/sweep_netlist.tcl OUTPUT"
    exit 2
}
set lines {}
set ports {}
set index 0
set gates 0
foreach {primitive given} $sweep {
    incr index
    set k _$index
    dict with given {}
    set vdd VDD$k
    switch -- $primitive {
        inverter {
            lappend ports IN$k OUT$k $vdd
            lappend lines [device MN$k OUT$k IN$k VSS VSS sg13_lv_nmos [expr {$wn * $fingers}] $l $fingers]
            lappend lines [device MP$k OUT$k IN$k $vdd $vdd sg13_lv_pmos [expr {$wp * $fingers}] $l $fingers]
            incr gates [expr {2 * $fingers}]
        }
        tgate {
            lappend ports A$k B$k EN$k ENB$k $vdd
            lappend lines [device MN$k B$k EN$k A$k VSS sg13_lv_nmos $wn $l 1]
            lappend lines [device MP$k B$k ENB$k A$k $vdd sg13_lv_pmos $wp $l 1]
            incr gates 2
        }
        nand2 {
            lappend ports A$k B$k Y$k $vdd
            lappend lines [device MN1$k MID$k A$k VSS VSS sg13_lv_nmos $wn $l 1]
            lappend lines [device MN2$k Y$k B$k MID$k VSS sg13_lv_nmos $wn $l 1]
            lappend lines [device MP1$k Y$k A$k $vdd $vdd sg13_lv_pmos $wp $l 1]
            lappend lines [device MP2$k Y$k B$k $vdd $vdd sg13_lv_pmos $wp $l 1]
            incr gates 4
        }
        pulldown {
            lappend ports G$k D$k $vdd
            lappend lines [device MN$k D$k G$k VSS VSS sg13_lv_nmos $wn $l 1]
            incr gates
        }
        matched_pair {
            set body [expr {$type eq "n" ? "VSS" : "BODY$k"}]
            set model sg13_lv_${type}mos
            lappend ports DA$k DB$k GA$k GB$k S$k
            if {$type eq "p"} {
                lappend ports $body
            }
            lappend lines [device MA$k DA$k GA$k S$k $body $model [expr {$w * $fingers}] $l $fingers]
            lappend lines [device MB$k DB$k GB$k S$k $body $model [expr {$w * $fingers}] $l $fingers]

            # Only the innermost dummies touch a drain; outer ones are shorted
            lappend lines [device MD1$k DA$k $body $body $body $model $w $l 1]
            lappend lines [device MD2$k DA$k $body $body $body $model $w $l 1]
            incr gates [expr {2 * $fingers + 2 * $dummies}]
        }
        ringed {
            set body [expr {$type eq "n" ? "VSS" : $vdd}]
            lappend ports D$k G$k S$k
            if {$type eq "p"} {
                lappend ports $body
            }
            lappend lines [device M$k D$k G$k S$k $body sg13_lv_${type}mos $w $l 1]
            incr gates
        }
        default {
            puts stderr "sweep: no devices known for $primitive"
            exit 1
        }
    }
    unset {*}[dict keys $given]
}

set channel [open [lindex $argv 0] w]
puts $channel "* lib_sweep: written by tests/sweep_netlist.tcl from tests/cases/sweep_table.tcl"
puts $channel ".subckt lib_sweep [join $ports] VSS"
puts $channel [join $lines \n]
puts $channel ".ends"
close $channel
puts "sweep: [expr {[llength $sweep] / 2}] instances, [llength $lines] devices, $gates gates"
