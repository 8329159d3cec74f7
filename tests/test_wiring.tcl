# Wiring report tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root bench wiring.tcl]
harness::read_misses [file join $root signoff pending]
set cases [file join $root tests cases]
set script [file join $root bench wiring.tcl]

proc near {a b} { expr {abs($a - $b) < 1e-9} }

# Run the script on a case; returns its exit status and its output
proc run {netlist args} {
    set failed [catch {exec tclsh $::script [file join $::cases $netlist] {*}$args 2>@1} output options]
    list [harness::status $failed $options] $output
}

# Find the row of one name among judged rows
proc row {rows name} {
    foreach row $rows {
        if {[lindex $row 0] eq $name} {
            return $row
        }
    }
    return {}
}

# Sum pieces, and count a coupling inside the group once
puts "-- known netlist"
set caps [wiring::load [file join $cases wiring_known.spice]]
lassign [wiring::group $caps {A B}] each sum
harness::holds known.a [near [dict get $each A] 1.75] "A is [dict get $each A] fF, expected 1.75"
harness::holds known.b [near [dict get $each B] 2.25] "B is [dict get $each B] fF, expected 2.25"
harness::holds known.together [near $sum 3.75] "A and B together are $sum fF, expected 3.75"
lassign [wiring::group $caps {b}] each sum
harness::holds known.lower_case [near $sum 2.25] "b alone is $sum fF, expected 2.25"
lassign [wiring::group $caps {B A}] each sum
harness::holds known.order [near $sum 3.75] "B and A together are $sum fF, expected 3.75"

# Refuse what cannot be read
puts "-- bad netlist"
harness::refuses missing.file {no netlist} [list wiring::load [file join $cases wiring_absent.spice]]
harness::refuses garbled.value {'1.0q' is not a capacitance} [list wiring::load [file join $cases wiring_garbled.spice]]
harness::refuses short.line {fewer than two nodes} [list wiring::load [file join $cases wiring_short.spice]]
harness::refuses no.capacitors {holds no capacitors} [list wiring::load [file join $cases wiring_none.spice]]
harness::refuses truncated {ends inside subcircuit truncated} [list wiring::load [file join $cases wiring_truncated.spice]]
harness::refuses missing.net {net INT2 has no capacitance} [list wiring::group $caps {A INT2}]

# Refuse a malformed budget
puts "-- bad budget"
set netlist [file join $cases wiring_node_inside.spice]
foreach {name pattern arguments} {
    budget.no_nets        {no --nets}                       {--limits INT1=2.7}
    budget.odd            {usage}                           {--nets INT1 --limits}
    budget.unknown        {unknown option '--limit'}        {--nets INT1 --limit INT1=2.7}
    budget.twice          {given twice}                     {--nets INT1 --nets IN}
    budget.empty_nets     {no nets}                         {--nets {}}
    budget.bad_name       {'INT1=2.7' is not a net name}    {--nets INT1=2.7}
    budget.same_net       {net INT1 is named twice}         {--nets {INT1 int1}}
    budget.no_equals      {'INT1' is not NET=fF}            {--nets INT1 --limits {INT1 2.7}}
    budget.word           {limit 'abc' of INT1}             {--nets INT1 --limits INT1=abc}
    budget.unit           {limit '2.7f' of INT1}            {--nets INT1 --limits INT1=2.7f}
    budget.negative       {limit '-2.7' of INT1}            {--nets INT1 --limits INT1=-2.7}
    budget.zero           {limit '0' of INT1}               {--nets INT1 --limits INT1=0}
    budget.empty_limit    {limit '' of INT1}                {--nets INT1 --limits INT1=}
    budget.two_limits     {net INT1 has two limits}         {--nets INT1 --limits {INT1=2.7 INT1=3}}
    budget.stray_limit    {net V3 is not among the --nets}  {--nets INT1 --limits V3=2.7}
    budget.no_limits      {not a list of NET=fF}            {--nets INT1 --limits {}}
    budget.unbalanced     {not a list}                      {--nets INT1 --limits "\{INT1=2.7"}
    budget.path_alone     {must be given together}          {--nets {IN INT1} --fast-path {IN INT1}}
    budget.limit_alone    {must be given together}          {--nets {IN INT1} --fast-path-limit 8}
    budget.path_limit     {limit 'eight' of the fast path}  {--nets {IN INT1} --fast-path {IN INT1} --fast-path-limit eight}
    budget.stray_path     {net OUT is not among the --nets} {--nets {IN INT1} --fast-path {IN OUT} --fast-path-limit 8}
} {
    harness::refuses $name $pattern [list wiring::budget [list $netlist {*}$arguments]]
}

