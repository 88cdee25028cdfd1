# Flip sequencer in d_cosim tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# Run the deck from the project's root, where it finds the compiled sequencer
proc run_deck {} {
    global root
    if {![file exists [file join $root build cosim flip_seq_cosim.vvp]]} {
        error "build/cosim/flip_seq_cosim.vvp is missing; run make cosim"
    }
    set here [pwd]
    cd $root
    set status [catch {exec ngspice -b tests/cases/flip_seq_cosim.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed: $output"
    }
    set times [dict create]
    foreach name {edges valid done} {
        if {![regexp -line "^$name = (.*)\$" $output - values]} {
            error "no $name line in the ngspice output"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "unread $name time: $value"
            }
        }
        dict set times $name $values
    }
    return $times
}

# Times in us, within 0.1 us of the expected ones
proc in_us {values expected} {
    if {[llength $values] != [llength $expected]} {
        return "[llength $values] times, [llength $expected] expected"
    }
    set misses {}
    foreach value $values wanted $expected {
        set us [expr {$value * 1e6}]
        if {abs($us - $wanted) > 0.1} {
            lappend misses [format "%.3f us against %g" $us $wanted]
        }
    }
    return $misses
}

puts "flip_seq_cosim: running tests/cases/flip_seq_cosim.sp in ngspice"
set times [run_deck]

# Reset released at 100 us; the synchroniser lets go on the rising edge at 115 us
test cosim-first-set {FLIP rises one period after release, then toggles every 16 periods} -body {
    in_us [lrange [dict get $times edges] 0 2] {125 285 445}
} -result {}

# OVR high from 500 to 530 us reaches the sequencer through two flops at 525 us,
# and is seen low from the edge at 555 us, so the blank of 10 ends at 645 us
test cosim-over-range {FLIP falls on OVR and rises again once the blank has passed} -body {
    in_us [lrange [dict get $times edges] 3 4] {525 645}
} -result {}

test cosim-valid {VALID rises after the blank of 10 periods} -body {
    in_us [dict get $times valid] {225}
} -result {}

test cosim-done {DONE marks the first regular edge for one period} -body {
    in_us [dict get $times done] {285 295}
} -result {}

cleanupTests
