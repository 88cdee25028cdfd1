# Set/reset driver layout

set gds build/layout/sr_driver.gds

# Grid and geometry helpers

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Single cuts from metal $from up to metal $to, with a landing pad on every
# metal in between
proc stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Device generators

set generated [dict create]

proc generate {kind args} {
    global generated
    set key [list $kind {*}$args]
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sg13g2::$kind {*}$args]
    }
    return [dict get $generated $key]
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    return [getcell $cell child 0 0 parent [um $x] [um $y]]
}

proc columns {x l nf} {
    set pitch [expr {$l + 0.38}]
    set result {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend result [expr {$x + ($j - $nf / 2.0) * $pitch}]
    }
    return $result
}

# Guard ring of contact-centre size w x h about x y
# Every ring has 0.4 um of diffusion, because a narrower one leaves its
# thick-oxide marker under 0.86 um (TGO.f).
proc ring {kind x y w h} {
    if {$kind eq "n"} {
        set types {plus_diff_type hvnsd plus_contact_type hvnsc sub_type nwell
            guard_sub_type nwell guard_sub_surround 0.62}
    } else {
        set types {plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub}
    }
    set params [dict merge $sg13g2::ruleset $types {viagb 0 full_metal 1 diff_width 0.4}]
    box values [um $x] [um $y] [um $x] [um $y]
    units internal
    sg13g2::guard_ring $w $h $params
    units microns
    return [dict create left [expr {$x - $w / 2.0}] right [expr {$x + $w / 2.0}] \
        bottom [expr {$y - $h / 2.0}] top [expr {$y + $h / 2.0}]]
}

# Tie a ring side at height y, between x1 and x2, up to TopMetal2, or to
# TopMetal1 alone. The upper pads are moved by 'away' from the side, off the
# devices' TopMetal1 bands.
proc ring_tie {x1 x2 y away {top metal7}} {
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    for {set level 1} {$level <= 4} {incr level} {
        rect metal[expr {$level + 1}] $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        rect via$level $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    }
    set sign [expr {$away < 0 ? -1 : 1}]
    set near [expr {$y + $away}]
    set far [expr {$near + $sign * 2.2}]
    rect metal5 $x1 [expr {$y - $sign * 0.2}] $x2 [expr {$far + $sign * 0.1}]
    rect metal6 $x1 $near $x2 $far
    rect via5 [expr {$x1 + 0.32}] [expr {$near + $sign * 0.32}] [expr {$x2 - 0.32}] [expr {$far - $sign * 0.32}]
    if {$top eq "metal7"} {
        rect via6 $x1 $near $x2 $far
    }
    return [list $x1 $near $x2 $far]
}

# Resistance of the drawn wiring
# Sheet resistances and via resistances are the kit's typical values, read
# from $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf (RPSQ of
# each CONDUCTOR, RPV of each VIA) and the same figures in
# libs.tech/magic/ihp-sg13g2-extract.tech (resist and contact lines). The cut
# sizes and spacings are those of the cut arrays written by Magic, from
# libs.tech/magic/ihp-sg13g2-cifout.tech (squares-grid of each via).
array set sheet {metal1 0.110 metal2 0.088 metal3 0.088 metal4 0.088 metal5 0.088 metal6 0.018 metal7 0.011}
array set cut_ohm {cont 17.0 via1 9.0 via2 9.0 via3 9.0 via4 9.0 via5 2.2 via6 1.1}
array set cut_rule {
    cont {0.0 0.16 0.18}
    via1 {0.005 0.19 0.22} via2 {0.005 0.19 0.22} via3 {0.005 0.19 0.22} via4 {0.005 0.19 0.22}
    via5 {0.1 0.42 0.42} via6 {0.5 0.9 1.06}
}

# Cuts that Magic writes in one via area, at the wider spacing that it uses
# on Via1 to Via4 where the area is 1.42 um or more each way
proc cuts {via width height} {
    global cut_rule
    lassign $cut_rule($via) border size space
    if {[string match {via[1-4]} $via] && $width >= 1.42 && $height >= 1.42} {
        set space 0.29
    }
    set pitch [expr {$size + $space}]
    set along [expr {int(floor(($width - 2 * $border - $size) / $pitch + 1e-9)) + 1}]
    set across [expr {int(floor(($height - 2 * $border - $size) / $pitch + 1e-9)) + 1}]
    return [expr {max($along, 0) * max($across, 0)}]
}

proc parallel {args} {
    set conductance 0.0
    foreach value $args {
        set conductance [expr {$conductance + 1.0 / $value}]
    }
    return [expr {1.0 / $conductance}]
}

