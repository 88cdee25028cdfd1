# Chart writer tests

package require tcltest
namespace import ::tcltest::*

# Keep scratch files out of the worktree
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] demflux_plot_[pid]]
file mkdir $scratch
configure -tmpdir $scratch
source [file join [file dirname [file normalize [info script]]] .. scripts plot.tcl]

# One panel of 640 x 400 puts the frame at x 80..610, y 58..352
proc one_panel {x_axis y_axis args} {
    dict create title "Test chart" panels [list [dict create x $x_axis y $y_axis series $args]]
}

proc polylines {svg} {
    regexp -all -inline {<polyline points="[^"]*"} $svg
}

proc end_points {svg} {
    set line [lindex [polylines $svg] 0]
    regexp {points="([^"]*)"} $line - points
    set points [split $points " "]
    puts "  polyline from [lindex $points 0] to [lindex $points end]"
    return [list [lindex $points 0] [lindex $points end]]
}

proc png_size {path} {
    set channel [open $path rb]
    set header [read $channel 24]
    close $channel
    if {[string range $header 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $header 12 15] ne "IHDR"} {
        error "$path is no PNG"
    }
    binary scan $header @16IuIu width height
    puts "  [file tail $path]: $width x $height"
    return [list $width $height]
}

# Pixel mapping
test map-linear {linear axes map the end points to the frame corners} -body {
    set spec [one_panel {title "Field (G)" min -2 max 2} {title "Output (V)" min -1 max 1} \
                  [dict create name tt x {-2 0 2} y {-1 0.5 1}]]
    set svg [plot::svg $spec]
    list [end_points $svg] [string match {*"80.00,352.00 345.00,131.50 610.00,58.00"*} $svg]
} -result {{80.00,352.00 610.00,58.00} 1}

test map-log {log axes map decades evenly, high y at the top} -body {
    set spec [one_panel {title "Frequency (Hz)" scale log} [list title "Noise (V/\u221aHz)" scale log] \
                  [dict create name tt x {10 100 1e5} y {1000 10 1}]]
    set svg [plot::svg $spec]
    list [end_points $svg] [string match {*"80.00,58.00 212.50,254.00 610.00,352.00"*} $svg]
} -result {{80.00,58.00 610.00,352.00} 1}

test map-second-panel {a second panel sits below the first} -body {
    set panel [dict create x {title "Field (G)" min -2 max 2} y {title "Error (%FS)" min -1 max 1} \
                   series [list [dict create name tt x {-2 2} y {-1 1}]]]
    set svg [plot::svg [dict create panels [list $panel $panel]]]
    set second [lindex [polylines $svg] 1]
    puts "  second panel: $second"
    string match {*"80.00,592.00 610.00,360.00"*} $second
} -result 1

# Ticks
test ticks-log-decades {major ticks on a log axis land on decades} -body {
    set majors {}
    set labels {}
    foreach tick [plot::ticks log 3 4000] {
        lassign $tick value label major
        if {$major} {
            lappend majors $value
            lappend labels $label
        }
    }
    puts "  log 3 to 4000: majors $majors, labels $labels"
    set decades 1
    foreach value $majors {
        set exponent [expr {log10($value)}]
        if {abs($exponent - round($exponent)) > 1e-9} { set decades 0 }
    }
    list $decades [llength $majors] $labels
} -result {1 3 {10 100 1k}}

test ticks-log-chart {a log axis from the data is rounded out to decades} -body {
    set spec [one_panel {title "Frequency (Hz)" scale log} {title "Gain (dB)"} \
                  [dict create name tt x {3 4000} y {0 -20}]]
    set labels {}
    foreach {- label} [regexp -all -inline {text-anchor="middle">([^<]*)</text>} [plot::svg $spec]] {
        lappend labels $label
    }
    puts "  x labels: $labels"
    lrange $labels 1 end-1
} -result {1 10 100 1k 10k}

test ticks-linear {linear ticks are round} -body {
    set result {}
    foreach range {{-2 2} {0 50} {-0.1 0.1}} {
        set labels {}
        foreach tick [plot::ticks linear {*}$range] {
            lappend labels [lindex $tick 1]
        }
        puts "  linear $range: $labels"
        lappend result $labels
    }
    set result
} -result {{-2 -1 0 1 2} {0 10 20 30 40 50} {-0.10 -0.05 0.00 0.05 0.10}}

