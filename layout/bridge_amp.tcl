# Bridge amplifier layout

set outdir build/layout
file mkdir $outdir
drc off
units microns

source layout/common/shapes.tcl

# Place a MOS of nf fingers of width fw, centred at x y. Gate contacts are
# drawn at both ends. The source and drain vias are shortened so that their
# metal2 keeps 0.21 um from the gate bar, which the generator leaves at 0.15 um.
proc mos {kind fw l nf x y} {
    set cover [expr {int(200.0 * ($fw / 2.0 - 0.19) / ($fw - 0.15))}]
    set cell [generate $kind w $fw l $l nf $nf guard 0 topc 1 botc 1 \
        conn_gates 1 viasrc $cover viadrn $cover viagate 100 doports 0]
    place $cell $x $y
    set pitch [expr {$l + 0.38}]
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend columns [expr {$x + ($j - $nf / 2.0) * $pitch}]
    }
    set stripe [expr {($fw - 0.15) * $cover / 200.0 + 0.045}]

    # Widen short stripes to meet the metal2 minimum area
    if {$fw < 1.5} {
        foreach column $columns {
            rect metal2 [expr {$column - 0.15}] [expr {$y - $stripe}] \
                [expr {$column + 0.15}] [expr {$y + $stripe}]
        }
    }
    return [dict create columns $columns y $y fw $fw nf $nf \
        gate [expr {$y + $fw / 2.0 + 0.22}] low [expr {$y - $fw / 2.0 - 0.22}] \
        stripe $stripe left [expr {[lindex $columns 0] - 0.15}] \
        right [expr {[lindex $columns end] + 0.15}]]
}

# Via2 onto every drain (even) or source (odd) column at height y
proc tap_columns {device parity y} {
    set columns [dict get $device columns]
    set xs {}
    for {set j $parity} {$j < [llength $columns]} {incr j 2} {
        set x [lindex $columns $j]
        stack $x $y 2 3
        lappend xs $x
    }
    return $xs
}

# Join drains or sources to a net along a metal3 strap
proc sd {device which net dy} {
    set parity [expr {$which eq "d" ? 0 : 1}]
    set y [expr {[dict get $device y] + $dy}]
    set xs [tap_columns $device $parity $y]
    hwire metal3 $y [tcl::mathfunc::min {*}$xs] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    to_trunk $net $y [tcl::mathfunc::min {*}$xs]
}

# Bring the top gate bar out to the left of the device and up to metal3
proc gate_out {device} {
    set x0 [lindex [dict get $device columns] 0]
    set y [dict get $device gate]
    hwire metal2 $y [expr {$x0 - 0.55}] [expr {$x0 + 0.4}]
    set xv [expr {$x0 - 0.4}]
    stack $xv $y 2 3
    return $xv
}

proc gate {device net} {
    set xv [gate_out $device]
    to_trunk $net [dict get $device gate] $xv
}

# Tie the gate bar to the first drain column (diodes and dummies)
proc diode {device} {
    set x0 [lindex [dict get $device columns] 0]
    set yg [dict get $device gate]
    hwire metal2 $yg [expr {$x0 - 0.1}] [expr {$x0 + 0.4}] 0.29
    vwire metal2 $x0 [dict get $device y] [expr {$yg + 0.1}]
}

# Well tap column of length h at x y, with a cut to metal3 at its foot
proc well_tap {x y h} {
    rect hvnsd [expr {$x - 0.2}] [expr {$y - $h / 2.0 - 0.15}] [expr {$x + 0.2}] [expr {$y + $h / 2.0 + 0.15}]
    rect hvnsc [expr {$x - 0.08}] [expr {$y - $h / 2.0}] [expr {$x + 0.08}] [expr {$y + $h / 2.0}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - $h / 2.0 - 0.06}] [expr {$x + 0.13}] [expr {$y + $h / 2.0 + 0.06}]
}

