# Bench figure script tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] demflux_post_[pid]]
file mkdir $work
set pi [expr {acos(-1.0)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Run the script on the work folder; return its figures, or fail
proc post {args} {
    global root work env
    set env(SIGNOFF_DIR) $work
    set output [exec tclsh [file join $root scripts bench_post.tcl] {*}$args 2>@1]
    set figures [dict create]
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $key $value
    }
    return $figures
}

proc write_table {name header rows} {
    global work
    set channel [open [file join $work $name] w]
    puts $channel $header
    foreach row $rows {
        puts $channel $row
    }
    close $channel
}

# Chopper ripple: a 100 kHz triangle
proc triangle {t} {
    set phase [expr {fmod($t, 10e-6) / 10e-6}]
    expr {$phase < 0.5 ? 4.0 * $phase - 1.0 : 3.0 - 4.0 * $phase}
}

# Five plateaus, output = slope H + bow H^3 + ripple
proc write_loop_dc {slope bow} {
    set rows {}
    set levels {-2 -1 0 1 2}
    for {set k 0} {$k <= 25000} {incr k} {
        set t [expr {$k * 20e-9}]
        set index [expr {min(4, int($t / 100e-6))}]
        set h [lindex $levels $index]
        set out [expr {$slope * $h + $bow * $h ** 3 + 0.02 * [triangle $t]}]
        set vint [expr {0.1 * $h + 0.01 * [triangle $t]}]
        lappend rows "$t $h $out $vint"
    }
    write_table loop_dc.txt "time field vout vint" $rows
}

test loop-dc-gain-error {1 % high slope, no bow} -body {
    write_loop_dc 0.2525 0.0
    set figures [post loop_dc]
    list [near [dict get $figures sens_err_pct] 1.0 0.01] \
        [near [dict get $figures nonlin_pctfs] 0.0 0.001] \
        [near [dict get $figures int_peak_v] 0.21 0.001]
} -result {1 1 1}

test loop-dc-low-slope {a falling slope reads a large negative error} -body {
    write_loop_dc -0.25 0.0
    near [dict get [post loop_dc] sens_err_pct] -200.0 0.01
} -result 1

test loop-dc-bow {a cubic bow: 0.6 % of 4 x bow over the full scale} -body {
    write_loop_dc 0.25 0.001
    # residual 0.024 x 0.1 of a 0.5 V full scale
    near [dict get [post loop_dc] nonlin_pctfs] 0.48 0.005
} -result 1

test loop-dc-few-points {three plateaus are too few} -body {
    set rows {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k * 100e-9}]
        lappend rows "$t [expr {int($t / 100e-6)}] 0.1 0.0"
    }
    write_table loop_dc.txt "time field vout vint" $rows
    post loop_dc
} -returnCodes error -match glob -result {*plateaus found*}

test loop-dc-missing {no waveform file fails} -body {
    file delete [file join $work loop_dc.txt]
    post loop_dc
} -returnCodes error -match glob -result {*no waveform file*}

test loop-offset-known {100 uV under ripple} -body {
    set rows {}
    for {set k 0} {$k <= 15000} {incr k} {
        set t [expr {$k * 20e-9}]
        lappend rows "$t [expr {100e-6 + 50e-6 * [triangle $t]}] [expr {-30e-6 + 5e-6 * [triangle $t]}]"
    }
    write_table loop_offset.txt "time vbridge vterminal" $rows
    set figures [post loop_offset]
    list [near [dict get $figures offset_uv] 100.0 0.05] [near [dict get $figures terminal_uv] -30.0 0.05]
} -result {1 1}

test loop-offset-garbled {a garbled line fails} -body {
    write_table loop_offset.txt "time vbridge vterminal" {"0 1 2" "1e-6 1 -" "2e-6 1 2"}
    post loop_offset
} -returnCodes error -match glob -result {*no number*}

test step-bandwidth-script {25 kHz first-order step} -body {
    set tau [expr {1.0 / (2.0 * $pi * 25e3)}]
    set rows {}
    for {set k 0} {$k <= 20000} {incr k} {
        set t [expr {$k * 20e-9}]
        set h [expr {$t < 100e-6 ? 0.0 : 0.2}]
        set out [expr {$t < 100e-6 ? 0.0 : 0.05 * (1.0 - exp(-($t - 100e-6) / $tau))}]
        lappend rows "$t $h [expr {$out + 0.01 * [triangle $t]}]"
    }
    write_table step.txt "time field vout" $rows
    near [dict get [post step bw_khz] bw_khz] 25.0 0.5
} -result 1

