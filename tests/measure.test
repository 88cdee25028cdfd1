# Waveform measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

set pi [expr {acos(-1.0)}]

# Build a wave on an uneven time grid
proc make_wave {t_end step_count script} {
    set times {}
    set values {}
    for {set k 0} {$k <= $step_count} {incr k} {
        set u [expr {double($k) / $step_count}]
        set t [expr {$t_end * ($u + 0.002 * sin(37.0 * $u))}]
        if {$k == $step_count} { set t $t_end }
        lappend times $t
        lappend values [apply [list t $script] $t]
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# period_mean
test period-mean-sine {offset sine over three whole periods} -body {
    lassign [make_wave 50e-6 5000 {expr {0.3 + sin(2.0 * acos(-1.0) * $t / 10e-6)}}] times values
    near [measure::period_mean $times $values 45e-6 10e-6 3] 0.3 1e-4
} -result 1

test period-mean-ramp {ramp mean is the window centre} -body {
    lassign [make_wave 1.0 200 {expr {2.0 * $t}}] times values
    near [measure::period_mean $times $values 0.8 0.1 2] 1.4 1e-6
} -result 1

test period-mean-outside {a window before the record fails} -body {
    lassign [make_wave 1.0 200 {expr {$t}}] times values
    measure::period_mean $times $values 0.15 0.1 2
} -returnCodes error -match glob -result {*outside the record*}

test period-mean-garbled {a garbled sample fails} -body {
    measure::period_mean {0 1 2 3} {0 1 x 3} 3 1 2
} -returnCodes error -match glob -result {*non-numeric*}

test period-mean-lengths {unequal lists fail} -body {
    measure::period_mean {0 1 2 3} {0 1 2} 3 1 2
} -returnCodes error -match glob -result {*differ in length*}

# plateaus
test plateaus-steps {three levels with ramps between} -body {
    set times {0 1 2 2.1 3 4 4.1 5 6}
    set values {-2 -2 -2 0 0 0 2 2 2}
    measure::plateaus $times $values 1e-9 0.5
} -result {{0 2 -2} {2.1 4 0} {4.1 6 2}}

test plateaus-garbled {a garbled level fails} -body {
    measure::plateaus {0 1 2} {0 nan? 1}
} -returnCodes error -match glob -result {*non-numeric*}

# line_fit
test line-fit-exact {exact line} -body {
    lassign [measure::line_fit {-2 -1 0 1 2} {-5 -3 -1 1 3}] slope intercept
    list [near $slope 2.0 1e-12] [near $intercept -1.0 1e-12]
} -result {1 1}

test line-fit-negative {falling line keeps its sign} -body {
    lassign [measure::line_fit {0 1 2} {0.5 0.25 0.0}] slope intercept
    list [near $slope -0.25 1e-12] [near $intercept 0.5 1e-12]
} -result {1 1}

test line-fit-one-x {a single x value fails} -body {
    measure::line_fit {1 1 1} {0 1 2}
} -returnCodes error -match glob -result {*distinct x*}

test line-fit-empty {no points fails} -body {
    measure::line_fit {} {}
} -returnCodes error -match glob -result {*two or more*}

# nonlinearity
test nonlinearity-cubic {cubic bow, known worst residual} -body {
    set xs {-2 -1 0 1 2}
    set ys {}
    foreach x $xs { lappend ys [expr {$x + 0.01 * $x ** 3}] }
    near [measure::nonlinearity $xs $ys 4.0] 0.6 1e-9
} -result 1

test nonlinearity-order {the worst residual, first or last in the list} -body {
    set xs {0 1 2 3 4}
    set first [measure::nonlinearity $xs {0.1 1 2 3 4} 1.0]
    set last [measure::nonlinearity $xs {0 1 2 3 4.1} 1.0]
    set reversed [measure::nonlinearity [lreverse $xs] [lreverse {0.1 1 2 3 4}] 1.0]
    list [near $first $last 1e-12] [near $first $reversed 1e-12] [near $first 4.0 1e-9]
} -result {1 1 1}

test nonlinearity-scale {zero full scale fails} -body {
    measure::nonlinearity {0 1} {0 1} 0
} -returnCodes error -match glob -result {*full scale*}

# step_bandwidth: first-order step with chopper ripple
proc chopped_step {tau height ripple} {
    set script [format {
        set period 10e-6
        set phase [expr {fmod($t, $period) / $period}]
        set triangle [expr {$phase < 0.5 ? 4.0 * $phase - 1.0 : 3.0 - 4.0 * $phase}]
        set response [expr {$t < 100e-6 ? 0.0 : %s * (1.0 - exp(-($t - 100e-6) / %s))}]
        expr {0.2 + $response + %s * $triangle}
    } $height $tau $ripple]
    make_wave 400e-6 20000 $script
}

test step-bandwidth-first-order {25 kHz first order under ripple} -body {
    set tau [expr {1.0 / (2.0 * $pi * 25e3)}]
    lassign [chopped_step $tau 0.05 0.01] times values
    set bw [measure::step_bandwidth $times $values 100e-6 10e-6]
    near [expr {$bw / 25e3}] 1.0 0.02
} -result 1

test step-bandwidth-half {half the bandwidth reads half} -body {
    set tau [expr {1.0 / (2.0 * $pi * 12.5e3)}]
    lassign [chopped_step $tau 0.05 0.01] times values
    set bw [measure::step_bandwidth $times $values 100e-6 10e-6]
    near [expr {$bw / 12.5e3}] 1.0 0.02
} -result 1

test step-bandwidth-falling {a falling step gives the same bandwidth} -body {
    set tau [expr {1.0 / (2.0 * $pi * 25e3)}]
    lassign [chopped_step $tau -0.05 0.01] times values
    set bw [measure::step_bandwidth $times $values 100e-6 10e-6]
    near [expr {$bw / 25e3}] 1.0 0.02
} -result 1

test step-bandwidth-flat {a response that never moves fails} -body {
    lassign [make_wave 400e-6 2000 {expr {0.2}}] times values
    measure::step_bandwidth $times $values 100e-6 10e-6
} -returnCodes error -match glob -result {*does not move*}

test step-bandwidth-short {a record cut short after the step fails} -body {
    lassign [make_wave 150e-6 2000 {expr {$t > 100e-6 ? 1.0 : 0.0}}] times values
    measure::step_bandwidth $times $values 100e-6 10e-6
} -returnCodes error -match glob -result {*ends too soon*}

# read_columns
test read-columns-good {a header and numbers} -setup {
    set path [makeFile "time v(a)\n0 1\n1e-6 2.5\n2e-6 -3\n" good.txt]
} -body {
    dict get [measure::read_columns $path] v(a)
} -result {1 2.5 -3}

test read-columns-missing {a missing file fails} -body {
    measure::read_columns /nonexistent/wave.txt
} -returnCodes error -match glob -result {*no waveform file*}

test read-columns-garbled {a garbled number fails} -setup {
    set path [makeFile "time v(a)\n0 1\n1e-6 2..5\n2e-6 3\n" bad.txt]
} -body {
    measure::read_columns $path
} -returnCodes error -match glob -result {*no number*}

test read-columns-short-row {a short row fails} -setup {
    set path [makeFile "time v(a)\n0 1\n1e-6\n2e-6 3\n" short.txt]
} -body {
    measure::read_columns $path
} -returnCodes error -match glob -result {*fields*}

# loop_margin: a driver of gain A(s) and output impedance zo into an input impedance zi
proc loop_data {gain_scale pole_hz sign} {
    set pi [expr {acos(-1.0)}]
    set zo 100.0
    set zi 1000.0
    set freqs {}; set v_out {}; set v_in {}; set i_forward {}
    for {set k 0} {$k <= 300} {incr k} {
        set f [expr {1e3 * 10 ** ($k / 50.0)}]
        set w [expr {2.0 * $pi * $f}]
        # A = sign * k / (j w (1 + j w / p))
        set p [expr {2.0 * $pi * $pole_hz}]
        set a [measure::complex_div [list [expr {$sign * $gain_scale}] 0.0] \
            [measure::complex_mul [list 0.0 $w] [list 1.0 [expr {$w / $p}]]]]
        # run 1: v_in - v_out = 1, v_out = -A v_in - zo v_in / zi
        set den [measure::complex_add [measure::complex_add {1.0 0.0} $a] [list [expr {$zo / $zi}] 0.0]]
        set vin [measure::complex_div {1.0 0.0} $den]
        set vout [measure::complex_sub $vin {1.0 0.0}]
        # run 2: 1 A into the output side
        set admittance [measure::complex_add [list [expr {1.0 / $zi}] 0.0] \
            [measure::complex_div [measure::complex_add $a {1.0 0.0}] [list $zo 0.0]]]
        set node [measure::complex_div {1.0 0.0} $admittance]
        lappend freqs $f
        lappend v_out $vout
        lappend v_in $vin
        lappend i_forward [measure::complex_div $node [list $zi 0.0]]
    }
    list $freqs $v_out $v_in $i_forward
}

test loop-margin-45 {pole at the crossover: 45 deg at 1 MHz} -body {
    set p [expr {2.0 * $pi * 1e6}]
    # T = A zi / (zi + zo) crosses 1 at the pole
    lassign [loop_data [expr {$p * sqrt(2.0) * 1.1}] 1e6 1.0] f vo vi fwd
    lassign [measure::loop_margin $f $vo $vi $fwd] f_cross margin
    list [near [expr {$f_cross / 1e6}] 1.0 0.01] [near $margin 45.0 0.3]
} -result {1 1}

test loop-margin-60 {pole at sqrt(3) times the crossover: 60 deg} -body {
    set wc [expr {2.0 * $pi * 1e6}]
    lassign [loop_data [expr {$wc * 2.0 / sqrt(3.0) * 1.1}] [expr {1e6 * sqrt(3.0)}] 1.0] f vo vi fwd
    lassign [measure::loop_margin $f $vo $vi $fwd] f_cross margin
    list [near [expr {$f_cross / 1e6}] 1.0 0.01] [near $margin 60.0 0.3]
} -result {1 1}

test loop-margin-sign {positive feedback reads a negative margin} -body {
    set p [expr {2.0 * $pi * 1e6}]
    lassign [loop_data [expr {$p * sqrt(2.0) * 1.1}] 1e6 -1.0] f vo vi fwd
    lassign [measure::loop_margin $f $vo $vi $fwd] f_cross margin
    expr {$margin < 0.0}
} -result 1

test loop-margin-low {a loop below unity gain fails} -body {
    lassign [loop_data 1.0 1e6 1.0] f vo vi fwd
    measure::loop_margin $f $vo $vi $fwd
} -returnCodes error -match glob -result {*below 1*}

test loop-margin-garbled {a garbled point fails} -body {
    lassign [loop_data 1e7 1e6 1.0] f vo vi fwd
    lset vo 5 {1.0 abc}
    measure::loop_margin $f $vo $vi $fwd
} -returnCodes error -match glob -result {*no complex number*}

test read-columns-complex {a complex vector becomes .re and .im} -setup {
    set path [makeFile " frequency x x\n 1e3 1.0 -0.5\n 2e3 0.5 -0.25\n" complex.txt]
} -body {
    set columns [measure::read_columns $path]
    list [dict get $columns x.re] [dict get $columns x.im]
} -result {{1.0 0.5} {-0.5 -0.25}}

# Tone response from slot means
proc slot_tone {frequency gain phase_deg slot count} {
    global pi
    set times {}; set inputs {}; set outputs {}
    set phase [expr {$phase_deg * $pi / 180.0}]
    set omega [expr {2.0 * $pi * $frequency}]
    for {set k 1} {$k <= $count} {incr k} {
        set t [expr {$k * $slot}]
        # exact slot means of sin(wt) and g sin(wt + phase)
        set a [expr {$t - $slot}]
        lappend times $t
        lappend inputs [expr {(cos($omega * $a) - cos($omega * $t)) / ($omega * $slot)}]
        lappend outputs [expr {$gain * (cos($omega * $a + $phase) - cos($omega * $t + $phase)) / ($omega * $slot)}]
    }
    list $times $inputs $outputs
}

foreach {name gain phase} {lag 0.125 -30.0 lead 0.5 20.0} {
    test tone-response-$name "gain $gain and phase $phase deg come back" -body {
        lassign [slot_tone 1e3 $gain $phase 0.5e-6 8000] times inputs outputs
        lassign [measure::tone_response $times $inputs $outputs 1e3 1e-3 0.5e-6] g p
        list [format %.6f $g] [format %.3f $p]
    } -result [list [format %.6f $gain] [format %.3f $phase]]
}

test tone-response-partial {a window of a fraction of a cycle fails} -body {
    lassign [slot_tone 1e3 0.25 0.0 0.5e-6 3000] times inputs outputs
    measure::tone_response $times $inputs $outputs 1e3 0.2e-3 0.5e-6
} -returnCodes error -match glob -result {*whole number*}

test tone-response-unequal {records of unequal length fail} -body {
    measure::tone_response {1 2 3} {1 2} {1 2 3} 1e3 0 1e-6
} -returnCodes error -match glob -result {*unequal*}

test falls-to-known {a falling response reads its -3 dB point} -body {
    format %.1f [measure::falls_to {1e3 1e4 1e5} {0.0 -1.0 -5.0} -3.0]
} -result 31622.8

test falls-to-none {a response that never falls reads empty} -body {
    measure::falls_to {1e3 1e4} {0.0 -1.0} -3.0
} -result {}

test falls-to-low-start {a response that starts below the level fails} -body {
    measure::falls_to {1e3 1e4} {-4.0 -5.0} -3.0
} -returnCodes error -match glob -result {*starts at or below*}


# settle_time
test settle-time-exponential {one-period mean of a 1 V, 5 us exponential enters 1 mV} -body {
    lassign [make_wave 100e-6 20000 {expr {2.0 - exp(-$t / 5e-6)}}] times values
    set expected [expr {5e-6 * log(5e-6 * (exp(2.0) - 1.0) / (10e-6 * 1e-3))}]
    near [measure::settle_time $times $values 0.0 100e-6 10e-6 2.0 1e-3] $expected 0.5e-6
} -result 1

test settle-time-slower {a time constant twice as long settles about twice as late} -body {
    lassign [make_wave 100e-6 20000 {expr {2.0 - exp(-$t / 10e-6)}}] times values
    set expected [expr {10e-6 * log(10e-6 * (exp(1.0) - 1.0) / (10e-6 * 1e-3))}]
    near [measure::settle_time $times $values 0.0 100e-6 10e-6 2.0 1e-3] $expected 0.5e-6
} -result 1

test settle-time-never {a wave outside the band at the end reads the whole window} -body {
    lassign [make_wave 100e-6 2000 {expr {$t * 1e3}}] times values
    near [measure::settle_time $times $values 10e-6 90e-6 10e-6 0.0 1e-3] 80e-6 1e-9
} -result 1

test settle-time-outside {a window past the record fails} -body {
    lassign [make_wave 100e-6 2000 {expr {1.0}}] times values
    measure::settle_time $times $values 50e-6 120e-6 10e-6 1.0 1e-3
} -returnCodes error -match glob -result {*does not fit*}

cleanupTests