# Substrate tie bar from x1 to x2 at height y, crossing a p ring's bars so
# that it shares their metal1
proc sub_tap {x1 x2 y} {
    rect hvpsd [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
    rect hvpsc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect metal1 [expr {$x1 - 0.06}] [expr {$y - 0.13}] [expr {$x2 + 0.06}] [expr {$y + 0.13}]
}

# Resistor with EXTBlock over its body and heads, which Magic leaves out of GDS
proc rppd {w l x y} {
    set cell [generate rppd w $w l $l bar 0 guard 0]
    set marked [cellname list property $cell MASKHINTS_EXTBLOCK]
    if {$marked eq ""} {
        load $cell
        set hx [expr {$w / 2.0 + 0.18}]
        set hy [expr {$l / 2.0 + 0.61}]
        property MASKHINTS_EXTBLOCK "-$hx -$hy $hx $hy"
        load [lindex $::editstack end]
    }
    place $cell $x $y
    return [dict create x $x top [expr {$y + $l / 2.0 + 0.28}] bottom [expr {$y - $l / 2.0 - 0.28}]]
}

proc mim {size x y} {
    place [generate cap_cmim w $size l $size] $x $y
}

# MIM top plate out to a metal5 island beside the bottom plate, then down
proc top_plate {x y xi yi to} {
    rect metal6 [expr {min($x, $xi) - 1.5}] [expr {min($y, $yi) - 1.5}] \
        [expr {max($x, $xi) + 1.5}] [expr {max($y, $yi) + 1.5}]
    rect metal5 [expr {$xi - 0.8}] [expr {$yi - 0.8}] [expr {$xi + 0.8}] [expr {$yi + 0.8}]
    rect via5 [expr {$xi - 0.7}] [expr {$yi - 0.7}] [expr {$xi + 0.7}] [expr {$yi + 0.7}]
    stack $xi $yi $to 5
}

set editstack {}
proc open_cell {name} {
    global editstack
    load $name
    lappend editstack $name
}

# ----------------------------------------------------------------------
# Op-amp, drawn once with its pins at the bottom edge

open_cell opamp
set pins {VSS VDD IB INP INN OUT}
set order {VSS VDD IB INP INN OUT TAIL FOLDN FOLDP MIRN STG1 SRCN SRCP VBN VBNC VBPC COMP}
set trunk_x [dict create]
set taps [dict create]
set wells {}
set index 0
foreach net $order {
    dict set trunk_x $net [expr {1.5 + 1.2 * $index}]
    incr index
}
set left 23.0

# Input pair: dummies at the ends, XM1 (A) and XM2 (B) as A B B A
set pitch_pair [expr {16 * 1.38}]
set y 18.0
set x [expr {$left + 2.0 + 1.53}]
set dummy_left [mos sg13_hv_pmos 25 1 2 $x $y]
set x [expr {$x + 1.53 + 1.0 + 0.15 + $pitch_pair / 2.0}]
foreach name {A1 B1 B2 A2} {
    set unit($name) [mos sg13_hv_pmos 25 1 16 $x $y]
    set x [expr {$x + $pitch_pair + 1.3}]
}
set x [expr {$x - $pitch_pair / 2.0 - 1.3 + 1.0 + 0.15 + 1.53}]
set dummy_right [mos sg13_hv_pmos 25 1 2 $x $y]
set pair_right [expr {$x + 1.53 + 2.0}]

# Pair drains, sources and gates
foreach name {A1 A2} {tap_columns $unit($name) 0 [expr {$y + 11.0}]}
foreach name {B1 B2} {tap_columns $unit($name) 0 [expr {$y + 10.4}]}
foreach name {A1 B1 B2 A2} {tap_columns $unit($name) 1 [expr {$y - 11.0}]}
foreach dummy [list $dummy_left $dummy_right] {
    diode $dummy
    tap_columns $dummy 0 [expr {$y - 11.0}]
    tap_columns $dummy 1 [expr {$y - 11.0}]
}
set x_end [expr {[dict get $dummy_right right]}]
hwire metal3 [expr {$y + 11.0}] [dict get $unit(A1) left] [dict get $unit(A2) right]
hwire metal3 [expr {$y + 10.4}] [dict get $unit(B1) left] [dict get $unit(B2) right]
hwire metal3 [expr {$y - 11.0}] [dict get $dummy_left left] $x_end
to_trunk FOLDN [expr {$y + 11.0}] [dict get $unit(A1) left]
to_trunk FOLDP [expr {$y + 10.4}] [dict get $unit(B1) left]
to_trunk TAIL [expr {$y - 11.0}] [dict get $dummy_left left]
foreach {names net bar} {{A1 A2} INN gate {B1 B2} INP low} {
    set yg [dict get $unit([lindex $names 0]) $bar]
    foreach name $names {
        stack [lindex [dict get $unit($name) columns] 8] $yg 2 3
    }
    hwire metal3 $yg [dict get $dummy_left left] [expr {[lindex [dict get $unit([lindex $names 1]) columns] 8] + 0.15}]
    to_trunk $net $yg [dict get $dummy_left left]
}

# Pair ring, tied to TAIL
set ring_w [expr {$pair_right - $left}]
set ring_x [expr {($pair_right + $left) / 2.0}]
ring n $ring_x $y $ring_w 28.0
ring_bulk TAIL $ring_x $y $ring_w 28.0
set right_edge $pair_right

# PMOS on VDD, one well and ring
set p_bottom 37.0
set x0 [expr {$left + 2.0}]

set y [expr {$p_bottom + 4.0}]
set mt [mos sg13_hv_pmos 5 1 40 [expr {$x0 + 0.15 + 20 * 1.38}] $y]
sd $mt d TAIL 2.0
sd $mt s VDD -2.0
gate $mt IB

set y [expr {$y + 9.0}]
set m7 [mos sg13_hv_pmos 5 2 5 [expr {$x0 + 0.15 + 2.5 * 2.38}] $y]
set m8 [mos sg13_hv_pmos 5 2 5 [expr {$x0 + 0.15 + 7.5 * 2.38 + 3.0}] $y]
sd $m7 d SRCN 2.0
sd $m8 d SRCP 1.4
sd $m8 s VDD -2.0
tap_columns $m7 1 [expr {$y - 2.0}]
gate_out $m7
gate $m8 MIRN

set y [expr {$y + 9.0}]
set m9 [mos sg13_hv_pmos 5 0.5 5 [expr {$x0 + 0.15 + 2.5 * 0.88}] $y]
set m10 [mos sg13_hv_pmos 5 0.5 5 [expr {$x0 + 0.15 + 7.5 * 0.88 + 3.0}] $y]
sd $m9 d MIRN 2.0
sd $m9 s SRCN -2.0
sd $m10 d STG1 1.4
sd $m10 s SRCP -1.4
gate_out $m9
gate $m10 VBPC

# Bias PMOS: diodes first so that the IB gate strap passes only diodes
set y [expr {$y + 9.0}]
set x [expr {$x0 + 0.15 + 2.69}]
set mpp [mos sg13_hv_pmos 5 5 1 $x $y]
set x [expr {$x + 2.69 + 3.0 + 0.69}]
set mpb [mos sg13_hv_pmos 5 1 1 $x $y]
set x [expr {$x + 0.69 + 3.0 + 0.69}]
set mpn [mos sg13_hv_pmos 5 1 1 $x $y]
set x [expr {$x + 0.69 + 3.0 + 0.69}]
set mpc [mos sg13_hv_pmos 5 1 1 $x $y]
diode $mpp
diode $mpb
sd $mpp d VBPC 2.0
sd $mpb d IB 1.4
sd $mpn d VBN 0.8
sd $mpc d VBNC 0.2
sd $mpc s VDD -2.0

# Tap the well right of the bias PMOS, which lie more than 20 um from the ring
set x [expr {[dict get $mpc right] + 2.5}]
well_tap $x $y 4.0
stack $x [expr {$y - 1.5}] 1 3
vwire metal3 $x [expr {$y - 2.1}] [expr {$y - 1.3}]
hwire metal3 [expr {$y - 2.0}] [dict get $mpc right] [expr {$x + 0.1}]
foreach device [list $mpp $mpb $mpn] {tap_columns $device 1 [expr {$y - 2.0}]}
gate_out $mpn
gate $mpc IB

set y [expr {$y + 11.5}]
set m11 [mos sg13_hv_pmos 10 0.5 12 [expr {$x0 + 0.15 + 6 * 0.88}] $y]
sd $m11 d OUT 4.0
sd $m11 s VDD -4.0
gate $m11 STG1
set p_top [expr {$y + 5.0 + 1.5}]

set ring_x [expr {($right_edge + $left) / 2.0}]
set ring_y [expr {($p_top + $p_bottom) / 2.0}]
ring n $ring_x $ring_y $ring_w [expr {$p_top - $p_bottom}]
ring_bulk VDD $ring_x $ring_y $ring_w [expr {$p_top - $p_bottom}]

# NMOS on VSS, one ring
set n_bottom [expr {$p_top + 4.5}]

set y [expr {$n_bottom + 4.0}]
set m5 [mos sg13_hv_nmos 5 0.5 2 [expr {$x0 + 0.15 + 0.88}] $y]
set m6 [mos sg13_hv_nmos 5 0.5 2 [expr {$x0 + 0.15 + 3 * 0.88 + 3.0}] $y]
sd $m5 d MIRN 2.0
sd $m5 s FOLDN -2.0
sd $m6 d STG1 1.4
sd $m6 s FOLDP -1.4
gate_out $m5
gate $m6 VBNC

set y [expr {$y + 11.5}]
set m3 [mos sg13_hv_nmos 10 8 5 [expr {$x0 + 0.15 + 2.5 * 8.38}] $y]
set m4 [mos sg13_hv_nmos 10 8 5 [expr {$x0 + 0.15 + 7.5 * 8.38 + 3.0}] $y]
sd $m3 d FOLDN 4.0
sd $m4 d FOLDP 3.4
sd $m4 s VSS -4.0
tap_columns $m3 1 [expr {$y - 4.0}]
gate_out $m3
gate $m4 VBN

set y [expr {$y + 14.0}]
set m12 [mos sg13_hv_nmos 10 8 5 [expr {$x0 + 0.15 + 2.5 * 8.38}] $y]
sd $m12 d OUT 4.0
sd $m12 s VSS -4.0
gate $m12 VBN

# Substrate tie across the ring between the M3/M4 and M12 rows: the ring's
# bars alone leave the top of M3 and M4 over 20 um from a tie (LU.b)
sub_tap [expr {$ring_x - $ring_w / 2.0}] [expr {$ring_x + $ring_w / 2.0}] [expr {$y - 7.0}]

set y [expr {$y + 9.0}]
set x [expr {$x0 + 0.15 + 4.19}]
set mnc [mos sg13_hv_nmos 1 8 1 $x $y]
set x [expr {$x + 8.38 + 3.0}]
set mnb [mos sg13_hv_nmos 2 8 1 $x $y]
set x [expr {$x + 8.38 + 3.0}]
set mnp [mos sg13_hv_nmos 2 8 1 $x $y]
diode $mnc
diode $mnb
gate $mnc VBNC
gate $mnb VBN
gate $mnp VBN
sd $mnp d VBPC -0.65
sd $mnp s VSS -0.2
foreach device [list $mnc $mnb] {tap_columns $device 1 [expr {$y - 0.2}]}
set n_top [expr {$y + 1.0 + 2.0}]

set ring_y [expr {($n_top + $n_bottom) / 2.0}]
ring p $ring_x $ring_y $ring_w [expr {$n_top - $n_bottom}]
ring_bulk VSS $ring_x $ring_y $ring_w [expr {$n_top - $n_bottom}]

# Nulling resistor and Miller capacitors
set cap_y [expr {$n_top + 3.0 + 32.1}]
set y [expr {$cap_y}]
set rz [rppd 1 3.6 [expr {$left + 2.0}] $y]
stack [dict get $rz x] [dict get $rz top] 2 3
to_trunk STG1 [dict get $rz top] [dict get $rz x]
stack [dict get $rz x] [dict get $rz bottom] 2 3
to_trunk COMP [dict get $rz bottom] [dict get $rz x]

set cc1_x [expr {$left + 8.0 + 32.1}]
set cc2_x [expr {$cc1_x + 64.2}]
mim 63 $cc1_x $cap_y
mim 63 $cc2_x $cap_y
rect metal6 [expr {$cc1_x + 31}] [expr {$cap_y - 31.3}] [expr {$cc2_x - 31}] [expr {$cap_y + 31.3}]

# Bottom plates to OUT from below, top plate to COMP past the left edge
set y [expr {$cap_y - 10.0}]
stack [expr {$cc1_x - 25.0}] $y 3 5
to_trunk OUT $y [expr {$cc1_x - 25.0}]
set xi [expr {$cc1_x - 32.1 - 1.8}]
set y [expr {$cap_y + 10.0}]
top_plate [expr {$cc1_x - 25.0}] $y $xi $y 3
to_trunk COMP $y $xi
set opamp_top [expr {$cap_y + 32.1 + 3.0}]
set opamp_right [expr {max($cc2_x + 32.1, $right_edge) + 3.0}]

# Op-amp ring about everything, then the trunks
set ring_h [expr {$opamp_top - 1.0}]
ring p [expr {$opamp_right / 2.0}] [expr {($opamp_top + 1.0) / 2.0}] $opamp_right $ring_h
ring_bulk VSS [expr {$opamp_right / 2.0}] [expr {($opamp_top + 1.0) / 2.0}] $opamp_right $ring_h
draw_trunks 0.0
set opamp_trunks $trunk_x
puts "opamp: [format %.1f $opamp_right] x [format %.1f $opamp_top] um"

proc trunk_of {net} {
    return [dict get $::opamp_trunks $net]
}

# ----------------------------------------------------------------------
# Bridge amplifier: XB flipped at the bottom, feedback row, XA on top

open_cell bridge_amp
set wells {}
set trunk_x [dict create]
set taps [dict create]
set pins {}
set gap 2.0
set fb_half 33.0
set xb_top [expr {$opamp_top + 0.5}]
set fb_y [expr {$xb_top + $gap + $fb_half}]
set xa_bottom [expr {$fb_y + $fb_half + $gap}]
place opamp 0 $xb_top v
place opamp 0 $xa_bottom

# Feedback row: dummy, RFP1, RFN1, RG1, RG2, RFN2, RFP2, dummy
set row_left 26.0
set row_pitch 3.5
set names {D1 P1 N1 G1 G2 N2 P2 D2}
set x [expr {$row_left + 2.0}]
foreach name $names {
    set l [expr {[string index $name 0] eq "G" ? 7.45 : 47.0}]
    set res($name) [rppd 2 $l $x $fb_y]
    set x [expr {$x + $row_pitch}]
}
set row_right [expr {$x - $row_pitch + 2.0}]

# Straps above and below the row
set above [dict create RMN 24.8 FBP 25.5 OUTP 26.2]
set below [dict create RMP -24.8 FBN -25.5 OUTN -26.2]
set ends {P1 {OUTP RMP} P2 {FBP RMP} N1 {RMN OUTN} N2 {RMN FBN} G1 {FBP FBN} G2 {FBP FBN}}
set reach [dict create]
dict for {name nets} $ends {
    lassign $nets up down
    set xr [dict get $res($name) x]
    foreach {net end offsets} [list $up top $above $down bottom $below] {
        set yt [expr {$fb_y + [dict get $offsets $net]}]
        set ye [dict get $res($name) $end]
        vwire metal2 $xr $ye [expr {$yt + ($yt > $ye ? 0.2 : -0.2)}] 0.3
        stack $xr $yt 2 3
        dict lappend reach $net $xr
    }
}

# Dummies shorted to the row ring
set ring_x [expr {($row_left + $row_right) / 2.0}]
set ring_w [expr {$row_right - $row_left}]
ring p $ring_x $fb_y $ring_w 56.0
foreach {name side} {D1 -1 D2 1} {
    set xr [dict get $res($name) x]
    set xs [expr {$xr + $side * 1.4}]
    foreach end {top bottom} {
        hwire metal2 [dict get $res($name) $end] $xr $xs 0.3
    }
    vwire metal2 $xs [dict get $res($name) bottom] [dict get $res($name) top] 0.3
    set xe [expr {$side < 0 ? $row_left : $row_right}]
    hwire metal1 $fb_y [expr {$xs - $side * 0.25}] $xe 0.4
    stack $xs $fb_y 1 2
}

# Feedback capacitors right of the row
set cf_x [expr {$row_right + 4.0 + 13.6}]
mim 26 $cf_x [expr {$fb_y + 14.5}]
mim 26 $cf_x [expr {$fb_y - 14.5}]

# Op-amp pins the row meets: XA inverting input and output, XB likewise
dict set trunk_x FBP [trunk_of INN]
dict set trunk_x OUTP [trunk_of OUT]
dict set trunk_x FBN [trunk_of INN]
dict set trunk_x OUTN [trunk_of OUT]

foreach {net side} {FBP 1 OUTP 1 FBN -1 OUTN -1 RMP 0 RMN 0} {
    set offsets [expr {$side >= 0 && [dict exists $above $net] ? $above : $below}]
    set yt [expr {$fb_y + [dict get $offsets $net]}]
    set xs [dict get $reach $net]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {$side == 0} {
        hwire metal3 $yt [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] $high
        continue
    }
    set xt [dict get $trunk_x $net]
    hwire metal3 $yt [expr {$xt - 0.15}] $high
    stack $xt $yt 3 4
    set edge [expr {$side > 0 ? $xa_bottom : $xb_top}]
    vwire metal4 $xt [expr {$yt - $side * 0.2}] $edge 0.4
}

# Capacitor plates: CFP bottom on FBP, top on OUTP; CFN bottom on FBN, top on OUTN
foreach {net sign} {FBP 1 FBN -1} {
    set yt [expr {$fb_y + $sign * 25.5}]
    hwire metal3 $yt [dict get $res(G2) x] [expr {$cf_x + 0.3}]
    stack $cf_x $yt 3 5
}
foreach {net sign} {OUTP 1 OUTN -1} {
    set yt [expr {$fb_y + $sign * 26.2}]
    set yi [expr {$fb_y + $sign * 30.0}]
    set xi [expr {$cf_x + 6.0}]
    top_plate $cf_x [expr {$fb_y + $sign * 20.0}] $xi $yi 3
    hwire metal3 $yt [dict get $res(P1) x] [expr {$xi + 0.15}]
    vwire metal3 $xi [expr {$yt - $sign * 0.15}] [expr {$yi + $sign * 0.2}]
}

# Supplies through the row, and the row ring to VSS
foreach net {VDD VSS} {
    vwire metal4 [trunk_of $net] $xb_top $xa_bottom 0.4
}
set yb [expr {$fb_y - 28.0}]
stack [expr {$row_left + 0.6}] $yb 2 3
hwire metal3 $yb [expr {[trunk_of VSS] - 0.15}] [expr {$row_left + 0.75}]
stack [trunk_of VSS] $yb 3 4

# Port stubs and labels
foreach {pin net edge dir} [list INP INP $xa_bottom -1 IB1 IB $xa_bottom -1 \
        INN INP $xb_top 1 IB2 IB $xb_top 1 OUTP OUT $xa_bottom -1 OUTN OUT $xb_top 1] {
    set xt [trunk_of $net]
    set yl [expr {$edge + $dir * 1.0}]
    vwire metal4 $xt $edge $yl 0.4
    label_pin $pin metal4 $xt $yl
}
label_pin VDD metal4 [trunk_of VDD] $fb_y
label_pin VSS metal4 [trunk_of VSS] $fb_y

gds write $outdir/bridge_amp.gds
puts "bridge_amp: wrote $outdir/bridge_amp.gds"
quit -noprompt
