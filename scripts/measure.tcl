# Waveform measurements

package require Tcl 8.6
package provide demflux::measure 1.0

namespace eval ::measure {
    namespace export read_columns period_mean plateaus line_fit nonlinearity step_bandwidth \
        loop_records loop_gain loop_margin crossings harmonic tone_response falls_to settle_time
}

# Read a whitespace table with one header line of names
proc ::measure::read_columns {path} {
    if {![file readable $path]} {
        error "measure: no waveform file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "measure: $path holds too few lines"
    }
    set names {}
    foreach name [regexp -all -inline {\S+} [lindex $lines 0]] {
        # a complex vector comes as two columns of one name
        if {[llength $names] > 0 && [lindex $names end] eq $name} {
            lset names end $name.re
            lappend names $name.im
        } else {
            lappend names $name
        }
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "measure: $path line $row has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "measure: $path line $row: '$value' is no number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Check a time axis against its values
proc ::measure::check_wave {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: time and value lists differ in length or are too short"
    }
    set previous -Inf
    foreach t $times value $values {
        if {![string is double -strict $t] || ![string is double -strict $value]} {
            error "measure: non-numeric sample '$t' '$value'"
        }
        if {$t < $previous} {
            error "measure: time goes backwards at $t"
        }
        set previous $t
    }
}

# Value at time t by linear interpolation, from index hint onwards
proc ::measure::sample_at {times values t hintName} {
    upvar 1 $hintName index
    set last [expr {[llength $times] - 1}]
    while {$index < $last - 1 && [lindex $times $index+1] < $t} {
        incr index
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 <= $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Integral of the piecewise-linear wave over [ta, tb]
proc ::measure::integral {times values ta tb} {
    if {$ta < [lindex $times 0] || $tb > [lindex $times end] || $tb <= $ta} {
        error "measure: window $ta to $tb lies outside the record [lindex $times 0] to [lindex $times end]"
    }
    set index 0
    set va [sample_at $times $values $ta index]
    set sum 0.0
    set t_prev $ta
    set v_prev $va
    set count [llength $times]
    for {set k [expr {$index + 1}]} {$k < $count && [lindex $times $k] < $tb} {incr k} {
        set t [lindex $times $k]
        set v [lindex $values $k]
        set sum [expr {$sum + 0.5 * ($v + $v_prev) * ($t - $t_prev)}]
        set t_prev $t
        set v_prev $v
    }
    set vb [sample_at $times $values $tb index]
    return [expr {$sum + 0.5 * ($vb + $v_prev) * ($tb - $t_prev)}]
}

# Mean over count whole periods ending at t_end
proc ::measure::period_mean {times values t_end period count} {
    check_wave $times $values
    if {$period <= 0 || $count < 1} {
        error "measure: period $period and count $count must be positive"
    }
    set span [expr {$period * $count}]
    return [expr {[integral $times $values [expr {$t_end - $span}] $t_end] / $span}]
}

# Intervals over which a stepped input holds still
proc ::measure::plateaus {times values {tolerance 1e-9} {min_length 0.0}} {
    check_wave $times $values
    set result {}
    set start [lindex $times 0]
    set level [lindex $values 0]
    set previous $start
    foreach t [lrange $times 1 end] value [lrange $values 1 end] {
        if {abs($value - $level) > $tolerance} {
            if {$previous - $start > $min_length} {
                lappend result [list $start $previous $level]
            }
            set start $t
            set level $value
        }
        set previous $t
    }
    if {$previous - $start > $min_length} {
        lappend result [list $start $previous $level]
    }
    return $result
}

# Least-squares line y = slope x + intercept
proc ::measure::line_fit {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count < 2} {
        error "measure: a line fit needs two or more pairs"
    }
    set sx 0.0; set sy 0.0
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "measure: non-numeric point '$x' '$y'"
        }
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0.0} {
        error "measure: a line fit needs two or more distinct x"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# Largest distance from the best-fit line, in percent of full scale
proc ::measure::nonlinearity {xs ys full_scale} {
    if {$full_scale <= 0} {
        error "measure: full scale must be positive"
    }
    lassign [line_fit $xs $ys] slope intercept
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - $slope * $x - $intercept))}]
    }
    return [expr {100.0 * $worst / $full_scale}]
}

