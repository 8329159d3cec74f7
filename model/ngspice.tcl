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

# Run a deck that uses the kit's models: copy the kit's .spiceinit beside
# it, which puts the model folder on the source path, and run it there
proc ngspice::run_kit {path log} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $init]} {
        error "no kit .spiceinit $init"
    }
    file copy -force $init [file dirname $path]
    run $path $log {PDK=ihp-sg13g2}
}
