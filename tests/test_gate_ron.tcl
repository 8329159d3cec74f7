# Gate on-resistance tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root bench gate_ron.tcl]
harness::read_misses [file join $root signoff pending]
set cases [file join $root tests cases gate_ron]
set script [file join $root bench gate_ron.tcl]
set out [file join $root build tests gate_ron]
file delete -force $out
file mkdir $out

# Figures with R0 of 1 kohm and the given R1/R0 in each multiplexer
proc figures {first second} {
    dict create r0_mux1_ohm 1000.0 r0_mux2_ohm 1000.0 \
        r1_mux1_ohm [expr {1000.0 * $first}] r1_mux2_ohm [expr {1000.0 * $second}]
}

# Verdict of each multiplexer, 1 for a pass
proc passes {figures} {
    set verdicts [gate_ron::judge $figures]
    lmap mux {mux1 mux2} {dict get $verdicts $mux pass}
}

# Run the script; returns its exit status and its output
proc run {args} {
    set failed [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    list [harness::status $failed $options] $output
}

# Value of a "name = value" line of the script's output
proc printed {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return {}
    }
    return $value
}

puts "-- band ends"
foreach {case ratio want} {below 3.19 0 low_end 3.2 1 high_end 3.5 1 above 3.51 0} {
    set found [passes [figures $ratio $ratio]]
    harness::holds band.$case [expr {$found eq [list $want $want]}] "R1/R0 $ratio gave $found, expected $want in both"
}

puts "-- one multiplexer outside"
foreach {case first second want} {mux1_outside 3.19 3.3 {0 1} mux2_outside 3.3 3.51 {1 0}} {
    set found [passes [figures $first $second]]
    harness::holds band.$case [expr {$found eq $want}] "R1/R0 $first and $second gave $found, expected $want"
}

puts "-- ngspice output"
set text [join {
    "No. of Data Rows : 1"
    "levels = 1.300000e+01"
    "r0_mux1_ohm = 2.192545e+03"
    "r0_mux2_ohm = 1.815172e+03"
    "r1_mux1_ohm = 2.452710e+03"
    "r1_mux2_ohm = 3.297301e+03"
    "Note: Simulation executed from .control section"
} \n]
set figures [harness::accepts output.good [list gate_ron::read_figures $text]]
harness::holds output.values [expr {[dict size $figures] == 4 && [dict get $figures r1_mux2_ohm] == 3297.301}] $figures
foreach {case changed pattern} [list \
    missing [string map {"r1_mux2_ohm = 3.297301e+03" {}} $text] {printed no r1_mux2_ohm} \
    garbled [string map {1.815172e+03 1.81x172e+03} $text] {r0_mux2_ohm is '1.81x172e\+03'} \
    negative [string map {2.192545e+03 -2.192545e+03} $text] {r0_mux1_ohm is '-2.192545e\+03'} \
    plot_prefix [string map {"r0_mux1_ohm =" "op13.r0_mux1_ohm ="} $text] {printed no r0_mux1_ohm} \
    short_sweep [string map {1.300000e+01 1.200000e+01} $text] {ran '1.200000e\+01' common-mode levels, not 13} \
    no_levels [string map {"levels = 1.300000e+01" {}} $text] {printed no levels} \
    reported "$text\nError: no such vector r1_mux2_ohm" {ngspice reports: Error: no such vector} \
    empty {} {printed no levels}] {
    harness::refuses output.$case $pattern [list gate_ron::read_figures $changed]
}

puts "-- schematic"
set sizes [harness::accepts sizes.good [list gate_ron::sizes [file join $cases in_band.sch]]]
harness::holds sizes.values [expr {[dict size $sizes] == 4
    && [dict get $sizes r0_mux1] eq {{instance xt1f wn 1.2 wp 2.0 l 0.13}}
    && [llength [dict get $sizes r0_mux2]] == 2
    && [dict get $sizes r1_mux2] eq {{instance xt2s wn 0.31 wp 0.515 l 0.13}}}] $sizes
harness::refuses sizes.missing_gate {has no gate xt2s} [list gate_ron::sizes [file join $cases missing_gate.sch]]
harness::refuses sizes.not_tgate {xt1s is the primitive inverter, not tgate} \
    [list gate_ron::sizes [file join $cases not_tgate.sch]]
harness::refuses sizes.no_file {cannot read it} [list gate_ron::sizes [file join $cases absent.sch]]

