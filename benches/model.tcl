#!/usr/bin/env tclsh
# Usage: tclsh benches/model.tcl ?-records FOLDER?, from the project root, under signoff.

set root [pwd]
lappend auto_path [file join $root tcl]
package require akari::measure
package require akari::bench

# SETTINGS
# With -records the bench also writes the long records into FOLDER: a finer
# C_D sweep, the noise spectrum from 1 Hz to 1 GHz and the peak from 1 to 100
# photoelectrons, all on the model.
set config [bench::setup model]
dict with config {}
set records ""
foreach {option value} $argv {
    switch -- $option {
        -records {set records [file normalize [file join $root $value]]}
        default {error "model: unknown option $option"}
    }
}
set osdi [file join $root build model akari_fe.osdi]
if {![file isfile $osdi]} {
    error "model: missing $osdi"
}
set charge 0.4e-12
set rs 2.0
set compareCd 10e-9
set sweep {5e-9 10e-9 20e-9 50e-9 100e-9}
set pi [expr {acos(-1)}]

proc deck {title lines control} {
    global header netlist
    return [join [list $title ".include $header" ".include $netlist" {*}$lines \
        ".control" "set num_threads=1" "set wr_singlescale" {*}$control "quit" ".endc" ".end"] \n]
}

proc levels {log names} {
    set result [dict create]
    foreach name $names {
        dict set result $name [bench::logged $log $name]
    }
    return $result
}

# Values at the grid point nearest to a frequency (within 2 %) of a wrdata
# file of complex columns: frequency, then re and im of each vector.
proc at_frequency {file columns frequency} {
    set data [measure::read_wrdata $file [expr {1 + 2*$columns}]]
    set f [lindex $data 0]
    set best 0
    for {set k 1} {$k < [llength $f]} {incr k} {
        if {abs(log([lindex $f $k]/$frequency)) < abs(log([lindex $f $best]/$frequency))} {
            set best $k
        }
    }
    if {abs([lindex $f $best]/$frequency - 1) > 0.02} {
        error "model: no point near $frequency Hz in $file"
    }
    set values {}
    for {set k 0} {$k < $columns} {incr k} {
        lappend values [list [lindex $data [expr {1 + 2*$k}] $best] [lindex $data [expr {2 + 2*$k}] $best]]
    }
    return $values
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    return [list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]]
}

# BLOCK FIXTURE
# The DC loop of the channel is closed through the real blocks at code 0,
# with the bias currents at the nominal outputs of bias_gen, so that each
# block below is run at the levels that it has in the channel.
set blocks [list \
    "vsup vdd 0 $vdd" \
    "ihbt 0 ib_hbt 20u" \
    "iota 0 ib_ota 20u" \
    "xhbt in col varr 0 hbt_stage" \
    "xref col cref vpark 0 ib_hbt in 0 varr vdd 0 hbt_bias" \
    "xota col cref outp outn ib_ota 0 vdd 0 ota_fc" \
    "xbank outp in vpark 0 0 0 0 0 vdd 0 cf_bank" \
    "cload_p outp 0 2p" \
    "cload_n outn 0 2p"]
set names {v(in) v(col) v(cref) v(vpark) v(outp) v(outn)}