# A strip that collects a current spread evenly along it counts half its
# end-to-end resistance, the drop at its far end
proc spread {layer length width} {
    global sheet
    return [expr {$sheet($layer) * $length / $width / 2.0}]
}

proc through {via count} {
    global cut_ohm
    return [expr {$cut_ohm($via) / $count}]
}

# ----------------------------------------------------------------------
# Output half bridge
# Each row has 20 um fingers. Every source and drain column carries a Metal2
# stripe, and the upper and lower halves of the row each carry one band of
# Metal3 to TopMetal1, stacked over the whole band, on the columns of one net.
# TopMetal2 takes the bands up by fingers and plates.

set finger 20.0
set band_in 0.3
set band_out 9.7
set tm1_in 0.52
set out_rows(n) {0.0}
set out_rows(p) {29.0 53.84 78.68}
array set out_nf {n 120 p 160}
array set out_l {n 0.45 p 0.4}
array set out_net {n,upper SRO n,lower VSSR p,upper VSR p,lower SRO}
array set stripe_half {n 0.29 p 0.27}
set cover [expr {int(200.0 * ($finger / 2.0 - 0.19) / ($finger - 0.15))}]
set column_end [expr {($finger - 0.15) * $cover / 200.0 + 0.045}]
set via1_length [expr {2.0 * ($column_end - 0.045)}]
set cont_length [expr {$finger - 0.46}]
set ring_h 23.64

# TopMetal2 fingers over the PMOS, alternately SRO and VSR. Fingers stay
# 4.9 um wide, because wider lines side by side for over 50 um need 5 um
# between them (TM2.bR).
set tm2_width 4.9
set tm2_pitch 6.9
set tm2_count 18
set tm2_left [expr {-($tm2_count * $tm2_width + ($tm2_count - 1) * 2.0) / 2.0}]
set sro_plate {2.5 27.3}
set vssr_plate {-15.5 -2.55}
set vsr_bus {80.38 94.5}
set sro_pin_y 14.0

proc out_device {kind y} {
    global finger out_l out_nf cover
    set cell [generate sg13_hv_${kind}mos w $finger l $out_l($kind) nf $out_nf($kind) guard 0 \
        topc 1 botc 1 conn_gates 1 viasrc $cover viadrn $cover viagate 100 doports 0]
    place $cell 0 $y
    return [columns 0 $out_l($kind) $out_nf($kind)]
}

# Bands of one output row: Metal2 over every column, Via2 onto the columns of
# the band's net, then the band itself from Metal3 to TopMetal1
proc out_bands {kind y cols} {
    global band_in band_out tm1_in out_net stripe_half column_end
    set x1 [expr {[lindex $cols 0] - 0.3}]
    set x2 [expr {[lindex $cols end] + 0.3}]
    foreach column $cols {
        rect metal2 [expr {$column - $stripe_half($kind)}] [expr {$y - $column_end}] \
            [expr {$column + $stripe_half($kind)}] [expr {$y + $column_end}]
    }
    foreach {side sign parity} {upper 1 1 lower -1 0} {
        if {$out_net($kind,upper) eq "SRO"} {
            set parity [expr {1 - $parity}]
        }
        set inner [expr {$y + $sign * $band_in}]
        set outer [expr {$y + $sign * $band_out}]
        for {set j $parity} {$j < [llength $cols]} {incr j 2} {
            set column [lindex $cols $j]
            rect via2 [expr {$column - 0.1}] $inner [expr {$column + 0.1}] $outer
        }
        rect metal3 $x1 $inner $x2 $outer
        rect via3 [expr {$x1 + 0.01}] $inner [expr {$x2 - 0.01}] $outer
        rect via4 [expr {$x1 + 0.01}] $inner [expr {$x2 - 0.01}] $outer
        rect metal5 $x1 $inner $x2 $outer
        set t1 [expr {$inner + $sign * $tm1_in}]
        set t2 [expr {$outer - $sign * $tm1_in}]
        rect metal6 [expr {$x1 + 0.5}] $t1 [expr {$x2 - 0.5}] $t2
        rect via5 [expr {$x1 + 0.82}] [expr {$t1 + $sign * 0.32}] [expr {$x2 - 0.82}] [expr {$t2 - $sign * 0.32}]
    }
    return [list $x1 $x2]
}

