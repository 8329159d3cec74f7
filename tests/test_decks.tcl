# Bench deck runner tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root bench run_decks.tcl]
harness::read_misses [file join $root signoff pending]
cd $root

set cases [file join tests cases decks]
set out [file join build tests decks]
set header [file normalize [file join $cases header.spice]]
set netlist [file normalize [file join $cases netlist.spice]]
file delete -force $out
file mkdir $out

proc case_deck {name} {
    file join $::cases $name.spice
}

# Run deck
puts "-- run deck"
set text [harness::accepts compose.good [list decks::compose [case_deck good] $header $netlist]]
set lines [split [string trimright $text \n] \n]
harness::holds compose.title_first [expr {[lindex $lines 0] eq "divider bench of the deck tests"}] \
    "first line '[lindex $lines 0]'"
harness::holds compose.includes [expr {[lrange $lines 1 2] eq [list ".include $header" ".include $netlist"]}] \
    "lines 2 and 3 '[join [lrange $lines 1 2] { / }]'"
harness::holds compose.own_cell_dropped [expr {![llength [lsearch -all -regexp $lines {^\.(subckt|ends)|^r[12] }]]}] \
    "[llength $lines] lines"
harness::holds compose.root [expr {[lsearch -exact $lines "** root $root"] > 0 && [string first {$ROOT} $text] < 0}] \
    "no line '** root $root'"
harness::holds compose.one_end [expr {[lindex $lines end] eq ".end" && [llength [lsearch -all -exact $lines .end]] == 1}] \
    "last line '[lindex $lines end]'"

# Refuse decks and netlists that cannot make a run deck
puts "-- refused inputs"
foreach {case deck cells pattern} {
    deck_missing   missing      netlist.spice  {^no file \S*missing.spice$}
    netlist_missing good        missing.spice  {^no file \S*missing.spice$}
    no_cells       good         no_cells.spice {no_cells.spice defines no subcircuit$}
    foreign_cell   foreign_cell netlist.spice  {foreign_cell.spice line 4 defines subcircuit ladder, which the netlist does not hold$}
    own_models     own_models   netlist.spice  {own_models.spice line 2 brings its own models$}
    open_cell      open_cell    netlist.spice  {open_cell.spice ends inside subcircuit divider$}
    title_only     title_only   netlist.spice  {title_only.spice holds no circuit$}
} {
    harness::refuses compose.$case $pattern [list decks::compose [case_deck $deck] $header [file join $cases $cells]]
}

# Run the divider and read the netlist's copy of the cell, which gives
# three quarters of the input where the deck's own copy gives a half
puts "-- ngspice runs"
set dir [file normalize [file join $out good]]
file mkdir $dir
harness::accepts run.good [list decks::run $dir good $text]
set value {}
catch {
    set channel [open [file join $dir point_b]]
    set value [lindex [regexp -all -inline {\S+} [read $channel]] end]
    close $channel
}
harness::holds run.netlist_cell [expr {[string is double -strict $value] && abs($value - 0.9) < 1e-6}] \
    "v(b) '$value', expected 0.9"

# Fail on an error line of a run that exits 0, and on a missing ngspice
set dir [file normalize [file join $out unknown_vector]]
file mkdir $dir
harness::refuses run.error_line {^ngspice unknown_vector.sp: Error: no such vector} \
    [list decks::run $dir unknown_vector [decks::compose [case_deck unknown_vector] $header $netlist]]
set path $env(PATH)
set env(PATH) [file normalize $out]
harness::refuses run.no_ngspice {^ngspice good.sp failed} [list decks::run [file join $out good] good $text]
set env(PATH) $path

# Run the chained deck at its own supply only. The divider run writes no
# waveforms, so the measure script refuses the folder after the decks ran.
puts "-- chained deck"
set saved [array get env SIGNOFF_*]
foreach {case vdd pattern ran} {
    other_supply 1.0   {^no operating point file \S*decode_0001$}          {good}
    own_supply   1.08  {^ngspice unknown_vector.sp: Error: no such vector} {good unknown_vector}
} {
    set dir [file normalize [file join $out chained_$case]]
    file mkdir $dir
    array set env [list SIGNOFF_DIR $dir SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_VDD $vdd]
    harness::refuses chained.$case $pattern \
        [list decks::main [list swing [case_deck good] --chained-at 1.08 [case_deck unknown_vector]]]
    set decks [lsort [lmap path [glob -nocomplain -directory $dir *.sp] {file rootname [file tail $path]}]]
    harness::holds chained.$case.decks [expr {$decks eq $ran}] "decks run '$decks', expected '$ran'"
}
foreach {case arguments pattern} {
    garbled_supply {swing good.spice --chained-at 1.08V chained.spice} {^--chained-at '1.08V' is not a supply voltage$}
    no_deck        {swing good.spice --chained-at 1.08}               {^usage: }
    not_last       {swing --chained-at 1.08 chained.spice good.spice} {^usage: }
    delay_bench    {delay good.spice --chained-at 1.08 chained.spice} {^usage: }
    only_chained   {swing --chained-at 1.08 chained.spice}            {^usage: }
} {
    harness::refuses chained.$case $pattern [list decks::main $arguments]
}
array unset env SIGNOFF_*
array set env $saved

# Refuse a run without the sign-off settings
puts "-- settings"
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_DIR $dir SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_VDD 1.08]
    unset env($name)
    harness::refuses settings.[string tolower $name]_unset "^$name is not set\$" \
        [list decks::main [list swing [case_deck good]]]
    array unset env SIGNOFF_*
    array set env $saved
}
harness::refuses settings.no_deck {^usage: } [list decks::main swing]

harness::expect 31
harness::finish
