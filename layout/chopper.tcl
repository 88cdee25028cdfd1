# Chopper layout

set gds build/layout/chopper.gds

# Floor plan
# The crossed PMOS row is at the bottom, the NMOS row in the middle and the
# straight PMOS row at the top; each clock channel lies between two rows.
set gap 0.6
set row_pitch 11.9
set ring_y 4.55
set center(crossed) 0.0
set center(n) $row_pitch
set center(straight) [expr {2 * $row_pitch}]
set gate_y 3.32
set track_y {INP 1.875 OUTP 0.625 OUTN -0.625 INN -1.875}
set track_h 0.8
set clock_y [list PH2B [expr {$center(crossed) + 5.45}] PH2 [expr {$center(crossed) + 6.45}] \
                  PH1 [expr {$center(n) + 5.45}] PH1B [expr {$center(n) + 6.45}]]
set clock_h 0.6

# OUTP and OUTN sit at equal distances either side of the centre line, as
# do INP and INN, so the two outputs see the same wiring.
set column_x {INP -6.0 OUTP -2.0 OUTN 2.0 INN 6.0}

# Device cells
# Every finger is 6.2 um, as in the schematic (w/ng).
set finger 6.2
set pitch(n) 0.83
set pitch(p) 0.78
array set fingers {chopper_nsw 8 chopper_ndum 4 chopper_psw 16 chopper_pdum 8}
array set kind {chopper_nsw n chopper_ndum n chopper_psw p chopper_pdum p}
array set length {n 0.45 p 0.4}

# Rows
# Each entry: cell, net of the even (outer) contact columns, net of the odd
# ones, gate net, and the side of its gate strap that is wired. The rows are
# mirror images about the centre with OUTP and OUTN exchanged.
set rows(n) {
    chopper_ndum INP  INP  PH1B up
    chopper_nsw  INP  OUTP PH1  up
    chopper_ndum OUTP OUTP PH1B up
    chopper_ndum OUTP OUTP PH2B down
    chopper_nsw  INN  OUTP PH2  down
    chopper_ndum INN  INN  PH2B down
    chopper_ndum INP  INP  PH2B down
    chopper_nsw  INP  OUTN PH2  down
    chopper_ndum OUTN OUTN PH2B down
    chopper_ndum OUTN OUTN PH1B up
    chopper_nsw  INN  OUTN PH1  up
    chopper_ndum INN  INN  PH1B up
}
set rows(straight) {
    chopper_pdum INP  INP  PH1  down
    chopper_psw  INP  OUTP PH1B down
    chopper_pdum OUTP OUTP PH1  down
    chopper_pdum OUTN OUTN PH1  down
    chopper_psw  INN  OUTN PH1B down
    chopper_pdum INN  INN  PH1  down
}
set rows(crossed) {
    chopper_pdum INN  INN  PH2  up
    chopper_psw  INN  OUTP PH2B up
    chopper_pdum OUTP OUTP PH2  up
    chopper_pdum OUTN OUTN PH2  up
    chopper_psw  INP  OUTN PH2B up
    chopper_pdum INP  INP  PH2  up
}

# Draw one device cell
# The NMOS source and drain vias stop at 94 % of the contact, because at
# l = 0.45 um the full via leaves its Metal2 too close to the gate strap (M2.b).
proc device_cell {cell} {
    global finger fingers kind length
    set type $kind($cell)
    load $cell
    set parameters [dict merge [sg13g2::sg13_hv_${type}mos_defaults] \
        [list w $finger l $length($type) nf $fingers($cell) conn_gates 1 doports 0]]
    if {$type eq "n"} {
        dict set parameters viasrc 94
        dict set parameters viadrn 94
    }
    sg13g2::sg13_hv_${type}mos_draw $parameters
}

