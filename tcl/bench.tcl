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

proc ::bench::complex {re im} {
    return [lmap r $re i $im {list $r $i}]
}

# SUPPLY METERS

# Copy of the top in the run folder with each instance on supply nets of its
# own, vdd_NAME and vdd_dig_NAME, fed from vdd and vdd_dig through a 0 V meter
# vm_NAME or vmd_NAME, so that a transient gives each block's current. Returns
# the path of the copy and the meters of each supply.
proc ::bench::supply_copy {top} {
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
    set meters {vdd {} vdd_dig {}}
    foreach line $joined {
        if {![regexp {^x(\S+)\s} $line -> name]} {
            lappend copy $line
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set body [lrange $words 1 end-1]
        set used {}
        foreach supply {vdd vdd_dig} prefix {vm vmd} {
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
