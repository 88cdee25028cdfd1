# Long records on the model

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts block_params.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts spectrum.tcl]

set chop_period 10e-6
set target_slope 0.25
set full_scale 0.5
set corners {tt ss_cold ff_hot}

proc usage {} {
    puts stderr "usage: records.tcl SIM_DIR BUILD_DIR DOC_DIR \[RECORD ...\]"
    puts stderr "  SIM_DIR    spec folder of 'signoff sim signoff/demflux.toml model --corner tt,ss_cold,ff_hot'"
    puts stderr "  RECORD     linearity, spectrum or response (default: all three)"
    exit 2
}

# Plusargs that the model bench wrote for one corner
proc corner_parameters {sim corner} {
    set path [file join $sim model $corner parameters.txt]
    if {![file readable $path]} {
        error "no block parameters for $corner in $path"
    }
    set channel [open $path r]
    set parameters [dict create]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            close $channel
            error "$path: garbled line '$line'"
        }
        dict set parameters {*}$line
    }
    close $channel
    return $parameters
}

# Run description for the head of each record
proc provenance {sim} {
    global root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        set commit "unknown (no git)"
    } elseif {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append commit " with uncommitted changes"
    }
    return [list \
        "Made by \`\`make records\`\` (scripts/records.tcl) on commit $commit, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC." \
        "Block parameters from \`\`signoff sim signoff/demflux.toml model --corner tt,ss_cold,ff_hot\`\`, read from $sim."]
}

# Full linearity over +-2 G in 0.1 G steps
proc record_linearity {parameters dir} {
    global chop_period target_slope full_scale
    set fields {}
    for {set k -20} {$k <= 20} {incr k} {
        lappend fields [expr {$k / 10.0}]
    }
    set holds [lreplace [lrepeat [llength $fields] 100e-6] 0 0 300e-6]
    set stim [file join $dir linearity.pwl]
    set ends [model::write_plateaus $stim $fields $holds]

    set out [file join $dir linearity.record]
    dict set parameters stim $stim
    dict set parameters stop_s [lindex $ends end]
    model::run $::vvp $parameters $out
    set record [model::read_record $out]
    set outputs [params::plateau_outputs [dict get $record t] [dict get $record vout] $ends 4 $chop_period]
    lassign [measure::line_fit $fields $outputs] slope intercept
    set worst 0.0
    set worst_field 0.0
    set table [file join $dir linearity.txt]
    set channel [open $table w]
    puts $channel "field vout deviation_pctfs"
    foreach field $fields output $outputs {
        set deviation [expr {100.0 * ($output - $slope * $field - $intercept) / $full_scale}]
        puts $channel [format "%.3f %.9g %.6g" $field $output $deviation]
        if {abs($deviation) > abs($worst)} {
            set worst $deviation
            set worst_field $field
        }
    }
    close $channel
    return [dict create sens_err_pct [expr {100.0 * ($slope / $target_slope - 1.0)}] \
        nonlin_pctfs [measure::nonlinearity $fields $outputs $full_scale] \
        worst_field_g $worst_field offset_mv [expr {1e3 * $intercept}] table $table]
}

# Long spectrum of the 1 G, 1 kHz tone
proc record_spectrum {parameters dir} {
    global chop_period
    set samples 32768
    set tone [spectrum::on_bin 1e3 [expr {1.0 / $chop_period}] $samples]
    set outputs [model::tone $::vvp $parameters [file join $dir spectrum.record] $tone $samples \
        $chop_period]
    set table [file join $dir spectrum.txt]
    set channel [open $table w]
    puts $channel "vout"
    foreach value $outputs {
        puts $channel $value
    }
    close $channel
    set result [spectrum::sfdr $outputs [expr {1.0 / $chop_period}] $tone 100.0 20e3]

    # harmonic levels from the bins, each the peak within two bins of n kHz
    set bins [dict get $result bins]
    set harmonics {}
    foreach n {2 3 4 5} {
        set centre [expr {round($n * $tone * $samples * $chop_period)}]
        set level -Inf
        for {set k [expr {$centre - 2}]} {$k <= $centre + 2} {incr k} {
            set level [expr {max($level, [lindex $bins $k])}]
        }
        lappend harmonics $n $level
    }
    return [dict create sfdr_db [dict get $result sfdr_db] spur_hz [dict get $result spur_hz] \
        harmonics $harmonics samples $samples tone_hz $tone table $table]
}

# Field-to-output response from 100 Hz to 99 kHz
# Each point is one tone of 0.1 G, read over whole tone cycles from 0.5 us slot means of the
# field and of the output. The last point is 99 kHz because a tone on the 100 kHz clock lands on its own chopping products.
proc record_response {parameters dir} {
    global chop_period target_slope
    set division 20
    set slot [expr {$chop_period / $division}]
    set points {}
    foreach f {100 200 500 1e3 2e3 5e3 10e3 20e3 30e3 50e3 70e3 99e3} {
        set cycles [expr {max(10, int(ceil(2e-3 * $f)))}]
        set window [expr {double($cycles) / $f}]
        set settle 0.5e-3
        set out [file join $dir response.record]
        set run $parameters
        dict set run tone_amp_g 0.1
        dict set run tone_hz $f
        dict set run record_div $division
        dict set run stop_s [expr {$settle + $window}]
        model::run $::vvp $run $out
        set record [model::read_record $out]
        lassign [measure::tone_response [dict get $record t] [dict get $record field] \
            [dict get $record vout] $f $settle $slot] gain phase_deg
        set gain_db [expr {20.0 * log10($gain / $target_slope)}]
        puts [format "  %8.0f Hz: %+7.3f dB, %+7.2f deg" $f $gain_db $phase_deg]
        lappend points [list $f $gain_db $phase_deg]
    }
    file delete [file join $dir response.record]
    set table [file join $dir response.txt]
    set channel [open $table w]
    puts $channel "frequency gain_db phase_deg"
    foreach point $points {
        puts $channel [join $point " "]
    }
    close $channel

    set freqs {}
    set gains {}
    foreach point $points {
        lappend freqs [lindex $point 0]
        lappend gains [lindex $point 1]
    }
    set f3db [measure::falls_to $freqs $gains -3.0]
    return [dict create points $points f3db_hz $f3db table $table]
}

