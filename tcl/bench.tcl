package provide akari::bench 1.0

namespace eval ::bench {
    variable benchName bench
    variable cpuSeconds 0.0
}

# SETTINGS

proc ::bench::setting {key default} {
    variable benchName
    if {[info exists ::env(SIGNOFF_$key)] && $::env(SIGNOFF_$key) ne ""} {
        return $::env(SIGNOFF_$key)
    }
    if {$default eq "required"} {
        error "$benchName: SIGNOFF_$key is not set"
    }
    return $default
}

proc ::bench::value {text} {
    variable benchName
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpf])?$} $text -> number suffix]
            || ![string is double -strict $number]} {
        error "$benchName: cannot read the value \"$text\""
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number*[dict get $scale [string tolower $suffix]]}]
}

# Reads the corner that signoff sets, checks the files that every channel deck
# includes, copies the kit's .spiceinit into the run folder and moves there.
proc ::bench::setup {name} {
    variable benchName $name
    set root [pwd]
    set pdk $::env(PDK_ROOT)/ihp-sg13g2
    set config [dict create \
        root $root \
        dir [setting DIR required] \
        header [setting HEADER required] \
        netlist [setting NETLIST required] \
        vdd [value [setting VDD required]] \
        vddDig [value [setting VDD_DIG required]] \
        capCorner [setting CAP typ] \
        stdcells $pdk/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
        top [file join $root spice akari_fe.spice]]
    foreach key {header netlist stdcells top} {
        if {![file isfile [dict get $config $key]]} {
            error "$name: missing [dict get $config $key]"
        }
    }
    file copy -force $pdk/libs.tech/ngspice/.spiceinit [file join [dict get $config dir] .spiceinit]
    set ::env(PDK) ihp-sg13g2
    cd [dict get $config dir]
    return $config
}

# NGSPICE RUN

# Standard output and error go to separate files: ngspice prints its progress
# on standard error without line ends, which would split printed values.
proc ::bench::ngspice {run deck {stops 0}} {
    variable benchName
    variable cpuSeconds
    set channel [open $run.sp w]
    puts $channel $deck
    close $channel

    # bash's times reports the CPU time of the finished child
    if {[catch {exec bash -c "ngspice -b $run.sp > $run.log 2> $run.err; status=\$?; times; exit \$status"} times]} {
        error "$benchName: ngspice run $run failed: $times"
    }
    if {![regexp {\n(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s\s*$} $times -> um us sm ss]} {
        error "$benchName: no CPU time for run $run"
    }
    set cpuSeconds [expr {$cpuSeconds + 60*$um + $us + 60*$sm + $ss}]

    set log ""
    foreach file [list $run.log $run.err] {
        set channel [open $file]
        append log [read $channel] \n
        close $channel
    }

    # A stop condition ends a transient with an interruption message, so that
    # message counts only for runs that may stop and did.
    # d_cosim only warns when the deck's vectors and the library's differ, and
    # the logic then never leaves reset.
    set patterns {{Error} {[Tt]imestep too small} {[Ff]atal} {mismatched XSPICE/co-simulator}}
    if {!($stops && [regexp {condition met: stop} $log])} {
        lappend patterns {[Ss]imulation interrupted} {doAnalyses}
    }
    foreach pattern $patterns {
        if {[regexp -line "^.*$pattern.*$" $log line]} {
            error "$benchName: ngspice run $run: $line"
        }
    }

    set channel [open $run.log]
    set output [read $channel]
    close $channel
    return $output
}

proc ::bench::cpu {} {
    variable cpuSeconds
    return $cpuSeconds
}

# Value of a line "key = number" printed by the deck (print, echo or meas).
proc ::bench::logged {log key} {
    variable benchName
    regsub -all {[][()\\.*+?^${}|]} $key {\\&} quoted
    if {![regexp -line "^$quoted\\s*=\\s*(\\S+)" $log -> number]} {
        error "$benchName: no value of $key in the ngspice log"
    }
    # string is double takes nan and inf, which no figure may be
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $number]} {
        error "$benchName: $key is not a number: \"$number\""
    }
    return $number
}

# Node set lines from "print v(node)[last]" lines of a transient.
proc ::bench::nodesets {log names} {
    set lines {}
    foreach name $names {
        lappend lines ".nodeset v($name)=[logged $log "v($name)\[last\]"]"
    }
    return [join $lines \n]
}

