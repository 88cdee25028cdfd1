# AMR bridge model tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set osdi [expr {[info exists env(DEMFLUX_OSDI)] ? $env(DEMFLUX_OSDI) : [file join $root build osdi amr_bridge.osdi]}]
if {![file exists $osdi]} {
    error "no compiled bridge at $osdi: run make osdi first"
}
if {[auto_execok ngspice] eq ""} {
    error "ngspice is not on PATH"
}
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] demflux_bridge_[pid]]
file mkdir $work

# Run one deck and return its "name = value" lines as a dict
proc run_bridge {name netlist control {model_params ""}} {
    global osdi work
    set deck [file join $work $name.sp]
    set channel [open $deck w]
    puts $channel "bridge test $name"
    puts $channel $netlist
    puts $channel ".model amr amr_bridge $model_params"
    puts $channel ".control"
    puts $channel "pre_osdi $osdi"
    puts $channel $control
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    puts "  running $name"
    if {[catch {exec ngspice -b $deck 2>@1} log]} {
        error "ngspice failed on $name: $log"
    }
    if {[regexp -nocase -line {^\s*error} $log]} {
        error "ngspice reported an error on $name: $log"
    }
    if {[regexp -nocase -line {out of bounds} $log]} {
        error "ngspice refused a parameter on $name: $log"
    }
    set figures [dict create]
    foreach {- key value} [regexp -all -inline -line {^figure_(\w+)[ \t]*=[ \t]*(\S+)} $log] {
        dict set figures $key $value
    }
    if {[dict size $figures] == 0} {
        error "no figures from $name: $log"
    }
    return $figures
}

