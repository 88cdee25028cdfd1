# Real-number model at one corner, from block benches

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts block_params.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts spectrum.tcl]

# Channel constants: 100 kHz chopping, 250 mV/G
set clk_hz 100e3
set chop_period 10e-6
set target_slope 0.25

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

proc required_env {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "model_bench: $name is not set; run this under signoff"
    }
    return $env($name)
}

# Write a block's deck into its own folder
proc prepare {name deck} {
    global root run_dir cells header netlist
    set dir [file join $run_dir $name]
    file mkdir $dir
    params::write_spiceinit $dir [required_env PDK_ROOT] [list [file join $root build osdi amr_bridge.osdi]]
    set channel [open [file join $dir run.sp] w]
    puts $channel [params::deck_text $deck $root $cells $header $netlist]
    close $channel
    return $dir
}

# Simulate decks side by side, one ngspice thread each; return each one's log by name
# The block benches are short next to the tone, and at a fault, whose corners run one after
# the other, side-by-side runs keep the bench within about a minute.
proc simulate {decks} {
    set pipes {}
    foreach {name deck} $decks {
        set dir [prepare $name $deck]
        puts "model_bench: simulating $name from $deck"
        dict set pipes $name [list $dir [params::start_ngspice $dir]]
    }
    flush stdout
    set logs [dict create]
    set failures {}
    dict for {name entry} $pipes {
        lassign $entry dir pipe
        if {[catch {dict set logs $name [params::finish_ngspice $dir $pipe]} message]} {
            lappend failures "$name: $message"
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures "; "]
    }
    return $logs
}

# Figures of one block from its log and its post task
proc block {name log expected {post {}}} {
    global root run_dir env
    set dir [file join $run_dir $name]
    set found [params::figures $log]
    if {[llength $post] > 0} {
        set env(SIGNOFF_DIR) $dir
        if {[catch {exec tclsh [file join $root scripts bench_post.tcl] {*}$post 2>@1} output]} {
            error "post of $name failed: $output"
        }
        set found [dict merge $found [params::figures $output]]
    }
    foreach key $expected {
        if {![dict exists $found $key]} {
            error "$name printed no $key"
        }
    }
    return $found
}

# Block benches at this corner
proc block_parameters {logs} {
    global run_dir clk_hz
    set parameters [dict create]

    set amp [block bridge_amp [dict get $logs bridge_amp] {gain_db f3db_khz}]
    set gain [expr {pow(10.0, [dict get $amp gain_db] / 20.0)}]
    set pole [expr {1e3 * [dict get $amp f3db_khz]}]
    dict set parameters amp_gain $gain
    dict set parameters amp_pole_hz $pole
    figure amp_gain $gain
    figure amp_pole_khz [expr {$pole / 1e3}]
    figure eta [params::eta $pole $clk_hz]

    set filter [block loop_filter [dict get $logs loop_filter] {rc_us int_gain_db}]
    dict set parameters int_rc_s [expr {1e-6 * [dict get $filter rc_us]}]
    dict set parameters int_gain [expr {pow(10.0, [dict get $filter int_gain_db] / 20.0)}]
    figure int_rc_us [dict get $filter rc_us]
    figure int_gain_db [dict get $filter int_gain_db]

    set opamp [block opamp [dict get $logs opamp] {offset_mv}]
    dict set parameters int_offset_v [expr {1e-3 * [dict get $opamp offset_mv]}]
    figure int_offset_mv [dict get $opamp offset_mv]

    set clock [block clock [dict get $logs clock] {gap_rise_ns gap_fall_ns} {gaps}]
    set gap [expr {0.5e-9 * ([dict get $clock gap_rise_ns] + [dict get $clock gap_fall_ns])}]
    dict set parameters gap_s $gap
    figure gap_ns [expr {1e9 * $gap}]

    set driver [block driver [dict get $logs driver] {gm_ma_v hd2_db hd3_db fund_ma} {range + harmonics}]
    set gm [expr {1e-3 * [dict get $driver gm_ma_v]}]
    set columns [measure::read_columns [file join $run_dir driver sweep.txt]]
    set xs [dict get $columns x]
    set currents [dict get $columns iout]
    set amplitude [expr {1e-3 * [dict get $driver fund_ma] / $gm}]

    # Fit the signs over VMID +- 0.35 V, the driver's input swing at +-2 G
    lassign [params::driver_poly $xs $currents $gm [dict get $driver hd2_db] \
        [dict get $driver hd3_db] $amplitude 0.35] c2 c3
    # The model clamps at the sweep's ends, VMID +- 0.7 V, below the driver's true limits
    set source_limit [tcl::mathfunc::max {*}$currents]
    set sink_limit [expr {-[tcl::mathfunc::min {*}$currents]}]
    if {$source_limit <= 0 || $sink_limit <= 0} {
        error "driver: the sweep does not cross zero current"
    }
    dict set parameters drv_gm $gm
    dict set parameters drv_c2 $c2
    dict set parameters drv_c3 $c3
    dict set parameters drv_imax_a $source_limit
    dict set parameters drv_isink_a $sink_limit
    figure drv_gm_ma_v [expr {1e3 * $gm}]
    figure drv_hd2_db [dict get $driver hd2_db]
    figure drv_hd3_db [dict get $driver hd3_db]
    figure drv_c2 $c2
    figure drv_c3 $c3
    figure drv_source_ma [expr {1e3 * $source_limit}]
    figure drv_sink_ma [expr {1e3 * $sink_limit}]

    # bridge and supplies of the corner
    dict set parameters temp_c [required_env SIGNOFF_TEMP]
    dict set parameters vexc [required_env SIGNOFF_VDD]
    dict set parameters int_swing_v [expr {[required_env SIGNOFF_VDD] / 2.0 - 0.3}]
    return $parameters
}

