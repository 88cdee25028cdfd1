# Behavioural model tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model.tcl]
source [file join $root scripts measure.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] demflux_model_[pid]]
file mkdir $work
set pi [expr {acos(-1.0)}]

# Build the model into the work folder; a warning fails the build
set vvp [file join $work demflux.vvp]
puts "building the model in $work"
set sources [lsort [glob -directory [file join $root model] *.sv]]
if {[catch {exec iverilog -g2012 -Wall -I [file join $root model] -s demflux_tb -o $vvp {*}$sources 2>@1} message]
    || [string trim $message] ne ""} {
    puts "model build failed: $message"
    file delete -force $vvp
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc write_stim {name points} {
    global work
    set path [file join $work $name.stim]
    set channel [open $path w]
    puts $channel "# time_s field_g"
    foreach {t g} $points {
        puts $channel "$t $g"
    }
    close $channel
    return $path
}

# Run one case; return its record
proc run_case {name params} {
    global vvp work
    set out [file join $work $name.txt]
    model::run $vvp $params $out
    return [model::read_record $out]
}

# Mean of one column over the periods that end in (t0, t1]
proc window_mean {record column t0 t1} {
    set sum 0.0
    set count 0
    foreach t [dict get $record t] value [dict get $record $column] {
        if {$t > $t0 + 1e-12 && $t <= $t1 + 1e-12} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no period ends in ($t0, $t1]"
    }
    expr {$sum / $count}
}

# Hand figures from the defaults
array set hand {
    vexc 3.3 r0 1e3 mr_ratio 0.025 hk 25.0 gauss_per_amp 1e3 rsense 250.0
    amp_gain 50.0 amp_pole_hz 580e3 int_gain 1e4 drv_gm 6.15e-3 clk_hz 100e3
}

# Bridge slope at null in V/A: dR sin 2theta / (2 R0 - dR) with sin 2theta = 2 h / hk
proc bridge_slope {} {
    global hand
    set dr [expr {$hand(r0) * $hand(mr_ratio)}]
    expr {$hand(vexc) * $dr * 2.0 / $hand(hk) / (2.0 * $hand(r0) - $dr) * $hand(gauss_per_amp)}
}

# Demodulated gain of the chopped pole at 50 % duty. The input square wave turns at the start of
# each phase; the amplifier settles as exp(-t / tau) and the output chopper passes it until the
# next gap: eta = (Th - gap - 2 tau (1 - exp(-(Th - gap) / tau)) / (1 + exp(-Th / tau))) / Th
proc eta {gap} {
    global hand pi
    set tau [expr {1.0 / (2.0 * $pi * $hand(amp_pole_hz))}]
    set half [expr {0.5 / $hand(clk_hz)}]
    expr {($half - $gap - 2.0 * $tau * (1.0 - exp(-($half - $gap) / $tau)) / (1.0 + exp(-$half / $tau)))
        / $half}
}

# DC loop gain T0 = bridge slope x amp_gain x eta x int_gain x drv_gm
proc loop_gain {gap {int_gain {}}} {
    global hand
    if {$int_gain eq ""} {
        set int_gain $hand(int_gain)
    }
    expr {[bridge_slope] * $hand(amp_gain) * [eta $gap] * $int_gain * $hand(drv_gm)}
}

# Crossover fc = bridge slope x amp_gain x eta x drv_gm / (2 pi int_rc_s)
proc crossover {gap rc} {
    global hand pi
    expr {[bridge_slope] * $hand(amp_gain) * [eta $gap] * $hand(drv_gm) / (2.0 * $pi * $rc)}
}

# Best-fit slope of vout against field over three settled plateaus of 200 us
proc dc_slope {name params} {
    set stim [write_stim $name {0 -2 200e-6 -2 200e-6 0 400e-6 0 400e-6 2 600e-6 2}]
    set record [run_case $name [dict merge [list stim $stim stop_s 600e-6] $params]]
    set fields {}
    set vouts {}
    foreach end {200e-6 400e-6 600e-6} {
        lappend fields [window_mean $record field [expr {$end - 50e-6}] $end]
        lappend vouts [window_mean $record vout [expr {$end - 50e-6}] $end]
    }
    lassign [measure::line_fit $fields $vouts] slope
    puts "$name: slope [format %.8f $slope] V/G"
    return $slope
}

# Closed-loop bandwidth from the record of a step at t_step. The period means of a first-order
# response fall by exp(-T / tau) a period, so tau is the slope of ln(error) over the periods
# whose error lies between 60 % and 0.01 % of the step.
proc decay_bandwidth {record t_step t_final} {
    global pi
    set final [window_mean $record vout [expr {$t_final - 100e-6}] $t_final]
    set before [window_mean $record vout [expr {$t_step - 20e-6}] $t_step]
    if {abs($final - $before) < 1e-9} {
        error "the step response does not move"
    }
    set times {}
    set logs {}
    foreach t [dict get $record t] vout [dict get $record vout] {
        set error [expr {($final - $vout) / ($final - $before)}]
        if {$t > $t_step + 1e-12 && $error < 0.6 && $error > 1e-4} {
            lappend times $t
            lappend logs [expr {log($error)}]
        }
    }
    if {[llength $times] < 3} {
        error "only [llength $times] periods in the step's decay"
    }
    lassign [measure::line_fit $times $logs] slope
    expr {-$slope / (2.0 * $pi)}
}

# Run a 0.1 G step at 50 us
proc step_bandwidth {name params} {
    set stim [write_stim $name {0 0 50e-6 0 50e-6 0.1 400e-6 0.1}]
    set record [run_case $name [dict merge [list stim $stim stop_s 400e-6] $params]]
    set fc [decay_bandwidth $record 50e-6 400e-6]
    puts "$name: closed-loop bandwidth [format %.0f $fc] Hz"
    return $fc
}

# Period means of 0.1 (1 - exp(-(t - 50 us) / tau)) after 0.1 V before, as a record
proc exponential_record {tau} {
    set record [dict create t {} field {} vout {} int_peak {}]
    for {set k 1} {$k <= 40} {incr k} {
        set t [expr {$k * 10e-6}]
        if {$t <= 50e-6} {
            set mean 0.1
        } else {
            # mean over (t - 10 us, t] of the rise from 0.1 to 0.2
            set start [expr {max(0.0, $t - 10e-6 - 50e-6)}]
            set stop [expr {$t - 50e-6}]
            set mean [expr {0.1 + 0.1 * (1.0 - $tau * (exp(-$start / $tau) - exp(-$stop / $tau))
                / ($stop - $start))}]
        }
        dict lappend record t $t
        dict lappend record vout $mean
    }
    return $record
}

test decay-bandwidth-known {a first-order record gives 1 / (2 pi tau)} -body {
    set fc [decay_bandwidth [exponential_record 6e-6] 50e-6 400e-6]
    near $fc [expr {1.0 / (2.0 * $pi * 6e-6)}] 1e-3
} -result 1

test decay-bandwidth-fast {a faster loop gives a higher bandwidth} -body {
    set fc [decay_bandwidth [exponential_record 3e-6] 50e-6 400e-6]
    near $fc [expr {1.0 / (2.0 * $pi * 3e-6)}] 1e-3
} -result 1

test decay-bandwidth-flat {a record that does not move fails} -body {
    set record [exponential_record 6e-6]
    dict set record vout [lrepeat 40 0.1]
    decay_bandwidth $record 50e-6 400e-6
} -returnCodes error -result {the step response does not move}

# 1. DC sensitivity
test dc-sensitivity {slope against the hand loop gain and the ideal 250 mV/G} -body {
    set slope [dc_slope dc_default {}]
    set t0 [loop_gain 10e-9]
    set expected [expr {0.25 * $t0 / (1.0 + $t0)}]
    puts "dc-sensitivity: T0 [format %.0f $t0], hand slope [format %.8f $expected] V/G"
    list [near $slope $expected 1e-4] [near $slope 0.25 1e-3]
} -result {1 1}

test dc-loop-gain {a low int_gain leaves 0.25 V/G x T0 / (1 + T0)} -body {
    set slope [dc_slope dc_low_gain {int_gain 100}]
    set t0 [loop_gain 10e-9 100]
    set expected [expr {0.25 * $t0 / (1.0 + $t0)}]
    puts "dc-loop-gain: T0 [format %.1f $t0], hand slope [format %.6f $expected] V/G"
    list [near $slope $expected 1e-3] [expr {$slope < 0.25 * (1.0 - 0.5 / $t0)}]
} -result {1 1}

# 2. Crossover
test crossover-default {closed-loop bandwidth against the hand crossover} -body {
    set fc [step_bandwidth step_default {}]
    set expected [crossover 10e-9 5.7e-6]
    puts "crossover-default: hand [format %.0f $expected] Hz"
    near $fc $expected 0.10
} -result 1

test crossover-half-rc {half of int_rc_s doubles the bandwidth} -body {
    set fc [step_bandwidth step_half_rc {int_rc_s 2.85e-6}]
    set fc_default [step_bandwidth step_default {}]
    set ratio [expr {$fc / $fc_default}]
    puts "crossover-half-rc: hand [format %.0f [crossover 10e-9 2.85e-6]] Hz,\
        ratio to the default [format %.3f $ratio]"
    near $ratio 2.0 0.10
} -result 1

# 3. Saturation and recovery
test saturation-recovery {8 G rests on drv_imax_a, then 1 G settles within 100 us} -body {
    set stim [write_stim saturation {0 8 200e-6 8 200e-6 1 400e-6 1}]
    set record [run_case saturation [list stim $stim stop_s 400e-6]]
    set held [window_mean $record vout 100e-6 200e-6]
    set clamp [window_mean $record int_peak 100e-6 200e-6]
    set worst 0.0
    foreach t [dict get $record t] vout [dict get $record vout] {
        if {$t > 300e-6 + 1e-12} {
            set worst [expr {max($worst, abs($vout - 0.25) / 0.25)}]
        }
    }
    puts "saturation-recovery: held [format %.5f $held] V, integrator [format %.5f $clamp] V,\
        worst error after 100 us [format %.2e $worst]"
    list [near $held [expr {250.0 * 4.3e-3}] 0.01] [near $clamp 1.4 1e-6] [expr {$worst < 1e-3}]
} -result {1 1 1}

# 4. Gap
test gap-counted-once {a 200 ns gap keeps the DC slope and slows the loop by eta} -body {
    set slope_0 [dc_slope dc_gap_0 {gap_s 0}]
    set slope_200 [dc_slope dc_gap_200 {gap_s 200e-9}]
    set fc_0 [step_bandwidth step_gap_0 {gap_s 0}]
    set fc_200 [step_bandwidth step_gap_200 {gap_s 200e-9}]
    set ratio [expr {$fc_200 / $fc_0}]
    set expected [expr {[eta 200e-9] / [eta 0.0]}]
    puts "gap-counted-once: bandwidth ratio [format %.4f $ratio], hand [format %.4f $expected]"
    list [near $slope_200 $slope_0 1e-4] [expr {abs($ratio - $expected) < 0.01}]
} -result {1 1}

# 5. Polarity
proc final_strap_current {log} {
    if {![regexp {strap current (\S+) A} $log - current]} {
        error "no strap current in the model log"
    }
    return $current
}

test polarity-positive {+1 G gives a positive output and strap current} -body {
    set stim [write_stim plus {0 1}]
    set log [model::run $vvp [list stim $stim stop_s 100e-6] [file join $work plus.txt]]
    set record [model::read_record [file join $work plus.txt]]
    list [expr {[lindex [dict get $record vout] end] > 0.2}] [expr {[final_strap_current $log] > 0.8e-3}]
} -result {1 1}

test polarity-negative {-1 G gives a negative output and strap current} -body {
    set stim [write_stim minus {0 -1}]
    set log [model::run $vvp [list stim $stim stop_s 100e-6] [file join $work minus.txt]]
    set record [model::read_record [file join $work minus.txt]]
    list [expr {[lindex [dict get $record vout] end] < -0.2}] [expr {[final_strap_current $log] < -0.8e-3}]
} -result {1 1}

test polarity-compressive-driver {drv_c3 -0.5 moves the DC slope by under 1e-3} -body {
    set linear [dc_slope dc_linear {}]
    set compressed [dc_slope dc_compressed {drv_c3 -0.5}]
    puts "polarity-compressive-driver: change [format %.2e [expr {$compressed / $linear - 1.0}]]"
    near $compressed $linear 1e-3
} -result 1

# Offsets, each alone at zero field
proc offset_output {name params} {
    set record [run_case $name [dict merge {stop_s 200e-6} $params]]
    set vout [window_mean $record vout 150e-6 200e-6]
    puts "$name: vout [format %.4e $vout] V"
    return $vout
}

test offset-bridge {the strap field cancels the bridge offset} -body {
    set vout [offset_output offset_bridge {bridge_offset_v 1e-3}]
    set expected [expr {$hand(rsense) * 1e-3 / [bridge_slope]}]
    near $vout $expected 0.01
} -result 1

test offset-integrator {the integrator offset comes back divided by amp_gain x eta} -body {
    set vout [offset_output offset_integrator {int_offset_v 1e-3}]
    set expected [expr {$hand(rsense) * 1e-3 / ($hand(amp_gain) * [eta 10e-9] * [bridge_slope])}]
    near $vout $expected 0.02
} -result 1

test offset-amplifier {the choppers remove the amplifier offset} -body {
    set vout [offset_output offset_amplifier {amp_offset_v 1e-3}]
    expr {abs($vout) < 1e-5}
} -result 1

# Strap L/R far below the step and near it
test strap-time-constant {strap_l from 0 to 2 uH leaves the DC slope} -body {
    set slopes {}
    foreach inductance {0 20e-9 2e-6} {
        lappend slopes [dc_slope dc_strap_$inductance [list strap_l $inductance]]
    }
    lassign $slopes none default large
    list [near $none $default 1e-6] [near $large $default 1e-6]
} -result {1 1}

# Record
test record-tone-field {the field column holds the period means of the tone} -body {
    set record [run_case tone {stop_s 2e-3 tone_amp_g 1 tone_hz 1e3}]
    set omega [expr {2.0 * $pi * 1e3}]
    set worst 0.0
    foreach t [dict get $record t] field [dict get $record field] {
        set mean [expr {(cos($omega * ($t - 10e-6)) - cos($omega * $t)) / ($omega * 10e-6)}]
        set worst [expr {max($worst, abs($field - $mean))}]
    }
    puts "record-tone-field: [llength [dict get $record t]] periods, worst error [format %.2e $worst] G"
    list [llength [dict get $record t]] [expr {$worst < 1e-6}]
} -result {200 1}

test record-uneven-step {a step that does not divide the period keeps the means} -body {
    set stim [write_stim uneven {0 1}]
    set even [run_case even [list stim $stim stop_s 200e-6]]
    set uneven [run_case uneven [list stim $stim stop_s 200e-6 dt_s 30e-9]]
    set vout_even [window_mean $even vout 150e-6 200e-6]
    set vout_uneven [window_mean $uneven vout 150e-6 200e-6]
    list [llength [dict get $uneven t]] [near [window_mean $uneven field 150e-6 200e-6] 1.0 1e-9] \
        [near $vout_uneven $vout_even 1e-5]
} -result {20 1 1}

# 6. Failures
test fail-no-out {a missing out plusarg exits non-zero} -body {
    exec vvp -n $vvp +stop_s=1e-5
} -returnCodes error -match glob -result {*out= is required*}

test fail-no-stop {a missing stop_s plusarg fails the run} -body {
    model::run $vvp {} [file join $work no_stop.txt]
} -returnCodes error -match glob -result {*vvp failed*}

test fail-stim-missing {an unreadable stim file fails the run} -body {
    model::run $vvp [list stop_s 1e-5 stim [file join $work none.stim]] [file join $work no_stim.txt]
} -returnCodes error -match glob -result {*vvp failed*}

test fail-not-finite {a non-finite plusarg fails the run} -body {
    model::run $vvp {stop_s 1e-5 vexc nan} [file join $work nan.txt]
} -returnCodes error -match glob -result {*vvp failed*}

test fail-garbled-stim {a garbled stim line fails the run} -body {
    set path [file join $work garbled.stim]
    set channel [open $path w]
    puts $channel "0 1\n1e-5 x"
    close $channel
    model::run $vvp [list stop_s 1e-5 stim $path] [file join $work garbled_stim.txt]
} -returnCodes error -match glob -result {*vvp failed*}

test record-garbled {a garbled record line fails} -body {
    set path [file join $work garbled.txt]
    set channel [open $path w]
    puts $channel "# t_end_s field_mean_g vout_mean_v int_peak_v\n1e-5 0 0 0\n2e-5 0 x 0\n# done"
    close $channel
    model::read_record $path
} -returnCodes error -match glob -result {*no number*}

test record-short {a short record line fails} -body {
    set path [file join $work short.txt]
    set channel [open $path w]
    puts $channel "# t_end_s field_mean_g vout_mean_v int_peak_v\n1e-5 0 0 0\n2e-5 0 0\n# done"
    close $channel
    model::read_record $path
} -returnCodes error -match glob -result {*3 fields*}

test record-missing {a missing record fails} -body {
    model::read_record [file join $work absent.txt]
} -returnCodes error -match glob -result {*no record*}

test record-empty {a record with no periods fails} -body {
    set path [file join $work empty.txt]
    set channel [open $path w]
    puts $channel "# t_end_s field_mean_g vout_mean_v int_peak_v\n# done"
    close $channel
    model::read_record $path
} -returnCodes error -match glob -result {*no periods*}

test record-columns {a record reads into its four columns} -body {
    set path [file join $work good.txt]
    set channel [open $path w]
    puts $channel "# t_end_s field_mean_g vout_mean_v int_peak_v\n1e-5 1 0.25 0.16\n2e-5 -1 -0.25 0.17\n# done"
    close $channel
    set record [model::read_record $path]
    list [dict get $record t] [dict get $record vout] [dict get $record int_peak]
} -result {{1e-5 2e-5} {0.25 -0.25} {0.16 0.17}}

test run-no-done {a record cut before '# done' fails} -body {
    set path [file join $work cut.txt]
    model::run $vvp {stop_s 2e-5} $path
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub {# done\s*$} $text "" text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    model::check_done $path
} -returnCodes error -match glob -result {*does not end*}

# Driver limits and record slots
test driver-sink-limit {a lower sink limit clips -1 G and leaves +1 G} -body {
    set stim [write_stim sink {0 -1 200e-6 -1 200e-6 1 400e-6 1}]
    set record [run_case sink [list stim $stim stop_s 400e-6 drv_isink_a 0.5e-3]]
    set low [window_mean $record vout 150e-6 200e-6]
    set high [window_mean $record vout 350e-6 400e-6]
    puts "driver-sink-limit: [format %.5f $low] V at -1 G, [format %.5f $high] V at +1 G"
    list [near $low [expr {-250.0 * 0.5e-3}] 1e-3] [near $high 0.25 1e-3]
} -result {1 1}

test driver-turning-point {a strongly bent polynomial holds at its turning current} -body {
    # i = gm (x + 2 x^2 - 17 x^3) turns at 1 + 4 x - 51 x^2 = 0
    set turning [expr {(4.0 - sqrt(16.0 + 204.0)) / 102.0}]
    set limit [expr {6.15e-3 * $turning * (1.0 + 2.0 * $turning - 17.0 * $turning * $turning)}]
    # the integrator unwinds from its clamp on the 0.39 G left over, so recovery takes 150 us
    set stim [write_stim turning {0 -1 200e-6 -1 200e-6 0 600e-6 0}]
    set record [run_case turning [list stim $stim stop_s 600e-6 drv_c2 2 drv_c3 -17]]
    set low [window_mean $record vout 150e-6 200e-6]
    set back [window_mean $record vout 550e-6 600e-6]
    puts "driver-turning-point: [format %.5f $low] V at -1 G against [format %.5f [expr {250.0 * $limit}]] V,\
        [format %.6f $back] V back at 0 G"
    list [near $low [expr {250.0 * $limit}] 1e-3] [expr {abs($back) < 1e-4}]
} -result {1 1}

test record-slots {twenty slots a period average to the period mean} -body {
    set whole [run_case slots1 {stop_s 100e-6 tone_amp_g 1}]
    set slots [run_case slots20 {stop_s 100e-6 tone_amp_g 1 record_div 20}]
    set last [lindex [dict get $whole vout] end]
    set mean [window_mean $slots vout 90e-6 100e-6]
    list [llength [dict get $slots t]] [expr {abs($mean - $last) < 1e-9}]
} -result {200 1}

test record-slots-fraction {a fractional record_div fails the run} -body {
    model::run $vvp {stop_s 2e-5 record_div 2.5} [file join $work fraction.txt]
} -returnCodes error -match glob -result {*}

# Plateau and tone helpers
test plateaus-file {plateaus are written with 1 us steps and their ends returned} -body {
    set path [file join $work plateaus.pwl]
    set ends [model::write_plateaus $path {-1 2} {120e-6 100e-6}]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list $ends [lrange $lines 1 end]
} -result {{0.00012 0.00022} {{0 -1} {0.00012 -1} {0.000121 2} {0.00022 2}}}

test plateaus-uneven {a field without its hold fails} -body {
    model::write_plateaus [file join $work uneven.pwl] {-1 1} {100e-6}
} -returnCodes error -match glob -result {model: plateaus need one hold*}

test tone-periods {a tone returns samples period means after 1 ms, at 250 mV/G} -body {
    set outputs [model::tone $vvp {} [file join $work tone.txt] 1e3 64 10e-6]
    set peak 0.0
    foreach value $outputs {
        set peak [expr {max($peak, abs($value))}]
    }
    list [llength $outputs] [expr {$peak > 0.24 && $peak < 0.251}]
} -result {64 1}

file delete -force $work
cleanupTests
