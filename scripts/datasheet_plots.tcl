# Datasheet figures from runs

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts plot.tcl]
source [file join $root scripts spectrum.tcl]

set chop_period 10e-6
set target_slope 0.25
set full_scale 0.5

proc usage {} {
    puts stderr "usage: datasheet_plots.tcl SIM_DIR RECORD_DIR OUT_DIR ?CHART ...?"
    puts stderr "  SIM_DIR     spec folder of 'signoff sim ... loop_dc loop_ac noise_density flip --corner tt'"
    puts stderr "  CHART       transfer spectrum bode noise step flip (default: all)"
    puts stderr "  RECORD_DIR  build folder of the model's long records (make records)"
    exit 2
}

proc need {path} {
    if {![file readable $path]} {
        error "no file $path; make the run that writes it first"
    }
    return $path
}

# Deviation from the best-fit line, in percent of full scale
proc deviations {fields outputs} {
    global full_scale
    lassign [measure::line_fit $fields $outputs] slope intercept
    set result {}
    foreach field $fields output $outputs {
        lappend result [expr {100.0 * ($output - $slope * $field - $intercept) / $full_scale}]
    }
    return $result
}

# Transfer and nonlinearity: model plateaus and transistor points
proc transfer_chart {sim records out} {
    global chop_period
    set model [measure::read_columns [need [file join $records linearity.txt]]]
    set model_fields [dict get $model field]
    set model_outputs [dict get $model vout]

    set columns [measure::read_columns [need [file join $sim loop_dc tt loop_dc.txt]]]
    set times [dict get $columns time]
    set fields {}
    set outputs {}
    foreach step [measure::plateaus $times [dict get $columns field] 1e-6 [expr {8 * $chop_period}]] {
        lassign $step t_start t_end level
        lappend fields $level
        lappend outputs [measure::period_mean $times [dict get $columns vout] $t_end $chop_period 4]
    }

    plot::chart [file join $out transfer] [dict create \
        title "Transfer and nonlinearity at tt" \
        panels [list \
            [dict create \
                x {title "field (G)"} y {title "output across 250 Ohm (V)"} \
                legend top-left \
                series [list \
                    [dict create name "model, 0.1 G steps" x $model_fields y $model_outputs] \
                    [dict create name "extracted core, loop_dc" x $fields y $outputs markers 1]]] \
            [dict create \
                x {title "field (G)"} y {title "deviation from best-fit line (%FS)"} \
                legend top-left \
                series [list \
                    [dict create name "model" x $model_fields y [deviations $model_fields $model_outputs]] \
                    [dict create name "extracted core" x $fields y [deviations $fields $outputs] \
                        markers 1]]]]]
}

# Output spectrum of the model for a 1 G, 1 kHz field
proc spectrum_chart {records out} {
    global chop_period
    set samples [spectrum::read_column [need [file join $records spectrum.txt]] vout]
    set count [llength $samples]
    set tone [spectrum::on_bin 1e3 [expr {1.0 / $chop_period}] $count]
    set result [spectrum::sfdr $samples [expr {1.0 / $chop_period}] $tone 100.0 20e3]
    set bins [dict get $result bins]
    set freqs {}
    set levels {}
    set k 0
    foreach level $bins {
        set f [expr {$k / ($count * $chop_period)}]
        if {$f > 0 && $f <= 50e3} {
            lappend freqs $f
            lappend levels [expr {max($level, -160.0)}]
        }
        incr k
    }
    plot::chart [file join $out spectrum] [dict create \
        title [format "Model output spectrum, 1 G at %.2f Hz, tt (SFDR %.1f dB)" $tone [dict get $result sfdr_db]] \
        panels [list [dict create \
            x {title "frequency (Hz)" min 0 max 50000} \
            y {title "level (dBc)" min -160 max 0} \
            series [list [dict create name "model" x $freqs y $levels]]]]]
}

