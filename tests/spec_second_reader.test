# The spec file read twice: lib/newt/spec.tcl against Python's tomllib
# (tests/toml_read.py). Without python3 these tests fail: a check that
# can't run is no pass.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]

set here [file dirname [file normalize [info script]]]
set real [file join $::newt::root signoff newt_clamp.limits.toml]

# FILE -> the second reader's lines (errors if python3 is missing or it fails).
proc second {file} {
    set py [auto_execok python3]
    if {$py eq ""} { error "python3 not found: the second reader can't run" }
    return [split [string trim [exec {*}$py [file join $::here toml_read.py] $file]] \n]
}

# Spec.tcl's corners against the second reader's LINES -> list of differences
# ({} when equal). Names compare as text, numbers as doubles, exactly.
proc differ {corners lines} {
    set out {}
    if {[llength $corners] != [llength $lines]} {
        lappend out "[llength $corners] corners against [llength $lines] lines"
    }
    set m [expr {min([llength $corners], [llength $lines]) - 1}]
    foreach c [lrange $corners 0 $m] line [lrange $lines 0 $m] {
        set want [list [dict get $c name] [dict get $c process] [dict get $c vdd] [dict get $c temp]]
        dict for {k v} [dict get $c params] { lappend want $k=$v }
        set got [split $line " "]
        if {[llength $want] != [llength $got]} { lappend out "fields: {$want} vs {$got}"; continue }
        foreach w $want g $got i [lsearch -all $want *] {
            if {$i < 2} {
                set same [expr {$w eq $g}]
            } elseif {$i < 4} {
                set same [expr {double($w) == double($g)}]
            } else {
                lassign [split $w =] wk wv; lassign [split $g =] gk gv
                set same [expr {$wk eq $gk && double($wv) == double($gv)}]
            }
            if {!$same} { lappend out "[dict get $c name]: '$w' vs '$g'" }
        }
    }
    return $out
}

test second-1.1 {the second reader prints three corners, numbers by repr(float)} -body {
    second $real
} -result {{typ tt 1.8 25.0 vddio=3.3} {min ss 1.6 100.0 vddio=3.0} {max ff 1.95 -40.0 vddio=3.6}}

test second-1.2 {spec.tcl and tomllib read the same corners} -body {
    differ [::newt::spec::corners $real] [second $real]
} -result {}

# The comparison itself: it must see a difference in either direction.
set corners [::newt::spec::corners $real]
test second-2.1 {differ: a vdd one ulp-ish off is a difference} -body {
    differ $corners {{typ tt 1.8000000000000003 25.0 vddio=3.3} {min ss 1.6 100.0 vddio=3.0} {max ff 1.95 -40.0 vddio=3.6}}
} -result {{typ: '1.80' vs '1.8000000000000003'}}

test second-2.2 {differ: a params value off, and a process swapped} -body {
    differ $corners {{typ tt 1.8 25.0 vddio=3.3} {min ff 1.6 100.0 vddio=3.0} {max ff 1.95 -40.0 vddio=3.5}}
} -result {{min: 'ss' vs 'ff'} {max: 'vddio=3.60' vs 'vddio=3.5'}}

test second-2.3 {differ: one line fewer, and one line more} -body {
    list [llength [differ $corners [lrange [second $real] 0 1]]] \
        [llength [differ [lrange $corners 0 1] [second $real]]]
} -result {1 1}

# Why: the second reader must refuse a garbled file with tomllib's own message (an unterminated
# string: the line ends inside it). Any other failure, python3 missing among them ("python3 not
# found"), is no refusal by the reader and fails this test.
test second-2.4 {the second reader fails on a garbled file with tomllib's message} -setup {
    close [file tempfile f newt_spec.toml]
    set fh [open $f w]; puts $fh "\[\[corner\]\]\nname = \"typ"; close $fh
} -body {
    second $f
} -cleanup {
    file delete $f
} -returnCodes error -match regexp \
    -result {\ntomllib\.TOMLDecodeError: Illegal character '\\n' \(at line 2, column 12\)$}

cleanupTests