# Gate bars of an output row to Metal3 straps, out to the gate trunk at xt
proc out_gates {y cols xt} {
    global finger
    foreach sign {1 -1} {
        set yg [expr {$y + $sign * ($finger / 2.0 + 0.22)}]
        rect via2 [lindex $cols 0] [expr {$yg - 0.1}] [lindex $cols end] [expr {$yg + 0.1}]
        hwire metal3 $yg [expr {$xt - 0.6}] [expr {[lindex $cols end] + 0.1}] 0.4
        rect metal3 [expr {$xt - 0.6}] [expr {$yg - 0.6}] [expr {$xt + 0.6}] [expr {$yg + 0.6}]
        rect via3 [expr {$xt - 0.5}] [expr {$yg - 0.5}] [expr {$xt + 0.5}] [expr {$yg + 0.5}]
    }
}

# ----------------------------------------------------------------------
# Gate drivers and delay stages
# One NMOS row under a routing channel and one PMOS row over it. Each slot
# holds the NMOS and the PMOS of one gate input at the same x. Entries: slot,
# then for the NMOS and the PMOS: finger width, length, fingers, net of the
# even columns, net of the odd columns, gate net.

proc inverter {name in out args} {
    set size [dict merge {nwidth 1.0 pwidth 2.5 nlength 0.45 plength 0.4 nfingers 1 pfingers 1 supply VDD} $args]
    dict with size {
        return [list $name \
            [list [expr {$nwidth / $nfingers}] $nlength $nfingers $out VSS $in] \
            [list [expr {$pwidth / $pfingers}] $plength $pfingers $out $supply $in]]
    }
}

proc nand2 {name a b out} {
    set mid ${name}_MID
    return [list ${name}_A [list 2.0 0.45 1 $out $mid $a] [list 2.5 0.4 1 $out VDD $a] \
        ${name}_B [list 2.0 0.45 1 $mid VSS $b] [list 2.5 0.4 1 $out VDD $b]]
}

set delay {nwidth 0.5 pwidth 0.5 nlength 4 plength 4}
set slots [concat \
    [inverter XIN1 FLIP FLIPB] \
    [inverter XIN2 FLIPB FLIPP] \
    [nand2 XNANDN FLIPB POFF NA] \
    [nand2 XNANDP FLIPP NOFF PA] \
    [inverter XN1 NA NB nwidth 4 pwidth 10] \
    [inverter XP1 PA PB nwidth 4 pwidth 10] \
    [inverter XN2 NB NC nwidth 16 pwidth 40 nfingers 2 pfingers 4] \
    [inverter XP2 PB PC nwidth 16 pwidth 40 nfingers 2 pfingers 4] \
    [inverter XDP4 DP3 POFF {*}$delay] \
    [inverter XDP3 DP2 DP3 {*}$delay] \
    [inverter XDP2 DP1 DP2 {*}$delay] \
    [inverter XDN3 DN2 NOFF {*}$delay] \
    [inverter XDN2 DN1 DN2 {*}$delay] \
    [inverter XP3 PC PD nwidth 16 pwidth 40 nfingers 2 pfingers 4] \
    [inverter XDN1 GN DN1 {*}$delay] \
    [inverter XDP1 GP DP1 {*}$delay] \
    [inverter XN3 NC GN nwidth 16 pwidth 40 nfingers 2 pfingers 4] \
    [inverter XP4 PD GP nwidth 50 pwidth 130 nfingers 5 pfingers 13 supply VSR]]

# Channel tracks from the NMOS row up; the nets only the NMOS row uses lie
# lowest, so that no NMOS stub crosses a PMOS stub of another net. GN and GP
# run out between the output rings to their trunks.
set track_order {XNANDN_MID XNANDP_MID FLIP FLIPB FLIPP NOFF POFF NA NB NC GN GP
    PA PB PC PD DN1 DN2 DP1 DP2 DP3 VDD VSS VSR}
set wide {GN 1.0 GP 1.0}
set gn_y 13.0
set trunk_x {GP -67.0 GN -55.0}
set strip_right -80.0
set rails {VDD VSS VSR}

proc track_width {net} {
    global wide
    return [expr {[dict exists $wide $net] ? [dict get $wide $net] : 0.3}]
}

proc half_width {nf l} {
    return [expr {$nf * ($l + 0.38) / 2.0}]
}