proc metal {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cut {level x y width height} {
    box values [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um \
        [expr {$x + $width / 2.0}]um [expr {$y + $height / 2.0}]um
    sg13g2::via${level}_draw
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

proc device_width {cell} {
    global pitch fingers kind
    return [expr {$fingers($cell) * $pitch($kind($cell)) + 0.3}]
}

proc row_width {name} {
    global rows gap
    set width [expr {-$gap}]
    foreach {cell even odd gate side} $rows($name) {
        set width [expr {$width + [device_width $cell] + $gap}]
    }
    return $width
}

# Place and strap one row
proc draw_row {name} {
    global rows center gap pitch fingers kind gate_y track_y track_h clock_y clock_h
    set y $center($name)
    set x [expr {-[row_width $name] / 2.0}]
    set left $x
    foreach {cell even odd gate side} $rows($name) {
        set width [device_width $cell]
        set x0 [expr {$x + $width / 2.0}]
        getcell $cell child 0 0 parent ${x0}um ${y}um

        # Strap source and drain columns to their tracks
        set step $pitch($kind($cell))
        set count $fingers($cell)
        for {set column 0} {$column <= $count} {incr column} {
            set net [expr {$column % 2 ? $odd : $even}]
            set cx [expr {$x0 + ($column - $count / 2.0) * $step}]
            cut 2 $cx [expr {$y + [dict get $track_y $net]}] 0.2 0.6
        }

        # Strap the gate to its clock track
        set sign [expr {$side eq "up" ? 1 : -1}]
        set strap [expr {$y + $sign * $gate_y}]
        set track [dict get $clock_y $gate]
        set end [expr {$track + $sign * $clock_h / 2.0}]
        metal m2 [expr {$x0 - 0.3}] [expr {min($strap, $end)}] \
            [expr {$x0 + 0.3}] [expr {max($strap, $end)}]
        cut 2 $x0 $track 0.6 0.3

        set x [expr {$x + $width + $gap}]
    }
    set right [expr {$x - $gap}]

    # Lay the Metal3 tracks over the row
    foreach {net offset} $track_y {
        set ty [expr {$y + $offset}]
        metal m3 [expr {$left + 0.15}] [expr {$ty - $track_h / 2.0}] \
            [expr {$right - 0.15}] [expr {$ty + $track_h / 2.0}]
    }
}

# Draw one tap ring
# Every ring is 1 um wide, since the thick-oxide marker over a narrower tap
# breaks TGO.f.
proc ring {type x y width height} {
    set parameters [dict merge $sg13g2::ruleset {diff_width 1.0}]
    if {$type eq "n"} {
        dict set parameters plus_diff_type hvnsd
        dict set parameters plus_contact_type hvnsc
        dict set parameters sub_type nwell
        dict set parameters sub_surround 0.62
        dict set parameters guard_sub_surround 0.62
    } else {
        dict set parameters plus_diff_type hvpsd
        dict set parameters plus_contact_type hvpsc
        dict set parameters sub_type psub
    }
    box values ${x}um ${y}um ${x}um ${y}um
    sg13g2::guard_ring $width $height $parameters
}

# Build the cell
# Magic reports a failed script and still exits with 0, so every step runs
# under catch and an error ends the run with 1.
if {[catch {
    file mkdir [file dirname $gds]
    file delete -force $gds
    drc off

    # Draw in internal units with an explicit um, as the kit's via procedures
    # read the box in internal units
    units internal
    foreach cell {chopper_nsw chopper_ndum chopper_psw chopper_pdum} {
        device_cell $cell
    }
    load chopper

    # Lay the rings, the outer substrate ring first, because each ring
    # paints its well or substrate type over its whole area
    set half_width [expr {[row_width n] / 2.0}]
    set ring_x [expr {$half_width + 1.35}]
    set outer_x [expr {$ring_x + 2.6}]
    set outer_bottom [expr {$center(crossed) - $ring_y - 2.6}]
    set outer_top [expr {$center(straight) + $ring_y + 2.6}]
    ring p 0 [expr {($outer_bottom + $outer_top) / 2.0}] \
        [expr {2 * $outer_x}] [expr {$outer_top - $outer_bottom}]
    ring p 0 $center(n) [expr {2 * $ring_x}] [expr {2 * $ring_y}]
    ring n 0 $center(crossed) [expr {2 * $ring_x}] [expr {2 * $ring_y}]
    ring n 0 $center(straight) [expr {2 * $ring_x}] [expr {2 * $ring_y}]
    property FIXED_BBOX {}

    # Place the devices with their straps
    foreach name {crossed n straight} {
        draw_row $name
    }

    # Lay the clock tracks
    foreach {net y} $clock_y {
        metal m3 [expr {-$half_width}] [expr {$y - $clock_h / 2.0}] \
            $half_width [expr {$y + $clock_h / 2.0}]
    }

    # Join the rows' input and output tracks in Metal4
    set bottom [expr {$center(crossed) - 2.3}]
    set top [expr {$center(straight) + 2.3}]
    foreach {net x} $column_x {
        metal m4 [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] $top
        foreach name {crossed n straight} {
            cut 3 $x [expr {$center($name) + [dict get $track_y $net]}] 0.6 0.6
        }
    }

    # Join the well rings in Metal2 over their sides, and the NMOS ring to
    # the outer ring in Metal1
    foreach side {-1 1} {
        set x [expr {$side * $ring_x}]
        metal m2 [expr {$x - 0.3}] [expr {$center(crossed) - 2.0}] \
            [expr {$x + 0.3}] [expr {$center(straight) + 2.0}]
        foreach name {crossed straight} {
            cut 1 $x $center($name) 0.2 3.0
        }
        set x2 [expr {$side * $outer_x}]
        metal m1 [expr {min($x, $x2)}] [expr {$center(n) - 1.0}] \
            [expr {max($x, $x2)}] [expr {$center(n) + 1.0}]
    }

    # Label the ports
    foreach {net x} $column_x {
        pin $net m4 [expr {$x - 0.5}] [expr {$top - 1.0}] [expr {$x + 0.5}] $top
    }
    foreach {net y} $clock_y {
        pin $net m3 [expr {-$half_width}] [expr {$y - $clock_h / 2.0}] \
            [expr {-$half_width + 1.0}] [expr {$y + $clock_h / 2.0}]
    }
    pin VDD m2 [expr {-$ring_x - 0.3}] [expr {$center(straight) - 1.0}] \
        [expr {-$ring_x + 0.3}] [expr {$center(straight) + 1.0}]
    pin VSS m1 [expr {-$outer_x - 0.08}] [expr {$center(n) - 1.0}] \
        [expr {-$outer_x + 0.08}] [expr {$center(n) + 1.0}]

    # Write the GDS
    select top cell
    lassign [sg13g2::getbox] x1 y1 x2 y2
    puts [format "chopper: drawn %.2f x %.2f um, before the implants and markers of the GDS" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    gds write $gds
    puts "chopper: wrote $gds"
} message]} {
    puts stderr "chopper: $message"
    exit 1
}
quit -noprompt