# Loop files from an ideal loop of known margin
proc write_loop {name gain_scale pole_hz} {
    global pi
    set zo 100.0
    set zi 1000.0
    set v_rows {}
    set i_rows {}
    for {set k 0} {$k <= 300} {incr k} {
        set f [expr {1e3 * 10 ** ($k / 50.0)}]
        set w [expr {2.0 * $pi * $f}]
        set p [expr {2.0 * $pi * $pole_hz}]
        set a [measure::complex_div [list $gain_scale 0.0] \
            [measure::complex_mul [list 0.0 $w] [list 1.0 [expr {$w / $p}]]]]
        set den [measure::complex_add [measure::complex_add {1.0 0.0} $a] [list [expr {$zo / $zi}] 0.0]]
        set vin [measure::complex_div {1.0 0.0} $den]
        set vout [measure::complex_sub $vin {1.0 0.0}]
        set admittance [measure::complex_add [list [expr {1.0 / $zi}] 0.0] \
            [measure::complex_div [measure::complex_add $a {1.0 0.0}] [list $zo 0.0]]]
        set fwd [measure::complex_div [measure::complex_div {1.0 0.0} $admittance] [list $zi 0.0]]
        lappend v_rows "$f [join $vout] [join $vin]"
        lappend i_rows "$f [join $fwd]"
    }
    write_table loop_${name}_v.txt "frequency vout vout vin vin" $v_rows
    write_table loop_${name}_i.txt "frequency ifwd ifwd" $i_rows
}

test loop-two-breaks {two loops, 45 and 60 deg, each under its own names} -body {
    set wc [expr {2.0 * $pi * 1e6}]
    write_loop a [expr {$wc * sqrt(2.0) * 1.1}] 1e6
    write_loop b [expr {$wc * 2.0 / sqrt(3.0) * 1.1}] [expr {1e6 * sqrt(3.0)}]
    set figures [post loop pm_deg:a cm_pm_deg:b]
    list [near [dict get $figures pm_a_deg] 45.0 0.3] [near [dict get $figures pm_b_deg] 60.0 0.3] \
        [near [dict get $figures cm_pm_deg] 60.0 0.3] [near [dict get $figures fc_a_khz] 1000.0 10.0]
} -result {1 1 1 1}

test loop-chained {two tasks in one call} -body {
    set figures [post step bw_khz + loop pm_deg:a]
    list [dict exists $figures bw_khz] [dict exists $figures pm_deg]
} -result {1 1}

test loop-missing-run {a loop without its current run fails} -body {
    file delete [file join $work loop_b_i.txt]
    post loop pm_deg:b
} -returnCodes error -match glob -result {*no waveform file*}

test unknown-task {an unknown task fails} -body {
    post spectrum
} -returnCodes error -match glob -result {*no task*}

test power-known {3 mA supply less a rectified 0.2 mA strap ripple at 3.3 V} -body {
    set rows {}
    for {set k 0} {$k <= 10000} {incr k} {
        set t [expr {$k * 20e-9}]
        set strap [expr {0.4e-3 * [triangle $t]}]
        lappend rows "$t [expr {3e-3 + abs($strap)}] $strap 3.3"
    }
    write_table power.txt "time idd istrap vsupply" $rows
    set figures [post power]
    list [near [dict get $figures p_mw] 9.9 0.01] [near [dict get $figures istrap_ma] 0.2 0.002]
} -result {1 1}

test power-missing-column {a file without the strap current fails} -body {
    write_table power.txt "time idd vsupply" {"0 1 3.3" "1e-4 1 3.3" "2e-4 1 3.3"}
    post power
} -returnCodes error -match glob -result {*istrap*}

test offset-shift {a shift of -100 uV between two runs, in order b minus a} -body {
    foreach {name level} {loop_offset_a.txt 20e-6 loop_offset_b.txt -80e-6} {
        set rows {}
        for {set k 0} {$k <= 15000} {incr k} {
            set t [expr {$k * 20e-9}]
            lappend rows "$t [expr {$level + 30e-6 * [triangle $t]}] 0.0"
        }
        write_table $name "time vbridge vterminal" $rows
    }
    set figures [post offset_shift]
    list [near [dict get $figures shift_uv] -100.0 0.05] [near [dict get $figures offset_a_uv] 20.0 0.05]
} -result {1 1}

test offset-shift-missing {a missing second run fails} -body {
    file delete [file join $work loop_offset_b.txt]
    post offset_shift
} -returnCodes error -match glob -result {*no waveform file*}

