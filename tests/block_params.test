# Model parameter script tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts block_params.tcl]
set cases [file join $root tests cases deck]
set pi [expr {acos(-1.0)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Driver sweep from a known polynomial
proc driver_sweep {gm c2 c3} {
    set xs {}
    set is {}
    for {set k -70} {$k <= 70} {incr k} {
        set x [expr {$k / 100.0}]
        lappend xs $x
        lappend is [expr {$gm * ($x + $c2 * $x * $x + $c3 * $x * $x * $x)}]
    }
    return [list $xs $is]
}

# eta
puts "eta of a chopped pole"
test eta-known {2 tau equal to a tenth of the half period gives 0.9} -body {
    set tau [expr {0.1 * 5e-6 / 2.0}]
    set pole [expr {1.0 / (2.0 * $pi * $tau)}]
    near [params::eta $pole 100e3] [expr {1.0 - 0.1 * tanh(10.0)}] 1e-9
} -result 1

test eta-pole-doubled {twice the pole halves the loss} -body {
    set tau [expr {0.1 * 5e-6 / 2.0}]
    set pole [expr {2.0 / (2.0 * $pi * $tau)}]
    near [params::eta $pole 100e3] [expr {1.0 - 0.05 * tanh(20.0)}] 1e-9
} -result 1

test eta-bad {a zero pole fails} -body {
    params::eta 0 100e3
} -returnCodes error -match glob -result {eta: *}

# polynomial fit
puts "polynomial fit"
test fit-cubic {a cubic comes back exactly} -body {
    set xs {}
    set ys {}
    foreach x {-2 -1.5 -1 -0.5 0 0.5 1 1.5 2} {
        lappend xs $x
        lappend ys [expr {0.5 - 2.0 * $x + 0.25 * $x * $x - 0.125 * $x * $x * $x}]
    }
    set result {}
    foreach value [params::poly_fit $xs $ys 3] {
        lappend result [format %.6f $value]
    }
    set result
} -result {0.500000 -2.000000 0.250000 -0.125000}

test fit-short {too few points fail} -body {
    params::poly_fit {0 1 2} {0 1 4} 3
} -returnCodes error -match glob -result {poly_fit: *}

# driver polynomial from harmonics, signs from the sweep
puts "driver polynomial"
foreach {name c2 c3} {
    compressive-odd 0.02 -0.3
    expansive-odd -0.02 0.3
} {
    test driver-$name "c2 $c2, c3 $c3 come back from HD2, HD3 and the sweep" -body {
        set gm 6e-3
        set amplitude [expr {1e-3 / $gm}]
        lassign [driver_sweep $gm $c2 $c3] xs is
        set hd2 [expr {20.0 * log10(abs($c2) * $amplitude / 2.0)}]
        set hd3 [expr {20.0 * log10(abs($c3) * $amplitude * $amplitude / 4.0)}]
        lassign [params::driver_poly $xs $is $gm $hd2 $hd3 $amplitude 0.35] got2 got3
        list [near $got2 $c2 [expr {1e-9 * abs($c2)}]] [near $got3 $c3 [expr {1e-9 * abs($c3)}]]
    } -result {1 1}
}

test driver-falling {a falling sweep fails} -body {
    lassign [driver_sweep -6e-3 0 0] xs is
    params::driver_poly $xs $is 6e-3 -100 -100 0.17 0.35
} -returnCodes error -match glob -result {*slope is not positive*}

# deck assembly
puts "deck assembly"
test deck-drops-cells {a cell of the netlist is dropped, a parent included, a bench file inlined} -body {
    set text [params::deck_text top.sp $cases {amp_cell other} /h/header.spice /h/cells.spice]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] \
        [expr {[lsearch -exact $lines "* amp_cell from the cell netlist"] >= 0}] \
        [expr {[lsearch -exact $lines ".include [file join $cases ip parent_cell.spice]"] >= 0}] \
        [expr {[lsearch -exact $lines "R1 a b 1k"] >= 0}] \
        [expr {[lsearch -glob $lines "*amp_cell.spice*"] < 0}]
} -result {{Deck assembly case} {.include /h/header.spice} {.include /h/cells.spice} 1 1 1 1}

test deck-keeps-unlisted {with no cells in the netlist the schematic is included} -body {
    set text [params::deck_text top.sp $cases {} /h/header.spice /h/cells.spice]
    expr {[string first ".include [file join $cases ip amp_cell.spice]" $text] >= 0}
} -result 1

test deck-missing {a missing deck fails} -body {
    params::deck_text absent.sp $cases {} /h/header.spice /h/cells.spice
} -returnCodes error -match glob -result {*absent.sp*}

test netlist-cells {subcircuit names in either case} -body {
    params::netlist_cells [file join $cases cells.spice]
} -result {amp_cell other}

test netlist-missing {a missing netlist fails} -body {
    params::netlist_cells [file join $cases absent.spice]
} -returnCodes error -match glob -result {netlist_cells: no netlist *}

# figures and plateaus
puts "figures and plateau means"
test figures-parse {name = value lines only, numbers only} -body {
    params::figures "gain_db = 33.9\nnote: x = y\n  f3db_khz =  581.2 \nbad = nan1\n"
} -result {gain_db 33.9 f3db_khz 581.2}

test plateau-means {four periods before each end} -body {
    set times {}
    set outputs {}
    for {set k 1} {$k <= 20} {incr k} {
        lappend times [expr {$k * 10e-6}]
        lappend outputs [expr {$k <= 10 ? -0.25 + 0.001 * $k : 0.25 + 0.001 * $k}]
    }
    set result {}
    foreach value [params::plateau_outputs $times $outputs {100e-6 200e-6} 4 10e-6] {
        lappend result [format %.4f $value]
    }
    set result
} -result {-0.2415 0.2685}

test plateau-short {a window that the record does not hold fails} -body {
    params::plateau_outputs {10e-6 20e-6} {0 0} {20e-6} 4 10e-6
} -returnCodes error -match glob -result {plateau_outputs: 2 periods*}

# simulator runs
puts "ngspice runs"
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] demflux_params_[pid]]

proc deck_run {name text} {
    global work env
    set dir [file join $work $name]
    file mkdir $dir
    params::write_spiceinit $dir $env(PDK_ROOT)
    set channel [open [file join $dir run.sp] w]
    puts $channel $text
    close $channel
    params::figures [params::run_ngspice $dir]
}

test ngspice-good {a divider prints its figure} -body {
    deck_run good "divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nlet half = v(b)\necho \"half = \$&half\"\n.endc\n.end"
} -result {half 1}

test ngspice-error {an error line fails the run} -body {
    deck_run printed "divider\nV1 a 0 2\nR1 a 0 1k\n.control\nop\necho \"Error: made up\"\n.endc\n.end"
} -returnCodes error -match glob -result {ngspice reported an error*Error: made up*}

test ngspice-bad-vector {a missing vector fails the run} -body {
    deck_run vector "divider\nV1 a 0 2\nR1 a 0 1k\n.control\nop\nlet x = v(nonexistent)\necho \"x = \$&x\"\n.endc\n.end"
} -returnCodes error -match glob -result {ngspice*}

test spiceinit-nokit {a kit folder without ihp-sg13g2 fails} -body {
    params::write_spiceinit $work /nokit
} -returnCodes error -match glob -result {write_spiceinit: no ihp-sg13g2*}

test spiceinit-no-model {a missing compiled model fails} -body {
    params::write_spiceinit $work $env(PDK_ROOT) [list [file join $work absent.osdi]]
} -returnCodes error -match glob -result {write_spiceinit: no compiled model *}

file delete -force $work
cleanupTests
