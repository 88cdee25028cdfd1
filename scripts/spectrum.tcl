# Spurious-free dynamic range

package require Tcl 8.6
package require math::fourier
package provide demflux::spectrum 1.0

namespace eval ::spectrum {
    namespace export sfdr read_column on_bin

    # 4-term Blackman-Harris, main lobe +-4 bins
    variable window_terms {0.35875 0.48829 0.14128 0.01168}
    variable lobe_bins 4
    variable search_bins 2
}

# Build the window once for each record length
proc ::spectrum::window {count} {
    variable window_terms
    variable window_cache
    if {[info exists window_cache($count)]} {
        return $window_cache($count)
    }
    lassign $window_terms a0 a1 a2 a3
    set step [expr {2.0 * acos(-1.0) / $count}]
    set weights {}
    for {set n 0} {$n < $count} {incr n} {
        set phase [expr {$step * $n}]
        lappend weights [expr {$a0 - $a1 * cos($phase) + $a2 * cos(2.0 * $phase)
                               - $a3 * cos(3.0 * $phase)}]
    }
    set window_cache($count) $weights
    return $weights
}

# Sum the power of the bins first..last, skipping an excluded span
proc ::spectrum::lobe_power {power first last {skip_first 1} {skip_last 0}} {
    set half [expr {[llength $power] - 1}]
    set total 0.0
    for {set k [expr {max(0, $first)}]} {$k <= min($half, $last)} {incr k} {
        if {$k >= $skip_first && $k <= $skip_last} { continue }
        set total [expr {$total + [lindex $power $k]}]
    }
    return $total
}

proc ::spectrum::sfdr {samples fs f0 fmin fmax} {
    variable lobe_bins
    variable search_bins

    # Check the arguments
    foreach {name value} [list fs $fs f0 $f0 fmin $fmin fmax $fmax] {
        if {![string is double -strict $value] || $value < 0.0} {
            error "spectrum: $name '$value' is no non-negative number"
        }
    }
    set count [llength $samples]
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        error "spectrum: $count samples, a power of two of at least 64 is needed"
    }
    if {$fs <= 0.0 || $fmin >= $fmax || $fmax > $fs / 2.0} {
        error "spectrum: fs $fs with span $fmin to $fmax Hz is not a valid band"
    }
    set mean 0.0
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "spectrum: sample '$value' is no number"
        }
        set mean [expr {$mean + $value}]
    }
    set mean [expr {$mean / $count}]

    # Window the record without its mean
    set weights [window $count]
    set windowed {}
    set weight_sum 0.0
    set weight_square 0.0
    foreach value $samples weight $weights {
        lappend windowed [expr {($value - $mean) * $weight}]
        set weight_sum [expr {$weight_sum + $weight}]
        set weight_square [expr {$weight_square + $weight * $weight}]
    }

    # Transform and keep the power of bins 0..N/2
    set half [expr {$count / 2}]
    set power {}
    foreach bin [lrange [::math::fourier::dft $windowed] 0 $half] {
        lassign $bin re im
        lappend power [expr {$re * $re + $im * $im}]
    }
    set bin_hz [expr {double($fs) / $count}]

    # Find the fundamental near f0
    set centre [expr {int(round($f0 / $bin_hz))}]
    if {$centre - $search_bins < 1 || $centre + $search_bins > $half - 1} {
        error "spectrum: f0 $f0 Hz lies outside the spectrum"
    }
    set peak $centre
    for {set k [expr {$centre - $search_bins}]} {$k <= $centre + $search_bins} {incr k} {
        if {[lindex $power $k] > [lindex $power $peak]} {
            set peak $k
        }
    }
    set lobe_first [expr {$peak - $lobe_bins}]
    set lobe_last [expr {$peak + $lobe_bins}]
    set fundamental_power [lobe_power $power $lobe_first $lobe_last]
    if {$fundamental_power <= 0.0} {
        error "spectrum: the record holds no signal at $f0 Hz"
    }

    # Parseval over one side gives the tone amplitude from the summed lobe
    set amplitude [expr {2.0 * sqrt($fundamental_power / ($count * $weight_square))}]

    # Search the band for the largest spur
    set first [expr {max(1, int(ceil($fmin / $bin_hz - 1e-9)))}]
    set last [expr {min($half - 1, int(floor($fmax / $bin_hz + 1e-9)))}]
    set spur_bin -1
    set spur_power 0.0
    for {set k $first} {$k <= $last} {incr k} {
        if {$k >= $lobe_first && $k <= $lobe_last} { continue }
        set level [lindex $power $k]
        if {$level <= [lindex $power [expr {$k - 1}]] || $level < [lindex $power [expr {$k + 1}]]} {
            continue
        }
        # Leave the fundamental's own lobe out of a spur next to it
        set total [lobe_power $power [expr {$k - $lobe_bins}] [expr {$k + $lobe_bins}] \
                       $lobe_first $lobe_last]
        if {$total > $spur_power} {
            set spur_power $total
            set spur_bin $k
        }
    }
    if {$spur_bin < 0} {
        error "spectrum: no spur found from $fmin to $fmax Hz"
    }
    set spur_db [expr {10.0 * log10(max($spur_power, 1e-300) / $fundamental_power)}]

    # Level each bin as a tone centred on it, relative to the fundamental
    set coherent [expr {pow(0.5 * $weight_sum, 2)}]
    set levels {}
    foreach level $power {
        lappend levels [expr {20.0 * log10(max(sqrt($level / $coherent), 1e-300) / $amplitude)}]
    }

    return [dict create \
        sfdr_db [expr {-$spur_db}] \
        spur_hz [expr {$spur_bin * $bin_hz}] \
        spur_db $spur_db \
        fundamental $amplitude \
        bins $levels]
}

