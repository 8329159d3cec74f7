# Test harness

namespace eval harness {
    variable passed 0
    variable failed {}
    variable missed {}
    variable listed {}
    variable ran 0
    variable expected {}

    # Read the tests:miss rows of the pending list
    proc read_misses {path} {
        variable listed
        if {![file exists $path]} {
            error "no pending list $path"
        }
        set channel [open $path]
        foreach line [split [read $channel] \n] {
            if {[regexp {^tests:miss:(\S+)} $line -> name]} {
                lappend listed $name
            }
        }
        close $channel
    }

    proc record {name ok detail} {
        variable passed
        variable failed
        variable missed
        variable listed
        variable ran
        incr ran
        if {$ok} {
            incr passed
            puts "pass  $name"
            if {$name in $listed} {
                lappend failed $name
                puts "      $name is listed as a miss but passes: drop its row"
            }
        } elseif {$name in $listed} {
            lappend missed $name
            puts "miss  $name: $detail"
        } else {
            lappend failed $name
            puts "FAIL  $name: $detail"
        }
    }

    # The script must run without error; returns its result
    proc accepts {name script} {
        if {[catch {uplevel #0 $script} message]} {
            record $name 0 "refused: $message"
            return {}
        }
        record $name 1 {}
        return $message
    }

    # The script must fail with a message matching the pattern
    proc refuses {name pattern script} {
        if {![catch {uplevel #0 $script} message]} {
            record $name 0 "accepted, returned '$message'"
        } elseif {![regexp -- $pattern $message]} {
            record $name 0 "refused, but the message '$message' does not match '$pattern'"
        } else {
            record $name 1 {}
        }
    }

    # A condition, evaluated by the caller, that must hold
    proc holds {name ok {detail {}}} {
        record $name [expr {bool($ok)}] $detail
    }

    # Exit status of a command run by catch {exec ...}: -1 when it did not
    # run at all, so that a missing tool never reads as a pass or a fail
    proc status {failed options} {
        if {!$failed} {
            return 0
        }
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [lindex $code 2]
        }
        return -1
    }

    # Set the least number of tests the file must run
    proc expect {count} {
        variable expected
        set expected $count
    }

    # Print the totals; exit 1 on any failure that is not a listed miss,
    # or when fewer tests ran than the file expects
    proc finish {} {
        variable passed
        variable failed
        variable missed
        variable ran
        variable expected
        if {[llength $missed]} {
            puts "listed misses: [llength $missed] ([join $missed {, }])"
        }
        set short 0
        if {$expected eq {}} {
            puts "FAIL  the test file sets no count with harness::expect"
            set short 1
        } else {
            puts "$ran tests ran, $expected expected"
            if {$ran < $expected} {
                puts "FAIL  [expr {$expected - $ran}] of $expected expected tests did not run"
                set short 1
            }
        }
        puts "$passed passed, [llength $failed] failed"
        system_exit [expr {[llength $failed] || $short ? 1 : 0}]
    }
}

# Refuse an exit before harness::finish. A sourced script that exits
# would otherwise end the run with its own status, often 0.
rename ::exit ::harness::system_exit
proc ::exit {{status 0}} {
    puts "FAIL  exit $status before harness::finish, after $::harness::ran tests"
    ::harness::system_exit 1
}
