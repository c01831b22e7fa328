#!/usr/bin/env tclsh
# Usage: tclsh benches/datasheet.tcl VALUES_CSV RUN_LABEL RECORDS_FOLDER RECORDS_LABEL SPEC_FOLDER, from the project root.
# Rewrites the generated tables of doc/datasheet.md, each between its marker
# lines, from the per-corner values and bench logs of one sign-off run and
# from the model records. A RECORDS_FOLDER of - leaves the model's tables as
# they are.

lassign $argv values label records recordsLabel spec
if {$spec eq "" || ![file isfile $values] || !($records eq "-" || [file isdirectory $records])
        || ![file isdirectory $spec]} {
    error "usage: tclsh benches/datasheet.tcl VALUES_CSV RUN_LABEL RECORDS_FOLDER RECORDS_LABEL SPEC_FOLDER"
}
set sheet doc/datasheet.md
set corners {tt ss_hot ss_cold ff_cold}

# ROWS OF THE SPECIFICATION AND THE PROJECT
# Only the flat keys of each [[spec]] block are read: name, figure, about,
# unit, min, max, stretch and the at table as written.
proc read_rows {path} {
    set channel [open $path]
    set rows {}
    set inside 0
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*\[} $line]} {
            if {$inside} {
                lappend rows $row
            }
            set inside [regexp {^\s*\[\[spec\]\]} $line]
            set row [dict create]
            continue
        }
        if {$inside && [regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            dict set row $key [string trim $value \"]
        }
    }
    if {$inside} {
        lappend rows $row
    }
    close $channel
    return $rows
}
set rows [concat [read_rows signoff/akari.limits.toml] [read_rows signoff/akari.toml]]

# VALUES
set channel [open $values]
gets $channel header
if {$header ne "row,where,value,unit,netlist"} {
    error "datasheet: unexpected header in $values: $header"
}
set measured [dict create]
while {[gets $channel line] >= 0} {
    lassign [split $line ,] name where value
    if {![string is double -strict $value]} {
        error "datasheet: $name at $where has no number: $value"
    }
    dict lappend measured $name [list $where $value]
}
close $channel

proc source_of {figure} {
    switch -glob -- $figure {
        model.* {return "model"}
        logic.* {return "RTL (Icarus)"}
        flow.* {return "OpenROAD flow"}
        default {return "transistors, core extracted"}
    }
}

proc number {value} {
    if {$value == round($value) && abs($value) < 1e6} {
        return [format %d [expr {round($value)}]]
    }
    return [format %.4g $value]
}

set lines [list "" \
    "Figures of $label, from the sign-off's per-corner values. Min and max are taken over the corners (tt, ss_hot, ss_cold, ff_cold), the C_D values of the row and its mismatch samples; typ is tt (at 10 nF where the row spans C_D, the median where it spans samples). In the peak-ratio rows of the single photoelectron and of code 15, C_F is the bank's value at the capacitor corner, 0.9 of the design value at bcs (ff_cold) and 1.1 at wcs (ss_hot, ss_cold), while the test-charge rows divide by the design values." "" \
    "| parameter | condition | min | typ | max | unit | limit | source |" \
    "|---|---|---|---|---|---|---|---|"]
