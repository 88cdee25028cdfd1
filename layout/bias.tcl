# Bias reference layout

set outdir build/layout
file mkdir $outdir
drc off
units microns

source layout/common/rows.tcl

# ----------------------------------------------------------------------
# Floor plan: trunks at the left, the NMOS row at the bottom, the PMOS row
# above it and the reference resistor across the top

set top_cell bias
load $top_cell
set pins {IB1 IB2 IB3 IB4 IB5 VDD VSS}
set order {IB1 IB2 IB3 IB4 IB5 VDD VSS VN VP VS SU}
set trunk_x [dict create]
set taps [dict create]
set wells {}
set index 0
foreach net $order {
    dict set trunk_x $net [expr {1.5 + 1.2 * $index}]
    incr index
}
set left [expr {1.5 + 1.2 * [llength $order] + 2.0}]

# NMOS row: the 1:4 pair and the sinks, common-centroid about XMN1
# Every unit is the schematic's 4/2 um finger, so the first four sinks, XMN1
# and the four parts of XMN2 see the same gradient about the centre. The fifth
# sink, which only biases the over-range comparator, sits beside them.
set n_y 14.0
set n_row [mos_row sg13_hv_nmos $n_y [expr {$left + 1.5}] {
    DN1  4 2 1 VSS VSS VSS
    MO1  4 2 1 IB1 VN  VSS
    MO2  4 2 1 IB2 VN  VSS
    MN2A 4 2 1 VP  VN  VS
    MN2B 4 2 1 VP  VN  VS
    MN1  4 2 1 VN  VN  VSS
    MN2C 4 2 1 VP  VN  VS
    MN2D 4 2 1 VP  VN  VS
    MO3  4 2 1 IB3 VN  VSS
    MO4  4 2 1 IB4 VN  VSS
    MO5  4 2 1 IB5 VN  VSS
    DN2  4 2 1 VSS VSS VSS
    MS3  4 1 1 SU  VN  VSS
    MS1  1 1 1 VP  SU  VN
} n_straps]
set n_bottom [expr {[dict get $n_row bottom] - 1.5}]
set n_top [expr {[dict get $n_row top] + 1.5}]
set row_right [expr {[dict get $n_row right] + 1.5}]

# PMOS row: the mirror pair between dummies, then the start-up pull-up
set p_y [expr {$n_top + 9.0}]
set p_row [mos_row sg13_hv_pmos $p_y [expr {$left + 1.5}] {
    DP1  4   2  1 VDD VDD VDD
    MP1  4   2  1 VP  VP  VDD
    MP2  4   2  1 VN  VP  VDD
    DP2  4   2  1 VDD VDD VDD
    MS2  0.5 40 1 SU  VSS VDD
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

# Reference resistor across the top in its own p ring, VS at the left end
# The VSS end comes back on a strap 1 um higher, so the two end straps never
# meet over the body.
set r_l 56.0
set r_x [expr {$left + 1.5 + $r_l / 2.0 + 1.0}]
set r_y [expr {$p_top + 4.0}]
set res [rppd 1 $r_l $r_x $r_y 90]
set x_vs [expr {$r_x - $r_l / 2.0 - 0.28}]
set x_vss [expr {$r_x + $r_l / 2.0 + 0.28}]
stack $x_vs $r_y 2 3
to_trunk VS $r_y $x_vs
vwire metal2 $x_vss [expr {$r_y - 0.1}] [expr {$r_y + 1.16}]
stack $x_vss [expr {$r_y + 1.0}] 2 3
to_trunk VSS [expr {$r_y + 1.0}] $x_vss
set r_ring_w [expr {$r_l + 3.0}]
ring p $r_x $r_y $r_ring_w 3.5
ring_bulk VSS $r_x $r_y $r_ring_w 3.5

# Trunks and pins
draw_trunks 0.0
set block_top [expr {$r_y + 3.0}]
foreach net $pins {
    set xt [dict get $trunk_x $net]
    vwire metal4 $xt 0.0 1.0 0.4
    label_pin $net metal4 $xt 0.5
}
puts "bias: [format %.1f [expr {max($row_right, $r_x + $r_ring_w / 2.0) + 0.5}]] x [format %.1f $block_top] um"

gds write $outdir/bias.gds
puts "bias: wrote $outdir/bias.gds"
quit -noprompt