# Loop gain with the choppers held in phase 1
proc bode_chart {sim out} {
    lassign [measure::loop_records [need [file join $sim loop_ac tt loop_held1_v.txt]] \
        [need [file join $sim loop_ac tt loop_held1_i.txt]]] freqs v_out v_in i_forward
    lassign [measure::loop_gain $freqs $v_out $v_in $i_forward] magnitudes phases
    set gains {}
    foreach magnitude $magnitudes {
        lappend gains [expr {20.0 * log10($magnitude)}]
    }
    plot::chart [file join $out bode] [dict create \
        title "Loop gain, choppers held in phase 1, tt, extracted core" \
        panels [list \
            [dict create x {title "frequency (Hz)" scale log} y {title "gain (dB)"} \
                series [list [dict create name "loop gain" x $freqs y $gains]]] \
            [dict create x {title "frequency (Hz)" scale log} y {title "phase (deg)"} \
                series [list [dict create name "loop phase" x $freqs y $phases]]]]]
}

# Input-referred noise density with phase 1 held
proc noise_chart {sim out} {
    set columns [measure::read_columns [need [file join $sim noise_density tt noise_density.txt]]]
    plot::chart [file join $out noise] [dict create \
        title "Input-referred noise, phase 1 held, tt (.noise estimate)" \
        panels [list [dict create \
            x {title "frequency (Hz)" scale log} y {title "noise (nV/rtHz)" scale log} \
            series [list [dict create name "held" \
                x [dict get $columns frequency] y [dict get $columns en_nv]]]]]]
}

# Output step for a 0.2 G field step, chopping
proc step_chart {sim out} {
    set columns [measure::read_columns [need [file join $sim loop_ac tt step.txt]]]
    set times {}
    set outputs {}
    foreach t [dict get $columns time] v [dict get $columns vout] {
        if {$t >= 140e-6 && $t <= 260e-6} {
            lappend times [expr {1e6 * ($t - 150e-6)}]
            lappend outputs [expr {1e3 * $v}]
        }
    }
    plot::chart [file join $out step] [dict create \
        title "Output step for a 0.2 G field step, chopping, tt, extracted core" \
        panels [list [dict create \
            x {title "time from the step (us)" min -10 max 110} y {title "output (mV)"} \
            series [list [dict create name "output" x $times y $outputs]]]]]
}

# One flip cycle: strap current and the set/reset pulses against time
proc flip_chart {sim out} {
    global target_slope
    set columns [measure::read_columns [need [file join $sim flip tt flip.txt]]]
    set times {}
    set currents {}
    set pulses {}
    set magnetization {}
    set k 0
    foreach t [dict get $columns time] v [dict get $columns vout] i [dict get $columns isr] \
            m [dict get $columns mag] {
        # thin the record away from the pulses, keep every point of a pulse
        if {$k % 20 == 0 || abs($i) > 1e-3} {
            lappend times [expr {1e6 * $t}]
            lappend currents [expr {$v / $target_slope}]
            lappend pulses $i
            lappend magnetization $m
        }
        incr k
    }
    plot::chart [file join $out flip] [dict create \
        title "Flip cycle at tt: +2 G, 1 mV/V bridge offset, wrong-state start" \
        panels [list \
            [dict create x {title "time (us)" min 0 max 520} y {title "strap current (mA)"} \
                series [list [dict create name "strap current" x $times y $currents]]] \
            [dict create x {title "time (us)" min 0 max 520} y {title "set/reset current (A), magnetization"} \
                legend top-right \
                series [list \
                    [dict create name "set/reset current" x $times y $pulses] \
                    [dict create name "magnetization" x $times y $magnetization]]]]]
}

set charts {transfer spectrum bode noise step flip}
if {[llength $argv] < 3} {
    usage
}
lassign $argv sim records out
if {[llength $argv] > 3} {
    set charts [lrange $argv 3 end]
}
file mkdir $out
if {[catch {
    foreach chart $charts {
        puts "datasheet_plots: $chart"
        switch $chart {
            transfer { transfer_chart $sim $records $out }
            spectrum { spectrum_chart $records $out }
            bode { bode_chart $sim $out }
            noise { noise_chart $sim $out }
            step { step_chart $sim $out }
            flip { flip_chart $sim $out }
            default { error "no chart '$chart'" }
        }
    }
    foreach path [glob -nocomplain -directory $out *.svg] {
        file delete $path
    }
} message]} {
    puts stderr "datasheet_plots: $message"
    exit 1
}