# Legend
test legend-two {two series get a legend, one series none} -body {
    set two [one_panel {title "x"} {title "y"} [dict create name tt x {0 1} y {0 1}] \
                 [dict create name ss_cold x {0 1} y {1 0}]]
    set one [one_panel {title "x"} {title "y"} [dict create name tt x {0 1} y {0 1}]]
    list [string match {*>ss_cold</text>*} [plot::svg $two]] [string match {*>tt</text>*} [plot::svg $one]]
} -result {1 0}

# Refused input
test empty-series {an empty series fails} -body {
    plot::svg [one_panel {title "x"} {title "y"} [dict create name tt x {} y {}]]
} -returnCodes error -match glob -result {*'tt' is empty*}

test log-zero {a zero on a log axis fails} -body {
    plot::svg [one_panel {title "f" scale log} {title "y"} [dict create name tt x {0 10} y {1 2}]]
} -returnCodes error -match glob -result {*not above zero*}

test log-negative {a negative value on a log axis fails} -body {
    plot::svg [one_panel {title "f"} {title "n" scale log} [dict create name tt x {1 10} y {1e-9 -1e-9}]]
} -returnCodes error -match glob -result {*not above zero*}

test log-range {a log axis given from zero fails} -body {
    plot::svg [one_panel {title "f" scale log min 0 max 100} {title "y"} [dict create name tt x {1 10} y {1 2}]]
} -returnCodes error -match glob -result {*not above zero*}

test uneven-series {unequal x and y lists fail} -body {
    plot::svg [one_panel {title "x"} {title "y"} [dict create name tt x {1 2 3} y {1 2}]]
} -returnCodes error -match glob -result {*3 x and 2 y*}

test garbled-value {a non-numeric value fails} -body {
    plot::svg [one_panel {title "x"} {title "y"} [dict create name tt x {1 2} y {1 nan}]]
} -returnCodes error -match glob -result {*not a finite number*}

test no-series {a panel without series fails} -body {
    plot::svg [one_panel {title "x"} {title "y"}]
} -returnCodes error -match glob -result {*no series*}

# PNG output
test png-size {one panel gives a 640 x 400 PNG, two give 640 x 640} -body {
    set base [file join [temporaryDirectory] plot_one]
    set panel [dict create x [list title "Time (\u00b5s)"] y {title "Output (V)"} \
                   series [list [dict create name tt x {0 100 200} y {0 0.25 0.25} markers 1]]]
    lassign [plot::chart $base [dict create title "Step" panels [list $panel]]] svg_one png_one
    lassign [plot::chart ${base}_two [dict create panels [list $panel $panel]]] svg_two png_two
    list [file exists $svg_one] [png_size $png_one] [png_size $png_two]
} -cleanup {
    file delete -force {*}[glob -nocomplain [file join [temporaryDirectory] plot_one*]]
} -result {1 {640 400} {640 640}}

test magick-missing {a missing magick fails} -setup {
    set saved_path $env(PATH)
    set env(PATH) [temporaryDirectory]
    array unset ::auto_execs
} -body {
    plot::chart [file join [temporaryDirectory] plot_missing] \
        [one_panel {title "x"} {title "y"} [dict create name tt x {0 1} y {0 1}]]
} -cleanup {
    set env(PATH) $saved_path
    array unset ::auto_execs
} -returnCodes error -match glob -result {*magick*not installed*}

test magick-fails {a non-zero exit of magick fails} -setup {
    set fake [file join [temporaryDirectory] fake_bin]
    file mkdir $fake
    set channel [open [file join $fake magick] w]
    puts $channel "#!/bin/sh\necho 'deliberate failure' >&2\nexit 3"
    close $channel
    file attributes [file join $fake magick] -permissions 0755
    set saved_path $env(PATH)
    set env(PATH) $fake:$saved_path
    array unset ::auto_execs
} -body {
    plot::chart [file join [temporaryDirectory] plot_fails] \
        [one_panel {title "x"} {title "y"} [dict create name tt x {0 1} y {0 1}]]
} -cleanup {
    set env(PATH) $saved_path
    array unset ::auto_execs
    file delete -force $fake {*}[glob -nocomplain [file join [temporaryDirectory] plot_fails*]]
} -returnCodes error -match glob -result {*magick failed*deliberate failure*}

cleanupTests
file delete -force $scratch