# Excitation, strap current and field, as a netlist
proc bridge_netlist {vexc field strap_ma} {
    return [join [list \
        "Vexc exc 0 $vexc" \
        "Vh hext 0 $field" \
        "Is 0 sp dc [expr {$strap_ma * 1e-3}]" \
        "Rret sn 0 1" \
        "Nb exc 0 outp outn sp sn hext srp 0 amr"] \n]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Small-signal slope in mV/V/G at one temperature
proc slope_at {name temp} {
    set control [join [list \
        "set temp = $temp" \
        "option temp=$temp" \
        "dc Vh -0.1 0.1 0.1" \
        "let d = v(outp) - v(outn)" \
        "let s = (d\[2\] - d\[0\]) / 0.2 / 3.3 * 1e3" \
        "echo figure_slope = \$&s"] \n]
    dict get [run_bridge $name [bridge_netlist 3.3 0 0] $control] slope
}

test slope-27 {1.013 mV/V/G at 27 C} -body {
    set slope [slope_at slope27 27]
    near $slope 1.013 0.003
} -result 1

test slope-cold {1.219 mV/V/G at -40 C} -body {
    near [slope_at slope_cold -40] 1.219 0.003
} -result 1

test slope-hot {0.835 mV/V/G at 85 C} -body {
    near [slope_at slope_hot 85] 0.835 0.003
} -result 1

test slope-sign {a positive field raises OUTP over OUTN} -body {
    set control "op\nlet d = (v(outp) - v(outn)) * 1e3\necho figure_d = \$&d"
    set d [dict get [run_bridge sign [bridge_netlist 3.3 0.5 0] $control] d]
    expr {$d > 1.6 && $d < 1.75}
} -result 1

test strap-opposes {1 mA from SP to SN cancels 1 G} -body {
    set control "op\nlet d = (v(outp) - v(outn)) * 1e6\necho figure_d = \$&d"
    set null [dict get [run_bridge strap_null [bridge_netlist 3.3 1.0 1.0] $control] d]
    set alone [dict get [run_bridge strap_alone [bridge_netlist 3.3 0.0 1.0] $control] d]
    list [near $null 0.0 0.01] [near [expr {$alone / 1e3 / 3.3}] -1.013 0.003]
} -result {1 1}

test offset-volts {voff moves the output by exactly its value} -body {
    set control "op\nlet d = (v(outp) - v(outn)) * 1e6\necho figure_d = \$&d"
    set d [dict get [run_bridge offset_volts [bridge_netlist 3.3 0 0] $control voff=100u] d]
    near $d 100.0 0.01
} -result 1

test offset-ratio {voff_ratio scales with the excitation} -body {
    set control "op\nlet d = (v(outp) - v(outn)) * 1e3\necho figure_d = \$&d"
    set d [dict get [run_bridge offset_ratio [bridge_netlist 3.0 0 0] $control voff_ratio=-1e-3] d]
    near $d -3.0 1e-4
} -result 1

test strap-resistance {10 Ohm at DC between SP and SN} -body {
    set control "op\nlet r = v(sp) - v(sn)\nlet r = r / 1e-3\necho figure_r = \$&r"
    set r [dict get [run_bridge strap_r [bridge_netlist 3.3 0 1.0] $control] r]
    near $r 10.0 1e-6
} -result 1

test strap-inductance {20 nH: |Z| of 16.06 Ohm at 100 MHz} -body {
    set netlist "Vexc exc 0 3.3\nVh hext 0 0\nIs 0 sp dc 0 ac 1\nRret sn 0 0\nNb exc 0 outp outn sp sn hext srp 0 amr"
    set control "ac lin 1 100meg 100meg\nlet z = mag(v(sp) - v(sn))\necho figure_z = \$&z"
    near [dict get [run_bridge strap_l $netlist $control] z] 16.06 0.02
} -result 1

test clamp {beyond Hk the output stays finite and saturates} -body {
    set control "op\nlet d = (v(outp) - v(outn)) * 1e3\necho figure_d = \$&d"
    set d [dict get [run_bridge clamp [bridge_netlist 3.3 40 0] $control] d]
    expr {abs($d) < 1e-3}
} -result 1

test noise {strip thermal noise, about 4.04 nV/rtHz differential at 27 C} -body {
    set netlist "Vexc exc 0 3.3\nVh hext 0 0 ac 1\nRret sn 0 1\nNb exc 0 outp outn sp sn hext srp 0 amr\nRload outp outn 1e12"
    set control "noise v(outp,outn) Vh dec 1 1k 10k\nsetplot noise1\nlet en = onoise_spectrum\[0\] * 1e9\necho figure_en = \$&en"
    near [dict get [run_bridge noise $netlist $control] en] 4.04 0.05
} -result 1

# Excitation, field and set/reset drive, as a netlist
proc flip_netlist {field sr_source} {
    return [join [list \
        "Vexc exc 0 3.3" \
        "Vh hext 0 $field" \
        "Rret sn 0 1" \
        "Isr 0 srp $sr_source" \
        "Nb exc 0 outp outn sp sn hext srp 0 amr"] \n]
}

# Output at 0.5 G and magnetization around a 1 us set/reset pulse
proc flip_run {name m0 amps} {
    set control [join [list \
        "save outp outn @nb\[mag\]" \
        "tran 5n 4u 0 10n" \
        "let d = (v(outp) - v(outn)) * 1e3" \
        "let magnet = @nb\[mag\]" \
        "meas tran before find d at=0.9u" \
        "meas tran after find d at=3.9u" \
        "meas tran mag_end find magnet at=3.9u" \
        "meas tran mag_low min magnet from=1u to=2.1u" \
        "meas tran mag_high max magnet from=1u to=2.1u" \
        "echo figure_before = \$&before" \
        "echo figure_after = \$&after" \
        "echo figure_mag_end = \$&mag_end" \
        "echo figure_mag_low = \$&mag_low" \
        "echo figure_mag_high = \$&mag_high"] \n]
    run_bridge $name [flip_netlist 0.5 "pulse(0 $amps 1u 20n 20n 1u 10u)"] $control m0=$m0
}

# Slope in mV/V/G and magnetization from an operating point
proc state_at_dc {name model_params} {
    set control [join [list \
        "op" \
        "let magnet = @nb\[mag\]" \
        "echo figure_mag = \$&magnet" \
        "dc Vh -0.1 0.1 0.1" \
        "let d = v(outp) - v(outn)" \
        "let s = (d\[2\] - d\[0\]) / 0.2 / 3.3 * 1e3" \
        "echo figure_slope = \$&s"] \n]
    run_bridge $name [bridge_netlist 3.3 0 0] $control $model_params
}

test flip-set {+0.45 A for 1 us sets a reset bridge} -body {
    set run [flip_run flip_set -1 0.45]
    list [near [dict get $run before] -1.671 0.01] [near [dict get $run after] 1.671 0.01] \
        [near [dict get $run mag_end] 1.0 1e-3]
} -result {1 1 1}

test flip-reset {-0.45 A for 1 us resets a set bridge} -body {
    set run [flip_run flip_reset 1 -0.45]
    list [near [dict get $run before] 1.671 0.01] [near [dict get $run after] -1.671 0.01] \
        [near [dict get $run mag_end] -1.0 1e-3]
} -result {1 1 1}

test hold-reset {+0.35 A for 1 us pulls a reset bridge to -0.737 and no further} -body {
    set run [flip_run hold_reset -1 0.35]
    list [near [dict get $run mag_high] -0.737 0.01] [near [dict get $run after] -1.671 0.01] \
        [near [dict get $run mag_end] -1.0 1e-3]
} -result {1 1 1}

test hold-set {-0.35 A for 1 us pulls a set bridge to 0.737 and no further} -body {
    set run [flip_run hold_set 1 -0.35]
    list [near [dict get $run mag_low] 0.737 0.01] [near [dict get $run after] 1.671 0.01] \
        [near [dict get $run mag_end] 1.0 1e-3]
} -result {1 1 1}

test flip-offset {the field response changes sign with m, the voff_ratio offset does not} -body {
    set control "op\nlet d = (v(outp) - v(outn)) * 1e3\necho figure_d = \$&d"
    set set_state [dict get [run_bridge offset_set [bridge_netlist 3.3 0.5 0] $control "voff_ratio=1e-3 m0=1"] d]
    set reset_state [dict get [run_bridge offset_reset [bridge_netlist 3.3 0.5 0] $control "voff_ratio=1e-3 m0=-1"] d]
    list [near $set_state 4.971 0.01] [near $reset_state 1.629 0.01] \
        [near [expr {($set_state + $reset_state) / 2.0}] 3.3 1e-4]
} -result {1 1 1}

test dc-state {an operating point finds m = m0 in both states} -body {
    set set_state [state_at_dc dc_set m0=1]
    set reset_state [state_at_dc dc_reset m0=-1]
    list [near [dict get $set_state mag] 1.0 1e-9] [near [dict get $set_state slope] 1.013 0.003] \
        [near [dict get $reset_state mag] -1.0 1e-9] [near [dict get $reset_state slope] -1.013 0.003]
} -result {1 1 1 1}

test uic-state {a start from zero with uic finds m = m0 in both states} -body {
    set control [join [list \
        "save outp outn @nb\[mag\]" \
        "tran 10n 1u uic" \
        "let d = (v(outp) - v(outn)) * 1e3" \
        "let magnet = @nb\[mag\]" \
        "meas tran d_end find d at=0.9u" \
        "meas tran mag_low min magnet" \
        "meas tran mag_high max magnet" \
        "echo figure_d = \$&d_end" \
        "echo figure_mag_low = \$&mag_low" \
        "echo figure_mag_high = \$&mag_high"] \n]
    set result {}
    foreach {name m0 sign} {uic_set 1 1.0 uic_reset -1 -1.0} {
        set run [run_bridge $name [flip_netlist 0.5 "dc 0"] $control m0=$m0]
        lappend result [near [dict get $run d] [expr {$sign * 1.671}] 0.01] \
            [near [dict get $run mag_low] $sign 1e-9] [near [dict get $run mag_high] $sign 1e-9]
    }
    set result
} -result {1 1 1 1 1 1}

test asymmetry {m_asym scales the set state's slope and leaves the reset state's} -body {
    set result {}
    foreach {asym expected} {0.2 1.2156 -0.2 0.8104} {
        set set_state [state_at_dc asym_set_$asym "m_asym=$asym m0=1"]
        set reset_state [state_at_dc asym_reset_$asym "m_asym=$asym m0=-1"]
        lappend result [near [dict get $set_state slope] $expected 0.003] \
            [near [dict get $reset_state slope] -1.013 0.003]
    }
    set result
} -result {1 1 1 1}

test m0-refused {m0 other than +1 or -1 fails the run} -body {
    state_at_dc m0_half m0=0.5
} -returnCodes error -match glob -result {*m0 is out of bounds*}

test sr-resistance {2.5 Ohm at DC between SRP and SRN} -body {
    set control "op\nlet r = v(srp) / 10e-3\necho figure_r = \$&r"
    near [dict get [run_bridge sr_r [flip_netlist 0 "dc 10m"] $control] r] 2.5 1e-6
} -result 1

test sr-inductance {10 nH from V - R I on a 1e6 A/s ramp} -body {
    set control [join [list \
        "tran 1n 100n 0 1n" \
        "let l = (v(srp) - 2.5 * 1e6 * time) / 1e6 * 1e9" \
        "meas tran l_mid find l at=50n" \
        "echo figure_l = \$&l_mid"] \n]
    near [dict get [run_bridge sr_l [flip_netlist 0 "pwl(0 0 100n 0.1)"] $control] l] 10.0 0.2
} -result 1

file delete -force $work
cleanupTests
