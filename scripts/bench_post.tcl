# Figures from the waveforms a bench wrote

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Channel constants: 100 kHz chopping, 250 mV/G into a 500 mV full scale
set chop_period 10e-6
set target_slope 0.25
set full_scale 0.5

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc wave_file {name} {
    global run_dir
    return [file join $run_dir $name]
}

# Static transfer: one averaged point per field plateau
proc task_loop_dc {} {
    global chop_period target_slope full_scale
    set columns [measure::read_columns [wave_file loop_dc.txt]]
    set times [dict get $columns time]
    set field [dict get $columns field]
    set vout [dict get $columns vout]
    set vint [dict get $columns vint]

    set window_periods 4
    set steps [measure::plateaus $times $field 1e-6 [expr {8 * $chop_period}]]
    if {[llength $steps] < 5} {
        error "loop_dc: [llength $steps] field plateaus found, five or more expected"
    }
    set fields {}
    set outputs {}
    set first_window Inf
    foreach step $steps {
        lassign $step t_start t_end level
        lappend fields $level
        lappend outputs [measure::period_mean $times $vout $t_end $chop_period $window_periods]
        set first_window [expr {min($first_window, $t_end - $window_periods * $chop_period)}]
        puts [format "  field %+.3f G: output %+.6f V" $level [lindex $outputs end]]
    }
    lassign [measure::line_fit $fields $outputs] slope intercept
    figure sens_err_pct [expr {100.0 * ($slope / $target_slope - 1.0)}]
    figure nonlin_pctfs [measure::nonlinearity $fields $outputs $full_scale]
    figure out_offset_mv [expr {1e3 * $intercept}]

    # integrator swing about VMID once the first point has settled
    set peak 0.0
    foreach t $times v $vint {
        if {$t >= $first_window} {
            set peak [expr {max($peak, abs($v))}]
        }
    }
    figure int_peak_v $peak
}

# Residual offset at the bridge, over whole chopper periods at the end
proc offset_means {name} {
    global chop_period
    set columns [measure::read_columns [wave_file $name]]
    set times [dict get $columns time]
    set window_periods 4
    set means {}
    foreach column {vbridge vterminal} {
        lappend means [measure::period_mean $times [dict get $columns $column] \
            [lindex $times end] $chop_period $window_periods]
    }
    return $means
}

proc task_loop_offset {} {
    lassign [offset_means loop_offset.txt] offset terminal
    figure offset_uv [expr {1e6 * $offset}]
    figure terminal_uv [expr {1e6 * $terminal}]
}

# Offset moved by a known bridge offset: run a without it, run b with it
proc task_offset_shift {} {
    lassign [offset_means loop_offset_a.txt] offset_a terminal_a
    lassign [offset_means loop_offset_b.txt] offset_b terminal_b
    figure offset_a_uv [expr {1e6 * $offset_a}]
    figure offset_b_uv [expr {1e6 * $offset_b}]
    figure shift_uv [expr {1e6 * ($offset_b - $offset_a)}]
}

# Closed-loop bandwidth from a chopping field step
proc task_step {name} {
    global chop_period
    set columns [measure::read_columns [wave_file step.txt]]
    set times [dict get $columns time]
    set field [dict get $columns field]
    set steps [measure::plateaus $times $field 1e-6 [expr {4 * $chop_period}]]
    if {[llength $steps] != 2} {
        error "step: [llength $steps] field plateaus found, two expected"
    }
    set t_step [lindex $steps 1 0]
    set bandwidth [measure::step_bandwidth $times [dict get $columns vout] $t_step $chop_period]
    figure $name [expr {$bandwidth / 1e3}]
}