# OPERATING POINT
# As in the ota bench, the input level is solved at the usual tolerance and
# then from there, by node sets, at a tight one, because the loop gain from
# the input to outp is some 1e5.
set log [bench::ngspice op0 [deck "model operating point" $blocks {"op" "set numdgt=14" "print all"}]]
set nodesets {}
foreach {- name number} [regexp -all -inline -line {^([a-z0-9_.]+) = (\S+)$} $log] {
    if {$name ne "vdd" && [string is double -strict $number]} {
        lappend nodesets $name $number
    }
}
if {[llength $nodesets] < 80} {
    error "model: the operating point gave only [expr {[llength $nodesets]/2}] nodes"
}
# Node sets for a deck from the operating point: bases maps the top-level
# names that the deck has, prefixes the instances whose inner nodes it keeps.
proc nodeset_lines {nodesets bases prefixes} {
    set lines {}
    foreach {name number} $nodesets {
        set mapped ""
        if {[dict exists $bases $name]} {
            set mapped [dict get $bases $name]
        }
        dict for {prefix replacement} $prefixes {
            if {[string match $prefix.* $name]} {
                set mapped $replacement[string range $name [string length $prefix] end]
            }
        }
        if {$mapped ne "" && [regexp {^[A-Za-z0-9_.]+$} $mapped]} {
            lappend lines ".nodeset v($mapped)=$number"
        }
    }
    return $lines
}
set same {in in col col cref cref vpark vpark outp outp outn outn ib_ota ib_ota ib_hbt ib_hbt}
set allSets [nodeset_lines $nodesets $same {xhbt xhbt xref xref xota xota xbank xbank}]
foreach tolerance {"reltol=1e-9 vntol=1e-12 abstol=1e-15" "reltol=1e-7 vntol=1e-10 abstol=1e-14"} {
    set failed [catch {bench::ngspice op [deck "model operating point, tight" \
        [concat $blocks $allSets] [list "option $tolerance" "op" "set numdgt=14" \
        "print [join $names]"]]} log]
    if {!$failed} {
        break
    }
}
if {$failed} {
    error $log
}
set level [levels $log $names]
dict with level {}
set vin ${v(in)}
set vcol ${v(col)}
set vcref ${v(cref)}
set vpark ${v(vpark)}
set voutp ${v(outp)}
set voutn ${v(outn)}
# A channel outside the model's range (a railed loop, say) still has its
# block figures measured and printed at the levels it has, and the model is
# then not built, so its rows read no value.
set problems {}
if {$voutp < 0.5 || $voutp > $vdd - 0.5} {
    lappend problems [format "outp is at %.3f V with the DC loop closed" $voutp]
}

# HBT_STAGE
# The bases are held at their level, so col sits where it does in the
# channel; hbt_bias stays on col for its clamps and gives cref.
set hbtCircuit [concat [list \
    "vsup vdd 0 $vdd" \
    "ihbt 0 ib_hbt 20u" \
    "xhbt in col varr 0 hbt_stage" \
    "xref col cref vpark 0 ib_hbt rest_in 0 varr vdd 0 hbt_bias" \
    "vhold in 0 dc $vin ac 0" \
    "icol 0 col dc 0 ac 0"] [nodeset_lines $nodesets {col col cref cref vpark vpark ib_hbt ib_hbt} {xhbt xhbt xref xref}]]
set log [bench::ngspice hbt [deck "model: hbt_stage" $hbtCircuit {
    "op"
    "print v(col) v(cref)"
    "alter vhold acmag=1"
    "ac dec 20 1k 1g"
    "let gain = -v(col)/v(in)"
    "wrdata hbt_gain.txt gain"
    "alter vhold acmag=0"
    "alter icol acmag=1"
    "ac dec 20 1k 1g"
    "wrdata hbt_zcol.txt v(col)"
    "alter icol acmag=0"
    "alter vhold acmag=1"
    "noise v(col) vhold dec 20 1 100meg"
    "setplot previous"
    "wrdata hbt_noise.txt inoise_spectrum"
    "noise v(cref) vhold dec 20 1 100meg"
    "setplot previous"
    "wrdata cref_noise.txt onoise_spectrum"
}]]
set colHeld [bench::logged $log v(col)]
if {abs($colHeld - $vcol) > 5e-3} {
    lappend problems [format "with the bases held, col is at %.4f V, not at %.4f V as in the channel" $colHeld $vcol]
}
set g1 [lindex [at_frequency hbt_gain.txt 1 10e3] 0 0]
lassign [lindex [at_frequency hbt_zcol.txt 1 10e3] 0] zr -
set rcol $zr
lassign [cdiv {1 0} [lindex [at_frequency hbt_zcol.txt 1 10e6] 0]] - yi
set chbt [expr {$yi/(2*$pi*10e6)}]