# Model plusargs of this corner, for the long records
proc write_parameters {path parameters} {
    set channel [open $path w]
    puts $channel "# model plusargs from the block benches at corner [required_env SIGNOFF_CORNER]"
    dict for {name value} $parameters {
        puts $channel "$name $value"
    }
    close $channel
}

# Static sensitivity of the model over field plateaus
proc model_sensitivity {name parameters fields holds} {
    global run_dir vvp chop_period target_slope
    set dir [file join $run_dir $name]
    file mkdir $dir
    set stim [file join $dir field.pwl]
    set ends [model::write_plateaus $stim $fields $holds]
    set out [file join $dir record.txt]
    dict set parameters stim $stim
    dict set parameters stop_s [lindex $ends end]
    model::run $vvp $parameters $out
    set record [model::read_record $out]
    set outputs [params::plateau_outputs [dict get $record t] [dict get $record vout] \
        $ends 4 $chop_period]
    foreach field $fields output $outputs {
        puts [format "  model field %+.3f G: output %+.6f V" $field $output]
    }
    lassign [measure::line_fit $fields $outputs] slope intercept
    return $slope
}

# SFDR of the model for a 1 G, 1 kHz field
proc model_sfdr {parameters} {
    global run_dir vvp chop_period clk_hz
    set dir [file join $run_dir tone]
    file mkdir $dir

    # Take 50 ns steps: at tt the SFDR reads within 0.05 dB of 25 ns steps in half the time
    dict set parameters dt_s 50e-9
    set samples 4096
    set tone [spectrum::on_bin 1e3 $clk_hz $samples]
    set outputs [model::tone $vvp $parameters [file join $dir record.txt] $tone $samples $chop_period]
    return [spectrum::sfdr $outputs $clk_hz $tone 100.0 20e3]
}

# Field plateaus and outputs of the short whole-channel run, each output over the last four
# periods of its plateau
proc transistor_plateaus {} {
    global run_dir chop_period
    set columns [measure::read_columns [file join $run_dir channel loop_sens.txt]]
    set times [dict get $columns time]
    set result {}
    foreach step [measure::plateaus $times [dict get $columns field] 1e-6 [expr {8 * $chop_period}]] {
        lassign $step t_start t_end level
        set output [measure::period_mean $times [dict get $columns vout] $t_end $chop_period 4]
        puts [format "  transistors field %+.3f G: output %+.6f V" $level $output]
        lappend result [list $level [expr {$t_end - $t_start}] $t_end $output]
    }
    if {[llength $result] < 2} {
        error "channel: [llength $result] field plateaus found, two or more expected"
    }
    return $result
}

# Main
if {[llength $argv] != 1 || [lindex $argv 0] ni {sfdr agreement}} {
    puts stderr "usage: model_bench.tcl sfdr|agreement"
    exit 2
}
set task [lindex $argv 0]
if {[catch {
    set run_dir [required_env SIGNOFF_DIR]
    set header [required_env SIGNOFF_HEADER]
    set netlist [required_env SIGNOFF_NETLIST]
    set cells [params::netlist_cells $netlist]
    set vvp [file join $root build model demflux.vvp]
    if {![file exists $vvp]} {
        error "no compiled model $vvp; run make model"
    }

    set decks {
        clock benches/noc.sp
        driver benches/driver.sp
        bridge_amp benches/bridge_amp_ac.sp
        loop_filter benches/loop_filter_ac.sp
        opamp benches/opamp_ol.sp
    }
    if {$task eq "agreement"} {
        set decks [linsert $decks 0 channel benches/loop_sens.sp]
    }
    set parameters [block_parameters [simulate $decks]]
    write_parameters [file join $run_dir parameters.txt] $parameters

    if {$task eq "sfdr"} {
        set slope [model_sensitivity steps $parameters {-2 -1 0 1 2} [lrepeat 5 200e-6]]
        figure sens_err_pct [expr {100.0 * ($slope / $target_slope - 1.0)}]
        set result [model_sfdr $parameters]
        figure sfdr_db [dict get $result sfdr_db]
        figure spur_hz [dict get $result spur_hz]
        figure spur_db [dict get $result spur_db]
    } else {
        # The model runs the transistors' own plateaus, each from the end of the one before
        set fields {}
        set holds {}
        set outputs {}
        set t_previous 0.0
        foreach plateau [transistor_plateaus] {
            lassign $plateau level length t_end output
            lappend fields $level
            lappend holds [expr {$t_end - $t_previous}]
            lappend outputs $output
            set t_previous $t_end
        }
        set model_slope [model_sensitivity steps $parameters $fields $holds]
        lassign [measure::line_fit $fields $outputs] slope intercept
        figure model_slope_v_g $model_slope
        figure transistor_slope_v_g $slope
        figure sens_diff_pct [expr {100.0 * ($model_slope / $slope - 1.0)}]
    }
} message]} {
    puts stderr "model_bench: $message"
    exit 1
}
