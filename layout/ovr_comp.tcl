# Over-range comparator layout

set outdir build/layout
file mkdir $outdir
drc off
units microns

source layout/common/rows.tcl

# Guard ring of contact-centre size w x h about x y, metal1 only, so that the
# resistor heads' metal2 risers cross it
proc plain_ring {x y w h} {
    set types {plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub}
    set params [dict merge $sg13g2::ruleset $types {full_metal 1 diff_width 0.4}]
    box values [um $x] [um $y] [um $x] [um $y]
    units internal
    sg13g2::guard_ring $w $h $params
    units microns
}

# Magic reports a failed script and still exits with 0, so the drawing runs
# under catch and an error ends the run with 1.
if {[catch {
    set top_cell ovr_comp
    load $top_cell

    # ------------------------------------------------------------------
    # Trunks at the left, then the NMOS row, the PMOS row above it and the
    # threshold string across the top

    set pins {INT VMID OVR IB VDD VSS}
    set order {INT VMID OVR IB VDD VSS NB TAILU TAILL UA UD UH LA LD LH OVRB GM
        TRIPH RELH TRIPL RELL}
    set trunk_x [dict create]
    set taps [dict create]
    set wells {}
    set index 0
    foreach net $order {
        dict set trunk_x $net [expr {1.5 + 1.2 * $index}]
        incr index
    }
    set left [expr {1.5 + 1.2 * [llength $order] + 2.0}]

    # NMOS row: the upper input pair as ABBA between dummies, then the
    # mirrors and sinks, then the logic and the low hysteresis switch
    set n_y 14.0
    set n_row [mos_row sg13_hv_nmos $n_y [expr {$left + 1.5}] {
        DN1 2 2    1 VSS   VSS   VSS
        U1A 2 2    1 UA    INT   TAILU
        U2A 2 2    1 UD    TRIPH TAILU
        U2B 2 2    1 UD    TRIPH TAILU
        U1B 2 2    1 UA    INT   TAILU
        DN2 2 2    1 VSS   VSS   VSS
        N0  2 2    1 NB    NB    VSS
        N1  2 2    1 TAILU NB    VSS
        N2  2 2    1 UH    NB    VSS
        L3  2 2    1 LD    LD    VSS
        L4  2 2    1 LA    LD    VSS
        L5  4 2    1 LH    LA    VSS
        G1  1 0.45 1 OVRB  UH    VSS
        G2  1 0.45 1 OVRB  LH    VSS
        G5  1 0.45 1 OVR   OVRB  VSS
        SL  2 0.45 1 TRIPL OVR   RELL
    } n_straps]
    set n_bottom [expr {[dict get $n_row bottom] - 1.5}]
    set n_top [expr {[dict get $n_row top] + 1.5}]
    set row_right [expr {[dict get $n_row right] + 1.5}]

    # PMOS row: the lower input pair as ABBA between dummies, then the bias
    # mirror, the upper load and second stage, the logic and the high switch
    set p_y [expr {$n_top + 9.0}]
    set p_row [mos_row sg13_hv_pmos $p_y [expr {$left + 1.5}] {
        DP1 2   2   1 VDD   VDD   VDD
        L1A 2   2   1 LD    INT   TAILL
        L2A 2   2   1 LA    TRIPL TAILL
        L2B 2   2   1 LA    TRIPL TAILL
        L1B 2   2   1 LD    INT   TAILL
        DP2 2   2   1 VDD   VDD   VDD
        B0  4   2   1 IB    IB    VDD
        B1  1   2   1 TAILL IB    VDD
        B2  1   2   1 LH    IB    VDD
        B3  1   2   1 NB    IB    VDD
        U3  2   2   1 UD    UD    VDD
        U4  2   2   1 UA    UD    VDD
        U5  4   2   1 UH    UA    VDD
        G3  2.5 0.4 1 GM    UH    VDD
        G4  2.5 0.4 1 OVRB  LH    GM
        G6  2.5 0.4 1 OVR   OVRB  VDD
        SH  4   0.4 1 TRIPH OVRB  RELH
    } p_straps]
    set p_bottom [expr {[dict get $p_row bottom] - 1.5}]
    set p_top [expr {[dict get $p_row top] + 1.5}]
    set row_right [expr {max($row_right, [dict get $p_row right] + 1.5)}]

    # Rings: n about the PMOS row on VDD, p about the NMOS row on VSS
    set ring_w [expr {$row_right - $left}]
    set ring_x [expr {($row_right + $left) / 2.0}]
    set ring_y [expr {($p_top + $p_bottom) / 2.0}]
    ring n $ring_x $ring_y $ring_w [expr {$p_top - $p_bottom}]
    ring_bulk VDD $ring_x $ring_y $ring_w [expr {$p_top - $p_bottom}]
    set ring_y [expr {($n_top + $n_bottom) / 2.0}]
    ring p $ring_x $ring_y $ring_w [expr {$n_top - $n_bottom}]
    ring_bulk VSS $ring_x $ring_y $ring_w [expr {$n_top - $n_bottom}]

    # ------------------------------------------------------------------
    # Threshold string: the two halves interleaved unit by unit, so that
    # both see the same gradient, one dummy at each end

    # Node k of a half counted from VMID
    proc node {prefix k} {
        set named [dict create 0 VMID 12 REL 14 TRIP]
        if {$k == 30} {
            return [expr {$prefix eq "U" ? "VDD" : "VSS"}]
        }
        if {[dict exists $named $k]} {
            set name [dict get $named $k]
            if {$name eq "VMID"} {return VMID}
            return [expr {$prefix eq "U" ? "${name}H" : "${name}L"}]
        }
        return $prefix$k
    }

    # Each half runs as a serpentine: odd units from the bottom up, even
    # units from the top down
    set columns {{VSS VSS}}
    for {set k 1} {$k <= 30} {incr k} {
        foreach prefix {U L} {
            set inner [node $prefix [expr {$k - 1}]]
            set outer [node $prefix $k]
            if {$k % 2 == 1} {
                lappend columns [list $outer $inner]
            } else {
                lappend columns [list $inner $outer]
            }
        }
    }
    lappend columns {VSS VSS}

    set res_l 30.0
    set res_pitch 1.5
    set res_left [expr {$left + 4.0}]
    set lanes_below 9
    set res_bottom [expr {$p_top + 4.0 + 1.2 + 0.7 * $lanes_below}]
    set res_y [expr {$res_bottom + 0.28 + $res_l / 2.0}]
    set res_top [expr {$res_y + $res_l / 2.0 + 0.28}]

    # Heads of each band: net and column position
    set heads [dict create top {} bottom {}]
    set x $res_left
    foreach column $columns {
        lassign $column up down
        rppd 0.5 $res_l $x $res_y
        dict lappend heads top [list $up $x]
        dict lappend heads bottom [list $down $x]
        set x [expr {$x + $res_pitch}]
    }
    set res_right [expr {$x - $res_pitch}]

    # Lanes: nets without a trunk share the lanes next to the string, each
    # net with a trunk gets its own lane further out, since its strap runs
    # left over the whole string
    set lane_y [dict create]
    foreach band {top bottom} {
        set spans [dict create]
        foreach head [dict get $heads $band] {
            lassign $head net xh
            dict lappend spans $net $xh
        }
        set ends {}
        set count 0
        dict for {net xs} $spans {
            if {[dict exists $trunk_x $net]} continue
            set low [tcl::mathfunc::min {*}$xs]
            set high [tcl::mathfunc::max {*}$xs]
            set lane 0
            while {[llength $ends] > $lane && [lindex $ends $lane] > $low - 1.0} {
                incr lane
            }
            if {[llength $ends] <= $lane} {
                lappend ends $high
            } else {
                lset ends $lane $high
            }
            dict set lane_y $band,$net $lane
            set count [expr {max($count, $lane + 1)}]
        }
        dict for {net xs} $spans {
            if {![dict exists $trunk_x $net]} continue
            dict set lane_y $band,$net $count
            incr count
        }
        if {$band eq "bottom" && $count > $lanes_below} {
            error "the string needs $count lanes below it, $lanes_below are kept"
        }
        dict for {key lane} $lane_y {
            if {![string match $band,* $key]} continue
            if {$band eq "top"} {
                dict set lane_y $key [expr {$res_top + 1.2 + 0.7 * $lane}]
            } else {
                dict set lane_y $key [expr {$res_bottom - 1.2 - 0.7 * $lane}]
            }
        }
        set lanes($band) $count
    }

    # Heads up or down to their lanes on metal2, lanes on metal3
    set reach [dict create]
    foreach band {top bottom} {
        set yh [expr {$band eq "top" ? $res_top : $res_bottom}]
        foreach head [dict get $heads $band] {
            lassign $head net xh
            set yl [dict get $lane_y $band,$net]
            vwire metal2 $xh $yh [expr {$yl + ($yl > $yh ? 0.2 : -0.2)}]
            stack $xh $yl 2 3
            dict lappend reach $band,$net $xh
        }
    }

    # Ring about the string and its lanes, tied to VSS where the VSS lanes cross it
    set s_ring_left [expr {$res_left - 2.5}]
    set s_ring_right [expr {$res_right + 2.5}]
    set s_ring_top [expr {$res_top + 1.2 + 0.7 * $lanes(top) + 0.8}]
    set s_ring_bottom [expr {$res_bottom - 1.2 - 0.7 * $lanes(bottom) - 0.8}]
    plain_ring [expr {($s_ring_left + $s_ring_right) / 2.0}] \
        [expr {($s_ring_top + $s_ring_bottom) / 2.0}] \
        [expr {$s_ring_right - $s_ring_left}] [expr {$s_ring_top - $s_ring_bottom}]

    dict for {key xs} $reach {
        lassign [split $key ,] band net
        set yl [dict get $lane_y $key]
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        if {$net eq "VSS"} {
            set low $s_ring_left
            rect metal1 [expr {$low - 0.21}] [expr {$yl - 0.21}] [expr {$low + 0.21}] [expr {$yl + 0.21}]
            stack $low $yl 1 3
        }
        hwire metal3 $yl [expr {$low - 0.15}] [expr {$high + 0.15}]
        if {[dict exists $trunk_x $net]} {
            to_trunk $net $yl $high
        }
    }

    # Paint the wells again, because every p ring fills its inside with substrate
    foreach well $wells {rect nwell {*}$well}

    # Trunks and pins
    draw_trunks 0.0
    foreach net $pins {
        set xt [dict get $trunk_x $net]
        vwire metal4 $xt 0.0 1.0 0.4
        label_pin $net metal4 $xt 0.5
    }

    select top cell
    units internal
    lassign [sg13g2::getbox] x1 y1 x2 y2
    units microns
    puts [format "ovr_comp: drawn %.1f x %.1f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    gds write $outdir/ovr_comp.gds
    puts "ovr_comp: wrote $outdir/ovr_comp.gds"
} message]} {
    puts stderr "ovr_comp: $message"
    exit 1
}
quit -noprompt