# Clock lines as breakpoints; every line sampled at the union of them
proc write_clock {gap_rise gap_fall skew {stuck_ph2 0}} {
    set lines {ph1 {} ph1b {} ph2 {} ph2b {}}
    set edge 1e-9
    set high 3.3
    foreach line {ph1 ph1b ph2 ph2b} {
        dict set lines $line [list [list 0.0 [expr {$line in {ph1b ph2} ? $high : 0.0}]]]
    }
    for {set k 1} {$k <= 4} {incr k} {
        set t0 [expr {$k * 10e-6}]
        set events [list \
            ph2 [expr {$t0 + 100e-9}] 0.0 \
            ph2b [expr {$t0 + 100e-9}] $high \
            ph1 [expr {$t0 + 100e-9 + $gap_rise}] $high \
            ph1b [expr {$t0 + 100e-9 + $gap_rise + $skew}] 0.0 \
            ph1 [expr {$t0 + 5.1e-6}] 0.0 \
            ph1b [expr {$t0 + 5.1e-6}] $high \
            ph2 [expr {$t0 + 5.1e-6 + $gap_fall}] $high \
            ph2b [expr {$t0 + 5.1e-6 + $gap_fall}] 0.0]
        foreach {line t level} $events {
            if {$stuck_ph2 && $line eq "ph2"} { continue }
            set points [dict get $lines $line]
            set previous [lindex $points end 1]
            lappend points [list $t $previous] [list [expr {$t + $edge}] $level]
            dict set lines $line $points
        }
    }
    set grid {}
    dict for {line points} $lines {
        foreach point $points { lappend grid [lindex $point 0] }
    }
    lappend grid 50e-6
    set grid [lsort -real -unique $grid]
    set rows {}
    foreach t $grid {
        set row [list $t]
        foreach line {ph1 ph1b ph2 ph2b} {
            set points [dict get $lines $line]
            set value [lindex $points end 1]
            for {set k 0} {$k < [llength $points] - 1} {incr k} {
                lassign [lindex $points $k] ta va
                lassign [lindex $points $k+1] tb vb
                if {$t >= $ta && $t <= $tb} {
                    set value [expr {$tb == $ta ? $vb : $va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
                    break
                }
            }
            lappend row $value
        }
        lappend row $high
        lappend rows $row
    }
    write_table clock.txt "time ph1 ph1b ph2 ph2b vsupply" $rows
}

test gaps-known {7 ns at the rising edge, 12 ns at the falling edge, 0.5 ns skew} -body {
    write_clock 7e-9 12e-9 0.5e-9
    set figures [post gaps]
    list [near [dict get $figures gap_ns] 7.0 0.01] [near [dict get $figures gap_rise_ns] 7.0 0.01] \
        [near [dict get $figures gap_fall_ns] 12.0 0.01] [near [dict get $figures skew_ns] 0.5 0.01] \
        [near [dict get $figures duty_err_pct] [expr {100.0 * (5e-6 - 7e-9 - (5e-6 - 12e-9)) / 10e-6}] 0.001]
} -result {1 1 1 1 1}

test gaps-swapped {the worse gap at the falling edge reads there} -body {
    write_clock 12e-9 7e-9 0.0
    set figures [post gaps]
    list [near [dict get $figures gap_ns] 7.0 0.01] [near [dict get $figures gap_rise_ns] 12.0 0.01] \
        [near [dict get $figures gap_fall_ns] 7.0 0.01]
} -result {1 1 1}

test gaps-overlap {an overlap reads as a negative gap} -body {
    write_clock -3e-9 12e-9 0.0
    near [dict get [post gaps] gap_ns] -3.0 0.01
} -result 1

test gaps-stuck {a phase that never switches fails} -body {
    write_clock 7e-9 12e-9 0.0 1
    post gaps
} -returnCodes error -match glob -result {*never crosses*}

# Driver sweep: 6 mA/V clipped at +-0.4 V, with a current offset
proc write_sweep {offset} {
    set rows {}
    for {set k -70} {$k <= 70} {incr k} {
        set x [expr {$k * 0.01}]
        set clipped [expr {max(-0.4, min(0.4, $x))}]
        lappend rows "$x $x [expr {6e-3 * $clipped + $offset}]"
    }
    write_table sweep.txt "v-sweep x iout" $rows
}

test range-positive-offset {the smaller side is the negative one} -body {
    write_sweep 0.1e-3
    set figures [post range]
    list [near [dict get $figures gm_ma_v] 6.0 1e-6] [near [dict get $figures lin_range_ma] 2.3 0.07]
} -result {1 1}

test range-negative-offset {the smaller side is the positive one} -body {
    write_sweep -0.1e-3
    near [dict get [post range] lin_range_ma] 2.3 0.07
} -result 1

test range-even {an even sweep fails} -body {
    write_table sweep.txt "v-sweep x iout" {"-0.1 -0.1 0" "0 0 0" "0.1 0.1 0" "0.2 0.2 0"}
    post range
} -returnCodes error -match glob -result {*odd number*}

# Driver levels: VMID with a bow, gates at VMID + 0.31 x, a common mode that sags
# at the centre; sign = -1 mirrors every deviation
proc write_levels {sign} {
    set rows {}
    for {set k -70} {$k <= 70} {incr k} {
        set x [expr {$k * 0.01}]
        set vmid [expr {1.65 + $sign * (0.01 * $x + 0.004 * $x * $x)}]
        set gate1 [expr {$vmid + 0.31 * $x}]
        set gate2 [expr {$gate1 + $sign * 0.001}]
        set vcm [expr {$vmid + $sign * (-0.02 + 0.05 * $x * $x)}]
        lappend rows "$x $x 0 $vmid $gate1 $gate2 $vcm"
    }
    write_table sweep.txt "v-sweep x iout vmid gate1 gate2 vcm" $rows
}

test levels-known {VMID 8.96 mV high at the positive end, common mode 20 mV low at the centre} -body {
    write_levels 1
    set figures [post levels]
    list [near [dict get $figures vmid_v] 1.65 1e-6] [near [dict get $figures vmid_shift_mv] 8.96 0.01] \
        [near [dict get $figures cm_err_mv] -20.0 0.01] \
        [near [dict get $figures gate_hi_v] [expr {1.65 + 0.007 + 0.00196 + 0.217 + 0.001}] 1e-6] \
        [near [dict get $figures gate_lo_v] [expr {1.65 - 0.007 + 0.00196 - 0.217}] 1e-6]
} -result {1 1 1 1 1}

test levels-mirrored {the worst deviations keep their signs, and the other gate is the extreme} -body {
    write_levels -1
    set figures [post levels]
    list [near [dict get $figures vmid_shift_mv] -8.96 0.01] [near [dict get $figures cm_err_mv] 20.0 0.01] \
        [near [dict get $figures gate_hi_v] [expr {1.65 - 0.007 - 0.00196 + 0.217}] 1e-6] \
        [near [dict get $figures gate_lo_v] [expr {1.65 + 0.007 - 0.00196 - 0.217 - 0.001}] 1e-6]
} -result {1 1 1 1}

test levels-missing-column {a sweep without the common mode fails} -body {
    write_sweep 0.0
    post levels
} -returnCodes error -match glob -result {*no column vmid*}

# Tone with known harmonics
proc write_tone {hd2 hd3} {
    set pi [expr {acos(-1.0)}]
    set rows {}
    for {set k 0} {$k <= 8000} {incr k} {
        set u [expr {$k / 8000.0}]
        set t [expr {4e-3 * ($u + 0.001 * sin(23.0 * $u))}]
        set w [expr {2.0 * $pi * 1e3}]
        set i [expr {1e-3 * (sin($w * $t) + 10 ** ($hd2 / 20.0) * sin(2 * $w * $t + 0.3) \
            + 10 ** ($hd3 / 20.0) * cos(3 * $w * $t)) + 2e-5}]
        lappend rows "$t $i"
    }
    write_table tone.txt "time iout" $rows
}

test harmonics-known {HD2 -70 dBc and HD3 -65 dBc} -body {
    write_tone -70.0 -65.0
    set figures [post harmonics]
    list [near [dict get $figures fund_ma] 1.0 0.001] [near [dict get $figures hd2_db] -70.0 0.1] \
        [near [dict get $figures hd3_db] -65.0 0.1]
} -result {1 1 1}

test harmonics-swapped {HD2 and HD3 keep their own names} -body {
    write_tone -65.0 -70.0
    set figures [post harmonics]
    list [near [dict get $figures hd2_db] -65.0 0.1] [near [dict get $figures hd3_db] -70.0 0.1]
} -result {1 1}

test harmonics-short {a record under three periods fails} -body {
    write_table tone.txt "time iout" {"0 0" "1e-3 1" "2e-3 0"}
    post harmonics
} -returnCodes error -match glob -result {*shorter than*}


# Flip run: wrong state until 100 us, then set, reset at 350 us, set again at 470 us.
# Each state settles exponentially onto field + m h_off + its own error, under ripple.
proc flip_level {t} {
    expr {($t >= 100e-6 && $t < 350e-6) || $t >= 470e-6 ? 3.3 : 0.0}
}

proc write_flip {h_off errors taus} {
    lassign $errors e_set1 e_reset e_set2
    lassign $taus tau_set1 tau_reset tau_set2
    set field 2.0
    set rows {}
    for {set k 0} {$k <= 59000} {incr k} {
        set t [expr {$k * 10e-9}]
        if {$t < 100e-6} {
            set g -4.3
        } elseif {$t < 350e-6} {
            set g [expr {$field + $h_off + $e_set1 + (-4.3 - $field - $h_off - $e_set1) * exp(-($t - 100e-6) / $tau_set1)}]
        } elseif {$t < 470e-6} {
            set start [expr {-($field + $h_off + $e_set1)}]
            set final [expr {$field - $h_off + $e_reset}]
            set g [expr {$final + ($start - $final) * exp(-($t - 350e-6) / $tau_reset)}]
        } else {
            set start [expr {-($field - $h_off + $e_reset)}]
            set final [expr {$field + $h_off + $e_set2}]
            set g [expr {$final + ($start - $final) * exp(-($t - 470e-6) / $tau_set2)}]
        }
        set vout [expr {0.25 * $g + 0.4e-3 * [triangle $t]}]
        lappend rows "$t [flip_level $t] $field $vout"
    }
    write_table flip.txt "time flip field vout" $rows
}

# Settling of a one-period running mean of an exponential of height a to a band
proc exp_settle {a tau band} {
    set period 10e-6
    expr {$tau * log(abs($a) * $tau * (exp($period / $tau) - 1.0) / ($period * $band))}
}

set env(SIGNOFF_TEMP) 27

test flip-known {offsets, readback and settling of a known flip run at 27 C} -body {
    write_flip 0.9882725 {5e-3 -3e-3 5.4e-3} {6e-6 5e-6 7e-6}
    set f [post flip 1e-3]
    set band 2e-3
    set recover [exp_settle [expr {-4.3 - 2.0 - 0.9882725 - 5e-3}] 6e-6 $band]
    set reset [exp_settle [expr {-2 * 2.0 - 5e-3 - 3e-3}] 5e-6 $band]
    set set2 [exp_settle [expr {2 * 2.0 + 5.4e-3 + 3e-3}] 7e-6 $band]
    list [near [dict get $f set_err_mg] 5.2 0.05] \
        [near [dict get $f reset_err_mg] -3.0 0.05] \
        [near [dict get $f flip_offset_mg] 1.1 0.05] \
        [near [dict get $f set_repeat_mg] 0.4 0.05] \
        [near [dict get $f offset_readback_pct] [expr {100 * 4.1e-3 / 0.9882725}] 0.02] \
        [near [dict get $f start_recover_us] [expr {1e6 * $recover}] 0.6] \
        [near [dict get $f settle_reset_us] [expr {1e6 * $reset}] 0.6] \
        [near [dict get $f flip_settle_us] [expr {1e6 * $set2}] 0.6] \
        [near [dict get $f wrong_state_ma] -4.3 0.01]
} -result {1 1 1 1 1 1 1 1 1}

test flip-worst-settle-reset {a slower reset state sets flip_settle_us} -body {
    write_flip 0.9882725 {0 0 0} {6e-6 8e-6 5e-6}
    set f [post flip 1e-3]
    list [near [dict get $f flip_settle_us] [dict get $f settle_reset_us] 1e-9] \
        [expr {[dict get $f settle_reset_us] > [dict get $f settle_set_us] + 10}]
} -result {1 1}

test flip-worst-settle-set {a slower second set state sets flip_settle_us} -body {
    write_flip 0.9882725 {0 0 0} {6e-6 5e-6 8e-6}
    set f [post flip 1e-3]
    list [near [dict get $f flip_settle_us] [dict get $f settle_set_us] 1e-9] \
        [expr {[dict get $f settle_set_us] > [dict get $f settle_reset_us] + 10}]
} -result {1 1}

test flip-readback-cold {the same offset ratio stands for 0.8206 G at -40 C} -body {
    set env(SIGNOFF_TEMP) -40
    write_flip 0.8205816 {0 0 0} {6e-6 5e-6 5e-6}
    set f [post flip 1e-3]
    set env(SIGNOFF_TEMP) 27
    list [near [dict get $f offset_readback_pct] 0.0 0.01] [near [dict get $f bridge_offset_g] 0.8205816 1e-5]
} -result {1 1}

test flip-unsettled {a state still moving at its end reads its whole length} -body {
    write_flip 0.9882725 {0 0 0} {6e-6 60e-6 5e-6}
    set f [post flip 1e-3]
    near [dict get $f settle_reset_us] 119.0 0.6
} -result 1

test flip-no-temperature {a run without the corner's temperature fails} -body {
    write_flip 0.9882725 {0 0 0} {6e-6 5e-6 5e-6}
    unset env(SIGNOFF_TEMP)
    set code [catch {post flip 1e-3}]
    set env(SIGNOFF_TEMP) 27
    set code
} -result 1

test flip-edges-wrong {a FLIP that rises once only fails} -body {
    set rows {}
    for {set k 0} {$k <= 5000} {incr k} {
        set t [expr {$k * 100e-9}]
        lappend rows "$t [expr {$t > 100e-6 ? 3.3 : 0.0}] 2.0 0.5"
    }
    write_table flip.txt "time flip field vout" $rows
    catch {post flip 1e-3}
} -result 1

test flip-garbled {a garbled line fails} -body {
    write_table flip.txt "time flip field vout" {"0 0 2 0.5" "1e-6 0 2 x" "2e-6 0 2 0.5"}
    catch {post flip 1e-3}
} -result 1

test flip-missing {no waveform file fails} -body {
    file delete [file join $work flip.txt]
    catch {post flip 1e-3}
} -result 1

# Set/reset pulses: FLIP edges at 2 us and 22 us; each edge takes a dict of peak (A),
# tau (s), dead time (s), crowbar bump (A, over 2 ns, so 1 ns times it in charge) and
# reverse bump (A) after the pulse. Gate ramps cross 0.3 V exactly at their set times.
# Optional keys vdd and vss give each supply pin's excursion against the board as a
# list of triangle bumps (V) at 100 ns, 600 ns and 1.5 us after the edge, the last
# one outside the 1 us span that counts.
proc gate_ramp {t t_cross direction} {
    set fraction [expr {$direction eq "rise" ? ($t - $t_cross + 1e-9) / 11e-9 : ($t_cross + 1e-9 - $t) / 11e-9}]
    expr {3.3 * max(0.0, min(1.0, $fraction))}
}

proc triangle_bump {t centre height} {
    expr {$height * max(0.0, 1.0 - abs($t - $centre) / 1e-9)}
}

proc sine_bump {t start height} {
    expr {$t > $start && $t < $start + 2e-6 ? $height * sin(acos(-1.0) * ($t - $start) / 2e-6) : 0.0}
}

# Write both pulses; a column named in stuck stays at zero
proc write_pulse {set_edge reset_edge {columns "time flip vsupply isr vgsn vsgp ip in dvdd dvss"} {stuck ""}} {
    set starts {2e-6 22e-6}
    set grid {}
    for {set k 0} {$k <= 4200} {incr k} {
        set t [expr {$k * 10e-9}]
        if {($t < 2e-6 || $t > 2.2e-6) && ($t < 22e-6 || $t > 22.2e-6)} {
            lappend grid $t
        }
    }
    foreach start $starts {
        for {set k 0} {$k <= 4000} {incr k} {
            lappend grid [expr {$start + $k * 0.05e-9}]
        }
        foreach centre {100e-9 600e-9 1.5e-6} {
            for {set k -40} {$k <= 40} {incr k} {
                lappend grid [expr {$start + $centre + $k * 0.05e-9}]
            }
        }
    }
    set grid [lsort -real $grid]

    # gate crossings 30 ns after each FLIP start, then the dead time
    set off_set [expr {2e-6 + 30e-9}]
    set on_set [expr {$off_set + [dict get $set_edge dead]}]
    set off_reset [expr {22e-6 + 30e-9}]
    set on_reset [expr {$off_reset + [dict get $reset_edge dead]}]

    set rows {}
    foreach t $grid {
        set flip [expr {3.3 * max(0.0, min(1.0, $t < 12e-6 ? ($t - 2e-6) / 10e-9 : (22.01e-6 - $t) / 10e-9))}]
        set set_pulse [expr {$t >= $on_set ? [dict get $set_edge peak] * exp(-($t - $on_set) / [dict get $set_edge tau]) : 0.0}]
        set reset_pulse [expr {$t >= $on_reset ? [dict get $reset_edge peak] * exp(-($t - $on_reset) / [dict get $reset_edge tau]) : 0.0}]
        set isr [expr {$set_pulse - $reset_pulse - [sine_bump $t 12e-6 [dict get $set_edge reverse]] \
            + [sine_bump $t 32e-6 [dict get $reset_edge reverse]]}]
        if {$t < 12e-6} {
            set vgsn [gate_ramp $t $off_set fall]
            set vsgp [gate_ramp $t $on_set rise]
        } else {
            set vgsn [gate_ramp $t $on_reset rise]
            set vsgp [gate_ramp $t $off_reset fall]
        }
        if {$stuck ne ""} {
            set $stuck 0.0
        }
        set both [expr {[triangle_bump $t $on_set [dict get $set_edge crowbar]] \
            + [triangle_bump $t $on_reset [dict get $reset_edge crowbar]]}]
        set ip [expr {-($t < 12e-6 ? $set_pulse : 0.0) - $both}]
        set in [expr {($t < 12e-6 ? 0.0 : $reset_pulse) + $both}]
        foreach pin {vdd vss} {
            set d$pin 0.0
            foreach edge [list $set_edge $reset_edge] start $starts {
                if {[dict exists $edge $pin]} {
                    foreach height [dict get $edge $pin] delay {100e-9 600e-9 1.5e-6} {
                        if {$height ne ""} {
                            set d$pin [expr {[set d$pin] + [triangle_bump $t [expr {$start + $delay}] $height]}]
                        }
                    }
                }
            }
        }
        set row {}
        foreach name $columns {
            lappend row [dict get [dict create time $t flip $flip vsupply 3.3 isr $isr vgsn $vgsn \
                vsgp $vsgp ip $ip in $in dvdd $dvdd dvss $dvss] $name]
        }
        lappend rows $row
    }
    write_table sr_pulse.txt $columns $rows
}

test pulse-set-worse {every figure's worse edge is the set} -body {
    write_pulse {peak 0.7 tau 1e-6 dead 3e-9 crowbar 0.06 reverse 0.015} \
        {peak 0.9 tau 1e-6 dead 7e-9 crowbar 0.02 reverse 0.005}
    set figures [post pulse]
    list [near [dict get $figures peak_a] 0.7 1e-4] [near [dict get $figures peak_reset_a] 0.9 1e-4] \
        [near [dict get $figures above_us] [expr {log(1.4)}] 1e-3] \
        [near [dict get $figures above_reset_us] [expr {log(1.8)}] 1e-3] \
        [near [dict get $figures reverse_ma] 15.0 0.05] [near [dict get $figures reverse_reset_ma] 5.0 0.05] \
        [near [dict get $figures dead_ns] 3.0 0.01] [near [dict get $figures dead_reset_ns] 7.0 0.01] \
        [near [dict get $figures crowbar_nc] 0.06 1e-4] [near [dict get $figures crowbar_reset_nc] 0.02 1e-4]
} -result {1 1 1 1 1 1 1 1 1 1}

test pulse-reset-worse {every figure's worse edge is the reset} -body {
    write_pulse {peak 0.9 tau 1e-6 dead 7e-9 crowbar 0.02 reverse 0.005} \
        {peak 0.7 tau 1e-6 dead 3e-9 crowbar 0.06 reverse 0.015}
    set figures [post pulse]
    list [near [dict get $figures peak_a] 0.7 1e-4] [near [dict get $figures peak_set_a] 0.9 1e-4] \
        [near [dict get $figures above_us] [expr {log(1.4)}] 1e-3] \
        [near [dict get $figures above_set_us] [expr {log(1.8)}] 1e-3] \
        [near [dict get $figures reverse_ma] 15.0 0.05] [near [dict get $figures reverse_set_ma] 5.0 0.05] \
        [near [dict get $figures dead_ns] 3.0 0.01] [near [dict get $figures dead_set_ns] 7.0 0.01] \
        [near [dict get $figures crowbar_nc] 0.06 1e-4] [near [dict get $figures crowbar_set_nc] 0.02 1e-4]
} -result {1 1 1 1 1 1 1 1 1 1}

test pulse-clean {no reverse current reads zero, an overlap reads a negative dead time} -body {
    write_pulse {peak 0.9 tau 2e-6 dead -4e-9 crowbar 0.0 reverse 0.0} \
        {peak 0.9 tau 2e-6 dead 5e-9 crowbar 0.0 reverse 0.0}
    set figures [post pulse]
    list [dict get $figures reverse_ma] [near [dict get $figures dead_set_ns] -4.0 0.01] \
        [near [dict get $figures dead_ns] -4.0 0.01] [dict get $figures crowbar_nc] \
        [near [dict get $figures above_us] [expr {2.0 * log(1.8)}] 1e-3]
} -result {0 1 1 0 1}

test pulse-excursion-set {the larger excursion keeps its sign, and the set edge is the worse} -body {
    write_pulse {peak 0.9 tau 1e-6 dead 5e-9 crowbar 0.0 reverse 0.0 vdd {0.04 -0.12} vss {-0.25 0.1}} \
        {peak 0.9 tau 1e-6 dead 5e-9 crowbar 0.0 reverse 0.0 vdd {0.08 0.02} vss {0.05 -0.15}}
    set figures [post pulse]
    list [near [dict get $figures vdd_set_mv] -120.0 0.5] [near [dict get $figures vdd_reset_mv] 80.0 0.5] \
        [near [dict get $figures vdd_mv] -120.0 0.5] [near [dict get $figures vss_set_mv] -250.0 0.5] \
        [near [dict get $figures vss_reset_mv] -150.0 0.5] [near [dict get $figures vss_mv] -250.0 0.5]
} -result {1 1 1 1 1 1}

test pulse-excursion-reset {the reset edge is the worse, and a bump past the span is left out} -body {
    write_pulse {peak 0.9 tau 1e-6 dead 5e-9 crowbar 0.0 reverse 0.0 vdd {0.08 0.02} vss {0.05 -0.15}} \
        {peak 0.9 tau 1e-6 dead 5e-9 crowbar 0.0 reverse 0.0 vdd {0.04 -0.12} vss {-0.25 0.1 0.4}}
    set figures [post pulse]
    list [near [dict get $figures vdd_mv] -120.0 0.5] [near [dict get $figures vdd_set_mv] 80.0 0.5] \
        [near [dict get $figures vss_mv] -250.0 0.5] [near [dict get $figures vss_reset_mv] -250.0 0.5] \
        [near [dict get $figures vss_set_mv] -150.0 0.5]
} -result {1 1 1 1 1}

test pulse-missing {no waveform file fails} -body {
    file delete [file join $work sr_pulse.txt]
    post pulse
} -returnCodes error -match glob -result {*no waveform file*}

test pulse-garbled {a garbled line fails} -body {
    write_table sr_pulse.txt "time flip vsupply isr vgsn vsgp ip in dvdd dvss" \
        {"0 0 3.3 0 3.3 0 0 0 0 0" "1e-6 3.3 3.3 nan? 0 3.3 0 0 0 0" "2e-6 0 3.3 0 3.3 0 0 0 0 0"}
    post pulse
} -returnCodes error -match glob -result {*no number*}

test pulse-missing-column {a file without the channel currents fails} -body {
    write_pulse {peak 0.9 tau 1e-6 dead 5e-9 crowbar 0.0 reverse 0.0} \
        {peak 0.9 tau 1e-6 dead 5e-9 crowbar 0.0 reverse 0.0} "time flip vsupply isr vgsn vsgp"
    post pulse
} -returnCodes error -match glob -result {*no column ip*}

test pulse-missing-supply {a file without the supply pins' excursions fails} -body {
    write_pulse {peak 0.9 tau 1e-6 dead 5e-9 crowbar 0.0 reverse 0.0} \
        {peak 0.9 tau 1e-6 dead 5e-9 crowbar 0.0 reverse 0.0} "time flip vsupply isr vgsn vsgp ip in dvdd"
    post pulse
} -returnCodes error -match glob -result {*no column dvss*}

test pulse-one-edge {FLIP that never falls fails} -body {
    write_table sr_pulse.txt "time flip vsupply isr vgsn vsgp ip in dvdd dvss" \
        {"0 0 3.3 0 3.3 0 0 0 0 0" "1e-6 3.3 3.3 0 0 3.3 0 0 0 0" "2e-6 3.3 3.3 0 0 3.3 0 0 0 0"}
    post pulse
} -returnCodes error -match glob -result {*rising and a falling edge*}

test pulse-stuck-gate {a PMOS gate that never turns on fails} -body {
    write_pulse {peak 0.9 tau 1e-6 dead 5e-9 crowbar 0.0 reverse 0.0} \
        {peak 0.9 tau 1e-6 dead 5e-9 crowbar 0.0 reverse 0.0} "time flip vsupply isr vgsn vsgp ip in dvdd dvss" vsgp
    post pulse
} -returnCodes error -match glob -result {*never turns on*}

# Over-range run: set state from 30 us, +2 G to 15 G at 170 us and back at 270 us.
# OVR follows the step after rise_delay and the return after fall_delay; the sequencer
# forces FLIP low 12 us after the step and sets again 120 us after OVR falls.
proc write_overrange {e_before e_after rise_delay fall_delay {ovr_falls 1}} {
    set t_step 170e-6
    set t_return 270e-6
    set t_ovr_fall [expr {$t_return + $fall_delay}]
    set t_fresh [expr {$t_ovr_fall + 120e-6}]
    set rows {}
    for {set k 0} {$k <= 30000} {incr k} {
        set t [expr {$k * 20e-9}]
        set field [expr {$t >= $t_step && $t < $t_return ? 15.0 : 2.0}]
        set ovr [expr {$t >= $t_step + $rise_delay && ($t < $t_ovr_fall || !$ovr_falls) ? 3.3 : 0.0}]
        set flip [expr {($t >= 30e-6 && $t < $t_step + 12e-6) || $t >= $t_fresh ? 3.3 : 0.0}]
        if {$t < $t_step} {
            set g [expr {2.0 + $e_before}]
        } elseif {$t < $t_fresh} {
            set g 7.0
        } else {
            set g [expr {2.0 + $e_after + (-2.0 - 2.0 - $e_after) * exp(-($t - $t_fresh) / 8e-6)}]
        }
        set vout [expr {0.25 * $g + 0.4e-3 * [triangle $t]}]
        lappend rows "$t $field $vout $flip $ovr"
    }
    write_table overrange.txt "time field vout flip ovr" $rows
}

test overrange-known {flag times, fresh set and return of a known over-range run} -body {
    write_overrange 1e-3 2.5e-3 5e-6 30e-6
    set f [post overrange]
    list [near [dict get $f ovr_rise_us] 5.0 0.05] [near [dict get $f ovr_fall_us] 30.0 0.05] \
        [dict get $f fresh_sets] [near [dict get $f fresh_set_us] 120.0 0.05] \
        [near [dict get $f return_mg] 1.5 0.02] [near [dict get $f before_g] 2.001 1e-5]
} -result {1 1 1 1 1 1}

test overrange-sign {an output that returns low reads negative} -body {
    write_overrange 2.5e-3 1e-3 8e-6 60e-6
    set f [post overrange]
    list [near [dict get $f return_mg] -1.5 0.02] [near [dict get $f ovr_rise_us] 8.0 0.05] \
        [near [dict get $f ovr_fall_us] 60.0 0.05]
} -result {1 1 1}

test overrange-stuck {an OVR that never falls fails} -body {
    write_overrange 0 0 5e-6 30e-6 0
    post overrange
} -returnCodes error -match glob -result {*OVR does not fall*}

test overrange-no-column {a record without OVR fails} -body {
    write_table overrange.txt "time field vout flip" {"0 2 0.5 0" "1e-6 2 0.5 0"}
    post overrange
} -returnCodes error -match glob -result {*no column ovr*}

test overrange-no-step {a field that never steps fails} -body {
    write_table overrange.txt "time field vout flip ovr" {"0 2 0.5 3.3 0" "1e-6 2 0.5 3.3 0" "2e-6 2 0.5 3.3 0"}
    post overrange
} -returnCodes error -match glob -result {*never steps*}

file delete -force $work
cleanupTests
