# Behavioural model runs

package require Tcl 8.6
package provide demflux::model 1.0

namespace eval ::model {
    namespace export run check_done read_record
}

# Run the compiled model with a dict of plusargs and write its record to out.
# Returns the model's own log.
proc ::model::run {vvp params out} {
    if {![file readable $vvp]} {
        error "model: no compiled model $vvp"
    }
    if {[dict exists $params out]} {
        error "model: the record path is the out argument, not a plusarg"
    }
    set plusargs {}
    dict for {name value} $params {
        lappend plusargs +$name=$value
    }
    lappend plusargs +out=$out

    # Remove an old record so that a failed run cannot leave it behind
    file delete $out
    puts "model: vvp [file tail $vvp] [join $plusargs]"
    flush stdout
    set started [clock milliseconds]
    set channel [open |[list vvp -n $vvp {*}$plusargs 2>@1] r]
    set log ""
    while {[gets $channel line] >= 0} {
        puts "  $line"
        flush stdout
        append log $line \n
    }
    if {[catch {close $channel} message]} {
        error "model: vvp failed on [file tail $out]: [lindex [split $message \n] end]"
    }

    set periods [check_done $out]
    puts "model: $periods periods in\
        [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    return $log
}

# Check that a record reached stop_s; return its count of periods
proc ::model::check_done {path} {
    if {![file readable $path]} {
        error "model: no record $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[string trim [lindex $lines end]] ne "# done"} {
        error "model: record $path does not end with '# done'"
    }
    expr {[llength $lines] - 2}
}

# Read a record into a dict of lists: t, field, vout, int_peak
proc ::model::read_record {path} {
    if {![file readable $path]} {
        error "model: no record $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set columns [dict create t {} field {} vout {} int_peak {}]
    set row 0
    foreach line $lines {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "model: $path line $row has [llength $fields] fields, expected 4"
        }
        foreach name {t field vout int_peak} value $fields {
            # string is double takes NaN and Inf, which the model never writes
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "model: $path line $row: '$value' is no number"
            }
            dict lappend columns $name $value
        }
    }
    if {[llength [dict get $columns t]] == 0} {
        error "model: $path holds no periods"
    }
    return $columns
}