puts "-- deck"
set deck [file join $out deck.sp]
gate_ron::write_deck $deck $sizes
set channel [open $deck]
set lines [split [read $channel] \n]
close $channel
harness::holds deck.title [regexp {^[a-z]} [lindex $lines 0]] "first line '[lindex $lines 0]'"
harness::holds deck.fast_gate [expr {"xf1n af1 vdd bf1 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1" in $lines
    && "xf1p af1 0 bf1 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1" in $lines}] "no xf1n or xf1p line at 1.2/2.0 um"
harness::holds deck.sweep [expr {"foreach level $gate_ron::levels" in $lines && [llength $gate_ron::levels] == 13}] \
    "no sweep over the 13 levels"

puts "-- script without ngspice"
lassign [run --schematic [file join $cases missing_gate.sch] --out [file join $out missing]] status output
harness::holds script.missing_gate [expr {$status == 1 && [regexp {has no gate xt2s} $output]}] \
    "exit status $status, output '$output'"
lassign [run --corner ss] status output
harness::holds script.usage [expr {$status == 1 && [regexp {usage} $output]}] "exit status $status, output '$output'"
set failed [catch {exec env PATH=[file join $out empty] [info nameofexecutable] $script \
    --schematic [file join $cases in_band.sch] --out [file join $out no_ngspice] 2>@1} output options]
set status [harness::status $failed $options]
harness::holds script.no_ngspice [expr {$status == 1 && [regexp {ngspice did not run} $output]}] \
    "exit status $status, output '$output'"

puts "-- script with ngspice"
lassign [run --schematic [file join $cases in_band.sch] --out [file join $out in_band]] status output
set names {r0_mux1_ohm r0_mux2_ohm r1_mux1_ohm r1_mux2_ohm ratio_mux1 ratio_mux2}
set values [lmap name $names {printed $output $name}]
harness::holds script.in_band [expr {$status == 0 && [llength [regexp -all -line -inline {^PASS mux[12]:} $output]] == 2
    && [lsearch $values {}] < 0}] "exit status $status, output '$output'"
lassign [run --schematic [file join $cases out_of_band.sch] --out [file join $out out_of_band]] status other
harness::holds script.out_of_band [expr {$status == 1 && [llength [regexp -all -line -inline {^FAIL mux[12]:} $other]] == 2}] \
    "exit status $status, output '$other'"

# Compare r0_mux1_ohm of the script, a 10 mV chord at each level, with
# the small-signal conductance of the same pair at zero drain-source
# voltage from an AC analysis, averaged the same way. The two agree
# within 1% on the kit's models, and 5% still catches a factor of 2 or
# an average of resistance in place of conductance (about 1.46 here).
# The sizes are those of xt1f in tests/cases/gate_ron/in_band.sch.
puts "-- hand comparison, multiplexer 1 fast gate"
set hand [file join $out hand small_signal.sp]
file mkdir [file dirname $hand]
set channel [open $hand w]
puts $channel [join [list "small-signal conductance of one gate" \
    ".lib cornerMOSlv.lib mos_tt" ".temp 27" ".param vcm=0.6" \
    "vdd vdd 0 1.2" "va a 0 {vcm}" "vb b 0 {vcm} ac 1" \
    "xn a vdd b 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1" \
    "xp a 0 b vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1" \
    .control "let sum = 0" "foreach level $gate_ron::levels" "  alterparam vcm = \$level" "  reset" \
    "  ac lin 1 1k 1k" "  let sum = sum + abs(real(i(vb)))" end \
    "let small_signal_ohm = [llength $gate_ron::levels]/sum" "print small_signal_ohm" .endc .end] \n]
close $channel
set chord [printed $output r0_mux1_ohm]
if {[catch {gate_ron::simulate $hand} text]} {
    harness::holds hand.r0_mux1 0 $text
} elseif {![regexp -line {^small_signal_ohm = (\S+)$} $text -> small] || ![string is double -strict $small]
        || ![string is double -strict $chord]} {
    harness::holds hand.r0_mux1 0 "no small_signal_ohm in the hand deck's output, or no r0_mux1_ohm from the script ('$chord')"
} else {
    harness::holds hand.r0_mux1 [expr {abs($chord / $small - 1.0) <= 0.05}] \
        [format "chord %.1f ohm, small-signal %.1f ohm (x%.3f)" $chord $small [expr {$chord / $small}]]
    puts [format "      chord %.1f ohm, small-signal %.1f ohm (x%.4f)" $chord $small [expr {$chord / $small}]]
}

harness::expect 30
harness::finish
