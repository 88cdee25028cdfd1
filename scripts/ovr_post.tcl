# Over-range thresholds from a slow sweep of INT

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Read key=value arguments against the keys a task needs
proc settings {words keys} {
    set result [dict create]
    foreach word $words {
        if {![regexp {^(\w+)=(\S+)$} $word - key value] || ![string is double -strict $value]} {
            error "argument '$word' is not KEY=NUMBER"
        }
        dict set result $key $value
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            error "argument $key= is missing"
        }
    }
    return $result
}

proc load_wave {name keys} {
    global run_dir
    set columns [measure::read_columns [file join $run_dir $name]]
    foreach key [list time {*}$keys] {
        if {![dict exists $columns $key]} {
            error "$name has no column $key"
        }
    }
    return $columns
}

# OVR edges between two times, at half the supply
proc edges {columns t_from t_to} {
    set times [dict get $columns time]
    set level [expr {[lindex [dict get $columns supply] 0] / 2.0}]
    if {$level <= 0} {
        error "supply column reads [lindex [dict get $columns supply] 0] V"
    }
    if {[lindex [dict get $columns ovr] 0] >= $level} {
        error "OVR is high at the start of the record"
    }
    set result {}
    foreach crossing [measure::crossings $times [dict get $columns ovr] $level] {
        lassign $crossing t direction
        if {$t >= $t_from && $t <= $t_to} {
            lappend result $crossing
        }
    }
    return $result
}

# Value of a column at each of the four sweep edges, signed so that each side reads positive
# The sweep runs up through the high side and back, then down through the low side and
# back, so exactly rise, fall, rise, fall must be seen; anything else is chatter or a
# missing threshold.
proc thresholds {columns column t_from t_to} {
    set found [edges $columns $t_from $t_to]
    set directions [lmap crossing $found {lindex $crossing 1}]
    if {$directions ne {rise fall rise fall}} {
        error "OVR edges in the sweep are \{$directions\}, expected \{rise fall rise fall\}"
    }
    set times [dict get $columns time]
    set values [dict get $columns $column]
    set result {}
    foreach crossing $found side {1 1 -1 -1} name {trip_hi release_hi trip_lo release_lo} {
        set index 0
        set value [expr {$side * [measure::sample_at $times $values [lindex $crossing 0] index]}]
        if {$value <= 0} {
            error "$name edge at [lindex $crossing 0] s reads $column = [expr {$side * $value}], on the wrong side"
        }
        dict set result $name $value
    }
    return $result
}

proc window_worst {levels scale unit} {
    dict with levels {}
    set hysteresis_hi [expr {$trip_hi - $release_hi}]
    set hysteresis_lo [expr {$trip_lo - $release_lo}]
    foreach name {trip_hi release_hi trip_lo release_lo hysteresis_hi hysteresis_lo} {
        figure ${name}_$unit [expr {$scale * [set $name]}]
    }
    figure trip_$unit [expr {$scale * max($trip_hi, $trip_lo)}]
    figure release_$unit [expr {$scale * min($release_hi, $release_lo)}]
    figure hysteresis_$unit [expr {$scale * min($hysteresis_hi, $hysteresis_lo)}]
}

# Named values, one "name value" pair a line
proc read_values {name keys} {
    global run_dir
    set path [file join $run_dir $name]
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set values [dict create]
    foreach line [split [string trim [read $channel]] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            close $channel
            error "$name: unreadable line '$line'"
        }
        dict set values {*}$line
    }
    close $channel
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "$name has no $key"
        }
    }
    return $values
}

# Comparator behind the driver: thresholds and null limit in strap current (mA)
proc task_strap {args} {
    set opts [settings $args {settle}]
    set columns [load_wave ovr.txt {istrap vint ovr supply}]
    set levels [thresholds $columns istrap [dict get $opts settle] [lindex [dict get $columns time] end]]
    window_worst $levels 1.0 ma

    # Strap current with the integrator at each rail
    set nulls [read_values nulls.txt {null_hi null_lo}]
    set null_hi [dict get $nulls null_hi]
    set null_lo [dict get $nulls null_lo]
    if {$null_hi <= 0 || $null_lo <= 0} {
        error "the integrator reached no rail on one side (high $null_hi mA, low $null_lo mA)"
    }
    figure null_hi_ma $null_hi
    figure null_lo_ma $null_lo
    figure null_limit_ma [expr {min($null_hi, $null_lo)}]
    figure trip_margin_ma [expr {min($null_hi - [dict get $levels trip_hi], \
        $null_lo - [dict get $levels trip_lo])}]
}

# Comparator alone: thresholds at INT (mV), response to steps past the trip, power
proc task_block {args} {
    set opts [settings $args {settle sweep_end quiet_from quiet_to step_up step_down}]
    set columns [load_wave ovr_comp.txt {vint ovr supply icmp}]
    set levels [thresholds $columns vint [dict get $opts settle] [dict get $opts sweep_end]]
    window_worst $levels 1e3 mv

    # Supply power with INT at VMID
    set times [dict get $columns time]
    set span [expr {[dict get $opts quiet_to] - [dict get $opts quiet_from]}]
    set charge [measure::integral $times [dict get $columns icmp] \
        [dict get $opts quiet_from] [dict get $opts quiet_to]]
    set supply [lindex [dict get $columns supply] 0]
    figure power_mw [expr {1e3 * $supply * $charge / $span}]

    # Delay from each step to the first OVR rise after it, within the step's hold
    set worst 0.0
    foreach key {step_up step_down} until [list [dict get $opts step_down] [lindex $times end]] {
        set t_step [dict get $opts $key]
        set rises [lsearch -all -inline -index 1 [edges $columns $t_step $until] rise]
        if {[llength $rises] == 0} {
            error "OVR did not rise after the step at $t_step s"
        }
        set delay [expr {[lindex $rises 0 0] - $t_step}]
        figure ${key}_us [expr {1e6 * $delay}]
        set worst [expr {max($worst, $delay)}]
    }
    figure response_us [expr {1e6 * $worst}]
}

set run_dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
set task [lindex $argv 0]
if {[info procs task_$task] eq ""} {
    puts stderr "usage: ovr_post.tcl strap|block KEY=VALUE ..."
    exit 2
}
puts "ovr_post: $task in $run_dir"
if {[catch {task_$task {*}[lrange $argv 1 end]} message]} {
    puts stderr "ovr_post: $message"
    exit 1
}