# Phase margin of each named loop break
proc task_loop {args} {
    if {[llength $args] == 0} {
        error "loop: name at least one FIGURE:LOOP"
    }
    foreach item $args {
        if {![regexp {^(\w+):(\w+)$} $item - name loop]} {
            error "loop: '$item' is not FIGURE:LOOP"
        }
        lassign [measure::loop_records [wave_file loop_${loop}_v.txt] \
            [wave_file loop_${loop}_i.txt]] freqs v_out v_in i_forward
        lassign [measure::loop_margin $freqs $v_out $v_in $i_forward] f_cross margin
        figure $name $margin
        figure pm_${loop}_deg $margin
        figure fc_${loop}_khz [expr {$f_cross / 1e3}]
    }
}

# Supply power less what the strap draws, over the last whole periods
proc task_power {} {
    global chop_period
    set columns [measure::read_columns [wave_file power.txt]]
    set times [dict get $columns time]
    set t_end [lindex $times end]
    set window_periods 4
    set strap_magnitude {}
    foreach current [dict get $columns istrap] {
        lappend strap_magnitude [expr {abs($current)}]
    }
    set supply [measure::period_mean $times [dict get $columns idd] $t_end $chop_period $window_periods]
    set strap [measure::period_mean $times $strap_magnitude $t_end $chop_period $window_periods]
    set volts [measure::period_mean $times [dict get $columns vsupply] $t_end $chop_period $window_periods]
    figure idd_ma [expr {1e3 * $supply}]
    figure istrap_ma [expr {1e3 * $strap}]
    figure p_mw [expr {1e3 * $volts * ($supply - $strap)}]
}

# Non-overlap gaps of the chopper clock, each edge of each whole period
proc task_gaps {} {
    global chop_period
    set columns [measure::read_columns [wave_file clock.txt]]
    set times [dict get $columns time]
    set level [expr {[lindex [dict get $columns vsupply] end] / 2.0}]
    set edges [dict create]
    foreach line {ph1 ph1b ph2 ph2b} {
        foreach direction {rise fall} {
            dict set edges $line $direction {}
        }
        foreach crossing [measure::crossings $times [dict get $columns $line] $level] {
            lassign $crossing t direction
            dict set edges $line $direction [concat [dict get $edges $line $direction] $t]
        }
    }

    # each phase edge against the nearest edge of the other phase and of its complement
    set gaps {rise {} fall {}}
    set skews {}
    foreach {kind rising falling} {rise ph1 ph2 fall ph2 ph1} {
        foreach t_rise [dict get $edges $rising rise] {
            set t_fall [nearest [dict get $edges $falling fall] $t_rise]
            dict lappend gaps $kind [expr {$t_rise - $t_fall}]
            lappend skews [expr {abs($t_rise - [nearest [dict get $edges ${rising}b fall] $t_rise])}]
        }
        foreach t_fall [dict get $edges $rising fall] {
            lappend skews [expr {abs($t_fall - [nearest [dict get $edges ${rising}b rise] $t_fall])}]
        }
    }
    foreach kind {rise fall} {
        if {[llength [dict get $gaps $kind]] < 3} {
            error "gaps: [llength [dict get $gaps $kind]] $kind edges found, three or more expected"
        }
    }

    # high times of each phase over whole periods
    set highs {}
    foreach line {ph1 ph2} {
        set total 0.0
        set count 0
        foreach t_rise [dict get $edges $line rise] {
            foreach t_fall [dict get $edges $line fall] {
                if {$t_fall > $t_rise} {
                    set total [expr {$total + $t_fall - $t_rise}]
                    incr count
                    break
                }
            }
        }
        lappend highs [expr {$count > 0 ? $total / $count : 0.0}]
    }

    set worst_rise [tcl::mathfunc::min {*}[dict get $gaps rise]]
    set worst_fall [tcl::mathfunc::min {*}[dict get $gaps fall]]
    figure gap_ns [expr {1e9 * min($worst_rise, $worst_fall)}]
    figure gap_rise_ns [expr {1e9 * $worst_rise}]
    figure gap_fall_ns [expr {1e9 * $worst_fall}]
    figure skew_ns [expr {1e9 * [tcl::mathfunc::max {*}$skews]}]
    figure duty_err_pct [expr {100.0 * ([lindex $highs 0] - [lindex $highs 1]) / $chop_period}]
}

