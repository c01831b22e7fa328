#!/usr/bin/env tclsh
# Usage: tclsh benches/ota.tcl, from the project root, under signoff.

set root [pwd]
lappend auto_path [file join $root tcl]
package require akari::measure
package require akari::bench

# SETTINGS
# The first run closes the channel's DC loop through a real hbt_stage and
# cf_bank, so outp sits where it does in the channel. The later runs hold the
# input node at that level, so C_F goes to AC ground and R_F to a fixed level.
set config [bench::setup ota]
dict with config {}

# BROKEN COMMON-MODE LOOP
# The common-mode loop is broken at the gates of the current sinks that it
# drives: those gates become the port cmg, which the bench holds with a source,
# and the error amplifier's output vcmfb is the return. Each broken gate gets a
# copy of its transistor with the gate on vcmfb and the drain on the port fl,
# held at the sink's drain level, so vcmfb keeps its capacitive load.
set channel [open $netlist]
set text [read $channel]
close $channel
# continuation lines joined, then the lines from .subckt ota_fc to its .ends
set lines {}
set inside 0
foreach line [split [string map {"\n+" " "} $text] \n] {
    if {!$inside && [regexp -nocase {^\.subckt\s+ota_fc\s} $line]} {
        set inside 1
    }
    if {$inside} {
        lappend lines $line
        if {[regexp -nocase {^\.ends\M} $line]} {
            break
        }
    }
}
if {![llength $lines] || ![regexp -nocase {^\.ends\M} [lindex $lines end]]} {
    error "ota: no whole .subckt ota_fc in $netlist"
}
set first [lindex $lines 0]
if {![regexp -nocase {^\.subckt\s+ota_fc\s+inp\s+inn\s+outp\s+outn\s+ibias\s+pd\s+vdd\s+vss\s*$} $first]} {
    error "ota: ota_fc has other ports than expected: $first"
}
set probe [list ".subckt ota_fc_broken inp inn outp outn ibias pd vdd vss vcmfb cmg fl"]
set gates 0
foreach line [lrange $lines 1 end-1] {
    set words [regexp -all -inline {\S+} $line]
    # a MOS instance: name d g s b model ...
    if {[regexp -nocase {^[xm]} [lindex $words 0]] && [llength $words] > 5
            && [regexp -nocase {(nmos|pmos)} [lindex $words 5]]
            && [string tolower [lindex $words 2]] eq "vcmfb"
            && [string tolower [lindex $words 1]] ne "vcmfb"} {
        incr gates
        lappend probe [join [lreplace $words 0 1 [lindex $words 0]_load fl] " "]
        set line [join [lreplace $words 2 2 cmg] " "]
    }
    lappend probe $line
}
lappend probe ".ends ota_fc_broken"
if {$gates < 1} {
    error "ota: no transistor gate on vcmfb in ota_fc; the probe copy did not take"
}
set probe [join $probe \n]
set channel [open ota_fc_broken.spice w]
puts $channel $probe
close $channel

proc open_circuit {gate drain extra} {
    global header netlist vdd
    return [join [list \
        ".include $header" \
        ".include $netlist" \
        ".include [file join [pwd] ota_fc_broken.spice]" \
        "vsup vdd 0 $vdd" \
        "vota vdd_ota 0 $vdd" \
        "ihbt 0 ib_hbt 20u" \
        "iota 0 ib_ota 20u" \
        "xhbt in col varr 0 hbt_stage" \
        "xref col cref vpark 0 ib_hbt in 0 varr vdd 0 hbt_bias" \
        "vcp inp col dc 0 ac 0" \
        "vcn inn cref dc 0 ac 0" \
        "xota inp inn outp outn ib_ota 0 vdd_ota 0 vcmfb cmg fl ota_fc_broken" \
        "vfl fl 0 dc $drain" \
        "vg cmg 0 dc $gate ac 0" \
        "xbank outp in vpark 0 0 0 0 0 vdd 0 cf_bank" \
        "cload_p outp 0 2p" \
        "cload_n outn 0 2p" {*}$extra] \n]
}

proc open_deck {title gate drain extra control} {
    return [join [list "ota $title" [open_circuit $gate $drain $extra] ".control" \
        "set num_threads=1" {*}$control "quit" ".endc" ".end"] \n]
}