# input-referred noise of the array and R_P, and cref's own noise: white at
# 1 MHz, the 1/f part from 10 Hz
proc white_flicker {file} {
    lassign [measure::read_wrdata $file 2] f density
    set white ""
    set low ""
    foreach frequency $f value $density {
        if {$low eq "" && $frequency >= 10} {
            set low [list $frequency $value]
        }
        if {$white eq "" && $frequency >= 1e6} {
            set white $value
        }
    }
    if {$white eq "" || $low eq ""} {
        error "model: $file does not reach from 10 Hz to 1 MHz"
    }
    lassign $low fl vl
    set flicker [expr {max(0.0, ($vl*$vl - $white*$white)*$fl)}]
    return [list $white $flicker]
}
lassign [white_flicker hbt_noise.txt] enWhite enFlicker
lassign [white_flicker cref_noise.txt] crefWhite crefFlicker

# Input capacitance of the array with col held at its level.
set log [bench::ngspice hbt_cin [deck "model: hbt_stage input" [concat [list \
    "vsup vdd 0 $vdd" \
    "ihbt 0 ib_hbt 20u" \
    "xhbt in col varr 0 hbt_stage" \
    "xref col cref vpark 0 ib_hbt rest_in 0 varr vdd 0 hbt_bias" \
    "vhold in 0 dc $vin ac 1" \
    "vcolh col 0 dc $vcol"] [nodeset_lines $nodesets {col col cref cref vpark vpark ib_hbt ib_hbt} {xhbt xhbt xref xref}]] {
    "ac lin 1 1meg 1meg"
    "let cin_pf = -1e12*imag(i(vhold))/(2*pi*1e6)"
    "print cin_pf"
}]]
set cin [expr {1e-12*[bench::logged $log cin_pf]}]

# OTA_FC
# Inputs and outputs are held by sources at the channel's levels. The output
# sources are AC shorts, so the transconductance, the output admittances and
# the noise currents are read on them; the common-mode loop then acts only
# through the admittance between the outputs.
set otaCircuit [concat [list \
    "vsup vdd 0 $vdd" \
    "iota 0 ib_ota 20u" \
    "vcp inp 0 dc $vcol ac 0" \
    "vcn inn 0 dc $vcref ac 0" \
    "xota inp inn outp outn ib_ota 0 vdd 0 ota_fc" \
    "vshp outp 0 dc $voutp ac 0" \
    "vshn outn 0 dc $voutn ac 0" \
    "bdiff ndiff 0 v = (i(vshp) - i(vshn))/2" \
    "bcm ncm 0 v = (i(vshp) + i(vshn))/2"] \
    [nodeset_lines $nodesets {ib_ota ib_ota} {xota xota}]]
set log [bench::ngspice ota [deck "model: ota_fc" $otaCircuit [list \
    "op" \
    "print i(vshp) i(vshn)" \
    "alter vcp acmag=0.5" \
    "alter vcn acmag=0.5" \
    "alter vcn acphase=180" \
    "ac dec 20 1k 1g" \
    "let gmd = i(vshp)/(v(inp) - v(inn))" \
    "let cin = -i(vcp)" \
    "wrdata ota_gmd.txt gmd cin" \
    "alter vcp acmag=0" \
    "alter vcn acmag=0" \
    "alter vshp acmag=1" \
    "ac dec 20 1k 1g" \
    "let y11 = -i(vshp)" \
    "let y21 = -i(vshn)" \
    "wrdata ota_yp.txt y11 y21" \
    "alter vshp acmag=0" \
    "alter vshn acmag=1" \
    "ac dec 20 1k 1g" \
    "let y22 = -i(vshn)" \
    "let y12 = -i(vshp)" \
    "wrdata ota_yn.txt y22 y12" \
    "alter vshn acmag=0" \
    "alter vcp acmag=1" \
    "noise v(ndiff) vcp dec 20 1 100meg" \
    "setplot previous" \
    "wrdata ota_ndiff.txt onoise_spectrum" \
    "noise v(ncm) vcp dec 20 1 100meg" \
    "setplot previous" \
    "wrdata ota_ncm.txt onoise_spectrum" \
    "dc vcp [expr {$vcol - 0.4}] [expr {$vcol + 0.4}] 0.002" \
    "wrdata ota_swing.txt i(vshp)"]]]

