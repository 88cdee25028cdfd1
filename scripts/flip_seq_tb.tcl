# Flip sequencer testbench runner

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "flip_seq_tb: $message"
    exit 1
}

# Read the summary of a testbench log, or fail
proc summary {log} {
    set found [dict create]
    foreach line [split $log \n] {
        if {![string match RESULT* $line]} { continue }
        if {![regexp {^RESULT (\w+) (\d+)$} [string trim $line] - key value]} {
            fail "unread summary line: $line"
        }
        if {[dict exists $found $key]} {
            fail "summary line $key given twice"
        }
        dict set found $key $value
    }
    foreach key {checks failures reset_unknowns} {
        if {![dict exists $found $key]} {
            fail "no $key line in the testbench log"
        }
    }
    if {[dict get $found checks] == 0} {
        fail "the testbench compared nothing"
    }
    return $found
}

# Parse a saved log, or compile and run the testbench
if {[llength $argv] == 2 && [lindex $argv 0] eq "--log"} {
    if {[catch {open [lindex $argv 1] r} channel]} {
        fail "cannot read [lindex $argv 1]"
    }
    set log [read $channel]
    close $channel
} elseif {[llength $argv] == 0} {
    if {[info exists env(SIGNOFF_DIR)]} {
        set work $env(SIGNOFF_DIR)
    } else {
        set work [file join $root build flip_seq_tb]
    }
    file mkdir $work
    set image [file join $work flip_seq_tb.vvp]
    file delete -force $image
    puts "flip_seq_tb: compiling"
    flush stdout
    if {[catch {exec iverilog -g2012 -Wall -s flip_seq_tb -o $image \
            [file join $root rtl flip_seq.sv] [file join $root rtl flip_seq_tb.sv] 2>@1} message]} {
        puts stderr $message
        fail "compilation failed"
    }
    puts "flip_seq_tb: running"
    flush stdout
    if {[catch {exec vvp -n $image 2>@1} log]} {
        puts stderr $log
        fail "the simulation failed"
    }
    set channel [open [file join $work flip_seq_tb.log] w]
    puts -nonewline $channel $log
    close $channel
    foreach line [split $log \n] {
        if {[string match scenario* $line] || [string match FAIL* $line] || [string match unknown* $line]} {
            puts $line
        }
    }
} else {
    fail "usage: tclsh scripts/flip_seq_tb.tcl ?--log FILE?"
}

set found [summary $log]
puts "flip_seq_tb: [dict get $found checks] periods compared"
puts "failures = [dict get $found failures]"
puts "reset_unknowns = [dict get $found reset_unknowns]"
