# ngspice runner for the model's decks

namespace eval ngspice {}

# Run ngspice on a deck in its folder with one thread, write its output to
# log, and give that output; extra is a list of NAME=VALUE settings
proc ngspice::run {path log {extra {}}} {
    if {[auto_execok ngspice] eq {}} {
        error "ngspice did not run: it is not on PATH"
    }
    set dir [file dirname $path]
    set here [pwd]
    cd $dir
    set failed [catch {exec env {*}$extra OMP_NUM_THREADS=1 ngspice -b [file tail $path] > [file tail $log] 2>@1} message options]
    cd $here
    if {![file exists $log]} {
        error "ngspice did not run on $path: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$failed} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "ngspice did not run on $path: $message"
        }
        error "ngspice exited with status [lindex [dict get $options -errorcode] 2] on $path: [lindex [split [string trim $text] \n] end]"
    }
    return $text
}