proc ::bench::print_last {names} {
    return [lmap name $names {string cat "print v($name)\[last\]"}]
}

# Node names of the channel from "print all" after an operating point, less
# the bench's own sources.
proc ::bench::node_names {log skip} {
    variable benchName
    set names {}
    foreach {- name} [regexp -all -inline -line {^([a-z0-9_.]+) = \S+$} $log] {
        if {$name ni $skip} {
            lappend names $name
        }
    }
    if {[llength $names] < 50} {
        error "$benchName: the operating point gave only [llength $names] nodes"
    }
    return $names
}

# LOOP PROBE

# Copy of the top in the run folder with the bank's feedback input brought out
# as a new first port, fb, so that a Tian probe can sit between outp and fb.
proc ::bench::probe_copy {top} {
    variable benchName
    set channel [open $top]
    set text [read $channel]
    close $channel
    set probe [string map {
        ".subckt akari_fe in outp outn" ".subckt akari_fe_probe fb in outp outn"
        "xbank outp in" "xbank fb in"
        ".ends akari_fe" ".ends akari_fe_probe"} $text]
    if {[regexp -all {akari_fe_probe} $probe] != 2 || ![string match "*xbank fb in*" $probe]} {
        error "$benchName: the probe copy of akari_fe did not take"
    }
    set path [file join [pwd] akari_fe_probe.spice]
    set channel [open $path w]
    puts $channel $probe
    close $channel
    return $path
}

# Copy of the top in the run folder with a 0 V meter, vm_array, between the
# array's emitter strap and vss, so that a transient reads the array's
# current as i(v.x1.vm_array). It also carries the charging current of the
# collector-substrate junctions, which sit on the same strap.
proc ::bench::array_meter_copy {top} {
    variable benchName
    set channel [open $top]
    set text [read $channel]
    close $channel
    set count [regsub -all -line {^(rstrap_vss\s+vss_strap)\s+vss(\s+\S+)\s*$} $text \
        "\\1 emitter_meter\\2\nvm_array emitter_meter vss 0" metered]
    if {$count != 1} {
        error "$benchName: the top has $count emitter strap lines rstrap_vss from vss_strap to vss, not one"
    }
    set path [file join [pwd] akari_fe_array.spice]
    set channel [open $path w]
    puts $channel $metered
    close $channel
    return $path
}

proc ::bench::complex {re im} {
    return [lmap r $re i $im {list $r $i}]
}

# SUPPLY METERS