# Read one column of a whitespace table. The first line holds the names
# (no leading #), every later line one number for each name.
# Nearest frequency with a whole number of cycles in count samples
# A tone on a bin leaves the periodic window's leakage inside its main lobe, so spurs close
# to it are not masked by sidelobes 92 dB down.
proc ::spectrum::on_bin {frequency fs count} {
    if {$frequency <= 0 || $fs <= 0 || $count < 1} {
        error "spectrum: frequency, rate and count must be positive"
    }
    set bin [expr {max(1, round($frequency * $count / $fs))}]
    return [expr {$bin * double($fs) / $count}]
}

proc ::spectrum::read_column {path column} {
    if {![file readable $path]} {
        error "spectrum: no record file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0} {
        error "spectrum: $path is empty"
    }
    set index [lsearch -exact $names $column]
    if {$index < 0} {
        error "spectrum: $path has no column $column (columns: [join $names {, }])"
    }
    set values {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }
        if {[llength $fields] != [llength $names]} {
            error "spectrum: $path line $row has [llength $fields] fields, expected [llength $names]"
        }
        foreach value $fields {
            if {![string is double -strict $value]} {
                error "spectrum: $path line $row: '$value' is no number"
            }
        }
        lappend values [lindex $fields $index]
    }
    if {[llength $values] == 0} {
        error "spectrum: $path holds no data under its names"
    }
    return $values
}

# Command line: spectrum.tcl FILE COLUMN FS F0 FMIN FMAX
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 6} {
        puts stderr "usage: spectrum.tcl FILE COLUMN FS F0 FMIN FMAX"
        exit 1
    }
    lassign $argv path column fs f0 fmin fmax
    if {[catch {
        set samples [::spectrum::read_column $path $column]
        set result [::spectrum::sfdr $samples $fs $f0 $fmin $fmax]
    } message]} {
        puts stderr $message
        exit 1
    }
    foreach name {sfdr_db spur_hz spur_db} {
        puts [format "%s = %.6g" $name [dict get $result $name]]
    }
}
