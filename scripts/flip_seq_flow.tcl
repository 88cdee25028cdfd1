# Flip sequencer flow

# Count the detailed router's violations in its report; an empty report is clean
proc count_violations {text} {
    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count == 0 && [string trim $text] ne ""} {
        error "unread route report"
    }
    return $count
}

# Read one corner's figures from the OpenROAD log
proc corner_figures {output} {
    set found [dict create]
    foreach {- key value} [regexp -all -inline -line {^measure (\w+) (.+)$} $output] {
        dict set found $key [string trim $value]
    }
    foreach key {setup hold unrouted cells area die} {
        if {![dict exists $found $key]} {
            error "no $key figure"
        }
    }
    # A slack reads INF where nothing is timed, which Tcl takes for a number
    foreach key {setup hold area} {
        if {![regexp {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} [dict get $found $key]]} {
            error "unread $key figure: [dict get $found $key]"
        }
    }
    foreach key {unrouted cells} {
        if {![string is integer -strict [dict get $found $key]]} {
            error "unread $key figure: [dict get $found $key]"
        }
    }
    return $found
}

# Worst slack over the corners
proc worst {values} {
    if {[llength $values] == 0} {
        error "no slack to judge"
    }
    return [tcl::mathfunc::min {*}$values]
}

if {[info exists flip_seq_flow_procs_only]} {
    return
}

set root [file normalize [file join [file dirname [info script]] ..]]
set config [file join $root flow flip_seq config.mk]
set sdc [file join $root flow flip_seq constraint.sdc]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) flow]
} else {
    set work [file join $root build flow]
}
set results [file join $work results ihp-sg13g2 flip_seq base]
set reports [file join $work reports ihp-sg13g2 flip_seq base]

proc fail {message} {
    puts stderr "flip_seq_flow: $message"
    exit 1
}

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    fail "FLOW_HOME does not name the OpenROAD flow"
}
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set corners [dict create \
    slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]]

# Start from an empty work folder
foreach folder {results logs reports objects} {
    file delete -force [file join $work $folder ihp-sg13g2 flip_seq]
}
file mkdir $work

# Run the stock flow to the final layout
puts "flip_seq_flow: running the flow in $work"
flush stdout
set log [file join $work flip_seq_flow.log]
set start [clock milliseconds]
# The flow's make runs on its own: under `make check` the outer make's job server and
# options, passed down in MAKEFLAGS, stopped it at the floorplan ("No rule to make target
# 2_1_floorplan.sdc").
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    if {[info exists env($name)]} {
        unset env($name)
    }
}
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work finish >& $log} message]} {
    puts stderr [exec tail -n 30 $log]
    fail "the flow failed (log in $log)"
}
puts "flip_seq_flow: flow done in [expr {([clock milliseconds] - $start) / 1000}] s"

foreach file {6_final.odb 6_final.spef 6_final.gds} {
    if {![file exists [file join $results $file]]} {
        fail "the flow wrote no $file"
    }
}
set drc_report [file join $reports 5_route_drc.rpt]
if {![file exists $drc_report]} {
    fail "no detailed-route DRC report"
}

# Read the routed block at one corner at a time
proc measure {corner liberty} {
    global results sdc work
    set script [file join $work flip_seq_measure_$corner.tcl]
    set channel [open $script w]
    puts $channel [string map [list @LIB@ $liberty @DB@ [file join $results 6_final.odb] \
        @SDC@ $sdc @SPEF@ [file join $results 6_final.spef]] {
read_liberty @LIB@
read_db @DB@
read_sdc @SDC@
set_propagated_clock [all_clocks]
read_spef @SPEF@
puts "measure setup [worst_slack -max]"
puts "measure hold [worst_slack -min]"

# Count signal nets that have pins to join and no wire
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} { continue }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}
puts "measure unrouted $unrouted"

# Sum the standard cells, fill excluded
set units [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [$master getType] ne "CORE"} { continue }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
puts "measure cells $cells"
puts "measure area $area"
set box [$block getDieArea]
puts "measure die [expr {double([$box dx]) / $units}] [expr {double([$box dy]) / $units}]"
}]
    close $channel
    if {[catch {exec openroad -no_init -threads 1 -exit $script 2>@1} output]} {
        puts stderr $output
        fail "OpenROAD failed at the $corner corner"
    }
    if {[catch {corner_figures $output} found]} {
        puts stderr $output
        fail "$found at the $corner corner"
    }
    return $found
}

set setup {}
set hold {}
dict for {corner liberty} $corners {
    set found [measure $corner $liberty]
    puts [format "flip_seq_flow: %s corner, setup %.3f ns, hold %.3f ns" \
        $corner [dict get $found setup] [dict get $found hold]]
    lappend setup [dict get $found setup]
    lappend hold [dict get $found hold]
}

# Count the detailed-route violations
set channel [open $drc_report r]
set text [read $channel]
close $channel
if {[catch {count_violations $text} drc]} {
    fail $drc
}
set unrouted [dict get $found unrouted]
puts "flip_seq_flow: $drc route violations, $unrouted unrouted nets"
puts "flip_seq_flow: die [join [dict get $found die] { x }] um; cells exclude fill, and the kit has no tap cells"

puts [format "setup_slack_ns = %.4f" [worst $setup]]
puts [format "hold_slack_ns = %.4f" [worst $hold]]
puts "violations = [expr {$drc + $unrouted}]"
puts [format "area_um2 = %.1f" [dict get $found area]]
puts "cells = [dict get $found cells]"
