# Project paths

namespace eval paths {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Give a path inside the project relative to its root. The root itself and
# every path outside it are given normalized, so a report never names a
# path that depends on the folder it was run from.
proc paths::relative {path} {
    variable root
    if {$path eq {}} {
        error "no path given"
    }
    set parts [file split [file normalize $path]]
    set top [file split $root]
    if {[lrange $parts 0 [llength $top]-1] eq $top && [llength $parts] > [llength $top]} {
        return [file join {*}[lrange $parts [llength $top] end]]
    }
    return [file normalize $path]
}