# Draw one gate device, its columns brought down (NMOS) or up (PMOS) across
# its ring to the straps, and return its stubs to the channel as
# {net x y width}. The generator draws no source or drain vias here: every
# column gets its own Via1 outside the diffusion, where its Metal2 may pass
# the ring.
proc gate_device {kind spec xc hw} {
    global level edge via1_y
    lassign $spec fw l nf even odd gate
    set sign [expr {$kind eq "n" ? -1 : 1}]
    set yc [expr {$edge($kind) + $sign * $fw / 2.0}]
    set ygate [expr {$edge($kind) - $sign * 0.22}]
    set bars [expr {$kind eq "n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set cell [generate sg13_hv_${kind}mos w $fw l $l nf $nf guard 0 {*}$bars \
        conn_gates 1 viasrc 0 viadrn 0 viagate 100 doports 0]
    # A cell with gate contacts on one side only is centred on its bounding
    # box, which puts the diffusion 0.095 um off the placement point
    place $cell $xc [expr {$yc - $sign * 0.095}]
    set cols [columns $xc $l $nf]

    # Columns to their straps
    set stubs {}
    set reach [dict create]
    for {set j 0} {$j < [llength $cols]} {incr j} {
        set column [lindex $cols $j]
        set net [expr {$j % 2 ? $odd : $even}]
        set at [expr {[is_rail $net] ? "R" : ($j % 2 ? "B" : "A")}]
        set y $level($kind,$at)
        rect metal1 [expr {$column - 0.13}] $yc [expr {$column + 0.13}] [expr {$via1_y($kind) + $sign * 0.2}]
        rect via1 [expr {$column - 0.1}] [expr {$via1_y($kind) - 0.1}] [expr {$column + 0.1}] [expr {$via1_y($kind) + 0.1}]
        vwire metal2 $column [expr {$via1_y($kind) - $sign * 0.15}] [expr {$y + $sign * 0.15}] 0.26
        rect via2 [expr {$column - 0.1}] [expr {$y - 0.1}] [expr {$column + 0.1}] [expr {$y + 0.1}]
        dict lappend reach $at $column
    }

    # Signal straps out to their stubs beside the device
    set offset [expr {$kind eq "n" ? {A 1.4 B 0.7} : {A 0.7 B 1.4}}]
    foreach {at net side} [list A $even -1 B $odd 1] {
        if {[is_rail $net]} continue
        set xs [expr {$xc + $side * ($hw + [dict get $offset $at])}]
        set y $level($kind,$at)
        set span [concat [dict get $reach $at] $xs]
        hwire metal3 $y [expr {[tcl::mathfunc::min {*}$span] - 0.15}] [expr {[tcl::mathfunc::max {*}$span] + 0.15}]
        rect via3 [expr {$xs - 0.1}] [expr {$y - 0.1}] [expr {$xs + 0.1}] [expr {$y + 0.1}]
        lappend stubs [list $net $xs $y]
    }

    # Gate bar up to Metal3 at the slot's centre
    rect via2 [expr {$xc - 0.1}] [expr {$ygate - 0.1}] [expr {$xc + 0.1}] [expr {$ygate + 0.1}]
    rect metal3 [expr {$xc - 0.2}] [expr {$ygate - 0.2}] [expr {$xc + 0.2}] [expr {$ygate + 0.2}]
    rect via3 [expr {$xc - 0.1}] [expr {$ygate - 0.1}] [expr {$xc + 0.1}] [expr {$ygate + 0.1}]
    lappend stubs [list $gate $xc $ygate]
    return $stubs
}

proc lreverse_slots {slots} {
    set result {}
    foreach {name nspec pspec} $slots {
        set result [linsert $result 0 $name $nspec $pspec]
    }
    return $result
}

proc is_rail {net} {
    global rails
    return [expr {$net in $rails}]
}

# Stub from a strap or gate pad to the net's channel track
proc stub {net x y} {
    global track_y
    set width [track_width $net]
    set yt [dict get $track_y $net]
    set low [expr {min($y, $yt) - 0.15}]
    set high [expr {max($y, $yt) + 0.15}]
    vwire metal4 $x $low $high [expr {max($width, 0.3)}]
    set via [expr {$width > 0.5 ? 0.3 : 0.1}]
    rect via3 [expr {$x - $via}] [expr {$yt - $via}] [expr {$x + $via}] [expr {$yt + $via}]
}

# Via from Metal3 up to TopMetal2 over a 2 um area
proc tie_up {x y} {
    foreach layer {metal3 metal4 metal5 metal6 metal7} {
        rect $layer [expr {$x - 1.3}] [expr {$y - 1.3}] [expr {$x + 1.3}] [expr {$y + 1.3}]
    }
    foreach via {via3 via4 via6} {
        rect $via [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    }
    rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------
# Build the cell
# Magic reports a failed script and still exits with 0, so every step runs
# under catch and an error ends the run with 1.

if {[catch {
    file mkdir [file dirname $gds]
    file delete -force $gds
    drc off
    units microns
    load sr_driver
    puts "sr_driver: drawing"

    # Place the slots from the right, with room for the stubs either side
    set x $strip_right
    set placed {}
    set fw_max {n 0 p 0}
    foreach {name nspec pspec} [lreverse_slots $slots] {
        set hw [expr {max([half_width [lindex $nspec 2] [lindex $nspec 1]], \
            [half_width [lindex $pspec 2] [lindex $pspec 1]])}]
        set room [expr {max([track_width [lindex $nspec 3]], 0.3) / 2.0}]
        set xc [expr {$x - $hw - 1.2}]
        lappend placed $name $nspec $pspec $xc $hw
        set x [expr {$xc - $hw - 1.4 - $room - 1.0}]
        if {$name eq "XP4"} {
            set xp4_left [expr {$x + 0.5}]
            set x [expr {$x - 4.0}]
        }
        dict set fw_max n [expr {max([dict get $fw_max n], [lindex $nspec 0])}]
        dict set fw_max p [expr {max([dict get $fw_max p], [lindex $pspec 0])}]
    }
    set strip_left [expr {$x + 1.0}]

    # Stack the channel tracks, GN at its fixed height
    set used {}
    foreach {name nspec pspec xc hw} $placed {
        foreach spec [list $nspec $pspec] {
            lassign $spec fw l nf even odd gate
            foreach net [list $even $odd] {
                if {![is_rail $net]} {lappend used $net}
            }
            lappend used $gate
        }
    }
    set track_y [dict create]
    set cursor 0.0
    foreach net $track_order {
        if {$net ni $used} continue
        set width [track_width $net]
        set gap [expr {$width > 0.5 ? 0.4 : 0.3}]
        dict set track_y $net [expr {$cursor + $gap + $width / 2.0}]
        set cursor [expr {$cursor + $gap + $width}]
    }
    foreach net $used {
        if {![dict exists $track_y $net]} {error "net $net has no channel track"}
    }
    set shift [expr {$gn_y - [dict get $track_y GN]}]
    dict for {net y} $track_y {dict set track_y $net [expr {$y + $shift}]}
    set channel_bottom $shift
    set channel_top [expr {$cursor + $shift + 0.3}]

    # Rows and strap levels either side of the channel
    set edge(n) [expr {$channel_bottom - 2.4}]
    set edge(p) [expr {$channel_top + 2.4}]
    set via1_y(n) [expr {$edge(n) - [dict get $fw_max n] - 0.7}]
    set via1_y(p) [expr {$edge(p) + [dict get $fw_max p] + 0.7}]
    set ring_side(n,near) [expr {$edge(n) + 1.57}]
    set ring_side(n,far) [expr {$via1_y(n) - 0.8}]
    set ring_side(p,near) [expr {$edge(p) - 1.57}]
    set ring_side(p,far) [expr {$via1_y(p) + 0.8}]
    foreach {kind sign} {n -1 p 1} {
        set level($kind,A) [expr {$ring_side($kind,far) + $sign * 1.0}]
        set level($kind,B) [expr {$level($kind,A) + $sign * 0.6}]
        set level($kind,R) [expr {$level($kind,B) + $sign * 0.8}]
    }

    # Lay the rings first, because each ring paints its well or substrate
    # over its whole area
    set ring_left [expr {$strip_left - 0.3}]
    set ring_right [expr {$strip_right + 0.3}]
    proc ring_box {row type left right} {
        global ring_side
        set low [expr {min($ring_side($row,near), $ring_side($row,far))}]
        set high [expr {max($ring_side($row,near), $ring_side($row,far))}]
        return [ring $type [expr {($left + $right) / 2.0}] [expr {($low + $high) / 2.0}] \
            [expr {$right - $left}] [expr {$high - $low}]]
    }
    set rings(logic_n) [ring_box n p $ring_left $ring_right]
    set rings(logic_vdd) [ring_box p n $ring_left [expr {$xp4_left - 4.5}]]
    set rings(logic_vsr) [ring_box p n $xp4_left $ring_right]
    set rings(out_n) [ring p 0 [lindex $out_rows(n) 0] 104.0 $ring_h]
    foreach y $out_rows(p) {
        lappend rings(out_p) [ring n 0 $y 129.2 $ring_h]
    }

    # Gate devices and their stubs
    set stubs {}
    foreach {name nspec pspec xc hw} $placed {
        lappend stubs {*}[gate_device n $nspec $xc $hw]
        lappend stubs {*}[gate_device p $pspec $xc $hw]
    }

    # Rails: VSS under the NMOS row, VDD over the PMOS row, and VSR over XP4
    set rail_left [expr {$ring_left - 2.5}]
    hwire metal3 $level(n,R) $rail_left -71.0 0.6
    hwire metal3 $level(p,R) $rail_left [expr {$xp4_left - 2.5}] 0.6
    hwire metal3 $level(p,R) [expr {$xp4_left - 0.5}] -71.0 0.6
    set rail_of {VSS n VDD p VSR p}

    # Ring ties: each logic ring to its rail at both ends
    foreach {key kind} {logic_n n logic_vdd p logic_vsr p} {
        set y [expr {$kind eq "n" ? [dict get $rings($key) bottom] : [dict get $rings($key) top]}]
        foreach x [list [dict get $rings($key) left] [dict get $rings($key) right]] {
            stack $x $y 1 2
            vwire metal2 $x $y $level($kind,R) 0.3
            stack $x $level($kind,R) 2 3
        }
    }

    # A gate on a rail takes the rail into the channel at the left end
    foreach {net kind offset} {VDD p 1.0 VSS n 1.7 VSR p 2.4} {
        if {![dict exists $track_y $net]} continue
        set x [expr {$ring_left - $offset}]
        rect via3 [expr {$x - 0.1}] [expr {$level($kind,R) - 0.1}] [expr {$x + 0.1}] [expr {$level($kind,R) + 0.1}]
        lappend stubs [list $net $x $level($kind,R)]
    }

    # Stubs and tracks
    set ends [dict create]
    foreach item $stubs {
        lassign $item net x y
        stub $net $x $y
        dict lappend ends $net $x
    }
    dict for {net x} $trunk_x {dict lappend ends $net $x}
    dict lappend ends FLIP $rail_left
    dict for {net xs} $ends {
        set half [expr {max([track_width $net], 0.3) / 2.0}]
        hwire metal3 [dict get $track_y $net] [expr {[tcl::mathfunc::min {*}$xs] - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $half}] [track_width $net]
    }
    puts "sr_driver: [expr {[llength $placed] / 5}] gate slots, [dict size $track_y] channel tracks"

    # Output devices with their bands and gate straps
    set ncols [out_device n [lindex $out_rows(n) 0]]
    set nspan [out_bands n [lindex $out_rows(n) 0] $ncols]
    out_gates [lindex $out_rows(n) 0] $ncols [dict get $trunk_x GN]
    foreach y $out_rows(p) {
        set pcols [out_device p $y]
        set pspan [out_bands p $y $pcols]
        out_gates $y $pcols [dict get $trunk_x GP]
    }

    # Gate trunks down and up to the channel
    foreach {net low high} [list GN [expr {[lindex $out_rows(n) 0] - $finger / 2.0 - 0.9}] [dict get $track_y GN] \
            GP [dict get $track_y GP] [expr {[lindex $out_rows(p) end] + $finger / 2.0 + 0.9}]] {
        set xt [dict get $trunk_x $net]
        vwire metal4 $xt [expr {$low - 0.5}] [expr {$high + 0.5}] 1.0
        set yt [dict get $track_y $net]
        rect via3 [expr {$xt - 0.3}] [expr {$yt - 0.3}] [expr {$xt + 0.3}] [expr {$yt + 0.3}]
    }

    # Join the PMOS rings at their sides, and tie the outer ring sides up:
    # the PMOS ring into the VSR bus, the NMOS ring to TopMetal1 under the
    # VSSR plate, from where it runs to the logic VSS
    set first [lindex $rings(out_p) 0]
    set last [lindex $rings(out_p) end]
    foreach side {left right} {
        vwire metal1 [dict get $first $side] [dict get $first bottom] [dict get $last top] 0.4
    }
    set ring_vss [ring_tie -40.0 40.0 [dict get $rings(out_n) bottom] -0.6 metal6]
    ring_tie -50.0 50.0 [dict get $last top] 0.6

    # TopMetal2: plates over the NMOS bands and the outer PMOS bands
    lassign $nspan nx1 nx2
    lassign $pspan px1 px2
    set tm1(n) [list [expr {$nx1 + 0.5}] [expr {$nx2 - 0.5}]]
    set tm1(p) [list [expr {$px1 + 0.5}] [expr {$px2 - 0.5}]]
    set yn [lindex $out_rows(n) 0]
    set band_tm1_in [expr {$band_in + $tm1_in}]
    set band_tm1_out [expr {$band_out - $tm1_in}]
    rect metal7 -51.0 [lindex $vssr_plate 0] 51.0 [lindex $vssr_plate 1]
    rect metal7 -63.5 [lindex $sro_plate 0] 63.5 [lindex $sro_plate 1]
    rect metal7 -75.0 [lindex $vsr_bus 0] 63.5 [lindex $vsr_bus 1]
    set plate_vias [list \
        n [list {*}$tm1(n) [lindex $sro_plate 0] [expr {$yn + $band_tm1_out}]] \
        n [list {*}$tm1(n) [expr {$yn - $band_tm1_out}] [lindex $vssr_plate 1]] \
        p [list {*}$tm1(p) [expr {[lindex $out_rows(p) 0] - $band_tm1_out}] [lindex $sro_plate 1]] \
        p [list {*}$tm1(p) [lindex $vsr_bus 0] [expr {[lindex $out_rows(p) end] + $band_tm1_out}]]]
    foreach {kind area} $plate_vias {
        lassign $area x1 x2 y1 y2
        rect via6 $x1 $y1 $x2 $y2
    }

    # TopMetal2 fingers over the PMOS rows: SRO up from its plate into the
    # middle and top rows' lower bands, VSR down from its bus into the bottom
    # and middle rows' upper bands
    set yp0 [lindex $out_rows(p) 0]
    set yp2 [lindex $out_rows(p) end]
    for {set k 0} {$k < $tm2_count} {incr k} {
        set fx1 [expr {$tm2_left + $k * $tm2_pitch}]
        set fx2 [expr {$fx1 + $tm2_width}]
        if {$k % 2 == 0} {
            rect metal7 $fx1 [lindex $sro_plate 1] $fx2 [expr {$yp2 - $band_tm1_in}]
            foreach y [lrange $out_rows(p) 1 end] {
                rect via6 $fx1 [expr {$y - $band_tm1_out}] $fx2 [expr {$y - $band_tm1_in}]
            }
        } else {
            rect metal7 $fx1 [expr {$yp0 + $band_tm1_in}] $fx2 [lindex $vsr_bus 0]
            foreach y [lrange $out_rows(p) 0 end-1] {
                rect via6 $fx1 [expr {$y + $band_tm1_in}] $fx2 [expr {$y + $band_tm1_out}]
            }
        }
    }

    # Logic VSS up to its pin pad, and over to the NMOS ring on TopMetal1
    # The TopMetal2 pad ends well short of the VSSR plate, because the two
    # grounds meet only off the block.
    tie_up -72.0 $level(n,R)
    rect metal7 -73.3 [expr {$level(n,R) - 1.3}] -62.0 [expr {$level(n,R) + 1.3}]
    lassign $ring_vss tie_x1 tie_near tie_x2 tie_far
    rect metal6 -73.3 $tie_far $tie_x1 $tie_near
    rect metal6 -73.3 $tie_far -70.7 [expr {$level(n,R) + 1.3}]

    # XP4's VSR up to the bus
    tie_up -72.0 $level(p,R)
    rect metal7 -75.0 [expr {$level(p,R) - 1.3}] -69.0 [lindex $vsr_bus 1]

    # Label the ports
    pin FLIP metal3 [expr {$rail_left + 0.2}] [dict get $track_y FLIP]
    pin VDD metal3 [expr {$rail_left + 0.2}] $level(p,R)
    pin VSR metal7 0.0 [expr {([lindex $vsr_bus 0] + [lindex $vsr_bus 1]) / 2.0}]
    pin SRO metal7 0.0 $sro_pin_y
    pin VSSR metal7 0.0 [expr {([lindex $vssr_plate 0] + [lindex $vssr_plate 1]) / 2.0}]
    pin VSS metal7 -67.0 $level(n,R)

    # Wiring resistance, pin to channel
    # Every row is taken to carry an equal share of the current, and each
    # side counts the drop to its worst row.
    set band_h [expr {$band_out - $band_in}]
    set tm1_h [expr {$band_h - 2 * $tm1_in}]
    set band_length [expr {$px2 - $px1}]
    proc row_side {kind count length} {
        global cont_length via1_length column_end stripe_half band_h tm1_h
        set per_column [expr {[through cont [cuts cont 0.16 $cont_length]] \
            + [through via1 [cuts via1 0.2 $via1_length]] \
            + [parallel [spread metal1 $column_end 0.26] [spread metal2 $column_end [expr {2 * $stripe_half($kind)}]]] / 2.0 \
            + [through via2 [cuts via2 0.2 $band_h]]}]
        return [expr {$per_column / $count \
            + [through via3 [cuts via3 [expr {$length - 0.02}] $band_h]] \
            + [through via4 [cuts via4 [expr {$length - 0.02}] $band_h]] \
            + [through via5 [cuts via5 [expr {$length - 1.64}] [expr {$tm1_h - 0.64}]]]}]
    }
    set nlength [expr {$nx2 - $nx1}]
    set per_net [expr {$tm2_count / 2}]
    set band_conductance [expr {3 * $band_h / $sheet(metal3) + $tm1_h / $sheet(metal6)}]
    set half_gap [expr {($tm2_pitch * 2 - $tm2_width) / 2.0}]
    set band_lateral [expr {$half_gap / $band_conductance / 2.0 / (2 * $per_net)}]
    set finger_vias [through via6 [expr {$per_net * [cuts via6 $tm2_width $tm1_h]}]]
    set plate_vias [lmap {kind area} $plate_vias {
        lassign $area x1 x2 y1 y2
        through via6 [cuts via6 [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }]
    proc finger {length} {
        global sheet tm2_width per_net
        return [expr {$sheet(metal7) * $length / $tm2_width / $per_net}]
    }
    set yp1 [lindex $out_rows(p) 1]
    set first_reach [expr {[lindex $vsr_bus 0] - ($yp1 + $band_out / 2.0)}]
    set next_reach [expr {$yp1 - $yp0}]

    # PMOS sides: the outer row on its plate, two rows by fingers
    set rows_p [llength $out_rows(p)]
    foreach {net count plate} [list VSR [expr {$out_nf(p) / 2}] [lindex $plate_vias 3] \
            SRO [expr {$out_nf(p) / 2 + 1}] [lindex $plate_vias 2]] {
        set device [row_side p $count $band_length]
        set by_finger [expr {($device + $band_lateral + $finger_vias) / $rows_p}]
        set drops [list [expr {($device + $plate) / $rows_p}] \
            [expr {$by_finger + 2.0 / $rows_p * [finger $first_reach]}] \
            [expr {$by_finger + 2.0 / $rows_p * [finger $first_reach] + 1.0 / $rows_p * [finger $next_reach]}]]
        set share(p,$net) [tcl::mathfunc::max {*}$drops]
    }

    # NMOS sides, each band on its plate
    set share(n,SRO) [expr {[row_side n [expr {$out_nf(n) / 2 + 1}] $nlength] + [lindex $plate_vias 0]}]
    set share(n,VSSR) [expr {[row_side n [expr {$out_nf(n) / 2}] $nlength] + [lindex $plate_vias 1]}]

    # Plates and buses out to the pins at their centres
    set sro_height [expr {[lindex $sro_plate 1] - [lindex $sro_plate 0]}]
    set to_pin(VSR) [expr {[spread metal7 $px2 [expr {[lindex $vsr_bus 1] - [lindex $vsr_bus 0]}]] / 2.0}]
    set to_pin(SRO,p) [expr {[spread metal7 $px2 $sro_height] / 2.0 \
        + $sheet(metal7) * ([lindex $sro_plate 1] - $sro_pin_y) / 127.0}]
    set to_pin(SRO,n) [expr {[spread metal7 $nx2 $sro_height] / 2.0 \
        + $sheet(metal7) * ($sro_pin_y - $yn - $band_out / 2.0) / 102.0}]
    set to_pin(VSSR) [expr {[spread metal7 $nx2 [expr {[lindex $vssr_plate 1] - [lindex $vssr_plate 0]}]] / 2.0}]

    set high_side [expr {$to_pin(VSR) + $share(p,VSR) + $share(p,SRO) + $to_pin(SRO,p)}]
    set low_side [expr {$to_pin(SRO,n) + $share(n,SRO) + $share(n,VSSR) + $to_pin(VSSR)}]
    set return_path [expr {$share(n,VSSR) + $to_pin(VSSR)}]
    puts [format "sr_driver: wiring VSR-SRO %.3f Ohm, SRO-VSSR %.3f Ohm" $high_side $low_side]
    puts [format "sr_driver: VSR %.4f, SRO %.4f + %.4f (PMOS); SRO %.4f + %.4f, VSSR %.4f (NMOS)" \
        [expr {$to_pin(VSR) + $share(p,VSR)}] $share(p,SRO) $to_pin(SRO,p) $to_pin(SRO,n) $share(n,SRO) \
        $return_path]
    puts [format "sr_driver: pulse return, NMOS sources to the VSSR pin, %.4f Ohm" $return_path]
    foreach {name value} [list VSR-SRO $high_side SRO-VSSR $low_side VSSR $return_path] {
        if {$value > 0.1} {
            error [format "wiring %s is %.3f Ohm, above 0.1 Ohm" $name $value]
        }
    }

    # Write the GDS
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "sr_driver: drawn %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    gds write $gds
    puts "sr_driver: wrote $gds"
} message]} {
    puts stderr "sr_driver: $message"
    exit 1
}
quit -noprompt