set missing {}
foreach row $rows {
    set name [dict get $row name]
    if {![dict exists $measured $name]} {
        lappend missing $name
        continue
    }
    set points [dict get $measured $name]
    set numbers [lmap point $points {lindex $point 1}]
    set least [tcl::mathfunc::min {*}$numbers]
    set most [tcl::mathfunc::max {*}$numbers]
    set typical ""
    set samples [lmap point $points {expr {[string match "*sample*" [lindex $point 0]] ? [lindex $point 1] : [continue]}}]
    if {[llength $samples]} {
        set sorted [lsort -real $samples]
        set typical [lindex $sorted [expr {[llength $sorted]/2}]]
    } else {
        foreach preferred {"tt cd=10n" "tt"} {
            foreach point $points {
                if {$typical eq "" && [string match "$preferred*" [lindex $point 0]]} {
                    set typical [lindex $point 1]
                }
            }
        }
    }
    set condition {}
    if {[dict exists $row at]} {
        lappend condition [string map {"\{" "" "\}" "" "cd = " "C_D " "\[" "" "\]" "" "\"" ""} [dict get $row at]]
    }
    if {[llength $samples]} {
        lappend condition "[llength $samples] mismatch samples"
    }
    if {[llength $points] == 1} {
        lappend condition [lindex $points 0 0]
    }
    set limit {}
    if {[dict exists $row min]} {
        lappend limit "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend limit "at most [dict get $row max]"
    }
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        lappend limit "(stretch)"
    }
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    set about [expr {[dict exists $row about] ? [dict get $row about] : $name}]
    lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s |" $about [join $condition ", "] \
        [number $least] [expr {$typical eq "" ? "" : [number $typical]}] [number $most] $unit \
        [join $limit " "] [source_of [dict get $row figure]]]
}
if {[llength $missing]} {
    lappend lines "" "Rows with no value in this run: [join $missing {, }]."
}
lappend lines ""
set sections [dict create characteristics [join $lines \n]]

# CALIBRATION
# Code chosen and overshoot at the reset code for each corner and tile.
set lines [list "" "Figures of $label." "" \
    "| tile | corner | overshoot at the reset code (%) | code chosen |" "|---|---|---|---|"]
foreach {tile codeRow resetRow} {
    "R_S 2 ohm" code_chosen overshoot_at_reset
    "R_S 0.1 ohm" ring_code_chosen ring_overshoot_at_reset
} {
    foreach need [list $codeRow $resetRow] {
        if {![dict exists $measured $need]} {
            error "datasheet: no values of $need in $values"
        }
    }
    foreach point [dict get $measured $codeRow] {
        lassign $point where code
        set reset ""
        foreach other [dict get $measured $resetRow] {
            if {[lindex $other 0] eq $where} {
                set reset [lindex $other 1]
            }
        }
        lassign [split $where] corner at
        set cd [string map {cd= "" n " nF"} $at]
        lappend lines "| [expr {$cd eq "" ? $tile : "$cd, $tile"}] | $corner | $reset | [number $code] |"
    }
}
lappend lines ""
dict set sections calibration [join $lines \n]

# BENCH LOGS
# Lines "name = number" that a command bench printed in one run.
proc printed {path names} {
    if {![file isfile $path]} {
        error "datasheet: missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "datasheet: $path prints no number for $name"
        }
        dict set found $name $value
    }
    return $found
}

# POWER
set blocks {bias_gen hbt_stage hbt_bias ota_fc cf_bank injector cmp_os level_shifters logic}
set power [printed [file join $spec power tt command.log] \
    [concat [lmap block $blocks {string cat i_ $block _ua}] idd_ma idig_ua p_mw]]
set lines [list "" "Idle currents at tt (3.3 V, 1.2 V logic), 20 nF, code 0, run mode with the comparator asleep, from the power bench of $label." "" \
    "| block | supply | current (uA) |" "|---|---|---|"]
foreach block $blocks {
    set supply [expr {$block eq "logic" ? "vdd_dig" : "vdd"}]
    set current [dict get $power i_${block}_ua]
    lappend lines "| $block | $supply | [format %.1f [expr {abs($current) < 0.05 ? 0.0 : $current}]] |"
}
lappend lines "| all | vdd | [format %.1f [expr {1e3*[dict get $power idd_ma]}]] |" \
    "| all | vdd_dig | [format %.1f [dict get $power idig_ua]] |" "" \
    "Power from both supplies: [format %.2f [dict get $power p_mw]] mW." ""
dict set sections power [join $lines \n]

# COMPARATOR LEVELS
set lines [list "" "The comparator's test steps sit at the level that `outn` has in the channel at each corner and 0.1 V below it, from the cmp bench of $label." "" \
    "| corner | outn level (V) | missed at the level, below | false flags at the level, below |" "|---|---|---|---|"]