# The output range is swept on outp with outn free, so the common-mode loop
# moves outn the other way, as the signal does.
set rangeCircuit [lsearch -all -inline -not -regexp $otaCircuit {^(vshn|bdiff|bcm) }]
bench::ngspice ota_range [deck "model: ota_fc output range" $rangeCircuit [list \
    "dc vshp 0.05 [expr {$vdd - 0.05}] 0.005" \
    "wrdata ota_range.txt i(vshp)"]]

# transconductance and its pole: gmd at 100 kHz, the pole from the excess
# phase at 10 and 30 MHz
lassign [at_frequency ota_gmd.txt 2 100e3] g0 cinA
set gmd [lindex $g0 0]
set poles {}
foreach frequency {10e6 31.6228e6} {
    lassign [lindex [at_frequency ota_gmd.txt 2 $frequency] 0] gr gi
    set phase [expr {-atan2($gi, $gr)}]
    if {$phase <= 0 || $phase >= $pi/2} {
        lappend problems [format "gmd has a phase of %.1f deg at %g Hz" [expr {-$phase*180/$pi}] $frequency]
        set phase [expr {$pi/4}]
    }
    lappend poles [expr {$frequency/tan($phase)}]
}
set fpole [expr {sqrt([lindex $poles 0]*[lindex $poles 1])}]
lassign [lindex [at_frequency ota_gmd.txt 2 1e6] 1] - ci
set cota [expr {$ci/(2*$pi*1e6)}]

# output admittances: y11 and y21 are the currents drawn at outp and outn per
# volt on outp, y22 and y12 per volt on outn. The common-mode loop draws the
# same current at both outputs, so it is y12 + y21, and each output's own
# admittance is what is left.
lassign [at_frequency ota_yp.txt 2 10e3] y11 y21
lassign [at_frequency ota_yn.txt 2 10e3] y22 y12
set gcm [expr {[lindex $y21 0] + [lindex $y12 0]}]
set gop [expr {[lindex $y11 0] - [lindex $y12 0]}]
set gon [expr {[lindex $y22 0] - [lindex $y21 0]}]
lassign [at_frequency ota_yp.txt 2 1e6] y11 y21
lassign [at_frequency ota_yn.txt 2 1e6] y22 y12
set cop [expr {([lindex $y11 1] - [lindex $y12 1])/(2*$pi*1e6)}]
set con [expr {([lindex $y22 1] - [lindex $y21 1])/(2*$pi*1e6)}]
if {$gcm <= 0} {
    lappend problems [format "the common-mode admittance between the outputs is %.3g S, not a negative feedback" $gcm]
}
# common-mode pole where the real part of y21 has halved
lassign [measure::read_wrdata ota_yp.txt 5] fy - - y21r -
set fcm ""
foreach frequency $fy value $y21r {
    if {$value < 0.25*$gcm} {
        set fcm $frequency
        break
    }
}
if {$fcm eq ""} {
    lappend problems "the common-mode admittance does not fall by half below 1 GHz"
    set fcm 1e9
}
if {$gop < 0 || $gon < 0 || $cop < 0 || $con <= 0} {
    lappend problems [format "output admittances out of range: gop %.3g S, gon %.3g S, cop %.3g F, con %.3g F" \
        $gop $gon $cop $con]
}
lassign [white_flicker ota_ndiff.txt] idiffWhite idiffFlicker
lassign [white_flicker ota_ncm.txt] icmWhite icmFlicker

# largest output current, from the transfer sweep about the operating point
lassign [measure::read_wrdata ota_swing.txt 2] vs is
set i0 [lindex $is [lsearch -bisect -real $vs $vcol]]
set highest [tcl::mathfunc::max {*}$is]
set lowest [tcl::mathfunc::min {*}$is]
set imax [expr {min($highest - $i0, $i0 - $lowest)}]