# Read the budget of make wiring from the Makefile
puts "-- Makefile budget"
set channel [open [file join $root Makefile]]
set makefile [read $channel]
close $channel
set words {}
foreach variable {DELAY_NETS NODE_LIMITS FAST_PATH FAST_PATH_LIMIT} {
    if {[regexp -line "^$variable := (.*)\$" $makefile -> value]} {
        dict set words $variable $value
    }
}
harness::holds makefile.found [expr {[dict size $words] == 4}] "found [dict keys $words] in the Makefile"
if {[dict size $words] == 4} {
    harness::accepts makefile.parses [list wiring::budget [list netlist \
        --nets [dict get $words DELAY_NETS] --limits [dict get $words NODE_LIMITS] \
        --fast-path [dict get $words FAST_PATH] --fast-path-limit [dict get $words FAST_PATH_LIMIT]]]
} else {
    harness::holds makefile.parses 0 "no budget to read"
}

# Judge a node just inside, at and just past a 2.7 fF limit
puts "-- node limit"
set node {--nets {IN INT1} --limits INT1=2.7}
foreach {name netlist femto verdict} {
    inside wiring_node_inside.spice 2.69 within
    at     wiring_node_at.spice     2.70 within
    past   wiring_node_past.spice   2.71 over
} {
    set rows [wiring::judge [wiring::load [file join $cases $netlist]] [wiring::budget [list $netlist {*}$node]]]
    lassign [row $rows INT1] -> value limit got
    harness::holds node.$name [expr {[near $value $femto] && $got eq $verdict}] "INT1 is $value fF and $got, expected $femto fF and $verdict"
    lassign [row $rows IN] -> value limit got
    harness::holds node.$name.unlimited [expr {$limit eq {} && $got eq {}}] "IN has limit '$limit' and verdict '$got', expected none"
}
lassign [run wiring_node_inside.spice {*}$node] status output
harness::holds node.inside.script [expr {$status == 0 && [regexp {INT1 +2\.690 +2\.700 +within} $output] && [string match "*within budget: no net or path over*" $output]}] "exit status $status\n$output"
lassign [run wiring_node_past.spice {*}$node] status output
harness::holds node.past.script [expr {$status == 1 && [regexp {INT1 +2\.710 +2\.700 +over} $output] && [string match "*over budget: INT1; worst INT1, 0.010 fF*" $output]}] "exit status $status\n$output"

# Judge a path just inside and just past an 8 fF limit
puts "-- fast path limit"
set path {--nets {IN V2 OUT} --fast-path {IN V2 OUT} --fast-path-limit 8}
foreach {name netlist femto verdict} {
    inside wiring_path_inside.spice 7.99 within
    past   wiring_path_past.spice   8.01 over
} {
    set rows [wiring::judge [wiring::load [file join $cases $netlist]] [wiring::budget [list $netlist {*}$path]]]
    lassign [row $rows "fast path"] -> value limit got
    harness::holds path.$name [expr {[near $value $femto] && $got eq $verdict}] "fast path is $value fF and $got, expected $femto fF and $verdict"
}
lassign [run wiring_path_inside.spice {*}$path] status output
harness::holds path.inside.script [expr {$status == 0 && [regexp {fast path +7\.990 +8\.000 +within} $output]}] "exit status $status\n$output"
lassign [run wiring_path_past.spice {*}$path] status output
harness::holds path.past.script [expr {$status == 1 && [regexp {OUT +2\.510 +- +-} $output] && [regexp {fast path +8\.010 +8\.000 +over} $output] && [string match "*worst fast path*" $output]}] "exit status $status\n$output"

# Report two nets over, the worse one first and then second
puts "-- two nets over"
set two {--nets {INT1 INT2} --limits {INT1=2.7 INT2=2.7}}
foreach {name netlist worst} {
    first  wiring_two_over_first.spice  INT1
    second wiring_two_over_second.spice INT2
} {
    set rows [wiring::judge [wiring::load [file join $cases $netlist]] [wiring::budget [list $netlist {*}$two]]]
    set verdicts [list [lindex [row $rows INT1] 3] [lindex [row $rows INT2] 3]]
    harness::holds two.$name.both [expr {$verdicts eq {over over}}] "INT1 and INT2 are $verdicts"
    lassign [run $netlist {*}$two] status output
    harness::holds two.$name.script [expr {$status == 1 && [string match "*over budget: INT1, INT2; worst $worst, 0.500 fF*" $output]}] "exit status $status\n$output"
}

# Exit 2 on a bad input, before any verdict
puts "-- script on bad input"
foreach {name netlist arguments} {
    script.missing_file wiring_absent.spice  {--nets A}
    script.garbled      wiring_garbled.spice {--nets A}
    script.truncated    wiring_truncated.spice {--nets A}
    script.missing_net  wiring_known.spice   {--nets {A INT2}}
    script.bad_budget   wiring_known.spice   {--nets {A B} --limits A=1.5fF}
    script.no_budget    wiring_known.spice   {}
} {
    lassign [run $netlist {*}$arguments] status output
    harness::holds $name [expr {$status == 2 && [string match "*wiring: *" $output] && ![string match "*budget*" $output]}] "exit status $status\n$output"
}

# Pass a report of nets without limits
lassign [run wiring_known.spice --nets {A B}] status output
harness::holds script.known [expr {$status == 0 && [regexp {A +1\.750 +- +-} $output] && [string match "*wiring: no limits given*" $output]}] "exit status $status\n$output"

harness::expect 57
harness::finish