# One reStructuredText record with a table per corner
proc write_record {doc name title lines} {
    set path [file join $doc $name.rst]
    set channel [open $path w]
    puts $channel $title
    puts $channel [string repeat = [string length $title]]
    puts $channel ""
    puts $channel [join $lines \n]
    close $channel
    puts "records: wrote $path"
}

# One corner's records into result files, for the run that starts one process a corner
proc run_corner {corner sim build wanted} {
    set dir [file join $build $corner]
    file mkdir $dir
    foreach name $wanted {
        puts "records: $name at $corner"
        flush stdout
        if {[catch {
            set parameters [corner_parameters $sim $corner]
            set outcome [list ok [record_$name $parameters $dir]]
        } message]} {
            set outcome [list failed $message]
            puts "records: $name at $corner failed: $message"
        }
        set channel [open [file join $dir $name.result] w]
        puts $channel $outcome
        close $channel
    }
}

# Text of one corner's result
proc result_lines {name corner result} {
    switch $name {
        linearity {
            return [list [format "%s: sensitivity error %.5f %%, nonlinearity %.5f %%FS (worst at %+.1f G), output offset %.4f mV; 41 plateaus." \
                $corner [dict get $result sens_err_pct] [dict get $result nonlin_pctfs] \
                [dict get $result worst_field_g] [dict get $result offset_mv]] ""]
        }
        spectrum {
            set levels {}
            foreach {n level} [dict get $result harmonics] {
                lappend levels [format "HD%d %.1f dBc" $n $level]
            }
            return [list [format "%s: SFDR %.1f dB from 100 Hz to 20 kHz, largest spur at %.0f Hz; %s; %d periods after 1 ms, tone at %.2f Hz." \
                $corner [dict get $result sfdr_db] [dict get $result spur_hz] [join $levels ", "] \
                [dict get $result samples] [dict get $result tone_hz]] ""]
        }
        response {
            set f3db [dict get $result f3db_hz]
            set text [expr {$f3db eq "" ? "no -3 dB point below 99 kHz" : [format "-3 dB at %.1f kHz" [expr {$f3db / 1e3}]]}]
            set lines [list "$corner: $text." "" "  ========== ========= =========" \
                "  frequency  gain (dB) phase (deg)" "  ========== ========= ========="]
            foreach point [dict get $result points] {
                lassign $point f gain phase
                lappend lines [format "  %10.0f %9.3f %9.2f" $f $gain $phase]
            }
            lappend lines "  ========== ========= =========" ""
            return $lines
        }
    }
}

set vvp [file join $root build model demflux.vvp]
if {[lindex $argv 0] eq "--corner"} {
    lassign $argv - corner sim build
    run_corner $corner $sim $build [lrange $argv 4 end]
    exit 0
}

if {[llength $argv] < 3} {
    usage
}
lassign $argv sim build doc
set wanted [lrange $argv 3 end]
if {$wanted eq ""} {
    set wanted {linearity spectrum response}
}
foreach name $wanted {
    if {$name ni {linearity spectrum response}} {
        usage
    }
}
file mkdir $build $doc
set head [provenance $sim]

# Run the corners side by side, one process each, and show each log as it ends
set pipes {}
foreach corner $corners {
    file delete {*}[glob -nocomplain -directory [file join $build $corner] *.result]
    lappend pipes $corner [open |[list [info nameofexecutable] [info script] --corner $corner \
        $sim $build {*}$wanted 2>@1] r]
}
foreach {corner pipe} $pipes {
    set log [read $pipe]
    if {[catch {close $pipe} message]} {
        puts "records: the run at $corner ended badly: $message"
    }
    puts -nonewline $log
}

set failures 0
foreach name $wanted {
    set lines [concat $head [list ""]]
    foreach corner $corners {
        set path [file join $build $corner $name.result]
        if {![file readable $path]} {
            incr failures
            lappend lines "$corner: failed, no result was written" ""
            continue
        }
        set channel [open $path r]
        lassign [read $channel] state result
        close $channel
        if {$state ne "ok"} {
            incr failures
            lappend lines "$corner: failed, $result" ""
            continue
        }
        lappend lines {*}[result_lines $name $corner $result]
    }
    switch $name {
        linearity { set title "Model linearity over +-2 G" }
        spectrum { set title "Model spectrum of a 1 G, 1 kHz field" }
        response { set title "Model field-to-output response" }
    }
    write_record $doc $name $title $lines
}
exit [expr {$failures > 0}]