# output range: where the conductance into outp has risen tenfold from its
# value at the operating point, and the conductance 0.1 V beyond it
lassign [measure::read_wrdata ota_range.txt 2] vr ir
set conductance {}
for {set k 1} {$k < [llength $vr] - 1} {incr k} {
    lappend conductance [expr {-([lindex $ir $k+1] - [lindex $ir $k-1])/([lindex $vr $k+1] - [lindex $vr $k-1])}]
}
set vr [lrange $vr 1 end-1]
set index [lsearch -bisect -real $vr $voutp]
set gnow [expr {max([lindex $conductance $index], 1e-9)}]
set vlow ""
for {set k $index} {$k >= 0} {incr k -1} {
    if {[lindex $conductance $k] >= 10*$gnow} {
        set vlow [lindex $vr $k]
        break
    }
}
set vhigh ""
for {set k $index} {$k < [llength $vr]} {incr k} {
    if {[lindex $conductance $k] >= 10*$gnow} {
        set vhigh [lindex $vr $k]
        break
    }
}
if {$vlow eq "" || $vhigh eq ""} {
    lappend problems "the output conductance does not rise tenfold on both sides of $voutp V"
    set glimit 0
} else {
    set below [lindex $conductance [lsearch -bisect -real $vr [expr {max($vlow - 0.1, [lindex $vr 0])}]]]
    set glimit [expr {max($below, 10*$gnow)}]
}

# CF_BANK
# One instance for each code, out and in held at the channel's levels and
# vpark from a source, so C_F is the current into in per volt on out.
set bankCircuit [list "vsup vdd 0 $vdd" "vpk vpark 0 dc $vpark"]
for {set code 0} {$code < 16} {incr code} {
    set bits [lmap bit {3 2 1 0} {expr {($code >> $bit) & 1 ? "vdd" : "0"}}]
    lappend bankCircuit \
        "vo$code o$code 0 dc $voutp ac 1" \
        "vi$code i$code 0 dc $vin ac 0" \
        "xbank$code o$code i$code vpark [join $bits] 0 vdd 0 cf_bank"
}
set control {"ac lin 1 1meg 1meg"}
for {set code 0} {$code < 16} {incr code} {
    lappend control \
        "let cf$code = 1e12*imag(i(vi$code))/(2*pi*1e6)" \
        "let ct$code = -1e12*imag(i(vo$code))/(2*pi*1e6)" \
        "print cf$code ct$code"
}
lappend control "ac lin 1 1k 1k" "let rf = 1e-3/real(i(vi0))" "print rf"
set log [bench::ngspice bank [deck "model: cf_bank" $bankCircuit $control]]
set cf {}
for {set code 0} {$code < 16} {incr code} {
    lappend cf [expr {1e-12*[bench::logged $log cf$code]}]
    lappend ct [expr {1e-12*[bench::logged $log ct$code]}]
}
set rf [expr {1e3*[bench::logged $log rf]}]
set cfModel [lindex $cf 0]
set cpark [expr {[lindex $ct 0] - $cfModel}]

# BLOCK FIGURES
puts [format "g1 = %.3f" $g1]
puts [format "rcol_kohm = %.4f" [expr {$rcol/1e3}]]
puts [format "ccol_pf = %.4f" [expr {1e12*($chbt + $cota)}]]
puts [format "fcol_mhz = %.3f" [expr {1e-6/(2*$pi*$rcol*($chbt + $cota))}]]
puts [format "cin_pf = %.3f" [expr {1e12*$cin}]]
puts [format "gmd_ms = %.4f" [expr {1e3*$gmd}]]
puts [format "fpole_mhz = %.2f" [expr {$fpole/1e6}]]
puts [format "imax_ma = %.4f" [expr {1e3*$imax}]]
puts [format "cop_pf = %.4f" [expr {1e12*$cop}]]
puts [format "con_pf = %.4f" [expr {1e12*$con}]]
puts [format "gcm_ms = %.4f" [expr {1e3*$gcm}]]
puts [format "fcm_mhz = %.3f" [expr {$fcm/1e6}]]
if {$vlow ne "" && $vhigh ne ""} {
    puts [format "vlow_v = %.3f" $vlow]
    puts [format "vhigh_v = %.3f" $vhigh]
}
puts [format "cf0_pf = %.4f" [expr {1e12*[lindex $cf 0]}]]
puts [format "cf15_pf = %.4f" [expr {1e12*[lindex $cf 15]}]]
puts [format "cpark_pf = %.4f" [expr {1e12*$cpark}]]
puts [format "rf_kohm = %.3f" [expr {$rf/1e3}]]
puts [format "en_array_nv = %.4f" [expr {1e9*$enWhite}]]
puts [format "cref_nv = %.4f" [expr {1e9*$crefWhite}]]
puts [format "idiff_pa = %.4f" [expr {1e12*$idiffWhite}]]
puts [format "icm_pa = %.4f" [expr {1e12*$icmWhite}]]

