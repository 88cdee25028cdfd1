# Datasheet charts

package require Tcl 8.6
package provide demflux::plot 1.0

# A chart is a dict:
#   title    text above the chart (optional)
#   width    pixels, default 640
#   height   pixels, default 160 + 240 for each panel (400 for one)
#   panels   list of panel dicts, drawn top to bottom
# A panel is a dict:
#   x, y     axis dicts: title (with its unit), scale (linear or log, default linear),
#            min and max (optional, taken from the data and rounded out to ticks)
#   series   list of series dicts: name, x and y (equal lists of numbers),
#            colour (optional, #rrggbb), markers (optional, 1 draws a dot at each point)
#   legend   corner for the legend: top-right (default), top-left, bottom-right, bottom-left
# A legend is drawn when a panel holds more than one series. Points outside an
# axis range given by min and max are clipped at the frame.
#
# ImageMagick renders the SVG with its own MSVG coder, since no librsvg is
# installed. That coder needs three things, or it drops or mangles the drawing:
#   font-family="DejaVu Sans" exactly on every text (a generic family or none stops it
#   with "unable to read font"), stroke-opacity="1" on every stroke (it defaults to 0),
#   and no rotated text (rotate(-90) comes out turned the other way), so the y title
#   sits above its axis. Dashed strokes come out black, so the grid is solid grey.

namespace eval ::plot {
    namespace export chart svg ticks