# Copy of the top in the run folder with each instance on supply nets of its
# own, vdd_NAME and vdd_dig_NAME, fed from vdd and vdd_dig through a 0 V meter
# vm_NAME or vmd_NAME, so that a transient gives each block's current. Returns
# the path of the copy and the meters of each supply. supplies pairs each
# metered net with the prefix of its meters; a net that one block feeds to
# another, such as the array's switched supply, is metered the same way.
proc ::bench::supply_copy {top {supplies {vdd vm vdd_dig vmd}}} {
    variable benchName
    set channel [open $top]
    set lines [split [read $channel] \n]
    close $channel

    set joined {}
    foreach line $lines {
        if {[string match "+*" $line] && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    set copy {}
    set meters {}
    foreach supply [dict keys $supplies] {
        dict set meters $supply {}
    }
    foreach line $joined {
        if {![regexp {^x(\S+)\s} $line -> name]} {
            lappend copy $line
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set body [lrange $words 1 end-1]
        set used {}
        dict for {supply prefix} $supplies {
            if {$supply in $body} {
                set body [lmap word $body {expr {$word eq $supply ? "${supply}_$name" : $word}}]
                lappend copy "${prefix}_$name $supply ${supply}_$name 0"
                dict lappend meters $supply ${prefix}_$name
                lappend used $supply
            }
        }
        if {[llength $used] == 0} {
            error "$benchName: instance x$name of the top has no supply"
        }
        lappend copy [join [list [lindex $words 0] {*}$body [lindex $words end]] " "]
    }
    if {[llength [dict get $meters vdd]] == 0} {
        error "$benchName: no instance of the top is on vdd"
    }
    set path [file join [pwd] akari_fe_meters.spice]
    set channel [open $path w]
    puts $channel [join $copy \n]
    close $channel
    return [list $path $meters]
}

# CHANNEL DECKS

proc ::bench::deck {title parts control} {
    return [join [list $title {*}$parts ".control" "set num_threads=1" \
        "set wr_singlescale" "set wr_vecnames" {*}$control "quit" ".endc" ".end"] \n]
}

# A level, or a ramp from 0 that starts and ends at the times in ramp, so that
# the transient's own operating point has every capacitor discharged.
proc ::bench::level {value {ramp {}}} {
    if {[llength $ramp] == 0} {
        return $value
    }
    lassign $ramp start end
    return "pwl(0 0 $start 0 $end $value)"
}

# Supplies, bias, test level, output loads and the tile, for the channel top
# as instance x1. config is the dictionary of bench::setup.
proc ::bench::channel_sources {config cd rs {ramp {}}} {
    dict with config {}
    return [join [list \
        ".include $header" \
        ".include $netlist" \
        ".include $stdcells" \
        ".option method=gear reltol=1e-4 rshunt=1e12" \
        "vsup vdd 0 [level $vdd $ramp]" \
        "vdig vdd_dig 0 [level $vddDig $ramp]" \
        "ibias 0 ibias [level 20u $ramp]" \
        "rbias ibias 0 10meg" \
        "vtsrc vtest_src 0 1.5" \
        "rtest vtest_src vtest 10" \
        "cout_p outp 0 2p" \
        "cout_n outn 0 2p" \
        ".include [file join $root spice sipm.spice]" \
        "xsipm in sipm cd=$cd rs=$rs q=0"] \n]
}

# Static logic levels through 100 ohm: the reset line, the code and pd
proc ::bench::static_logic {vddDig reset {code 0} {pd 0}} {
    set lines {}
    foreach bit {3 2 1 0} {
        set high [expr {($code >> $bit) & 1 ? $vddDig : 0}]
        lappend lines "vcode$bit code_s$bit 0 $high" "rcode$bit code_s$bit code_d$bit 100"
    }
    lappend lines "vrst rst_s 0 [expr {$reset ? $vddDig : 0}]" "rrst rst_s rst_d 100" \
        "vclr clr_s 0 $vddDig" "rclr clr_s clr_d 100" \
        "vinj inj_s 0 0" "rinj inj_s inj_d 100" \
        "ven en_s 0 0" "ren en_s cmp_en_d 100" \
        "vpd pd_s 0 [expr {$pd ? $vddDig : 0}]" "rpd pd_s pd_d 100" \
        "cflag flag_d 0 5f"
    return [join $lines \n]
}

# Time points around a charge or a test step at time event: a voltage source
# on its own node name, which nothing else touches, with a PWL corner every
# 1 ns for the first 60 ns and every 2 ns to 500 ns after the event. ngspice
# puts a time point on every corner, so the steps stay fine while the charge
# arrives and the output rises, whatever the largest step of the transient.
proc ::bench::time_steps {name event} {
    variable benchName
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "$benchName: no node name \"$name\" for time steps"
    }
    if {![string is double -strict $event] || !($event > 0) || $event > 1} {
        error "$benchName: time steps at \"$event\" s"
    }
    set corners {}
    for {set k 0} {$k <= 60} {incr k} {
        lappend corners [expr {$k*1e-9}]
    }
    for {set k 62} {$k <= 500} {incr k 2} {
        lappend corners [expr {$k*1e-9}]
    }
    set points {0 0}
    set level 0
    foreach corner $corners {
        lappend points [format %.10g [expr {$event + $corner}]] $level
        set level [expr {1 - $level}]
    }
    return [join [list "v$name $name 0 pwl($points)" "r$name $name 0 1meg noisy=0"] \n]
}

proc ::bench::channel_instance {} {
    return "x1 in outp outn ibias vtest code_d3 code_d2 code_d1 code_d0 inj_d clr_d rst_d cmp_en_d pd_d flag_d vdd vdd_dig 0 akari_fe"
}

# The hold of a cosim library, from the rule that builds it
proc ::bench::cosim_hold {rules library} {
    variable benchName
    set channel [open $rules]
    set text [read $channel]
    close $channel
    regsub -all {[.]} $library {\\.} quoted
    if {![regexp -line "$quoted:\\s*COSIM_HOLD\\s*:=\\s*(\\d+)\\s*\$" $text -> hold]} {
        error "$benchName: no COSIM_HOLD for $library in $rules"
    }
    return $hold
}

# The calibration logic under d_cosim with its clock from a digital
# oscillator, and rst_n rising at resetEnd. inputs is the logic's input
# vector, most significant first, and bridged pairs each analog node read by
# the logic with its digital net.
proc ::bench::calibration {cosim clock vddDig resetEnd inputs {bridged {rst_n d_rst_n flag_d d_flag}}} {
    set analog {}
    set digital {}
    foreach {node net} $bridged {
        lappend analog $node
        lappend digital $net
    }
    return [join [list \
        "vctl ctl 0 0.5" \
        "aclk ctl d_clk clock" \
        ".model clock d_osc(cntl_array=\[0 1\] freq_array=\[[expr {1/$clock}] [expr {1/$clock}]\] duty_cycle=0.5 init_phase=180 rise_delay=1e-9 fall_delay=1e-9)" \
        "vrstn rstn_s 0 pwl(0 0 $resetEnd 0 [expr {$resetEnd + 1e-9}] $vddDig)" \
        "rrstn rstn_s rst_n 50" \
        "ain \[$analog\] \[$digital\] to_logic" \
        ".model to_logic adc_bridge(in_low=[expr {$vddDig/2}] in_high=[expr {$vddDig/2}])" \
        "afsm \[$inputs\] \[d_cmp_en d_cal_fail d_done ~d_amp_rst ~d_clr d_inj d_code3 d_code2 d_code1 d_code0\] calib" \
        ".model calib d_cosim(simulation=\"$cosim\")" \
        "aout \[d_code3 d_code2 d_code1 d_code0 d_inj d_clr d_amp_rst d_cmp_en d_done d_cal_fail\] \[code_d3 code_d2 code_d1 code_d0 inj_d clr_d rst_d cmp_en_d done_a fail_a\] to_analog" \
        ".model to_analog dac_bridge(out_low=0 out_high=$vddDig t_rise=5n t_fall=5n)" \
        "cdone done_a 0 5f" \
        "cfail fail_a 0 5f"] \n]
}

# SETTLING

# Time after which every output stays within 1 % of its run-mode value, and
# the output that gets there last. series is a dictionary of waveforms on the
# time points t, finals their run-mode values. Each must end within half its
# band and move by less than that over the last tail seconds, or nothing
# settled and the call fails. The time is never earlier than from.
proc ::bench::settle_time {t series finals tail from} {
    variable benchName
    set count [llength $t]
    if {$count < 2} {
        error "$benchName: settling needs a waveform, got $count points"
    }
    set stop [lindex $t end]
    set settled $from
    set last none
    dict for {node y} $series {
        if {[llength $y] != $count} {
            error "$benchName: $node has [llength $y] points, the time axis $count"
        }
        if {![dict exists $finals $node]} {
            error "$benchName: no run-mode value of $node"
        }
        set final [dict get $finals $node]
        set band [expr {0.01*abs($final)}]
        set low Inf
        set high -Inf
        foreach time $t v $y {
            if {$time >= $stop - $tail} {
                set low [expr {min($low, $v)}]
                set high [expr {max($high, $v)}]
            }
        }
        if {abs([lindex $y end] - $final) > $band/2 || $high - $low > $band/2} {
            error [format "%s: %s ends at %.4f V, run mode has %.4f V, and it moves by %.3g V in the last %g us" \
                $benchName $node [lindex $y end] $final [expr {$high - $low}] [expr {$tail*1e6}]]
        }
        for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
            if {abs([lindex $y $index] - $final) > $band} {
                break
            }
        }
        if {$index < 0} {
            continue
        }
        set y0 [expr {abs([lindex $y $index] - $final)}]
        set y1 [expr {abs([lindex $y $index+1] - $final)}]
        set t0 [lindex $t $index]
        set t1 [lindex $t $index+1]
        set crossing [expr {$t0 + ($y0 - $band)/($y0 - $y1)*($t1 - $t0)}]
        if {$crossing > $settled} {
            set settled $crossing
            set last $node
        }
    }
    return [list $settled $last]
}
