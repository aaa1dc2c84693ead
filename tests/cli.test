package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]
set root $::newt::root

source [file join $root tests cases inputs project_copy.tcl]
set made {}
proc copy_project {} {
    set d [::project_copy::make $::root newt_cli]
    lappend ::made $d
    return $d
}
# Run the command line in DIR with env changes ENV (name value, value "" unsets); returns
# {exit-code output}.
proc cli {dir env args} {
    set saved {}
    foreach {k v} $env {
        dict set saved $k [expr {[info exists ::env($k)] ? [list $::env($k)] : {}}]
        if {$v eq ""} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
    }
    set here [pwd]; cd $dir
    set rc [catch {exec [info nameofexecutable] bin/newt-clamp {*}$args 2>@1} out]
    cd $here
    dict for {k v} $saved { if {[llength $v]} { set ::env($k) [lindex $v 0] } else { unset -nocomplain ::env($k) } }
    return [list $rc $out]
}

# Why: without the kit nothing can run; the error names $PDK_ROOT and no run output is left.
test cli-1.0 {a missing PDK_ROOT fails, naming it, with no run folder} -body {
    set d [copy_project]
    lassign [cli $d {PDK_ROOT ""} runs] rc out
    list $rc [string match {*PDK_ROOT:0:*} $out] [file exists $d/build/runs]
} -result {1 1 0}

# Why: without ngspice on PATH the runs fail naming ngspice, and leave no table.
test cli-1.1 {ngspice missing from PATH fails, with no table} -body {
    set d [copy_project]
    close [file tempfile empty newt_path]; file delete $empty; file mkdir $empty
    lappend ::made $empty
    lassign [cli $d [list PATH $empty] runs] rc out
    list $rc [string match {*ngspice:0: ngspice is not on PATH*} $out] [llength [glob -nocomplain $d/build/runs/*/*/*/*.txt]]
} -result {1 1 0}

# Why: a cell without `* ibis:` lines stops the run list, naming the file.
test cli-1.2 {a cell without * ibis: lines fails, naming the file} -body {
    set d [copy_project]
    set fh [open $d/tests/cases/bare.sp w]
    puts $fh "* bare: no header\n.subckt bare PAD VDD VSS\nrgnd PAD n sky130_fd_pr__res_generic_m1 w=4 l=80\n.ends bare"
    close $fh
    lassign [cli $d {} runlist] rc out
    list $rc [regexp {tests/cases/bare\.sp:\d+:} $out]
} -result {1 1}

# Why: a corner without vdd, or without temp, stops the run list, naming the spec file's line.
test cli-1.3 {a spec corner without vdd fails, naming the line of its [[corner]]} -body {
    set d [copy_project]
    set f $d/signoff/newt_clamp.limits.toml
    set t [::newt::util::slurp $f]
    ::newt::util::write_atomic $f [regsub {(name = "min"\n[^\n]*\n)vdd = 1.60\n} $t {\1}]
    lassign [cli $d {} runlist] rc out
    list $rc [regexp {newt_clamp\.limits\.toml:(\d+):} $out -> ln] [lindex [split $t \n] [expr {$ln - 1}]]
} -result {1 1 {[[corner]]}}

test cli-1.4 {a spec corner without temp fails, naming the line of its [[corner]]} -body {
    set d [copy_project]
    set f $d/signoff/newt_clamp.limits.toml
    set t [::newt::util::slurp $f]
    ::newt::util::write_atomic $f [regsub {temp = 100\n} $t {}]
    lassign [cli $d {} runlist] rc out
    list $rc [regexp {newt_clamp\.limits\.toml:(\d+):} $out -> ln] [lindex [split $t \n] [expr {$ln - 1}]]
} -result {1 1 {[[corner]]}}

# Why: a garbled .ibs stops the playback with its line, and no playback result is written.
test cli-1.5 {a garbled .ibs fails with its line, and no playback file is written} -body {
    set d [copy_project]
    file mkdir $d/build/ibis
    set fh [open $d/build/ibis/newt_io.ibs w]
    puts $fh "\[IBIS Ver\]       3.2\n\[File Name\]      newt_io.ibs\n\[Bogus\]          1"
    close $fh
    lassign [cli $d {} playback] rc out
    list $rc [string match {*newt_io.ibs:3:*} $out] [file exists $d/build/playback]
} -result {1 1 0}

# Why: the run list holds, for every cell at every corner, its iv run (sweeps, unseen points and
# C_comp), and for every driver its vt run (fixtures and loads); an Input holds no vt run; runlist
# iv lists the iv runs alone; another list is refused.
test cli-1.6 {runlist: iv and vt runs of drivers, iv of the Input; runlist iv the iv runs alone} -body {
    set d [copy_project]
    lassign [cli $d {} runlist] rc out
    lassign [cli $d {} runlist iv] rc2 iv
    lassign [cli $d {} runlist nokit] rc3 bad
    list $rc [lsearch -all -inline -glob $out out18_4ma/min/*] [lsearch -all -inline -glob $out in_pad/typ/*] \
        $rc2 [llength [lsearch -all -glob $iv */vt]] [llength $iv] $rc3 [string match "*no run list 'nokit'*" $bad]
} -result {0 {out18_4ma/min/iv out18_4ma/min/vt} in_pad/typ/iv 0 0 15 1 1}

