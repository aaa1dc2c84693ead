# Runs every tests/*.test in its own interpreter and ends with the line 'N passed, N failed'.
# A test file that errors out counts as a failure; nothing is skipped silently; a test listed in
# tests/misses fails as a listed miss. Files run side by
# side, as many at once as the machine has cores (each ngspice run in them takes one thread);
# their summaries are printed in file order.
package require Tcl 8.6
package require tcltest 2.5
set here [file dirname [file normalize [info script]]]
set passed 0; set failed 0; set skipped 0
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv]} { set files [lmap a $argv {file normalize $a}] }
if {[catch {exec nproc} jobs] || ![string is integer -strict $jobs] || $jobs < 1} { set jobs 1 }

# One test file started: its output goes to build/tests/NAME.out.
proc start {f} {
    set out [file join [pwd] build tests [file rootname [file tail $f]].out]
    file mkdir [file dirname $out]
    set ch [open |[list [info nameofexecutable] $f >& $out] w]
    return [list $ch $f $out]
}

# One test file waited for and counted.
proc finish {job} {
    global passed failed skipped
    lassign $job ch f out
    # close waits for the process; a non-zero exit is read from the summary, not from here.
    catch {close $ch}
    set fh [open $out]; set text [read $fh]; close $fh
    set p 0; set fl 0; set s 0
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> t p s fl]} {
        set fl 1
        puts "[file tail $f]: no tcltest summary (crashed?); see $out"
    }
    # a listed miss (tests/misses) fails as listed and is counted apart; one that passes is stale
    set failing [regexp -all -inline -line {^==== (\S+) FAILED$} $text]
    set failing [lsort -unique [lmap {- n} $failing {set n}]]
    set mine [dict filter $::misses script {k v} {expr {[lindex $k 0] eq [file tail $f]}}]
    set listed 0
    foreach n $failing {
        if {[dict exists $mine [list [file tail $f] $n]]} {
            incr listed
            puts "listed miss: [file tail $f] $n: [dict get $mine [list [file tail $f] $n]]"
        }
    }
    set fl [expr {$fl - $listed}]
    incr ::listed_misses $listed
    dict for {k v} $mine {
        if {[lindex $k 1] ni $failing} {
            puts "tests/misses: [lindex $k 0] [lindex $k 1] passes now; take it off the list"
            incr fl
        }
    }
    if {$fl > 0} { puts [string trimright $text] }
    incr passed $p; incr failed $fl; incr skipped $s
    puts [format "%-28s %4d passed %3d failed %3d skipped" [file tail $f] $p $fl $s]
}

# tests/misses: FILE TEST REASON, one a line; a listed test's failure is a known miss of the
# product, printed and counted apart, never a pass (the specification's rule for failing cases)
set misses {}
set listed_misses 0
set fh [open [file join $here misses]]
set n 0
while {[gets $fh line] >= 0} {
    incr n
    if {[regexp {^\s*(#|$)} $line]} continue
    if {![regexp {^(\S+\.test)\s+(\S+)\s+(\S.*)$} $line -> file name reason]} {
        puts "tests/misses:$n: not 'FILE TEST REASON'"; exit 1
    }
    dict set misses [list $file $name] $reason
}
close $fh

set running {}
foreach f $files {
    if {[llength $running] >= $jobs} {
        finish [lindex $running 0]
        set running [lrange $running 1 end]
    }
    lappend running [start $f]
}
foreach job $running { finish $job }
if {$skipped > 0} { puts "skipped tests are failures here: $skipped"; incr failed $skipped }
puts "listed misses: $listed_misses (tests/misses)"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
