package require Tcl 8.6

set testsDirectory [file dirname [file normalize [info script]]]
set passed 0
set failed 0

set files [lsort [glob -nocomplain -directory $testsDirectory *.test]]
if {![llength $files]} {
    puts "no test files in $testsDirectory"
    incr failed
}

# Each file runs in its own tclsh, so a crash or an exit in one file cannot
# hide the totals of the others.
foreach file $files {
    set name [file tail $file]
    set channel [open |[list [info nameofexecutable] $file {*}$argv 2>@1] r]
    set output [read $channel]
    set exitedCleanly [expr {![catch {close $channel} message]}]
    puts -nonewline $output

    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total filePassed fileSkipped fileFailed]} {
        puts "$name: no tcltest totals, counted as one failure"
        incr failed
        continue
    }
    incr passed $filePassed
    incr failed $fileFailed

    # A skip by a constraint counts as a failure. Skips asked for with -match
    # or -skip are not listed by constraint, so they are the remainder.
    set unrequested 0
    set listing ""
    regexp {Number of tests skipped for each constraint:\n((?:\t\d+\t\S+\n?)+)} \
        $output -> listing
    foreach {count constraint} $listing {
        if {$constraint ni {userSpecifiedSkip userSpecifiedNonMatch}} {
            incr unrequested $count
        }
    }
    set requested [expr {$fileSkipped - $unrequested}]
    if {$requested} {
        puts "$name: $requested skipped by -match or -skip"
    }
    if {$unrequested} {
        puts "$name: $unrequested skipped by constraints, counted as failed"
        incr failed $unrequested
    }
    if {!$exitedCleanly} {
        puts "$name: exited abnormally ($message), counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