# -3 dB bandwidth of a step response that carries ripple at 1/period.
# A moving average over one period removes the ripple; its sinc is divided
# out again. With e(t) = s(t) - 1, H(f) = 1 + j w Int e(t) exp(-j w t) dt.
proc ::measure::step_bandwidth {times values t_step period {settle_periods 4}} {
    check_wave $times $values
    set t_first [lindex $times 0]
    set t_last [lindex $times end]
    if {$t_step - $settle_periods * $period < $t_first} {
        error "measure: the record starts too late before the step"
    }
    if {$t_last - $t_step < 4 * $settle_periods * $period} {
        error "measure: the record ends too soon after the step"
    }
    set before [period_mean $times $values $t_step $period $settle_periods]
    set after [period_mean $times $values $t_last $period $settle_periods]
    set height [expr {$after - $before}]
    if {abs($height) <= 1e-9 * max(abs($before), abs($after)) + 1e-15} {
        error "measure: the step response does not move"
    }

    # averaged, normalised error on a uniform grid
    set step_count 4000
    set dt [expr {($t_last - $t_step) / $step_count}]
    set error_wave {}
    set cumulative [cumulative_integral $times $values]
    for {set k 0} {$k <= $step_count} {incr k} {
        set t [expr {$t_step + $k * $dt}]
        set mean [expr {([cumulative_at $times $cumulative $values $t] \
            - [cumulative_at $times $cumulative $values [expr {$t - $period}]]) / $period}]
        lappend error_wave [expr {($mean - $before) / $height - 1.0}]
    }

    # scan upward for the first -3 dB crossing
    set target [expr {1.0 / sqrt(2.0)}]
    set f_max [expr {0.9 / $period}]
    set f [expr {0.01 / $period}]
    set previous_f $f
    set previous_gain [response_gain $error_wave $dt $f $period]
    while {$f < $f_max} {
        set f [expr {$f * 1.01}]
        set gain [response_gain $error_wave $dt $f $period]
        if {$gain < $target} {
            set fraction [expr {($previous_gain - $target) / ($previous_gain - $gain)}]
            return [expr {$previous_f + $fraction * ($f - $previous_f)}]
        }
        set previous_f $f
        set previous_gain $gain
    }
    error "measure: no -3 dB point below [expr {$f_max / 1e3}] kHz"
}

# Running integral at each sample
proc ::measure::cumulative_integral {times values} {
    set result [list 0.0]
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        lappend result $sum
    }
    return $result
}

# Running integral at any time, by bisection
proc ::measure::cumulative_at {times cumulative values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set v0 [lindex $values $low]
    set t1 [lindex $times $high]
    set v1 [lindex $values $high]
    set v [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) : $v0}]
    return [expr {[lindex $cumulative $low] + 0.5 * ($v0 + $v) * ($t - $t0)}]
}

# |H(f)| from the error wave, corrected for the moving average
proc ::measure::response_gain {error_wave dt f period} {
    set omega [expr {2.0 * acos(-1.0) * $f}]
    set re 0.0
    set im 0.0
    set k 0
    set last [expr {[llength $error_wave] - 1}]
    foreach e $error_wave {
        set weight [expr {($k == 0 || $k == $last) ? 0.5 : 1.0}]
        set phase [expr {$omega * $k * $dt}]
        set re [expr {$re + $weight * $e * cos($phase)}]
        set im [expr {$im - $weight * $e * sin($phase)}]
        incr k
    }
    set re [expr {$re * $dt}]
    set im [expr {$im * $dt}]

    # 1 + j w (re + j im)
    set h_re [expr {1.0 - $omega * $im}]
    set h_im [expr {$omega * $re}]
    set x [expr {acos(-1.0) * $f * $period}]
    set sinc [expr {sin($x) / $x}]
    return [expr {hypot($h_re, $h_im) / abs($sinc)}]
}