# The loop can meet the held level more than once where the outputs rail, so
# the crossing kept is the one where the return is steepest: the active one.
proc fixed_point {log file low high} {
    lassign [measure::read_wrdata $file 3] sweep back -
    set best ""
    set steepest 0.0
    set last ""
    foreach x $sweep y $back {
        set difference [expr {$y - $x}]
        if {$last ne "" && ($difference > 0) != ($last > 0)} {
            set slope [expr {abs(($y - $lastY)/($x - $lastX))}]
            if {$slope > $steepest} {
                set steepest $slope
                set best [expr {$lastX + ($x - $lastX)*$last/($last - $difference)}]
            }
        }
        set last $difference
        set lastX $x
        set lastY $y
    }
    if {$best eq ""} {
        error "ota: the common-mode return never meets the held gate level from $low to $high V"
    }
    return $best
}
# The sinks' gate is swept with the channel's DC loop closed, and the run value
# is where the error amplifier returns the level that it is given. A loop with
# the wrong sense has the same fixed point, which it would not hold if closed,
# so the common-mode loop gain is taken there with the loop broken, and the
# input node carries 10 nF in place of the tile, at AC ground as in the channel.
bench::ngspice sweep [open_deck "common-mode sweep" 0.9 0.6 {} {
    "dc vg 0.2 1.8 0.0005"
    "set wr_singlescale"
    "wrdata sweep.txt v(vcmfb) v(xota.f1)"
}]
set gate [fixed_point "" sweep.txt 0.2 1.8]
lassign [measure::read_wrdata sweep.txt 3] sweep - sinkDrain
set drain [lindex $sinkDrain [lsearch -bisect -real $sweep $gate]]

set log [bench::ngspice loop_broken [open_deck "common-mode loop" $gate $drain {"ctile in 0 10n"} {
    "op"
    "print v(outp) v(outn)"
    "save v(vcmfb) v(cmg)"
    "alter vg acmag=1"
    "ac dec 40 10 10g"
    "let loop_gain = -v(vcmfb)/v(cmg)"
    "set wr_singlescale"
    "wrdata loop_broken.txt real(loop_gain) imag(loop_gain)"
}]]
lassign [measure::read_wrdata loop_broken.txt 3] f re im
set t0 [expr {20*log10(hypot([lindex $re 0], [lindex $im 0]))}]
set phase0 [expr {atan2([lindex $im 0], [lindex $re 0])*180/acos(-1)}]
set margin [measure::phase_margin $f $re $im]

# A loop with positive feedback at DC has no stable operating point when
# closed, so the runs below, which close it, are not made.
if {[dict get $margin pm_deg] <= 0} {
    puts [format "ota: the common-mode loop has %.1f deg (%.1f dB at %.1f deg at %g Hz), positive feedback; the closed-loop runs are not made" \
        [dict get $margin pm_deg] $t0 $phase0 [lindex $f 0]]
    puts [format "cmfb_pm_deg = %.2f" [dict get $margin pm_deg]]
    puts [format "cmfb_t0_db = %.2f" $t0]
    puts [format "cmfb_phase0_deg = %.2f" $phase0]
    puts [format "cpu_s = %.1f" [bench::cpu]]
    exit 0
}

# PROBE COPY OF OTA_FC
# The gate of the error amplifier's transistor on the sense node cm is renamed
# cmg, and both names become ports, so the bench puts the Tian probe between
# them: cm stays with the sense resistors and capacitors, cmg with the gate.
set channel [open $netlist]
set text [read $channel]
close $channel
# continuation lines joined, then the lines from .subckt ota_fc to its .ends
set lines {}
set inside 0
foreach line [split [string map {"\n+" " "} $text] \n] {
    if {!$inside && [regexp -nocase {^\.subckt\s+ota_fc\s} $line]} {
        set inside 1
    }
    if {$inside} {
        lappend lines $line
        if {[regexp -nocase {^\.ends\M} $line]} {
            break
        }
    }
}
if {![llength $lines] || ![regexp -nocase {^\.ends\M} [lindex $lines end]]} {
    error "ota: no whole .subckt ota_fc in $netlist"
}
set first [lindex $lines 0]
if {![regexp -nocase {^\.subckt\s+ota_fc\s+inp\s+inn\s+outp\s+outn\s+ibias\s+pd\s+vdd\s+vss\s*$} $first]} {
    error "ota: ota_fc has other ports than expected: $first"
}
set probe [list ".subckt ota_fc_probe inp inn outp outn ibias pd vdd vss cm cmg"]
set gates 0
foreach line [lrange $lines 1 end-1] {
    set words [regexp -all -inline {\S+} $line]
    # a MOS instance: name d g s b model ...
    if {[regexp -nocase {^[xm]} [lindex $words 0]] && [llength $words] > 5
            && [regexp -nocase {(nmos|pmos)} [lindex $words 5]]
            && [string tolower [lindex $words 2]] eq "cm"} {
        incr gates
        set line [join [lreplace $words 2 2 cmg] " "]
    }
    lappend probe $line
}
lappend probe ".ends ota_fc_probe"
if {$gates != 1} {
    error "ota: $gates transistor gates on the sense node cm of ota_fc, expected 1; the probe copy did not take"
}
set probe [join $probe \n]
if {![regexp -line {^\S+\s+\S+\s+cmg\s} $probe] || ![regexp -line {\scm\s} $probe]} {
    error "ota: the probe copy of ota_fc did not take"
}
set channel [open ota_fc_probe.spice w]
puts $channel $probe
close $channel