foreach corner $corners {
    set cmp [printed [file join $spec cmp $corner command.log] \
        {level_v missed_level missed_below false_flags_level false_flags_below}]
    lappend lines [format "| %s | %.3f | %d, %d | %d, %d |" $corner [dict get $cmp level_v] \
        [dict get $cmp missed_level] [dict get $cmp missed_below] \
        [dict get $cmp false_flags_level] [dict get $cmp false_flags_below]]
}
lappend lines ""
dict set sections comparator [join $lines \n]

# MODES AND RANGE
# Per-corner values of the rows of each mode, from the sign-off's values.
proc corner_table {measured label rows} {
    set lines [list "" "Figures of $label, at each corner." "" \
        "| row | tt | ss_hot | ss_cold | ff_cold |" "|---|---|---|---|---|"]
    foreach {name title} $rows {
        if {![dict exists $measured $name]} {
            error "datasheet: no values of $name"
        }
        set cells {}
        foreach corner $::corners {
            set value ""
            foreach point [dict get $measured $name] {
                if {[lindex [split [lindex $point 0]] 0] eq $corner && ![string match "*sample*" [lindex $point 0]]} {
                    set value [number [lindex $point 1]]
                }
            }
            lappend cells $value
        }
        lappend lines "| $title | [join $cells { | }] |"
    }
    lappend lines ""
    return [join $lines \n]
}
dict set sections modes [corner_table $measured $label {
    standby_current "current from vdd in power-down (uA)"
    wake_time "release of pd to outputs within 1 % of run mode, 20 nF (us)"
    test_charge_ratio "test-charge step over its design value, code 0, 10 nF"
    ring_test_charge_ratio "test-charge step over its design value, ringing tile at its chosen code"
}]
dict set sections range [corner_table $measured $label {
    range_100pe "peak of 100 photoelectrons over 100 times one, 10 nF"
}]

# MODEL SWEEP
proc read_csv {path} {
    if {![file isfile $path]} {
        error "datasheet: missing $path"
    }
    set channel [open $path]
    set rows {}
    gets $channel
    while {[gets $channel line] >= 0} {
        lappend rows [split $line ,]
    }
    close $channel
    return $rows
}
if {$records ne "-"} {
    set lines [list "" "Model figures of $recordsLabel, R_S 2 ohm, code 0." ""]
    foreach corner $corners {
        lappend lines "**$corner**" "" \
            "| C_D (nF) | peak (mV) | rise (ns) | overshoot (%) | noise at 1 MHz (nV/rtHz) | S/N, 300 kHz low-pass | S/N, optimum filter |" \
            "|---|---|---|---|---|---|---|"
        foreach row [read_csv [file join $records sweep_$corner.csv]] {
            lappend lines "| [join $row { | }] |"
        }
        lappend lines ""
    }
    lappend lines "Peak against the number of photoelectrons at 10 nF, as a deviation from n times the single photoelectron's peak (%):" "" \
        "| photoelectrons | [join $corners { | }] |" "|---|---|---|---|---|"
    set table [dict create]
    foreach corner $corners {
        foreach row [read_csv [file join $records linearity_$corner.csv]] {
            dict lappend table [lindex $row 0] [lindex $row 2]
        }
    }
    dict for {count deviations} $table {
        lappend lines "| $count | [join $deviations { | }] |"
    }
    lappend lines ""
    dict set sections model [join $lines \n]
}

# REWRITE
set channel [open $sheet]
set text [read $channel]
close $channel
dict for {name body} $sections {
    set begin "<!-- $name: generated by benches/datasheet.tcl -->"
    set end "<!-- end of $name -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "datasheet: $sheet has no $name markers"
    }
    set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n$body\n[string range $text $last end]"
}
set channel [open $sheet w]
puts -nonewline $channel $text
close $channel