# Loop gain from a double injection at one break point, as magnitudes and unwrapped
# phases in degrees. Run 1 drives a series source from the loop's output side to its
# input side; run 2 injects 1 A into the output side. With Tv = -v_out/v_in and
# Ti = 1/i_forward - 1, T = (Tv Ti - 1) / (Tv + Ti + 2).
proc ::measure::loop_gain {freqs v_out v_in i_forward} {
    set count [llength $freqs]
    if {$count < 3 || [llength $v_out] != $count || [llength $v_in] != $count
            || [llength $i_forward] != $count} {
        error "measure: loop data of unequal or too short length"
    }
    set magnitudes {}
    set phases {}
    set unwrap 0.0
    set previous_phase {}
    set pi [expr {acos(-1.0)}]
    foreach f $freqs vo $v_out vi $v_in fwd $i_forward {
        foreach pair [list $vo $vi $fwd] {
            if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]
                    || ![string is double -strict [lindex $pair 1]]} {
                error "measure: '$pair' at $f Hz is no complex number"
            }
        }
        set tv [complex_neg [complex_div $vo $vi]]
        set ti [complex_sub [complex_div {1.0 0.0} $fwd] {1.0 0.0}]
        set numerator [complex_sub [complex_mul $tv $ti] {1.0 0.0}]
        set denominator [complex_add [complex_add $tv $ti] {2.0 0.0}]
        lassign [complex_div $numerator $denominator] re im
        set phase [expr {atan2($im, $re)}]
        if {$previous_phase ne ""} {
            set jump [expr {$phase - $previous_phase}]
            if {$jump > $pi} { set unwrap [expr {$unwrap - 2.0 * $pi}] }
            if {$jump < -$pi} { set unwrap [expr {$unwrap + 2.0 * $pi}] }
        }
        set previous_phase $phase
        lappend magnitudes [expr {hypot($re, $im)}]
        lappend phases [expr {($phase + $unwrap) * 180.0 / $pi}]
    }
    return [list $magnitudes $phases]
}

# Both runs of a double injection from their files: frequencies and complex lists
proc ::measure::loop_records {voltage_path current_path} {
    set voltages [read_columns $voltage_path]
    set currents [read_columns $current_path]
    set freqs [dict get $voltages frequency]
    if {$freqs ne [dict get $currents frequency]} {
        error "measure: $voltage_path and $current_path differ in frequency"
    }
    set v_out {}; set v_in {}; set i_forward {}
    foreach a [dict get $voltages vout.re] b [dict get $voltages vout.im] \
            c [dict get $voltages vin.re] d [dict get $voltages vin.im] \
            e [dict get $currents ifwd.re] g [dict get $currents ifwd.im] {
        lappend v_out [list $a $b]
        lappend v_in [list $c $d]
        lappend i_forward [list $e $g]
    }
    return [list $freqs $v_out $v_in $i_forward]
}

# Phase margin and crossover of the loop gain
proc ::measure::loop_margin {freqs v_out v_in i_forward} {
    lassign [loop_gain $freqs $v_out $v_in $i_forward] magnitudes phases
    set count [llength $freqs]
    if {[lindex $magnitudes 0] <= 1.0} {
        error "measure: the loop gain is below 1 at the lowest frequency"
    }
    for {set k 1} {$k < $count} {incr k} {
        set m1 [lindex $magnitudes $k]
        if {$m1 <= 1.0} {
            set m0 [lindex $magnitudes $k-1]
            set f0 [lindex $freqs $k-1]
            set f1 [lindex $freqs $k]
            set fraction [expr {log($m0) / (log($m0) - log($m1))}]
            set f_cross [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
            set p0 [lindex $phases $k-1]
            set p1 [lindex $phases $k]
            set phase [expr {$p0 + $fraction * ($p1 - $p0)}]
            # a margin lies in (-180, 180]: positive feedback reads negative
            set margin [expr {fmod(180.0 + $phase, 360.0)}]
            if {$margin > 180.0} { set margin [expr {$margin - 360.0}] }
            if {$margin <= -180.0} { set margin [expr {$margin + 360.0}] }
            return [list $f_cross $margin]
        }
    }
    error "measure: the loop gain never falls to 1"
}

# Complex arithmetic on {re im} pairs
proc ::measure::complex_add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc ::measure::complex_sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}
proc ::measure::complex_neg {a} {
    list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]
}
proc ::measure::complex_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc ::measure::complex_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "measure: division by a zero complex number"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