if {[llength $problems]} {
    puts "model: not built from these blocks: [join $problems {; }]"
    puts [format "cpu_s = %.1f" [bench::cpu]]
    exit 0
}

# MODEL PARAMETERS
set parameters [dict create \
    vin0 $vin voutp0 $voutp voutn0 $voutn ibase [expr {($voutp - $vin)/$rf}] \
    g1 $g1 rcol $rcol ccol [expr {$chbt + $cota}] cin $cin \
    en_white $enWhite en_flicker $enFlicker cref_white $crefWhite cref_flicker $crefFlicker \
    gmd $gmd fpole $fpole imax $imax gop $gop cop $cop gon $gon con $con \
    vlow $vlow vhigh $vhigh glimit $glimit gcm $gcm fcm $fcm \
    idiff_white $idiffWhite idiff_flicker $idiffFlicker icm_white $icmWhite icm_flicker $icmFlicker \
    cf $cfModel cpark $cpark rf $rf]
dict for {key value} $parameters {
    if {![string is double -strict $value] || $value != $value} {
        error "model: parameter $key is not a number: $value"
    }
}
set modelLine ".model channel akari_fe [join [lmap {key value} $parameters {format %s=%.8g $key $value}]]"

# TRANSISTORS ON THE SAME PULSE
# The whole channel at code 0 in run mode, from node sets mapped from the
# operating point above; the logic inputs are static.
set stdcellLines [list ".include $stdcells" ".include $top" ".include [file join $root spice sipm.spice]" \
    ".option rshunt=1e12"]
set channelSets [nodeset_lines $nodesets \
    {in in outp outp outn outn col x1.col cref x1.cref vpark x1.vpark ib_ota x1.ib_ota ib_hbt x1.ib_hbt} \
    {xhbt x1.xhbt xref x1.xref xota x1.xota xbank x1.xbank}]
set channel [concat $stdcellLines [list \
    "vsup vdd 0 $vdd" \
    "vdig vdd_dig 0 $vddDig" \
    "ibias 0 ibias 20u" \
    "rbias ibias 0 10meg" \
    "vtsrc vtest_src 0 1.5" \
    "rtest vtest_src vtest 10" \
    "cout_p outp 0 2p" \
    "cout_n outn 0 2p" \
    "xsipm ser sipm cd=$compareCd rs=$rs q=$charge t0=1u" \
    "vnin ser in 0" \
    "vcode code_s 0 0" \
    "rc3 code_s code_d3 100" "rc2 code_s code_d2 100" "rc1 code_s code_d1 100" "rc0 code_s code_d0 100" \
    "rrst code_s rst_d 100" "rinj code_s inj_d 100" "ren code_s cmp_en_d 100" "rpd code_s pd_d 100" \
    "vclr clr_s 0 $vddDig" "rclr clr_s clr_d 100" \
    "cflag flag_d 0 5f" \
    "x1 in outp outn ibias vtest code_d3 code_d2 code_d1 code_d0 inj_d clr_d rst_d cmp_en_d pd_d flag_d vdd vdd_dig 0 akari_fe"] \
    $channelSets]
