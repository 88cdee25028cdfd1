# Model bench, long-record and datasheet script tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] demflux_bench_[pid]]
file mkdir $work

# Run a script with some variables removed from its environment; return status and output
# The exit status is the script's own, so a usage error (2) differs from a failed run (1)
proc run_script {unset_names args} {
    global env
    set saved {}
    foreach name $unset_names {
        if {[info exists env($name)]} {
            lappend saved $name $env($name)
            unset env($name)
        }
    }
    set status [catch {exec tclsh {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    foreach {name value} $saved {
        set env($name) $value
    }
    list $status $output
}

puts "model bench"
test bench-usage {an unknown task exits 2} -body {
    lindex [run_script {} [file join $root scripts model_bench.tcl] fast] 0
} -result 2

test bench-outside-signoff {without the sign-off's variables the bench fails} -body {
    lassign [run_script {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} \
        [file join $root scripts model_bench.tcl] sfdr] status output
    list $status [string match "*SIGNOFF_DIR is not set*" $output]
} -result {1 1}

test bench-no-netlist {a missing cell netlist fails} -body {
    set env(SIGNOFF_DIR) $work
    set env(SIGNOFF_HEADER) [file join $work header.spice]
    set env(SIGNOFF_NETLIST) [file join $work absent.spice]
    lassign [run_script {} [file join $root scripts model_bench.tcl] agreement] status output
    unset env(SIGNOFF_DIR) env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
    list $status [string match "*no netlist*" $output]
} -result {1 1}

puts "long records"
test records-usage {too few arguments exit 2} -body {
    lindex [run_script {} [file join $root scripts records.tcl] $work] 0
} -result 2

test records-no-parameters {a corner without block parameters is written as failed} -body {
    set doc [file join $work doc]
    lassign [run_script {} [file join $root scripts records.tcl] [file join $work nosim] \
        [file join $work build] $doc linearity] status output
    set channel [open [file join $doc linearity.rst] r]
    set text [read $channel]
    close $channel
    list $status [regexp {tt: failed, no block parameters} $text] \
        [regexp {ff_hot: failed, no block parameters} $text]
} -result {1 1 1}

test records-garbled-parameters {a garbled parameter line fails its corner} -body {
    set sim [file join $work sim]
    file mkdir [file join $sim model tt]
    set channel [open [file join $sim model tt parameters.txt] w]
    puts $channel "amp_gain fifty"
    close $channel
    set doc [file join $work doc2]
    lassign [run_script {} [file join $root scripts records.tcl] $sim [file join $work build2] \
        $doc linearity] status output
    set channel [open [file join $doc linearity.rst] r]
    set text [read $channel]
    close $channel
    list $status [regexp {tt: failed, .*garbled line 'amp_gain fifty'} $text]
} -result {1 1}

puts "datasheet figures"
test plots-missing-run {a missing run fails with its file named} -body {
    lassign [run_script {} [file join $root scripts datasheet_plots.tcl] [file join $work nosim] \
        [file join $work norecords] [file join $work images]] status output
    list $status [string match "*no file*linearity.txt*" $output]
} -result {1 1}

file delete -force $work
cleanupTests
