# Model parameters from block benches

package require Tcl 8.6
package provide demflux::block_params 1.0

namespace eval ::params {}

# Mean gain of a chopped square wave through one pole, demodulated in step
# The pole's output in each half period T/2 settles toward the new sign with time
# constant tau, so the mean is 1 - (4 tau / T) tanh(T / (4 tau)).
proc ::params::eta {pole_hz clk_hz} {
    if {$pole_hz <= 0 || $clk_hz <= 0} {
        error "eta: pole $pole_hz Hz and clock $clk_hz Hz must be positive"
    }
    set tau [expr {1.0 / (2.0 * acos(-1.0) * $pole_hz)}]
    set half [expr {0.5 / $clk_hz}]
    return [expr {1.0 - (2.0 * $tau / $half) * tanh($half / (2.0 * $tau))}]
}

# Least-squares polynomial, coefficients from the constant term up
proc ::params::poly_fit {xs ys order} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count <= $order} {
        error "poly_fit: $count points for order $order"
    }
    set size [expr {$order + 1}]

    # normal equations
    set matrix {}
    set vector {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + pow($x, $row + $column)}]
            }
            lappend line $sum
        }
        lappend matrix $line
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * pow($x, $row)}]
        }
        lappend vector $sum
    }

    # Gaussian elimination with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set row [expr {$k + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $k]) == 0.0} {
            error "poly_fit: the points do not fix an order-$order polynomial"
        }
        if {$pivot != $k} {
            set swap [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        for {set row [expr {$k + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $k] / [lindex $matrix $k $k]}]
            for {set column $k} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] \
                    - $factor * [lindex $matrix $k $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $k]}]
        }
    }
    set coefficients [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $coefficients $column]}]
        }
        lset coefficients $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $coefficients
}

# Driver polynomial i = gm (x + c2 x^2 + c3 x^3) from its harmonics
# For x = A sin(wt) the second harmonic is gm c2 A^2 / 2 and the third gm c3 A^3 / 4, so
# each magnitude comes from the measured HD at amplitude A. The DC sweep's cubic fit
# gives only the signs, because a static fit cannot resolve harmonics 100 dB down.
proc ::params::driver_poly {sweep_x sweep_i gm hd2_db hd3_db amplitude_v span_v} {
    if {$gm <= 0 || $amplitude_v <= 0 || $span_v <= 0} {
        error "driver_poly: gm, amplitude and span must be positive"
    }
    set xs {}
    set is {}
    foreach x $sweep_x i $sweep_i {
        if {abs($x) <= $span_v + 1e-12} {
            lappend xs $x
            lappend is $i
        }
    }
    lassign [poly_fit $xs $is 3] a0 a1 a2 a3
    if {$a1 <= 0} {
        error "driver_poly: the sweep's slope is not positive"
    }
    set sign2 [expr {$a2 < 0 ? -1.0 : 1.0}]
    set sign3 [expr {$a3 < 0 ? -1.0 : 1.0}]
    set c2 [expr {$sign2 * 2.0 * pow(10.0, $hd2_db / 20.0) / $amplitude_v}]
    set c3 [expr {$sign3 * 4.0 * pow(10.0, $hd3_db / 20.0) / ($amplitude_v * $amplitude_v)}]
    return [list $c2 $c3]
}

# Deck text for a command bench: header and cells first, own copies of cells dropped
# An include of ip/NAME.spice whose NAME the netlist defines is dropped, so the drawn
# core stays extracted; benches/ includes are inlined so that theirs are filtered too.
proc ::params::deck_text {deck root cells header netlist} {
    set channel [open [file join $root $deck] r]
    set lines [split [read $channel] \n]
    close $channel
    set title [lindex $lines 0]
    set body [expand_includes [lrange $lines 1 end] $root $cells 0]
    return [join [concat [list $title ".include $header" ".include $netlist"] $body] \n]
}

proc ::params::expand_includes {lines root cells depth} {
    if {$depth > 4} {
        error "deck_text: includes nest deeper than four"
    }
    set result {}
    foreach line $lines {
        if {![regexp -nocase {^\s*\.include\s+(\S+)} $line - path]} {
            lappend result $line
            continue
        }
        set path [string trim $path {"'}]
        if {[regexp {^ip/(\w+)\.spice$} $path - name] && $name in $cells} {
            lappend result "* $name from the cell netlist"
        } elseif {[string match benches/* $path]} {
            set channel [open [file join $root $path] r]
            set inner [split [read $channel] \n]
            close $channel
            lappend result {*}[expand_includes $inner $root $cells [expr {$depth + 1}]]
        } elseif {[file pathtype $path] eq "relative"} {
            lappend result ".include [file join $root $path]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# Subcircuit names that a netlist defines
proc ::params::netlist_cells {path} {
    if {![file readable $path]} {
        error "netlist_cells: no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names {}
    foreach {- name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names $name
    }
    return $names
}

# Figures printed as "name = value"
proc ::params::figures {text} {
    set result [dict create]
    foreach {- name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} $text] {
        if {[string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Mean of a per-period record over its last periods before each plateau end
proc ::params::plateau_outputs {times outputs plateau_ends window_periods period} {
    set result {}
    foreach t_end $plateau_ends {
        set sum 0.0
        set count 0
        foreach t $times value $outputs {
            if {$t <= $t_end + 1e-12 && $t > $t_end - $window_periods * $period + 1e-12} {
                set sum [expr {$sum + $value}]
                incr count
            }
        }
        if {$count != $window_periods} {
            error "plateau_outputs: $count periods end within the window before $t_end s,\
                $window_periods expected"
        }
        lappend result [expr {$sum / $count}]
    }
    return $result
}

# Simulator set-up in a run folder: one thread and the kit's compiled devices
proc ::params::write_spiceinit {dir pdk_root {extra {}}} {
    set osdi [file join $pdk_root ihp-sg13g2 libs.tech ngspice osdi]
    if {![file isdirectory $osdi]} {
        error "write_spiceinit: no ihp-sg13g2 OSDI folder under $pdk_root"
    }
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    puts $channel "set norefvalue"
    puts $channel "set numdgt=10"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $channel "osdi '[file join $osdi $model.osdi]'"
    }
    foreach path $extra {
        if {![file readable $path]} {
            close $channel
            error "write_spiceinit: no compiled model $path"
        }
        puts $channel "osdi '$path'"
    }
    close $channel
}

# Start run.sp in a folder and return its pipe; finish_ngspice waits for it
proc ::params::start_ngspice {dir} {
    open |[list sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} sh $dir] r
}

# Wait for a run; fail on a non-zero exit or any error ngspice prints
proc ::params::finish_ngspice {dir pipe} {
    set failed [catch {close $pipe} message]
    if {![file readable [file join $dir run.log]]} {
        error "ngspice left no log in $dir: $message"
    }
    set channel [open [file join $dir run.log] r]
    set log [read $channel]
    close $channel
    if {$failed} {
        error "ngspice failed in $dir: [lindex [split [string trim $log] \n] end]"
    }
    foreach line [split $log \n] {
        foreach pattern {{(?i)^\s*error\M} {simulation\(s\) aborted} {Timestep too small} {doAnalyses:} {(?i)\mfailed!}} {
            if {[regexp -- $pattern $line]} {
                error "ngspice reported an error in $dir: [string trim $line]"
            }
        }
    }
    return $log
}

# Run run.sp in a folder and return its log
proc ::params::run_ngspice {dir} {
    finish_ngspice $dir [start_ngspice $dir]
}