set log [bench::ngspice channel [deck "model: the channel's transistors" $channel {
    "save v(outp) v(outn)"
    "tran 0.5n 4u 0 1n"
    "print v(outp)[0]"
    "let out = v(outn) - v(outp)"
    "wrdata channel_pulse.txt out"
}]]
set outpStart [bench::logged $log {v(outp)[0]}]
if {abs($outpStart - $voutp) > 0.05} {
    error "model: the channel started with outp at $outpStart V, not in run mode near $voutp V"
}

proc pulse_figures {file charge cf} {
    lassign [measure::read_wrdata $file 2] t y
    set base [measure::baseline $t $y 0.9e-6]
    set peak [dict get [measure::peak $t [lmap v $y {expr {$v - $base}}]] value]
    set rise [measure::rise_time $t $y $base]
    return [list $t $y $base $peak $rise]
}
lassign [pulse_figures channel_pulse.txt $charge $cfModel] - - - peakChannel riseChannel

# MODEL RUNS
proc model_deck {title cd rs q control} {
    global modelLine osdi root
    return [join [list $title ".include [file join $root spice sipm.spice]" $modelLine \
        "xsipm ser sipm cd=$cd rs=$rs q=$q t0=1u" \
        "vnin ser in 0" \
        "nfe in outp outn 0 channel" \
        "cout_p outp 0 2p" \
        "cout_n outn 0 2p" \
        "cdet det 0 $cd" \
        "rser det serac $rs noisy=0" \
        "ipe 0 det dc 0 ac 1" \
        "vac serac inac 0" \
        "nfeac inac outpac outnac 0 channel" \
        "coutac_p outpac 0 2p" \
        "coutac_n outnac 0 2p" \
        ".control" "pre_osdi $osdi" "set num_threads=1" "set wr_singlescale" {*}$control \
        "quit" ".endc" ".end"] \n]
}

# The same tile twice: the first copy takes the pulse and the noise run, the
# second an AC current across C_D for the optimum filter.
proc model_point {name cd {q ""} {from 1k} {to 100meg}} {
    global charge rs
    if {$q eq ""} {
        set q $charge
    }
    set record [expr {max(6e-6, 1e-6 + 1.2e-3*$cd/1e-6)}]
    bench::ngspice $name [model_deck "model at $cd F" $cd $rs $q [list \
        "alter vnin acmag=1" \
        "noise v(outn,outp) vnin dec 20 $from $to" \
        "setplot previous" \
        "wrdata ${name}_noise.txt onoise_spectrum inoise_spectrum" \
        "alter vnin acmag=0" \
        "ac dec 20 $from $to" \
        "let h = v(outnac) - v(outpac)" \
        "wrdata ${name}_h.txt h" \
        "save v(outp) v(outn)" \
        "tran 0.5n $record 0 1n" \
        "let out = v(outn) - v(outp)" \
        "wrdata ${name}_pulse.txt out"]]
    # The model's record creeps by a few mV after its operating point at large
    # C_D (2.5 mV in the first us at tt, 100 nF), which is of the order of the
    # tail, so a charge-free record of the same deck is taken off the pulse.
    bench::ngspice ${name}_zero [model_deck "model at $cd F, no charge" $cd $rs 0 [list \
        "save v(outp) v(outn)" \
        "tran 0.5n $record 0 1n" \
        "let out = v(outn) - v(outp)" \
        "wrdata ${name}_zero.txt out"]]
    lassign [measure::read_wrdata ${name}_pulse.txt 2] t y
    lassign [measure::read_wrdata ${name}_zero.txt 2] t0 y0
    set channel [open ${name}_net.txt w]
    foreach time $t value [measure::difference $t $y $t0 $y0] {
        puts $channel [format " %.8e %.8e" $time $value]
    }
    close $channel
    lassign [pulse_figures ${name}_net.txt $q 0] t y base peak rise
    set overshoot [measure::overshoot $t $y -baseline $base]
    lassign [measure::read_wrdata ${name}_noise.txt 3] fn onoise inoise
    set en ""
    foreach frequency $fn density $inoise {
        if {$frequency >= 1e6} {
            set en $density
            break
        }
    }
    set snr [measure::snr $t $y $fn $onoise 300e3 $base]
    lassign [measure::read_wrdata ${name}_h.txt 3] fh hr hi
    set signal [lmap frequency $fh r $hr i $hi {
        lassign [measure::pulse_spectrum $frequency 1e-9 10e-9] pr pi
        expr {$q*hypot($r*$pr - $i*$pi, $r*$pi + $i*$pr)}
    }]
    set optimum [measure::optimum_snr $fh $signal $onoise]
    return [dict create peak $peak rise $rise overshoot $overshoot en $en snr $snr optimum $optimum]
}