# Times where a wave crosses a level, each with its direction (rise or fall)
proc ::measure::crossings {times values level} {
    check_wave $times $values
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {($v0 < $level && $v1 >= $level) || ($v0 >= $level && $v1 < $level)} {
            set t [expr {$v1 == $v0 ? $t1 : $t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            lappend result [list $t [expr {$v1 >= $level ? "rise" : "fall"}]]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# Amplitude of harmonic n of f over count whole periods ending at the record's end
proc ::measure::harmonic {times values frequency n count} {
    check_wave $times $values
    set span [expr {$count / double($frequency)}]
    set t_end [lindex $times end]
    set t_start [expr {$t_end - $span}]
    if {$t_start < [lindex $times 0]} {
        error "measure: the record is shorter than $count periods"
    }
    set omega [expr {2.0 * acos(-1.0) * $frequency * $n}]
    set cosines {}
    set sines {}
    foreach t $times v $values {
        lappend cosines [expr {$v * cos($omega * $t)}]
        lappend sines [expr {$v * sin($omega * $t)}]
    }
    set a [expr {2.0 / $span * [integral $times $cosines $t_start $t_end]}]
    set b [expr {2.0 / $span * [integral $times $sines $t_start $t_end]}]
    return [expr {hypot($a, $b)}]
}

# Gain and phase of an output against its input at one tone, from records of slot means
# Both records are means over the same slots, whose ends are the times, so the slot
# averaging cancels in the ratio. The sums run over the slots that end after t_start and
# must span whole tone cycles. A lagging output reads a negative phase.
proc ::measure::tone_response {times inputs outputs frequency t_start slot} {
    if {[llength $times] != [llength $inputs] || [llength $times] != [llength $outputs]} {
        error "measure: tone records of unequal length"
    }
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set ic 0.0; set is 0.0; set oc 0.0; set os 0.0
    set count 0
    foreach t $times input $inputs output $outputs {
        if {$t <= $t_start + 1e-12} {
            continue
        }
        set centre [expr {$t - 0.5 * $slot}]
        set c [expr {cos($omega * $centre)}]
        set s [expr {sin($omega * $centre)}]
        set ic [expr {$ic + $input * $c}]
        set is [expr {$is + $input * $s}]
        set oc [expr {$oc + $output * $c}]
        set os [expr {$os + $output * $s}]
        incr count
    }
    set cycles [expr {$count * $slot * $frequency}]
    if {$count < 4 || abs($cycles - round($cycles)) > 1e-6 * max(1.0, $cycles)} {
        error "measure: the tone window holds $cycles cycles, a whole number of one or more is needed"
    }
    set power [expr {$ic * $ic + $is * $is}]
    if {$power <= 0.0} {
        error "measure: no input tone at $frequency Hz"
    }
    set re [expr {($oc * $ic + $os * $is) / $power}]
    set im [expr {($oc * $is - $os * $ic) / $power}]
    return [list [expr {hypot($re, $im)}] [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]]
}

# First frequency where a gain in dB falls to a level, interpolated in log frequency
proc ::measure::falls_to {freqs gains level} {
    if {[llength $freqs] != [llength $gains] || [llength $freqs] < 2} {
        error "measure: response lists of unequal or too short length"
    }
    if {[lindex $gains 0] <= $level} {
        error "measure: the response starts at or below $level dB"
    }
    for {set k 1} {$k < [llength $freqs]} {incr k} {
        set g1 [lindex $gains $k]
        if {$g1 <= $level} {
            set f0 [lindex $freqs $k-1]
            set f1 [lindex $freqs $k]
            set g0 [lindex $gains $k-1]
            return [expr {exp(log($f0) + ($level - $g0) / ($g1 - $g0) * (log($f1) - log($f0)))}]
        }
    }
    return ""
}

# Time from t_start until the one-period running mean stays within band of settled,
# up to t_end. The mean is read on a grid of a twentieth of a period, its window wholly
# after t_start, so the answer is at least one period. A mean still outside the band at
# t_end gives t_end - t_start.
proc ::measure::settle_time {times values t_start t_end period settled band} {
    check_wave $times $values
    if {$period <= 0 || $band <= 0} {
        error "measure: period $period and band $band must be positive"
    }
    if {$t_start < [lindex $times 0] || $t_end > [lindex $times end] || $t_end - $t_start < $period} {
        error "measure: settling window $t_start to $t_end does not fit the record"
    }
    set cumulative [cumulative_integral $times $values]
    set grid [expr {$period / 20.0}]
    set last_out [expr {$t_start + $period}]
    for {set t [expr {$t_start + $period}]} {$t <= $t_end + 1e-6 * $grid} {set t [expr {$t + $grid}]} {
        set t [expr {min($t, $t_end)}]
        set mean [expr {([cumulative_at $times $cumulative $values $t] \
            - [cumulative_at $times $cumulative $values [expr {$t - $period}]]) / $period}]
        if {abs($mean - $settled) > $band} {
            set last_out $t
        }
    }
    return [expr {$last_out - $t_start}]
}