# Why: a garbled .ibs stops the V-t playback with its line, and no result file is written.
test cli-1.7 {vtplay: a garbled .ibs fails with its line, and no result file is written} -body {
    set d [copy_project]
    file mkdir $d/build/ibis
    set fh [open $d/build/ibis/newt_io.ibs w]
    puts $fh "\[IBIS Ver\]       3.2\n\[File Name\]      newt_io.ibs\n\[Bogus\]          1"
    close $fh
    lassign [cli $d {} vtplay] rc out
    list $rc [string match {*newt_io.ibs:3:*} $out] [file exists $d/build/vtplay]
} -result {1 1 0}

# Bad input for the new cells: each made in a copy of the project by bad_cell, which
# returns the cell file it wrote (relative to the copy), the line it must be named at, and the
# message. The bad cell is read first (bidir18 is the first real cell; bad_* sorts before it), so
# the run list prints no run id of another cell before it fails.
#   enable_not_a_port  bidir18 with EN taken off its .subckt line (the header still says enable = EN)
#   enable_stuck       bidir18 with EN on its .subckt line but on no element (renamed n_EN inside)
#   supply_not_in_spec out33_8ma as bad_vddq on a supply vddq that the spec's corners lack
#   two_subckt         in_pad as bad_two with a second .subckt after its .ends
proc bad_cell {d what} {
    set cases $d/tests/cases
    switch -- $what {
        enable_not_a_port {
            set f tests/cases/bidir18.sp
            set t [::newt::util::slurp $d/$f]
            if {![regsub {\n\.subckt bidir18 A EN } $t "\n.subckt bidir18 A " t]} { error "bidir18.sp: no .subckt line with EN" }
            set at {* ibis: enable = EN}; set msg {enable = EN is not a port of \.subckt bidir18}
        }
        enable_stuck {
            set f tests/cases/bidir18.sp
            set t [join [lmap l [split [::newt::util::slurp $d/$f] \n] {
                expr {[string match x* $l] ? [regsub -all {(\s)EN(?=\s)} $l {\1n_EN}] : $l}
            }] \n]
            if {[regexp -line {^x.*\sEN\s} $t] || ![regexp -line {^\.subckt bidir18 .* EN } $t]} { error "bidir18.sp: EN not unhooked" }
            set at {* ibis: enable = EN}
            set msg {enable = EN: port EN of \.subckt bidir18 is a node of no element, so the pin is stuck}
        }
        supply_not_in_spec {
            set f tests/cases/bad_vddq.sp
            set t [string map {out33_8ma bad_vddq VDDIO VDDQ vddio vddq} [::newt::util::slurp $cases/out33_8ma.sp]]
            set at {* ibis: supply = vddq}; set msg {supply 'vddq' is not a parameter of corner typ}
        }
        two_subckt {
            set f tests/cases/bad_two.sp
            set t [string map {in_pad bad_two} [::newt::util::slurp $cases/in_pad.sp]]
            append t ".subckt bad_two_b PAD VSS\nrb PAD VSS sky130_fd_pr__res_generic_m1 w=4 l=80\n.ends bad_two_b\n"
            set first [expr {[lsearch [split $t \n] {.subckt bad_two *}] + 1}]
            set at {.subckt bad_two_b PAD VSS}; set msg "a second \\.subckt \\(the first is at line $first\\)"
        }
    }
    ::newt::util::write_atomic $d/$f $t
    set line [expr {[lsearch -exact [split $t \n] $at] + 1}]
    if {!$line} { error "$f: no line '$at'" }
    return [list $f $line $msg]
}
# OUT of cli without the line exec adds when the command exits non-zero: what the command printed.
proc printed {out} { return [join [lsearch -all -inline -not -exact [split $out \n] {child process exited abnormally}] \n] }

# Why: just inside: the copy as it is lists its runs, so each failure below is its bad cell's.
test cli-2.0 {the unchanged copy's run list exits 0 and starts with bidir18} -body {
    set d [copy_project]
    lassign [cli $d {} runlist] rc out
    list $rc [lindex [split $out \n] 0]
} -result {0 bidir18/typ/iv}

# Why: each bad cell stops the run list with one line, FILE:LINE naming the cell file and the line
# at fault (the header's enable, its supply, the second .subckt), and prints no run id.
foreach {id what} {2.1 enable_not_a_port  2.2 enable_stuck  2.3 supply_not_in_spec  2.4 two_subckt} {
    test cli-$id "runlist: $what fails naming its file and line" -body {
        set d [copy_project]
        lassign [bad_cell $d $what] f line msg
        lassign [cli $d {} runlist] rc out
        set out [printed $out]
        set rx "^newt-clamp runlist: [regsub -all {\W} $f {\\&}]:$line: $msg"
        list $rc [llength [split $out \n]] [regexp $rx $out] [file exists $d/build]
    } -result {1 1 1 0}
}

# Why: the ibis verb after no runs must fail on the bad cell too and leave no newt_io.ibs. With no
# runs it would fail anyway, so the message must be the bad cell's: FILE:LINE, as runlist gives it.
foreach {id what} {2.5 enable_not_a_port  2.6 enable_stuck  2.7 supply_not_in_spec  2.8 two_subckt} {
    test cli-$id "ibis: $what fails and writes no newt_io.ibs" -body {
        set d [copy_project]
        lassign [bad_cell $d $what] f line msg
        lassign [cli $d {} ibis] rc out
        set out [printed $out]
        set rx "^newt-clamp ibis: [regsub -all {\W} $f {\\&}]:$line: $msg"
        list $rc [regexp $rx $out] [file exists $d/build/ibis/newt_io.ibs]
    } -result {1 1 0}
}

foreach d $made { file delete -force $d }
cleanupTests