# AGREEMENT AND SWEEP
set results [dict create]
foreach cd $sweep {
    set label [format %gn [expr {round($cd*1e9)}]]
    dict set results $label [model_point sweep_$label $cd]
}
set compare [dict get $results [format %gn [expr {round($compareCd*1e9)}]]]
set peakModel [dict get $compare peak]
set error [expr {100*abs($peakModel - $peakChannel)/$peakChannel}]

puts [format "peak_err_pct = %.3f" $error]
puts [format "peak_mv = %.4f" [expr {1e3*$peakChannel}]]
puts [format "peak_model_mv = %.4f" [expr {1e3*$peakModel}]]
puts [format "rise_ns = %.2f" [expr {1e9*$riseChannel}]]
puts [format "rise_model_ns = %.2f" [expr {1e9*[dict get $compare rise]}]]
dict for {label figures} $results {
    dict with figures {}
    puts [format "rise_${label}_ns = %.2f" [expr {1e9*$rise}]]
    puts [format "overshoot_${label}_pct = %.3f" $overshoot]
    puts [format "en_${label}_nv = %.4f" [expr {1e9*$en}]]
    puts [format "snr_${label} = %.2f" $snr]
    puts [format "snr_opt_${label} = %.2f" $optimum]
}

# LONG RECORDS
if {$records ne ""} {
    file mkdir $records
    set corner [bench::setting CORNER required]

    set channel [open [file join $records sweep_$corner.csv] w]
    puts $channel "cd_nf,peak_mv,rise_ns,overshoot_pct,en_nv,snr_300k,snr_optimum"
    foreach cd {5e-9 7e-9 10e-9 15e-9 20e-9 30e-9 50e-9 70e-9 100e-9} {
        set point [model_point record_sweep $cd]
        dict with point {}
        puts $channel [format "%g,%.4f,%.2f,%.3f,%.4f,%.2f,%.2f" [expr {$cd*1e9}] [expr {1e3*$peak}] \
            [expr {1e9*$rise}] $overshoot [expr {1e9*$en}] $snr $optimum]
    }
    close $channel

    model_point record_noise 20e-9 "" 1 1g
    lassign [measure::read_wrdata record_noise_noise.txt 3] fn onoise inoise
    set channel [open [file join $records noise_$corner.csv] w]
    puts $channel "frequency_hz,output_v_rthz,input_v_rthz"
    foreach frequency $fn output $onoise input $inoise {
        puts $channel [format "%.6g,%.6g,%.6g" $frequency $output $input]
    }
    close $channel

    # The peak of n photoelectrons against n times the peak of one, 10 nF.
    set channel [open [file join $records linearity_$corner.csv] w]
    puts $channel "photoelectrons,peak_mv,deviation_pct"
    set single ""
    foreach count {1 2 5 10 20 50 100} {
        set point [model_point record_linearity 10e-9 [expr {$count*$charge}]]
        set peak [dict get $point peak]
        if {$single eq ""} {
            set single $peak
        }
        puts $channel [format "%d,%.4f,%.3f" $count [expr {1e3*$peak}] [expr {100*($peak/($count*$single) - 1)}]]
    }
    close $channel

    file copy -force channel_pulse.txt [file join $records channel_pulse_$corner.txt]
    file copy -force sweep_10n_pulse.txt [file join $records model_pulse_$corner.txt]
}

puts [format "cpu_s = %.1f" [bench::cpu]]