# DECK PARTS
# The OTA has a supply of its own, so that its current is read alone. The
# bias currents are the nominal outputs of bias_gen (1:1 mirrors of 20 uA).
proc circuit {hold} {
    global header netlist vdd
    set lines [list \
        ".include $header" \
        ".include $netlist" \
        ".include [file join [pwd] ota_fc_probe.spice]" \
        "vsup vdd 0 $vdd" \
        "vota vdd_ota 0 $vdd" \
        "ihbt 0 ib_hbt 20u" \
        "iota 0 ib_ota 20u" \
        "xhbt in col varr 0 hbt_stage" \
        "xref col cref vpark 0 ib_hbt in 0 varr vdd 0 hbt_bias" \
        "vcp inp col dc 0 ac 0" \
        "vcn inn cref dc 0 ac 0" \
        "xota inp inn opin outn ib_ota 0 vdd_ota 0 cm cmg ota_fc_probe" \
        "vmeas outp opin dc 0" \
        "vi cm cmg dc 0 ac 0" \
        "ii 0 cm dc 0 ac 0" \
        "xbank outp in vpark 0 0 0 0 0 vdd 0 cf_bank" \
        "cload_p outp 0 2p" \
        "cload_n outn 0 2p"]
    if {$hold ne ""} {
        lappend lines "vhold in 0 dc $hold" ".include [file join [pwd] nodeset.inc]"
    }
    return [join $lines \n]
}

proc deck {title hold extra control} {
    return [join [list "ota $title" [circuit $hold] {*}$extra ".control" "set num_threads=1" \
        {*}$control "quit" ".endc" ".end"] \n]
}

set levels {v(in) v(col) v(cref) v(outp) v(outn) v(cm) v(xota.vcmfb) v(xota.f2)}

# OPERATING POINT WITH THE DC LOOP CLOSED
# The loop gain from the input node to outp is some 1e5, so the input level
# is solved far below the usual tolerance before it is held in the other runs:
# first at the usual tolerance, which at some corners takes source stepping,
# then from there, by node sets, at the tight one.
set log [bench::ngspice op0 [deck "operating point" "" {} {"op" "set numdgt=14" "print all"}]]
set nodes {}
foreach {- name number} [regexp -all -inline -line {^([a-z0-9_.]+) = (\S+)$} $log] {
    if {$name ni {vdd vdd_ota} && [string is double -strict $number]} {
        lappend nodes ".nodeset v($name)=$number"
    }
}
if {[llength $nodes] < 40} {
    error "ota: the operating point gave only [llength $nodes] nodes"
}
set channel [open nodeset.inc w]
puts $channel [join $nodes \n]
close $channel

# At some corners Newton stalls at the tightest tolerance, so a looser one is
# tried next; the held runs check that outp stays where this run put it.
foreach tolerance {
    "reltol=1e-9 vntol=1e-12 abstol=1e-15"
    "reltol=1e-7 vntol=1e-10 abstol=1e-14"
} {
    set failed [catch {bench::ngspice op [deck "operating point, tight" "" \
        [list ".include [file join [pwd] nodeset.inc]"] [list \
        "option $tolerance" \
        "op" \
        "set numdgt=14" \
        "let idd_ma = -1e3*i(vota)" \
        "print [join $levels] idd_ma"]]} log]
    if {!$failed} {
        break
    }
}
if {$failed} {
    error $log
}
set level [dict create]
foreach name $levels {
    dict set level $name [bench::logged $log $name]
}
set idd [bench::logged $log idd_ma]
set hold [dict get $level v(in)]
set outp [dict get $level v(outp)]
if {$outp < 0.5 || $outp > 1.5} {
    error "ota: outp is at $outp V with the DC loop closed, out of the range of the output sweep"
}

proc held {log run} {
    global outp
    set seen [bench::logged $log v(outp)]
    if {abs($seen - $outp) > 0.01} {
        error "ota: run $run holds the input node, and outp is at $seen V, not at $outp V as with the loop closed"
    }
}

# CLOSED COMMON-MODE LOOP AND INPUT CAPACITANCE
# Tian probe at the error amplifier's sense gate, printed beside the broken
# loop's margin for the record.
set log [bench::ngspice loop [deck "common-mode loop" $hold {} {
    "op"
    "print v(outp)"
    "save v(cm) i(vi) v(inp) i(vcp)"
    "alter vi acmag=1"
    "ac dec 40 10 10g"
    "alter vi acmag=0"
    "alter ii acmag=1"
    "ac dec 40 10 10g"
    "set wr_singlescale"
    "set wr_vecnames"
    "wrdata loop.txt ac1.v(cm) ac1.i(vi) ac2.v(cm) ac2.i(vi)"
    "alter ii acmag=0"
    "alter vcp acmag=1"
    "ac lin 1 1meg 1meg"
    "let yin = -i(vcp)/v(inp)"
    "let cin_pf = 1e12*imag(yin)/(2*pi*1e6)"
    "print cin_pf"
}]]
held $log loop
set cin [bench::logged $log cin_pf]

