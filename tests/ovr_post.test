# Over-range threshold script tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts ovr_post.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] demflux_ovr_[pid]]

# Ramp of the benches: time and INT over VMID at each corner
set ramp {0 0 20e-6 0 120e-6 0.5 620e-6 1.0 1120e-6 0.5 1220e-6 -0.5 1720e-6 -1.0
    2220e-6 -0.5 2320e-6 0}

proc ramp_at {t} {
    global ramp
    foreach {t0 v0} [lrange $ramp 0 end-2] {t1 v1} [lrange $ramp 2 end] {
        if {$t <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $ramp end]
}

# An ideal window comparator with hysteresis on the ramp, one line a microsecond
# Thresholds are trip_hi release_hi trip_lo release_lo in volts; glitch adds a
# 2 us pulse of OVR at that time.
proc sweep_lines {levels {glitch -1}} {
    lassign $levels trip_hi release_hi trip_lo release_lo
    set state 0
    set lines {}
    for {set k 0} {$k <= 2320} {incr k} {
        set t [expr {$k * 1e-6}]
        set v [ramp_at $t]
        if {$state == 0 && $v > $trip_hi} {set state 1}
        if {$state == 0 && -$v > $trip_lo} {set state -1}
        if {$state == 1 && $v < $release_hi} {set state 0}
        if {$state == -1 && -$v < $release_lo} {set state 0}
        set ovr [expr {$state != 0 ? 3.3 : 0.0}]
        if {$glitch >= 0 && $t >= $glitch && $t < $glitch + 2e-6} {
            set ovr [expr {3.3 - $ovr}]
        }
        lappend lines [list $t $v $ovr]
    }
    return $lines
}

proc write_file {name text} {
    global work
    file mkdir $work
    set channel [open [file join $work $name] w]
    puts -nonewline $channel $text
    close $channel
}

# ovr.txt of the strap bench: strap current at 6.15 mA/V
proc write_strap {levels {glitch -1}} {
    set text "time istrap vint ovr supply\n"
    foreach line [sweep_lines $levels $glitch] {
        lassign $line t v ovr
        append text [format "%.9e %.9e %.9e %.9e 3.3\n" $t [expr {6.15 * $v}] $v $ovr]
    }
    write_file ovr.txt $text
}

proc write_nulls {high low} {
    write_file nulls.txt "null_hi $high\nnull_lo $low\n"
}

# ovr_comp.txt of the block bench: the sweep, then steps to 0.825 V at 2400 us and
# -0.825 V at 2500 us that OVR follows after the given delays
proc write_block {levels delay_up delay_down {supply_current 24e-6}} {
    set text "time vint ovr supply icmp\n"
    foreach line [sweep_lines $levels] {
        lassign $line t v ovr
        if {$t < 2320e-6} {
            append text [format "%.9e %.9e %.9e 3.3 %.9e\n" $t $v $ovr $supply_current]
        }
    }
    for {set k 23200} {$k <= 25500} {incr k} {
        set t [expr {$k * 1e-7}]
        set v 0.0
        set ovr 0.0
        if {$t > 2400e-6 && $t < 2450e-6} {set v 0.825}
        if {$t > 2500e-6} {set v -0.825}
        if {$t > 2400e-6 + $delay_up && $t < 2450.2e-6} {set ovr 3.3}
        if {$t > 2500e-6 + $delay_down} {set ovr 3.3}
        append text [format "%.9e %.9e %.9e 3.3 %.9e\n" $t $v $ovr $supply_current]
    }
    write_file ovr_comp.txt $text
}

# Run the script on the case folder: exit status and the figures as a dict
proc run {args} {
    global script work env
    set env(SIGNOFF_DIR) $work
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return [list $status $figures $output]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc fresh {} {
    global work
    file delete -force $work
    file mkdir $work
}

set block_args {settle=10e-6 sweep_end=2.4e-3 quiet_from=2.34e-3 quiet_to=2.4e-3
    step_up=2.4e-3 step_down=2.5e-3}

# Strap bench: known answers, the worst side taken in both orders
test strap-known {high side trips lower, low side releases higher} -setup fresh -body {
    puts "  strap: high side 0.70/0.65 V, low side 0.72/0.66 V"
    write_strap {0.70 0.65 0.72 0.66}
    write_nulls 9.0 8.0
    lassign [run strap settle=10e-6] status figures
    list $status \
        [near [dict get $figures trip_hi_ma] 4.305 0.01] \
        [near [dict get $figures release_lo_ma] 4.059 0.01] \
        [near [dict get $figures trip_ma] 4.428 0.01] \
        [near [dict get $figures release_ma] 3.9975 0.01] \
        [near [dict get $figures hysteresis_ma] 0.3075 0.01] \
        [near [dict get $figures null_limit_ma] 8.0 1e-6] \
        [near [dict get $figures trip_margin_ma] 3.572 0.01]
} -result {0 1 1 1 1 1 1 1}

test strap-swapped {the same levels on the other sides} -setup fresh -body {
    puts "  strap: high side 0.72/0.66 V, low side 0.70/0.65 V"
    write_strap {0.72 0.66 0.70 0.65}
    write_nulls 8.0 9.0
    lassign [run strap settle=10e-6] status figures
    list $status \
        [near [dict get $figures trip_ma] 4.428 0.01] \
        [near [dict get $figures release_ma] 3.9975 0.01] \
        [near [dict get $figures hysteresis_ma] 0.3075 0.01] \
        [near [dict get $figures hysteresis_hi_ma] 0.369 0.01] \
        [near [dict get $figures null_limit_ma] 8.0 1e-6] \
        [near [dict get $figures trip_margin_ma] 3.572 0.01]
} -result {0 1 1 1 1 1 1}

test strap-margin-side {the margin is taken side by side, not from the worst of each} -setup fresh -body {
    puts "  strap: the lower trip on the side with the lower null limit"
    write_strap {0.72 0.66 0.70 0.65}
    write_nulls 9.0 5.0
    lassign [run strap settle=10e-6] status figures
    list $status [near [dict get $figures trip_margin_ma] [expr {5.0 - 4.305}] 0.01]
} -result {0 1}

# Strap bench: inputs that must fail
test strap-no-wave {a missing waveform fails} -setup fresh -body {
    write_nulls 9.0 8.0
    lindex [run strap settle=10e-6] 0
} -result 1

test strap-garbled {an unparsed line fails} -setup fresh -body {
    write_strap {0.70 0.65 0.72 0.66}
    set channel [open [file join $work ovr.txt] a]
    puts $channel "1.0 nan-ish 0 0 3.3"
    close $channel
    write_nulls 9.0 8.0
    lindex [run strap settle=10e-6] 0
} -result 1

test strap-no-nulls {a missing null limit file fails} -setup fresh -body {
    write_strap {0.70 0.65 0.72 0.66}
    lindex [run strap settle=10e-6] 0
} -result 1

test strap-half-nulls {a null limit file without the low side fails} -setup fresh -body {
    write_strap {0.70 0.65 0.72 0.66}
    write_file nulls.txt "null_hi 9.0\n"
    lindex [run strap settle=10e-6] 0
} -result 1

test strap-no-rail {a null limit at or below zero fails} -setup fresh -body {
    write_strap {0.70 0.65 0.72 0.66}
    write_nulls 9.0 -0.2
    lindex [run strap settle=10e-6] 0
} -result 1

test strap-chatter {a glitch of OVR fails} -setup fresh -body {
    puts "  strap: a 2 us pulse at 400 us"
    write_strap {0.70 0.65 0.72 0.66} 400e-6
    write_nulls 9.0 8.0
    lindex [run strap settle=10e-6] 0
} -result 1

test strap-never-released {a side that never releases fails} -setup fresh -body {
    write_strap {0.70 0.65 0.72 -2.0}
    write_nulls 9.0 8.0
    lindex [run strap settle=10e-6] 0
} -result 1

test strap-wrong-side {a release on the other side of VMID fails} -setup fresh -body {
    write_strap {0.70 -0.5 0.72 0.66}
    write_nulls 9.0 8.0
    lindex [run strap settle=10e-6] 0
} -result 1

test strap-no-argument {a missing settle time fails} -setup fresh -body {
    write_strap {0.70 0.65 0.72 0.66}
    write_nulls 9.0 8.0
    lindex [run strap] 0
} -result 1

# Block bench: known answers in mV, power and response
test block-known {thresholds at INT, power and the slower step} -setup fresh -body {
    puts "  block: high side 0.70/0.65 V, low side 0.72/0.66 V, delays 0.3 and 0.5 us"
    write_block {0.70 0.65 0.72 0.66} 0.3e-6 0.5e-6
    lassign [run block {*}$block_args] status figures
    list $status \
        [near [dict get $figures hysteresis_mv] 50.0 1.0] \
        [near [dict get $figures trip_mv] 720.0 1.0] \
        [near [dict get $figures release_mv] 650.0 1.0] \
        [near [dict get $figures power_mw] 0.0792 1e-4] \
        [near [dict get $figures step_up_us] 0.3 0.1] \
        [near [dict get $figures response_us] 0.5 0.1]
} -result {0 1 1 1 1 1 1}

test block-swapped {the slower step and the smaller hysteresis on the other sides} -setup fresh -body {
    write_block {0.72 0.66 0.70 0.65} 0.9e-6 0.2e-6
    lassign [run block {*}$block_args] status figures
    list $status \
        [near [dict get $figures hysteresis_mv] 50.0 1.0] \
        [near [dict get $figures hysteresis_hi_mv] 60.0 1.0] \
        [near [dict get $figures response_us] 0.9 0.1]
} -result {0 1 1 1}

test block-no-response {a step that OVR never follows fails} -setup fresh -body {
    write_block {0.70 0.65 0.72 0.66} 0.3e-6 60e-6
    lindex [run block {*}$block_args] 0
} -result 1

test block-missing-column {a waveform without the supply current fails} -setup fresh -body {
    write_strap {0.70 0.65 0.72 0.66}
    file rename [file join $work ovr.txt] [file join $work ovr_comp.txt]
    lindex [run block {*}$block_args] 0
} -result 1

test block-bad-argument {an argument that is no number fails} -setup fresh -body {
    write_block {0.70 0.65 0.72 0.66} 0.3e-6 0.5e-6
    lindex [run block settle=soon sweep_end=2.4e-3 quiet_from=2.34e-3 quiet_to=2.4e-3 \
        step_up=2.4e-3 step_down=2.5e-3] 0
} -result 1

file delete -force $work
cleanupTests
