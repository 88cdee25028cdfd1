# Behavioural model runs

package require Tcl 8.6
package provide demflux::model 1.0

namespace eval ::model {
    namespace export run check_done read_record write_plateaus tone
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

# Field plateaus into a PWL file, 1 us steps between them; returns the plateau ends
proc ::model::write_plateaus {path fields holds} {
    if {[llength $fields] == 0 || [llength $fields] != [llength $holds]} {
        error "model: plateaus need one hold for each field"
    }
    set channel [open $path w]
    puts $channel "# time_s field_g"
    set t 0.0
    set ends {}
    foreach field $fields hold $holds {
        if {$hold <= 1e-6} {
            close $channel
            error "model: a plateau of $hold s is shorter than its 1 us step"
        }
        puts $channel [format "%.9g %.9g" [expr {$t > 0 ? $t + 1e-6 : 0.0}] $field]
        set t [expr {$t + $hold}]
        puts $channel [format "%.9g %.9g" $t $field]
        lappend ends $t
    }
    close $channel
    return $ends
}

# A 1 G tone; returns the period means of the output over samples periods after 1 ms
proc ::model::tone {vvp params out frequency samples period} {
    dict set params tone_amp_g 1.0
    dict set params tone_hz $frequency
    dict set params stop_s [expr {1e-3 + $samples * $period}]
    run $vvp $params $out
    set outputs [lrange [dict get [read_record $out] vout] end-[expr {$samples - 1}] end]
    if {[llength $outputs] != $samples} {
        error "model: [llength $outputs] periods recorded, $samples expected"
    }
    return $outputs
}

