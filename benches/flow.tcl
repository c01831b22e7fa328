#!/usr/bin/env tclsh
# Usage: tclsh benches/flow.tcl, from the project root, alone or under signoff.

# SETTINGS
proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

set root [pwd]
set flowHome [setting FLOW_HOME /opt/orfs/flow]
set pdkRoot [setting PDK_ROOT /opt/pdk]
set work [file normalize [setting SIGNOFF_DIR [file join $root build flow]]]
set design [file join $root flow calib_fsm]
set cores 2
set results [file join $work results ihp-sg13g2 calib_fsm base]
set reports [file join $work reports ihp-sg13g2 calib_fsm base]
set odb [file join $results 6_final.odb]
set libraries [file join $pdkRoot ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set rules [file join $pdkRoot ihp-sg13g2 libs.tech librelane openrcx IHP_rcx_patterns.rules]
set techLef [file join $flowHome platforms ihp-sg13g2 lef sg13g2_tech.lef]

# Capacitance is scaled by the spread of the kit's max and min extraction
# rules, because the OpenRCX rules are nominal only.
set corners {
    slow {lib sg13g2_stdcell_slow_1p08V_125C.lib scale 1.12}
    fast {lib sg13g2_stdcell_fast_1p32V_m40C.lib scale 0.88}
}

# yosys-abc hangs under a long TMPDIR, and the sign-off may leave FLOW_HOME unset.
set ::env(TMPDIR) /tmp
set ::env(FLOW_HOME) $flowHome
set ::env(PDK_ROOT) $pdkRoot

foreach path [list $flowHome/Makefile $design/config.mk $design/constraint.sdc $rules $techLef] {
    if {![file isfile $path]} {
        fail "missing $path"
    }
}

# TOOL RUNS
set cpuSeconds 0.0

# Runs a command with its output in log and adds its CPU time, which bash's
# times reports for the finished child.
proc run {log args} {
    global cpuSeconds
    set script {log=$1; shift; "$@" > "$log" 2>&1; status=$?; times; exit $status}
    if {[catch {exec bash -c $script run $log {*}$args} times]} {
        fail "[lindex $args 0] failed, see $log"
    }
    if {![regexp {(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s\s*$} $times -> um us sm ss]} {
        fail "no CPU time for [lindex $args 0]"
    }
    set cpuSeconds [expr {$cpuSeconds + 60*$um + $us + 60*$sm + $ss}]
}

proc openroad {name body} {
    global work cores
    set script [file join $work $name.tcl]
    set channel [open $script w]
    puts $channel "if {\[catch {\n$body\n} message\]} {\n    puts \"ERROR: \$message\"\n    exit 1\n}"
    close $channel
    run [file join $work $name.log] openroad -no_init -no_splash -threads $cores -exit $script
    set channel [open [file join $work $name.log]]
    set text [read $channel]
    close $channel
    return $text
}

proc figure {text key} {
    if {![regexp -line "^$key (\\S+)\$" $text -> value] || ![string is double -strict $value]
            || abs($value) > 1e6} {
        fail "no $key in the log"
    }
    return $value
}

# STOCK FLOW
# The stock flow's folders are emptied first, because make would keep steps
# that a changed configuration does not reach.
file mkdir $work
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
cd $work
set start [clock milliseconds]
run [file join $work flow.log] make -f $flowHome/Makefile DESIGN_CONFIG=$design/config.mk \
    WORK_HOME=$work NUM_CORES=$cores finish
set wallSeconds [expr {([clock milliseconds] - $start) / 1000.0}]

foreach path [list $odb [file join $reports 5_route_drc.rpt] [file join $reports drt_antennas.log]] {
    if {![file isfile $path]} {
        fail "the flow left no $path"
    }
}

# ROUTING CHECKS AND EXTRACTION
# violations counts the router's DRC markers on the final layout, fill cells
# included, and the nets that check_antennas flags there.
# The flow's set_layer_rc leaves 2 ohm on each via in the database, so the cut
# resistances of the technology LEF are put back before extraction.
set cuts {}
set cut 0
set channel [open $techLef]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*LAYER\s+(\S+)} $line -> layer]} {
        set cut 0
    } elseif {[regexp {^\s*TYPE\s+CUT\s*;} $line]} {
        set cut 1
    } elseif {$cut && [regexp {^\s*RESISTANCE\s+([0-9.eE+-]+)\s*;} $line -> ohms]} {
        dict set cuts $layer $ohms
    }
}
close $channel
if {![dict size $cuts]} {
    fail "no cut resistance in $techLef"
}

set drcReport [file join $work final_drc.rpt]
set nominal [file join $work nominal.spef]
set log [openroad checks [subst -nocommands {
    read_db $odb
    drt::check_drc -output_file $drcReport
    puts "antenna_nets [check_antennas]"
    dict for {layer ohms} [list $cuts] {
        [[ord::get_db_tech] findLayer \$layer] setResistance \$ohms
    }
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules
    write_spef $nominal
}]]
set antennaNets [figure $log antenna_nets]
if {![file isfile $drcReport]} {
    fail "check_drc wrote no $drcReport"
}
set channel [open $drcReport]
set drcMarkers [regexp -all -line {^violation type:} [read $channel]]
close $channel

set channel [open $nominal]
set spef [read $channel]
close $channel
if {[string first "*C_UNIT 1 PF" $spef] < 0 || [string first "*D_NET" $spef] < 0} {
    fail "$nominal holds no routed net in pF"
}

# CORNERS
# Each corner is timed alone, with its own Liberty, from the committed SDC.
set notes {}
dict for {corner values} $corners {
    dict with values {}
    set path [file join $work $corner.spef]
    set channel [open $path w]
    puts -nonewline $channel [string map [list "*C_UNIT 1 PF" "*C_UNIT $scale PF"] $spef]
    close $channel

    set log [openroad $corner [subst -nocommands {
        read_liberty [file join $libraries $lib]
        read_db $odb
        read_spef $path
        source [file join $design constraint.sdc]
        set_propagated_clock [all_clocks]
        set_timing_derate -early 0.95
        set_timing_derate -late 1.05
        set_operating_conditions -analysis_type on_chip_variation
        sta::set_recovery_removal_checks_enabled 1
        sta::redirect_string_begin
        check_setup -verbose
        set problems [sta::redirect_string_end]
        if {[string trim \$problems] ne ""} {
            error "check_setup: \$problems"
        }
        report_parasitic_annotation -report_unannotated
        report_checks -path_delay max -group_path_count 5 -digits 4
        report_checks -path_delay min -group_path_count 5 -digits 4
        puts "setup_slack [sta::worst_slack -max]"
        puts "hold_slack [sta::worst_slack -min]"
    }]]
    set setup [figure $log setup_slack]
    set hold [figure $log hold_slack]
    set slack($corner) [expr {min($setup, $hold)}]
    lappend notes [format "%s: setup %.4f ns, hold %.4f ns" $corner $setup $hold]
}

# FIGURES
puts "violations = [expr {$drcMarkers + $antennaNets}]"
puts "slack_slow_ns = [format %.4f $slack(slow)]"
puts "slack_fast_ns = [format %.4f $slack(fast)]"
puts [join $notes \n]
puts [format "make took %.0f s, and the bench %.0f CPU-seconds in all" $wallSeconds $cpuSeconds]
