# The limit of lib/newt/newt.tcl: the package loads with every step file and fails without one,
# naming it (a step skipped would load half the method). No ngspice: each load is a copy of
# lib/newt in a temporary folder, sourced in a child interpreter of its own.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]

close [file tempfile tmp newt_limits]; file delete $tmp; file mkdir $tmp
set k 0
# A copy of lib/newt under a new root, without the step files in DROP; the result of sourcing the
# copy's newt.tcl in a new child interpreter: {0 VERSION} or {1 MESSAGE}.
proc load_without {drop} {
    set lib [file join $::tmp root[incr ::k] lib newt]
    file mkdir [file dirname $lib]
    file copy [file join $::newt::root lib newt] $lib
    foreach step $drop { file delete [file join $lib $step.tcl] }
    set child [interp create]
    set rc [catch {$child eval [list source [file join $lib newt.tcl]]} res]
    if {!$rc} { set res [$child eval {package provide newt}] }
    interp delete $child
    return [list $rc $res]
}

# Why: the copy with every step file loads, so a failure below comes from the missing file alone.
test package-1.1 {a whole copy of lib/newt loads} -body {
    load_without {}
} -result {0 0.1}

# Why: a step missing from the middle (sweep) fails naming it, not a later step's unknown command.
test package-1.2 {lib/newt/sweep.tcl missing fails naming the file} -body {
    load_without sweep
} -result {1 {lib/newt/sweep.tcl:0: missing file of package newt}}

# Why: the first step and the last are the ends of the list: each fails alone, naming itself.
test package-1.3 {the first step (util) or the last (report) missing fails naming it} -body {
    list [load_without util] [load_without report]
} -result {{1 {lib/newt/util.tcl:0: missing file of package newt}} {1 {lib/newt/report.tcl:0: missing file of package newt}}}

file delete -force $tmp
cleanupTests