lassign [measure::read_wrdata loop.txt 9] ft v1r v1i i1r i1i v2r v2i i2r i2i
lassign [measure::tian_loop_gain [bench::complex $v1r $v1i] [bench::complex $i1r $i1i] \
    [bench::complex $v2r $v2i] [bench::complex $i2r $i2i]] ret imt
set tian [measure::phase_margin $ft $ret $imt]

# DIFFERENTIAL TRANSCONDUCTANCE INTO OUTP
# outp at AC ground through a 1 F capacitor; the input is split +-0.5 V.
set log [bench::ngspice gm [deck "transconductance" $hold {"vshort outp short 0" "cshort short 0 1"} {
    "op"
    "print v(outp)"
    "alter vcp acmag=0.5"
    "alter vcn acmag=0.5"
    "alter vcn acphase=180"
    "ac lin 1 100k 100k"
    "let gmd = 1e3*mag(i(vshort)/(v(inp) - v(inn)))"
    "print gmd"
}]]
held $log gm
set gmd [bench::logged $log gmd]

# OUTPUT FLOOR
# A source forces outp, the input node and so the OTA's inputs stay at the
# operating point, and the common-mode loop is closed. vmeas reads the current
# into the OTA's outp pin alone, without R_F.
set log [bench::ngspice floor [deck "output floor" $hold {"vforce outp 0 dc 1.0"} {
    "dc vforce 1.6 0.1 -0.005"
    "set wr_singlescale"
    "wrdata floor.txt i(vmeas) i(vforce)"
}]]
lassign [measure::read_wrdata floor.txt 3] vf iout iforce
# descending sweep: conductance by central differences
set count [llength $vf]
set volts {}
set conductance {}
for {set k 1} {$k < $count - 1} {incr k} {
    lappend volts [lindex $vf $k]
    lappend conductance [expr {([lindex $iout $k-1] - [lindex $iout $k+1])/([lindex $vf $k-1] - [lindex $vf $k+1])}]
}
set g1 ""
foreach v $volts g $conductance {
    if {$v <= 1.0} {
        set g1 [expr {$last_g + ($g - $last_g)*($last_v - 1.0)/($last_v - $v)}]
        break
    }
    set last_v $v
    set last_g $g
}
if {$g1 eq "" || $g1 <= 0} {
    error "ota: no positive output conductance at 1.0 V ($g1)"
}
set floor ""
set last_v ""
foreach v $volts g $conductance {
    if {$v <= 1.0 && $g >= 10*$g1} {
        set floor [expr {$last_v - ($last_v - $v)*(10*$g1 - $last_g)/($g - $last_g)}]
        break
    }
    set last_v $v
    set last_g $g
}
if {$floor eq ""} {
    error "ota: the output conductance never reaches ten times its value at 1.0 V above [lindex $volts end] V"
}

# With the inputs at the operating point, the force source gives no current
# at the level that the closed loop gave.
foreach v $vf i $iforce {
    if {$v <= $outp} {
        set zero [expr {$last_i + ($i - $last_i)*($last_v - $outp)/($last_v - $v)}]
        break
    }
    set last_v $v
    set last_i $i
}
if {abs($zero) > 1e-7} {
    error "ota: with outp forced to its level of $outp V, [format %.3g $zero] A flows into the OTA: the held input is not the operating point"
}

puts [format "outp_v = %.4f" $outp]
puts [format "outn_v = %.4f" [dict get $level v(outn)]]
puts [format "offset_mv = %.4f" [expr {1e3*([dict get $level v(col)] - [dict get $level v(cref)])}]]
puts [format "cmfb_pm_deg = %.2f" [dict get $margin pm_deg]]
puts [format "cmfb_f_mhz = %.3f" [expr {[dict get $margin f_hz]/1e6}]]
puts [format "cmfb_crossings = %d" [dict get $margin crossings]]
puts [format "cmfb_t0_db = %.2f" $t0]
puts [format "cmfb_phase0_deg = %.2f" $phase0]
puts [format "cmfb_tian_pm_deg = %.2f" [dict get $tian pm_deg]]
puts [format "cin_col_pf = %.4f" $cin]
puts [format "gmd_ms = %.4f" $gmd]
puts [format "gout_us = %.4f" [expr {1e6*$g1}]]
puts [format "out_floor_v = %.4f" $floor]
puts [format "idd_ma = %.4f" $idd]
puts [format "cpu_s = %.1f" [bench::cpu]]
