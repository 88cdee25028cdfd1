# Latch-up deck (rules/latchup.drc): known answers on the test layouts, inputs it must refuse,
# and the deck on every drawn block, one case a block named as its sign-off items are

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set deck [file join $root rules latchup.drc]
set cases [file join $root build tests latchup]

# Read the deck's output for a cell: {N+ shapes} {far parts, each its box in um, sorted}.
# Every line must be a far part or the one summary line of that cell, and the count of far
# parts must agree with the summary.
proc parse {text cell} {
    set far {}
    set summary {}
    foreach line [split [string trim $text] \n] {
        if {[regexp {^far: (-?[0-9.]+) (-?[0-9.]+) (-?[0-9.]+) (-?[0-9.]+)$} $line - x1 y1 x2 y2]} {
            lappend far [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^latchup (\S+): (\d+) N\+ shapes, (\d+) far parts$} $line - name shapes count]} {
            if {$summary ne "" || $name ne $cell} {
                error "latchup: summary for $name, or a second one, where $cell was run"
            }
            set summary [list $shapes $count]
        } else {
            error "latchup: unparsed line: $line"
        }
    }
    if {$summary eq ""} {
        error "latchup: no summary line for $cell"
    }
    lassign $summary shapes count
    if {$count != [llength $far]} {
        error "latchup: summary says $count far parts, [llength $far] listed"
    }
    return [list $shapes [lsort $far]]
}

proc latchup {gds cell} {
    global deck
    if {[catch {exec klayout -b -r $deck -rd input=$gds -rd top_cell=$cell 2>@1} log]} {
        error "latchup deck failed on $gds: $log"
    }
    return [parse $log $cell]
}

# Draw the test layouts once; a failed drawing fails every case that reads them
set drawn [expr {![catch {
    file delete -force $cases
    exec env LATCHUP_CASES=$cases magic -dnull -noconsole \
        -rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
        [file join $here cases latchup_cases.tcl] < /dev/null 2>@1
} log]}]
if {!$drawn} {
    puts "latchup test layouts not drawn: $log"
}

proc case {name} {
    global cases
    latchup [file join $cases $name.gds] $name
}

# Known answers: the reach of 20 um, each part of a shape, the distance along a diagonal,
# and which diffusions are N+ in PWell and which are ties
test latchup-near {an N+ strip ending 19 um from the tie is within reach} -body {
    case near
} -result {1 {}}

test latchup-far {the strip 2 um longer is out of reach from 21 um on} -body {
    case far
} -result {1 {{21.000 0.000 22.000 0.500}}}

test latchup-long {the far part of a shape that starts near the tie is flagged} -body {
    case long
} -result {1 {{21.000 0.000 60.000 0.500}}}

test latchup-diagonal {a square 20.5 um off the tie's corner, 14.5 um in x and y, is out of reach} -body {
    case diagonal
} -result {1 {{15.500 15.500 16.500 16.500}}}

test latchup-diagonal-near {its far corner at 19.1 um is within reach} -body {
    case diagonal_near
} -result {1 {}}

test latchup-well-pplus {P+ in an NWell is no tie} -body {
    case well_pplus
} -result {1 {{6.000 0.000 7.000 0.500}}}

test latchup-well-tap {N+ in an NWell is not judged} -body {
    case well_tap
} -result {0 {}}

test latchup-no-tie {with no tie every N+ shape is out of reach, each listed} -body {
    case no_tie
} -result {2 {{0.000 0.000 1.000 1.000} {10.000 0.000 11.000 1.000}}}

# Inputs that must fail
test latchup-missing-file {a missing GDS fails} -body {
    latchup [file join $cases nothing.gds] near
} -returnCodes error -match glob -result {*no file*}

test latchup-garbled-file {a file that is no layout fails} -body {
    set path [file join $cases garbled.gds]
    set channel [open $path w]
    puts $channel "not a layout"
    close $channel
    latchup $path garbled
} -returnCodes error -match glob -result {*unknown format*}

test latchup-missing-cell {a cell the GDS does not hold fails} -body {
    latchup [file join $cases near.gds] no_such_cell
} -returnCodes error -match glob -result {*Cell name no_such_cell not found*}

test latchup-parse-unknown {a line the reader does not know fails} -body {
    parse "far: 1.000 2.000 3.000 4.000\nWarning: something\nlatchup x: 3 N+ shapes, 1 far parts" x
} -returnCodes error -match glob -result {*unparsed line: Warning*}

test latchup-parse-no-summary {output without the summary fails} -body {
    parse "far: 1.000 2.000 3.000 4.000" x
} -returnCodes error -match glob -result {*no summary*}

test latchup-parse-count {a summary that disagrees with the parts listed fails} -body {
    parse "far: 1.000 2.000 3.000 4.000\nlatchup x: 3 N+ shapes, 2 far parts" x
} -returnCodes error -match glob -result {*says 2 far parts, 1 listed*}

test latchup-parse-other-cell {a summary of another cell fails} -body {
    parse "latchup y: 3 N+ shapes, 0 far parts" x
} -returnCodes error -match glob -result {*summary for y*}

# Every drawn block (make layout writes build/layout/NAME.gds): it has N+ to judge, and no part
# of it lies farther than 20 um from a substrate tie
foreach script [lsort [glob -directory [file join $root layout] *.tcl]] {
    set cell [file rootname [file tail $script]]
    test $cell:drc:$cell/LU.b "every part of N+Activ in PWell of $cell is within 20 um of a tie" -body {
        lassign [latchup [file join $root build layout $cell.gds] $cell] shapes far
        list [expr {$shapes > 0}] $far
    } -result {1 {}}
}

cleanupTests
