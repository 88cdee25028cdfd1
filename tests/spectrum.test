# SFDR measurement tests

package require tcltest
namespace import ::tcltest::*

# Keep scratch files out of the worktree
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] demflux_spectrum_[pid]]
file mkdir $scratch
configure -tmpdir $scratch
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spectrum.tcl]

set pi [expr {acos(-1.0)}]
set fs 100e3
set count 4096

# Build a record from {frequency amplitude_dbc} tones on a 1 kHz fundamental
proc record {amplitude tones {noise_sigma 0.0}} {
    global pi fs count
    set parts [list [list 1000.0 $amplitude 0.0]]
    set phase 0.3
    foreach tone $tones {
        lassign $tone frequency dbc
        lappend parts [list $frequency [expr {$amplitude * 10.0 ** ($dbc / 20.0)}] $phase]
        set phase [expr {$phase + 1.1}]
    }
    expr {srand(20250101)}
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$n / $fs}]
        set value 0.25
        foreach part $parts {
            lassign $part frequency level offset
            set value [expr {$value + $level * sin(2.0 * $pi * $frequency * $t + $offset)}]
        }
        if {$noise_sigma > 0.0} {
            # Box-Muller from the seeded generator
            set u [expr {1.0 - rand()}]
            set value [expr {$value + $noise_sigma * sqrt(-2.0 * log($u)) * cos(2.0 * $pi * rand())}]
        }
        lappend samples $value
    }
    return $samples
}

proc measure_sfdr {label samples} {
    global fs
    set result [spectrum::sfdr $samples $fs 1000.0 100.0 20e3]
    puts [format "  %-22s sfdr_db %.3f  spur_hz %.1f  spur_db %.3f  fundamental %.5f" $label \
              [dict get $result sfdr_db] [dict get $result spur_hz] [dict get $result spur_db] \
              [dict get $result fundamental]]
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Harmonics, worst of two in both orders
test sfdr-hd2-worst {HD2 -70 dBc, HD3 -80 dBc} -body {
    set result [measure_sfdr hd2-worst [record 1.0 {{2000 -70} {3000 -80}}]]
    list [near [dict get $result sfdr_db] 70.0 0.5] [near [dict get $result spur_hz] 2000 50] \
        [near [dict get $result spur_db] -70.0 0.5]
} -result {1 1 1}

test sfdr-hd3-worst {HD2 -80 dBc, HD3 -70 dBc} -body {
    set result [measure_sfdr hd3-worst [record 1.0 {{2000 -80} {3000 -70}}]]
    list [near [dict get $result sfdr_db] 70.0 0.5] [near [dict get $result spur_hz] 3000 50]
} -result {1 1}

# Band edges
test sfdr-band {a spur in band is seen, those outside 100 Hz to 20 kHz are not} -body {
    set result [measure_sfdr band [record 1.0 {{50 -50} {17300 -75} {25000 -50}}]]
    list [near [dict get $result sfdr_db] 75.0 0.5] [near [dict get $result spur_hz] 17300 50]
} -result {1 1}

test sfdr-band-reversed {the in-band spur listed first gives the same answer} -body {
    set result [measure_sfdr band-reversed [record 1.0 {{25000 -50} {17300 -75} {50 -50}}]]
    list [near [dict get $result sfdr_db] 75.0 0.5] [near [dict get $result spur_hz] 17300 50]
} -result {1 1}

# Levels
test sfdr-amplitude {a tone of amplitude 2 reads 2} -body {
    set result [measure_sfdr amplitude-2 [record 2.0 {{2000 -70}}]]
    list [near [dict get $result fundamental] 2.0 0.02] [near [dict get $result sfdr_db] 70.0 0.5]
} -result {1 1}

test sfdr-between-bins {a tone half-way between bins reads its level} -body {
    global fs count pi
    set bin_hz [expr {$fs / $count}]
    set frequency [expr {40.5 * $bin_hz}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {sin(2.0 * $pi * $frequency * $n / $fs)}]
    }
    set result [spectrum::sfdr $samples $fs $frequency 100.0 20e3]
    set summed_db [expr {20.0 * log10([dict get $result fundamental])}]
    set peak_db [tcl::mathfunc::max {*}[dict get $result bins]]
    puts [format "  %-22s summed %.4f dB  peak bin %.4f dB" half-bin $summed_db $peak_db]
    list [expr {abs($summed_db) <= 0.01}] [expr {$peak_db < -0.78 && $peak_db >= -0.83}]
} -result {1 1}

