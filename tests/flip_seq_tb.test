# Flip sequencer runner and flow figure tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set flip_seq_flow_procs_only 1
source [file join $root scripts flip_seq_flow.tcl]

# Run the testbench runner on a saved log; return its exit status and output
proc runner {name} {
    global root cases
    set status [catch {exec tclsh [file join $root scripts flip_seq_tb.tcl] --log [file join $cases $name] 2>@1} output]
    return [list $status $output]
}

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Testbench runner
test tb-clean {a clean log gives zero figures} -body {
    lassign [runner flip_seq_tb_clean.log] status output
    list $status [regexp -line {^failures = 0$} $output] [regexp -line {^reset_unknowns = 0$} $output]
} -result {0 1 1}

test tb-faulty {failures and unknown outputs are passed on as counted} -body {
    lassign [runner flip_seq_tb_faulty.log] status output
    list $status [regexp -inline -line {^failures = .*$} $output] [regexp -inline -line {^reset_unknowns = .*$} $output]
} -result {0 {{failures = 17}} {{reset_unknowns = 2}}}

test tb-garbled {a garbled summary line fails with no figure} -body {
    lassign [runner flip_seq_tb_garbled.log] status output
    list $status [regexp -line {^\w+ = } $output]
} -result {1 0}

test tb-truncated {a missing summary line fails with no figure} -body {
    lassign [runner flip_seq_tb_truncated.log] status output
    list $status [regexp -line {^\w+ = } $output]
} -result {1 0}

test tb-nothing-compared {a run that compared no period fails} -body {
    lassign [runner flip_seq_tb_empty_run.log] status output
    list $status [regexp -line {^\w+ = } $output]
} -result {1 0}

test tb-missing-log {a missing log fails} -body {
    lassign [runner no_such_log.log] status output
    list $status [regexp -line {^\w+ = } $output]
} -result {1 0}

# Flow figures
test flow-violations {three violations are counted} -body {
    count_violations [read_case flip_seq_route_drc.rpt]
} -result 3

test flow-clean-route {an empty route report is clean} -body {
    count_violations "\n"
} -result 0

test flow-unread-route {a route report without violations in its format fails} -body {
    count_violations "Error: detailed routing stopped\n"
} -returnCodes error -match glob -result {unread*}

test flow-worst-both-orders {the smaller slack is picked in either order} -body {
    list [worst {0.518 0.092}] [worst {0.092 0.518}] [worst {-0.2 3.1}]
} -result {0.092 0.092 -0.2}

test flow-worst-empty {no corner gives no slack} -body {
    worst {}
} -returnCodes error -result {no slack to judge}

test flow-corner-figures {one corner's figures are read} -body {
    set found [corner_figures "OpenROAD 26Q2\nmeasure setup 7996.83\nmeasure hold 0.518\nmeasure unrouted 0\nmeasure cells 274\nmeasure area 3777.6\nmeasure die 136.9 136.9\n"]
    list [dict get $found setup] [dict get $found hold] [dict get $found cells]
} -result {7996.83 0.518 274}

test flow-corner-missing {a missing hold figure fails} -body {
    corner_figures "measure setup 7996.83\nmeasure unrouted 0\nmeasure cells 274\nmeasure area 3777.6\nmeasure die 1 1\n"
} -returnCodes error -result {no hold figure}

test flow-corner-garbled {a hold figure that is not a number fails} -body {
    corner_figures "measure setup 7996.83\nmeasure hold INF\nmeasure unrouted 0\nmeasure cells 274\nmeasure area 3777.6\nmeasure die 1 1\n"
} -returnCodes error -match glob -result {unread hold*}

cleanupTests