    variable palette {#000000 #0050c8 #d02020 #008000 #e08000 #8000a0}
    variable font {font-family="DejaVu Sans"}

    # Layout in pixels
    variable margin_left 80
    variable margin_right 30
    variable title_band 36
    variable y_title_band 22
    variable x_label_band 48
}

proc ::plot::escape {text} {
    string map {& &amp; < &lt; > &gt; \" &quot;} $text
}

proc ::plot::number {value} {
    format %.2f $value
}

# Pick a round step of 1, 2 or 5 times a power of ten
proc ::plot::round_step {span target} {
    set raw [expr {$span / double($target)}]
    set decade [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1.0 2.0 5.0 10.0} {
        if {$factor * $decade >= $raw * 0.999} {
            return [expr {$factor * $decade}]
        }
    }
}

# Label a decade with an SI prefix
proc ::plot::decade_label {exponent} {
    set prefixes [list -15 f -12 p -9 n -6 \u00b5 -3 m 0 {} 3 k 6 M 9 G 12 T]
    set group [expr {int(floor($exponent / 3.0)) * 3}]
    if {![dict exists $prefixes $group]} {
        return "1e$exponent"
    }
    set mantissa [expr {$exponent - $group == 0 ? "1" : $exponent - $group == 1 ? "10" : "100"}]
    return "$mantissa[dict get $prefixes $group]"
}

# Return the ticks between min and max as {value label major} triples
proc ::plot::ticks {scale min max} {
    if {$min >= $max} {
        error "plot: axis range $min to $max is empty"
    }
    set result {}
    if {$scale eq "log"} {
        if {$min <= 0.0} {
            error "plot: log axis from $min must start above zero"
        }
        set first [expr {int(floor(log10($min) + 1e-9))}]
        set last [expr {int(ceil(log10($max) - 1e-9))}]
        set label_every [expr {max(1, int(ceil(($last - $first) / 8.0)))}]
        for {set exponent $first} {$exponent <= $last} {incr exponent} {
            foreach factor {1 2 3 4 5 6 7 8 9} {
                set value [expr {$factor * 10.0 ** $exponent}]
                if {$value < $min * (1 - 1e-9) || $value > $max * (1 + 1e-9)} { continue }
                if {$factor == 1} {
                    set label [expr {($exponent - $first) % $label_every == 0 ? [decade_label $exponent] : ""}]
                    lappend result [list $value $label 1]
                } else {
                    lappend result [list $value "" 0]
                }
            }
        }
        return $result
    }
    set step [round_step [expr {$max - $min}] 5]
    set decimals [expr {max(0, -int(floor(log10($step) + 1e-9)))}]
    set index [expr {int(ceil($min / $step - 1e-9))}]
    while {$index * $step <= $max + 1e-9 * $step} {
        set value [expr {$index * $step}]
        set label [format %.*f $decimals $value]
        if {[regexp {^-0\.?0*$} $label]} {
            set label [string range $label 1 end]
        }
        lappend result [list $value $label 1]
        incr index
    }
    return $result
}

# Settle an axis range from the data unless min and max are given
proc ::plot::axis_range {axis values} {
    set scale [dict get $axis scale]
    foreach value $values {
        if {$scale eq "log" && $value <= 0.0} {
            error "plot: value $value on the log axis '[dict get $axis title]' is not above zero"
        }
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$scale eq "log"} {
        set low [expr {10.0 ** floor(log10($low) + 1e-9)}]
        set high [expr {10.0 ** ceil(log10($high) - 1e-9)}]
        if {$high <= $low} { set high [expr {$low * 10.0}] }
    } else {
        if {$high <= $low} {
            set pad [expr {$low == 0.0 ? 1.0 : abs($low) * 0.1}]
            set low [expr {$low - $pad}]
            set high [expr {$high + $pad}]
        }
        set step [round_step [expr {$high - $low}] 5]
        set low [expr {floor($low / $step + 1e-9) * $step}]
        set high [expr {ceil($high / $step - 1e-9) * $step}]
    }
    if {[dict exists $axis min]} { set low [dict get $axis min] }
    if {[dict exists $axis max]} { set high [dict get $axis max] }
    if {$low >= $high} {
        error "plot: axis '[dict get $axis title]' runs from $low to $high"
    }
    if {$scale eq "log" && $low <= 0.0} {
        error "plot: log axis '[dict get $axis title]' starts at $low, not above zero"
    }
    return [list $low $high]
}

# Map a value to a fraction of its axis
proc ::plot::fraction {scale low high value} {
    if {$scale eq "log"} {
        return [expr {(log10($value) - log10($low)) / (log10($high) - log10($low))}]
    }
    return [expr {($value - $low) / double($high - $low)}]
}

# Check an axis dict and fill in its defaults
proc ::plot::check_axis {axis which} {
    if {![dict exists $axis title]} {
        error "plot: $which axis has no title"
    }
    if {![dict exists $axis scale]} {
        dict set axis scale linear
    }
    if {[dict get $axis scale] ni {linear log}} {
        error "plot: $which axis scale '[dict get $axis scale]' is neither linear nor log"
    }
    foreach key {min max} {
        if {[dict exists $axis $key] && ![string is double -strict [dict get $axis $key]]} {
            error "plot: $which axis $key '[dict get $axis $key]' is no number"
        }
    }
    return $axis
}

proc ::plot::svg {spec} {
    variable palette
    variable font
    variable margin_left
    variable margin_right
    variable title_band
    variable y_title_band
    variable x_label_band

    if {![dict exists $spec panels] || [llength [dict get $spec panels]] == 0} {
        error "plot: the chart has no panels"
    }
    set panels [dict get $spec panels]
    set width [expr {[dict exists $spec width] ? [dict get $spec width] : 640}]
    set height [expr {[dict exists $spec height] ? [dict get $spec height] : 160 + 240 * [llength $panels]}]
    set panel_height [expr {($height - $title_band) / double([llength $panels])}]
    set plot_left $margin_left
    set plot_right [expr {$width - $margin_right}]

    set out {}
    lappend out {<?xml version="1.0" encoding="UTF-8"?>}
    lappend out "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\">"
    lappend out "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"white\"/>"
    if {[dict exists $spec title]} {
        lappend out "<text x=\"[number [expr {$width / 2.0}]]\" y=\"24\" $font font-size=\"15\" font-weight=\"bold\" text-anchor=\"middle\">[escape [dict get $spec title]]</text>"
    }

    set panel_index 0
    foreach panel $panels {
        set panel_top [expr {$title_band + $panel_index * $panel_height}]
        set plot_top [expr {$panel_top + $y_title_band}]
        set plot_bottom [expr {$panel_top + $panel_height - $x_label_band}]
        if {![dict exists $panel x] || ![dict exists $panel y]} {
            error "plot: panel $panel_index needs an x and a y axis"
        }
        set x_axis [check_axis [dict get $panel x] x]
        set y_axis [check_axis [dict get $panel y] y]
        set x_scale [dict get $x_axis scale]
        set y_scale [dict get $y_axis scale]

        # Check the series
        if {![dict exists $panel series] || [llength [dict get $panel series]] == 0} {
            error "plot: panel $panel_index has no series"
        }
        set all_x {}
        set all_y {}
        set series_index 0
        foreach series [dict get $panel series] {
            set name [expr {[dict exists $series name] ? [dict get $series name] : "series $series_index"}]
            if {![dict exists $series x] || ![dict exists $series y]} {
                error "plot: series '$name' needs x and y"
            }
            set xs [dict get $series x]
            set ys [dict get $series y]
            if {[llength $xs] == 0} {
                error "plot: series '$name' is empty"
            }
            if {[llength $xs] != [llength $ys]} {
                error "plot: series '$name' has [llength $xs] x and [llength $ys] y values"
            }
            foreach value [concat $xs $ys] {
                if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                    error "plot: series '$name' holds '$value', not a finite number"
                }
            }
            lappend all_x {*}$xs
            lappend all_y {*}$ys
            incr series_index
        }
        lassign [axis_range $x_axis $all_x] x_low x_high
        lassign [axis_range $y_axis $all_y] y_low y_high

        # Draw grid and ticks
        set plot_width [expr {$plot_right - $plot_left}]
        set plot_height [expr {$plot_bottom - $plot_top}]
        foreach tick [ticks $x_scale $x_low $x_high] {
            lassign $tick value label major
            set px [number [expr {$plot_left + $plot_width * [fraction $x_scale $x_low $x_high $value]}]]
            set length [expr {$major ? 6 : 3}]
            if {$major} {
                lappend out "<line x1=\"$px\" y1=\"[number $plot_top]\" x2=\"$px\" y2=\"[number $plot_bottom]\" stroke=\"#d8d8d8\" stroke-opacity=\"1\" stroke-width=\"1\"/>"
            }
            lappend out "<line x1=\"$px\" y1=\"[number $plot_bottom]\" x2=\"$px\" y2=\"[number [expr {$plot_bottom - $length}]]\" stroke=\"black\" stroke-opacity=\"1\" stroke-width=\"1\"/>"
            if {$label ne ""} {
                lappend out "<text x=\"$px\" y=\"[number [expr {$plot_bottom + 17}]]\" $font font-size=\"12\" text-anchor=\"middle\">[escape $label]</text>"
            }
        }
        foreach tick [ticks $y_scale $y_low $y_high] {
            lassign $tick value label major
            set py [number [expr {$plot_bottom - $plot_height * [fraction $y_scale $y_low $y_high $value]}]]
            set length [expr {$major ? 6 : 3}]
            if {$major} {
                lappend out "<line x1=\"[number $plot_left]\" y1=\"$py\" x2=\"[number $plot_right]\" y2=\"$py\" stroke=\"#d8d8d8\" stroke-opacity=\"1\" stroke-width=\"1\"/>"
            }
            lappend out "<line x1=\"[number $plot_left]\" y1=\"$py\" x2=\"[number [expr {$plot_left + $length}]]\" y2=\"$py\" stroke=\"black\" stroke-opacity=\"1\" stroke-width=\"1\"/>"
            if {$label ne ""} {
                lappend out "<text x=\"[number [expr {$plot_left - 6}]]\" y=\"[number [expr {$py + 4}]]\" $font font-size=\"12\" text-anchor=\"end\">[escape $label]</text>"
            }
        }

        # Draw frame and axis titles
        lappend out "<rect x=\"[number $plot_left]\" y=\"[number $plot_top]\" width=\"[number $plot_width]\" height=\"[number $plot_height]\" fill=\"none\" stroke=\"black\" stroke-opacity=\"1\" stroke-width=\"1\"/>"
        lappend out "<text x=\"[number [expr {($plot_left + $plot_right) / 2.0}]]\" y=\"[number [expr {$plot_bottom + 38}]]\" $font font-size=\"13\" text-anchor=\"middle\">[escape [dict get $x_axis title]]</text>"
        lappend out "<text x=\"[number [expr {$plot_left - 6}]]\" y=\"[number [expr {$plot_top - 8}]]\" $font font-size=\"13\">[escape [dict get $y_axis title]]</text>"

        # Draw the series inside the frame
        set clip "panel$panel_index"
        lappend out "<defs><clipPath id=\"$clip\"><rect x=\"[number $plot_left]\" y=\"[number $plot_top]\" width=\"[number $plot_width]\" height=\"[number $plot_height]\"/></clipPath></defs>"
        set series_index 0
        set legend {}
        foreach series [dict get $panel series] {
            set colour [lindex $palette [expr {$series_index % [llength $palette]}]]
            if {[dict exists $series colour]} {
                set colour [dict get $series colour]
            }
            set points {}
            foreach x [dict get $series x] y [dict get $series y] {
                set px [number [expr {$plot_left + $plot_width * [fraction $x_scale $x_low $x_high $x]}]]
                set py [number [expr {$plot_bottom - $plot_height * [fraction $y_scale $y_low $y_high $y]}]]
                lappend points "$px,$py"
            }
            lappend out "<g clip-path=\"url(#$clip)\">"
            if {[llength $points] > 1} {
                lappend out "<polyline points=\"[join $points { }]\" fill=\"none\" stroke=\"$colour\" stroke-opacity=\"1\" stroke-width=\"1.5\"/>"
            }
            set markers [expr {[dict exists $series markers] && [dict get $series markers]}]
            if {$markers || [llength $points] == 1} {
                foreach point $points {
                    lassign [split $point ,] px py
                    lappend out "<circle cx=\"$px\" cy=\"$py\" r=\"3\" fill=\"$colour\" stroke=\"$colour\" stroke-opacity=\"1\"/>"
                }
            }
            lappend out "</g>"
            set name [expr {[dict exists $series name] ? [dict get $series name] : "series $series_index"}]
            lappend legend [list $name $colour]
            incr series_index
        }

        # Draw the legend
        if {[llength $legend] > 1} {
            set corner [expr {[dict exists $panel legend] ? [dict get $panel legend] : "top-right"}]
            if {$corner ni {top-right top-left bottom-right bottom-left}} {
                error "plot: legend corner '$corner' is unknown"
            }
            # Estimate text width at 0.62 em, since the SVG holds no font metrics
            set longest 0
            foreach entry $legend {
                set longest [expr {max($longest, [string length [lindex $entry 0]])}]
            }
            set box_width [expr {34 + 12 * 0.62 * $longest}]
            set box_height [expr {8 + 17 * [llength $legend]}]
            set box_left [expr {[string match *right $corner] ? $plot_right - 8 - $box_width : $plot_left + 8}]
            set box_top [expr {[string match top* $corner] ? $plot_top + 8 : $plot_bottom - 8 - $box_height}]
            lappend out "<rect x=\"[number $box_left]\" y=\"[number $box_top]\" width=\"[number $box_width]\" height=\"[number $box_height]\" fill=\"white\" stroke=\"#808080\" stroke-opacity=\"1\" stroke-width=\"1\"/>"
            set row 0
            foreach entry $legend {
                lassign $entry name colour
                set line_y [expr {$box_top + 12 + 17 * $row}]
                lappend out "<line x1=\"[number [expr {$box_left + 6}]]\" y1=\"[number $line_y]\" x2=\"[number [expr {$box_left + 26}]]\" y2=\"[number $line_y]\" stroke=\"$colour\" stroke-opacity=\"1\" stroke-width=\"2\"/>"
                lappend out "<text x=\"[number [expr {$box_left + 30}]]\" y=\"[number [expr {$line_y + 4}]]\" $font font-size=\"12\">[escape $name]</text>"
                incr row
            }
        }
        incr panel_index
    }
    lappend out "</svg>"
    return [join $out \n]
}

proc ::plot::chart {path spec} {
    set svg_path $path.svg
    set png_path $path.png
    if {![info exists ::env(PATH)] || [auto_execok magick] eq ""} {
        error "plot: ImageMagick (magick) is not installed"
    }
    set text [svg $spec]
    set channel [open $svg_path w]
    fconfigure $channel -encoding utf-8
    puts $channel $text
    close $channel

    # Convert and fail on any non-zero exit
    file delete -force $png_path
    if {[catch {exec magick -density 96 $svg_path $png_path 2>@1} message]} {
        error "plot: magick failed on $svg_path: $message"
    }
    if {![file exists $png_path]} {
        error "plot: magick wrote no $png_path"
    }
    regexp {width="(\d+)" height="(\d+)"} $text - width height
    puts "plot: wrote $svg_path and $png_path ($width x $height)"
    return [list $svg_path $png_path]
}