# Closest time in a list
proc nearest {times t} {
    if {[llength $times] == 0} {
        error "gaps: a clock line never crosses mid-supply"
    }
    set best [lindex $times 0]
    foreach candidate $times {
        if {abs($candidate - $t) < abs($best - $t)} {
            set best $candidate
        }
    }
    return $best
}

# Index of the zero point of a sweep centred on zero
proc sweep_middle {task xs} {
    set count [llength $xs]
    if {$count < 9 || $count % 2 == 0} {
        error "$task: the sweep needs an odd number of points, nine or more, centred on zero"
    }
    set middle [expr {($count - 1) / 2}]
    if {abs([lindex $xs $middle]) > 1e-6} {
        error "$task: the sweep is not centred on zero"
    }
    return $middle
}

# The value of largest magnitude, with its sign
proc worst_signed {values} {
    set worst 0.0
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Transconductance and linear range from a DC sweep of the driver input
proc task_range {} {
    set columns [measure::read_columns [wave_file sweep.txt]]
    set xs [dict get $columns x]
    set currents [dict get $columns iout]
    set middle [sweep_middle range $xs]
    set gm [expr {([lindex $currents $middle+1] - [lindex $currents $middle-1]) \
        / ([lindex $xs $middle+1] - [lindex $xs $middle-1])}]
    figure gm_ma_v [expr {1e3 * $gm}]

    # widen a centred span while a best-fit line stays within 1 % of its full scale
    set good 0
    for {set span 2} {$span <= $middle} {incr span} {
        set span_x [lrange $xs $middle-$span $middle+$span]
        set span_i [lrange $currents $middle-$span $middle+$span]
        lassign [measure::line_fit $span_x $span_i] slope intercept
        set full_scale 0.0
        foreach x $span_x {
            set full_scale [expr {max($full_scale, abs($slope * $x + $intercept))}]
        }
        if {[measure::nonlinearity $span_x $span_i $full_scale] > 1.0} {
            break
        }
        set good $span
    }
    if {$good == 0} {
        error "range: no linear span around zero"
    }
    set positive [expr {abs([lindex $currents $middle+$good])}]
    set negative [expr {abs([lindex $currents $middle-$good])}]
    figure lin_range_ma [expr {1e3 * min($positive, $negative)}]
    figure lin_span_v [expr {[lindex $xs $middle+$good] - [lindex $xs $middle]}]
}

# VMID, pair gates and output common mode over the same sweep
proc task_levels {} {
    set columns [measure::read_columns [wave_file sweep.txt]]
    foreach name {x vmid gate1 gate2 vcm} {
        if {![dict exists $columns $name]} {
            error "levels: sweep.txt has no column $name"
        }
    }
    set middle [sweep_middle levels [dict get $columns x]]
    set vmids [dict get $columns vmid]
    set vmid_rest [lindex $vmids $middle]
    figure vmid_v $vmid_rest

    # Compare VMID with its rest value and the common mode with VMID
    set shifts {}
    set errors {}
    foreach vmid $vmids common [dict get $columns vcm] {
        lappend shifts [expr {$vmid - $vmid_rest}]
        lappend errors [expr {$common - $vmid}]
    }
    figure vmid_shift_mv [expr {1e3 * [worst_signed $shifts]}]
    figure cm_err_mv [expr {1e3 * [worst_signed $errors]}]

    set gates [concat [dict get $columns gate1] [dict get $columns gate2]]
    figure gate_hi_v [tcl::mathfunc::max {*}$gates]
    figure gate_lo_v [tcl::mathfunc::min {*}$gates]
}

# Second and third harmonics of a 1 kHz tone over its last whole periods
proc task_harmonics {} {
    set columns [measure::read_columns [wave_file tone.txt]]
    set times [dict get $columns time]
    set currents [dict get $columns iout]
    set periods 3
    set fundamental [measure::harmonic $times $currents 1e3 1 $periods]
    if {$fundamental <= 0.0} {
        error "harmonics: no fundamental"
    }
    figure fund_ma [expr {1e3 * $fundamental}]
    foreach n {2 3} {
        set level [measure::harmonic $times $currents 1e3 $n $periods]
        figure hd${n}_db [expr {20.0 * log10(max($level, 1e-300) / $fundamental)}]
    }
}

# Field in gauss that a bridge offset ratio stands for at temperature temp_c: the bench
# bridge's strips, dR/R0 = 2.5 % falling 0.3 %/C, Hk = 25 G, read through their exact law
proc bridge_offset_gauss {ratio temp_c} {
    set mr [expr {0.025 * (1.0 - 0.003 * ($temp_c - 27.0))}]
    set sin_2t [expr {$ratio * (2.0 - $mr) / $mr}]
    if {abs($sin_2t) >= 1.0} {
        error "flip: a bridge offset ratio of $ratio is beyond the bridge's range"
    }
    return [expr {25.0 * sin(asin($sin_2t) / 2.0)}]
}

# Set and reset states of a flip run: FLIP starts low in the wrong state, then rises,
# falls and rises again. ratio is the bench bridge's offset in V/V.
proc task_flip {ratio} {
    global chop_period target_slope env
    if {![string is double -strict $ratio]} {
        error "flip: bridge offset ratio '$ratio' is no number"
    }
    if {![info exists env(SIGNOFF_TEMP)] || ![string is double -strict $env(SIGNOFF_TEMP)]} {
        error "flip: SIGNOFF_TEMP does not give the corner's temperature"
    }
    set columns [measure::read_columns [wave_file flip.txt]]
    set times [dict get $columns time]
    set vout [dict get $columns vout]
    set flip [dict get $columns flip]
    set t_end [lindex $times end]

    # FLIP edges at half its high level
    set level [expr {[tcl::mathfunc::max {*}$flip] / 2.0}]
    set edges [measure::crossings $times $flip $level]
    if {[lmap edge $edges {lindex $edge 1}] ne {rise fall rise}} {
        error "flip: FLIP must rise, fall and rise once each, it gave '[lmap edge $edges {lindex $edge 1}]'"
    }
    lassign [lmap edge $edges {lindex $edge 0}] t_set t_reset t_set2

    # settled output of each state over its last whole periods
    # Each window ends 1 us before the next edge, ahead of the pulse and the swap.
    set window_periods 4
    set guard 1e-6
    set bounds [list $t_set $t_reset $t_reset $t_set2 $t_set2 $t_end]
    set states {}
    foreach {t_from t_to} $bounds {
        if {$t_to - $t_from < 2 * $window_periods * $chop_period} {
            error "flip: a state of [expr {1e6 * ($t_to - $t_from)}] us is too short to settle and measure"
        }
        lappend states [measure::period_mean $times $vout [expr {$t_to - $guard}] $chop_period $window_periods]
    }
    set field [measure::period_mean $times [dict get $columns field] $t_end $chop_period $window_periods]

    # readings in gauss, offsets in milligauss
    lassign [lmap v $states {expr {$v / $target_slope}}] set1 reset set2
    set set_mean [expr {($set1 + $set2) / 2.0}]
    set expected [bridge_offset_gauss $ratio $env(SIGNOFF_TEMP)]
    figure set_g $set_mean
    figure reset_g $reset
    figure set_err_mg [expr {1e3 * ($set_mean - $field - $expected)}]
    figure reset_err_mg [expr {1e3 * ($reset - $field + $expected)}]
    figure flip_offset_mg [expr {1e3 * (($set_mean + $reset) / 2.0 - $field)}]
    figure set_repeat_mg [expr {1e3 * ($set2 - $set1)}]
    figure bridge_offset_g [expr {($set_mean - $reset) / 2.0}]
    figure offset_readback_pct [expr {100.0 * (($set_mean - $reset) / 2.0 / $expected - 1.0)}]

    # settling to within 2 mG of each state's settled value
    set band [expr {2e-3 * $target_slope}]
    set recover [measure::settle_time $times $vout $t_set [expr {$t_reset - $guard}] $chop_period [lindex $states 0] $band]
    set settle_reset [measure::settle_time $times $vout $t_reset [expr {$t_set2 - $guard}] $chop_period [lindex $states 1] $band]
    set settle_set [measure::settle_time $times $vout $t_set2 $t_end $chop_period [lindex $states 2] $band]
    figure start_recover_us [expr {1e6 * $recover}]
    figure settle_reset_us [expr {1e6 * $settle_reset}]
    figure settle_set_us [expr {1e6 * $settle_set}]
    figure flip_settle_us [expr {1e6 * max($settle_reset, $settle_set)}]

    # strap current held in the wrong state before the set, at 1 mA/G
    figure wrong_state_ma [expr {[measure::period_mean $times $vout [expr {$t_set - $guard}] $chop_period $window_periods] / $target_slope}]
}

# Over-range case: a field step past the range and back, FLIP from the sequencer.
# The output before the step is the set state's last whole periods; after the return it is
# the fresh set's, so both carry the same offsets.
proc task_overrange {} {
    global chop_period target_slope
    set columns [measure::read_columns [wave_file overrange.txt]]
    foreach name {field vout flip ovr} {
        if {![dict exists $columns $name]} {
            error "overrange: overrange.txt has no column $name"
        }
    }
    set times [dict get $columns time]
    set vout [dict get $columns vout]
    set field [dict get $columns field]
    set t_end [lindex $times end]
    set window_periods 4
    set guard 1e-6

    # field step and return at mid-height
    set low [tcl::mathfunc::min {*}$field]
    set high [tcl::mathfunc::max {*}$field]
    if {$high - $low < 1.0} {
        error "overrange: the field never steps ([format %.4g $low] to [format %.4g $high] G)"
    }
    set steps [measure::crossings $times $field [expr {($low + $high) / 2.0}]]
    if {[lmap edge $steps {lindex $edge 1}] ne {rise fall}} {
        error "overrange: the field must step up and back once, it gave '[lmap edge $steps {lindex $edge 1}]'"
    }
    lassign [lmap edge $steps {lindex $edge 0}] t_step t_return

    # logic edges at half the logic high level
    set level [expr {[tcl::mathfunc::max {*}[dict get $columns flip]] / 2.0}]
    if {$level <= 0} {
        error "overrange: FLIP never rises"
    }
    set ovr_edges [measure::crossings $times [dict get $columns ovr] $level]
    set flip_edges [measure::crossings $times [dict get $columns flip] $level]
    set ovr_rise [first_edge $ovr_edges rise $t_step]
    set ovr_fall [first_edge $ovr_edges fall $t_return]
    if {$ovr_rise eq "" || $ovr_rise > $t_return} {
        error "overrange: OVR does not rise during the over-range"
    }
    if {$ovr_fall eq ""} {
        error "overrange: OVR does not fall after the field's return"
    }
    figure ovr_rise_us [expr {1e6 * ($ovr_rise - $t_step)}]
    figure ovr_fall_us [expr {1e6 * ($ovr_fall - $t_return)}]

    # the set state before the step, then the fresh set after the return
    set index 0
    if {[measure::sample_at $times [dict get $columns flip] [expr {$t_step - $guard}] index] < $level} {
        error "overrange: FLIP is not high before the step"
    }
    set t_fresh [first_edge $flip_edges rise $ovr_fall]
    if {$t_fresh eq ""} {
        error "overrange: no fresh set after OVR falls"
    }
    set fresh_sets 0
    foreach edge $flip_edges {
        lassign $edge t kind
        if {$kind eq "rise" && $t > $t_return} {
            incr fresh_sets
        }
    }
    figure fresh_sets $fresh_sets
    figure fresh_set_us [expr {1e6 * ($t_fresh - $ovr_fall)}]
    set t_next [first_edge $flip_edges fall $t_fresh]
    set t_after [expr {($t_next eq "" ? $t_end : $t_next) - $guard}]
    if {$t_after - $t_fresh < 2 * $window_periods * $chop_period} {
        error "overrange: the fresh set state of [format %.4g [expr {1e6 * ($t_after - $t_fresh)}]] us is too short to settle and measure"
    }
    set before [measure::period_mean $times $vout [expr {$t_step - $guard}] $chop_period $window_periods]
    set after [measure::period_mean $times $vout $t_after $chop_period $window_periods]
    figure before_g [expr {$before / $target_slope}]
    figure after_g [expr {$after / $target_slope}]
    figure return_mg [expr {1e3 * ($after - $before) / $target_slope}]
}

# Time of the first edge of a kind after t, or an empty string
proc first_edge {edges kind t} {
    foreach edge $edges {
        lassign $edge t_edge edge_kind
        if {$edge_kind eq $kind && $t_edge > $t} {
            return $t_edge
        }
    }
    return ""
}

# Set and reset pulses, one for each FLIP edge, with the output stage's switching
# A gate counts as off below 0.3 V of gate-source drive, 0.15 V under the hv
# devices' lowest threshold (0.45 V at 100 nA/um, ff at 85 C), where each output
# device carries under 0.1 mA at full drain voltage. The crowbar charge is taken over
# the first microsecond of each edge, long after both gates have switched. The logic
# supply pins' excursions against the board are taken over the same span.
proc task_pulse {} {
    set columns [measure::read_columns [wave_file sr_pulse.txt]]
    foreach name {flip vsupply isr vgsn vsgp ip in dvdd dvss} {
        if {![dict exists $columns $name]} {
            error "pulse: sr_pulse.txt has no column $name"
        }
    }
    set times [dict get $columns time]
    set currents [dict get $columns isr]
    set off_level 0.3
    set pulse_level 0.5
    set edge_span 1e-6

    # find the FLIP edges
    set level [expr {[lindex [dict get $columns vsupply] end] / 2.0}]
    set edges [measure::crossings $times [dict get $columns flip] $level]
    set kinds [lmap edge $edges {lindex $edge 1}]
    if {"rise" ni $kinds || "fall" ni $kinds} {
        error "pulse: FLIP needs a rising and a falling edge, found [llength $edges] edges"
    }

    # crowbar current, the lesser of the two output channel currents
    set crowbar {}
    foreach p [dict get $columns ip] n [dict get $columns in] {
        lappend crowbar [expr {min(abs($p), abs($n))}]
    }

    set figures [dict create]
    set excursions [dict create]
    foreach edge $edges next [lrange $edges 1 end] {
        lassign $edge t_edge direction
        set t_next [expr {$next eq "" ? [lindex $times end] : [lindex $next 0]}]
        if {$direction eq "rise"} {
            set kind set
            set sign 1.0
            set going_off vgsn
            set going_on vsgp
        } else {
            set kind reset
            set sign -1.0
            set going_off vsgp
            set going_on vgsn
        }

        # peak in the pulse's own direction, then the largest current against it
        set peak -Inf
        set t_peak $t_edge
        foreach t $times i $currents {
            if {$t >= $t_edge && $t <= $t_next && $sign * $i > $peak} {
                set peak [expr {$sign * $i}]
                set t_peak $t
            }
        }
        set reverse 0.0
        foreach t $times i $currents {
            if {$t >= $t_peak && $t <= $t_next} {
                set reverse [expr {max($reverse, -$sign * $i)}]
            }
        }
        set above [pulse_time_above $times $currents $sign $pulse_level $t_edge $t_next]

        # dead time from the one gate's turn-off to the other's turn-on
        set t_off [pulse_first_crossing $times [dict get $columns $going_off] $off_level fall $t_edge $t_next]
        set t_on [pulse_first_crossing $times [dict get $columns $going_on] $off_level rise $t_edge $t_next]
        set charge [measure::integral $times $crowbar $t_edge [expr {min($t_edge + $edge_span, $t_next)}]]

        dict lappend figures peak_$kind $peak
        dict lappend figures above_$kind $above
        dict lappend figures reverse_$kind $reverse
        dict lappend figures dead_$kind [expr {$t_on - $t_off}]
        dict lappend figures crowbar_$kind $charge

        # supply pins against the board over the same span
        foreach pin {vdd vss} {
            set swing [pulse_excursion $times [dict get $columns d$pin] $t_edge [expr {min($t_edge + $edge_span, $t_next)}]]
            dict set excursions ${pin}_$kind $swing
        }
    }

    # each edge kind, then the worse of the two
    foreach {name scale unit worst} {peak 1.0 a min above 1e6 us min reverse 1e3 ma max \
            dead 1e9 ns min crowbar 1e9 nc max} {
        set both {}
        foreach kind {set reset} {
            set value [tcl::mathfunc::$worst {*}[dict get $figures ${name}_$kind]]
            figure ${name}_${kind}_$unit [expr {$scale * $value}]
            lappend both $value
        }
        figure ${name}_$unit [expr {$scale * [tcl::mathfunc::$worst {*}$both]}]
    }

    # signed excursion of each pin, then the larger of the two edges
    foreach pin {vdd vss} {
        set worst 0.0
        foreach kind {set reset} {
            set swing [dict get $excursions ${pin}_$kind]
            figure ${pin}_${kind}_mv [expr {1e3 * $swing}]
            if {abs($swing) > abs($worst)} {
                set worst $swing
            }
        }
        figure ${pin}_mv [expr {1e3 * $worst}]
    }
}

# Deviation of largest magnitude within a window, with its sign
proc pulse_excursion {times values t_start t_end} {
    set worst 0.0
    set found 0
    foreach t $times v $values {
        if {$t >= $t_start && $t <= $t_end} {
            incr found
            if {abs($v) > abs($worst)} {
                set worst $v
            }
        }
    }
    if {$found == 0} {
        error "pulse: no samples between [format %.4g $t_start] and [format %.4g $t_end] s"
    }
    return $worst
}

# Time a signed wave spends beyond a level within a window
proc pulse_time_above {times values sign level t_start t_end} {
    set total 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t0 < $t_start || $t1 > $t_end || $t1 <= $t0} {
            continue
        }
        set a [expr {$sign * $v0 - $level}]
        set b [expr {$sign * $v1 - $level}]
        if {$a >= 0 && $b >= 0} {
            set total [expr {$total + $t1 - $t0}]
        } elseif {$a > 0 || $b > 0} {
            set total [expr {$total + ($t1 - $t0) * max($a, $b) / abs($b - $a)}]
        }
    }
    return $total
}

# First crossing of a level in one direction within a window
proc pulse_first_crossing {times values level direction t_start t_end} {
    foreach crossing [measure::crossings $times $values $level] {
        lassign $crossing t kind
        if {$kind eq $direction && $t > $t_start && $t < $t_end} {
            return $t
        }
    }
    error "pulse: a gate never turns [expr {$direction eq "rise" ? "on" : "off"}] between [format %.4g $t_start] and [format %.4g $t_end] s"
}

# Tasks separated by "+"
set run_dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
set tasks {}
set current {}
foreach word $argv {
    if {$word eq "+"} {
        lappend tasks $current
        set current {}
    } else {
        lappend current $word
    }
}
lappend tasks $current
if {$tasks eq {{}}} {
    puts stderr "usage: bench_post.tcl TASK ARGS \[+ TASK ARGS ...\]"
    exit 2
}
foreach task $tasks {
    set command [lindex $task 0]
    if {[info procs task_$command] eq ""} {
        puts stderr "bench_post: no task '$command'"
        exit 2
    }
    if {[catch {task_$command {*}[lrange $task 1 end]} message]} {
        puts stderr "bench_post: $message"
        exit 1
    }
}