test sfdr-noise {white noise at -100 dBc a bin leaves a -72 dBc spur visible} -body {
    global count
    # Noise power in one bin over the tone power is 4 sigma^2 / (N A^2)
    set sigma [expr {sqrt(1e-10 * $count / 4.0)}]
    set result [measure_sfdr noise [record 1.0 {{7100 -72}} $sigma]]
    list [near [dict get $result sfdr_db] 72.0 0.5] [near [dict get $result spur_hz] 7100 50]
} -result {1 1}

# Refused inputs
test sfdr-count {4000 samples fail} -body {
    spectrum::sfdr [lrange [record 1.0 {}] 0 3999] $fs 1000.0 100.0 20e3
} -returnCodes error -match glob -result {*power of two*}

test sfdr-garbled-sample {a non-numeric sample fails} -body {
    spectrum::sfdr [lreplace [record 1.0 {}] 10 10 abc] $fs 1000.0 100.0 20e3
} -returnCodes error -match glob -result {*no number*}

# Reading records
test read-column {the named column comes back} -setup {
    set path [makeFile "time vout vint\n0 1.5 2\n1e-5 -0.5 3\n2e-5 0.25 4\n" record.txt]
} -body {
    spectrum::read_column $path vout
} -cleanup {
    removeFile record.txt
} -result {1.5 -0.5 0.25}

test read-column-missing-file {a missing file fails} -body {
    spectrum::read_column [file join [temporaryDirectory] none.txt] vout
} -returnCodes error -match glob -result {*no record file*}

test read-column-missing-name {a missing column fails} -setup {
    set path [makeFile "time vout\n0 1\n" record.txt]
} -body {
    spectrum::read_column $path vint
} -cleanup {
    removeFile record.txt
} -returnCodes error -match glob -result {*no column vint*}

test read-column-garbled {a garbled value fails} -setup {
    set path [makeFile "time vout\n0 1\n1e-5 1.2.3\n" record.txt]
} -body {
    spectrum::read_column $path vout
} -cleanup {
    removeFile record.txt
} -returnCodes error -match glob -result {*line 3*no number*}

test read-column-short {a short line fails} -setup {
    set path [makeFile "time vout\n0 1\n1e-5\n" record.txt]
} -body {
    spectrum::read_column $path vout
} -cleanup {
    removeFile record.txt
} -returnCodes error -match glob -result {*line 3 has 1 fields*}

test read-column-empty {an empty file fails} -setup {
    set path [makeFile "" record.txt]
} -body {
    spectrum::read_column $path vout
} -cleanup {
    removeFile record.txt
} -returnCodes error -match glob -result {*empty*}

test read-column-names-only {names without data fail} -setup {
    set path [makeFile "time vout\n" record.txt]
} -body {
    spectrum::read_column $path vout
} -cleanup {
    removeFile record.txt
} -returnCodes error -match glob -result {*no data*}

# Tone on a bin
test on-bin-known {1 kHz at 100 kHz over 4096 and 32768 samples moves to 41 and 328 bins} -body {
    list [format %.4f [spectrum::on_bin 1e3 1e5 4096]] [format %.4f [spectrum::on_bin 1e3 1e5 32768]]
} -result {1000.9766 1000.9766}

test on-bin-bad {a zero rate fails} -body {
    spectrum::on_bin 1e3 0 4096
} -returnCodes error -match glob -result {spectrum: *}

# Command line
test command-line {the script prints its three figures} -setup {
    set lines "time vout"
    foreach value [record 1.0 {{3000 -70}}] {
        append lines "\n0 $value"
    }
    set path [makeFile $lines record.txt]
} -body {
    set output [exec tclsh [file join $here .. scripts spectrum.tcl] $path vout 100e3 1000 100 20e3]
    puts "  command line: [join [split $output \n] {, }]"
    list [regexp -line {^sfdr_db = (\S+)$} $output - sfdr] [near $sfdr 70.0 0.5] \
        [regexp -line {^spur_hz = (\S+)$} $output - spur] [near $spur 3000 50] \
        [regexp -line {^spur_db = -} $output]
} -cleanup {
    removeFile record.txt
} -result {1 1 1 1 1}

test command-line-error {the script exits 1 on a missing file} -body {
    set code [catch {exec tclsh [file join $here .. scripts spectrum.tcl] \
                         [file join [temporaryDirectory] none.txt] vout 100e3 1000 100 20e3} message]
    puts "  command line error: $message"
    list $code [string match {*no record file*} $message] [lindex $::errorCode 0] [lindex $::errorCode 2]
} -result {1 1 CHILDSTATUS 1}

cleanupTests
file delete -force $scratch
