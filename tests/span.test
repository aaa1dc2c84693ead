# Tests of the span and left-out checks of bench iv (the review of the first landing, cases 4 and 7), in
# lib/newt/playback.tcl: ::newt::playback::check_span (every table spans -Vcc..2Vcc of the corner,
# else an error naming the file and the table's keyword line) and ::newt::playback::left_out (the
# tables a cell's model must hold that the file lacks or holds with NA in the corner's column).
# Each model is written with ::newt::ibis::write to a temporary .ibs and read back through the
# project's reader, as a bench reads it. No ngspice.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]

close [file tempfile tmp newt_span]; file delete $tmp; file mkdir $tmp
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# The regexp a message must start with: FILE:LINE: (FILE quoted for regexp).
proc at {f line} { return "^[regsub -all {\W} $f {\\&}]:$line: " }

# A table KW of N rows from LO to HI (V; the ends exactly as given), its columns all different
# (A: typ, min and max of a line through the origin, 10, 8 and 12 mS, plus 1 uA per row).
proc tab {kw lo hi {n 30}} {
    set v {}
    for {set k 0} {$k < $n} {incr k} {
        lappend v [expr {$k == 0 ? $lo : ($k == $n - 1 ? $hi : $lo + $k * ($hi - $lo) / ($n - 1.0))}]
    }
    set i {}
    foreach c {typ min max} g {10e-3 8e-3 12e-3} {
        set k 0
        dict set i $c [lmap x $v { expr {$g * $x + 1e-6 * [incr k]} }]
    }
    dict create keyword $kw runs [list typ m/typ/iv min m/min/iv max m/max/iv] v $v i $i
}
# Model NAME of type TYPE with TABLES, written to FILE.ibs in the temporary folder and read back.
# Returns {model PATH}.
proc written {file name type tables} {
    set m [dict create name $name model_type $type temp_range {25 100 -40} \
        voltage_range {1.80 1.60 1.95} tables $tables]
    if {$type eq "Output"} { dict set m polarity Non-Inverting }
    set c [dict create file_name $file.ibs file_rev 0.1 date 2025-01-01 source "tests/span.test" \
        notes {{Fabricated tables for the span and left-out checks.}} component span \
        manufacturer newt-clamp package_note {{No package parasitics are modelled.}} \
        pins [list [list 1 PAD $name] {2 VDD POWER} {3 VSS GND}] models [list $m]]
    set path [file join $::tmp $file.ibs]
    ::newt::ibis::write $c $path
    list [lindex [dict get [::newt::ibis::read $path] models] 0] $path
}
# The line of keyword [KW] in PATH (one model a file), found here without ::newt::ibis::table_line.
proc kwline {path kw} {
    expr {[lsearch -exact [split [slurp $path] \n] "\[$kw\]"] + 1}
}

# ---------------------------------------------------------------------------------------------
# ::newt::playback::check_span at the min corner, Vcc 1.60 V: -1.6..3.2 V.

# Why: a table that spans exactly -Vcc..2Vcc of the corner is inside: both tables pass, as does
# one wider than the span (the axis runs -Vmax..2Vmax with Vmax 1.95 V).
test span-1.1 {at min, -1.6..3.2 V and -1.95..3.9 V pass} -body {
    lassign [written inside out18_4ma Output [list [tab Pulldown -1.6 3.2] [tab Pullup -1.95 3.9]]] m p
    ::newt::playback::check_span $m 1.60 min $p
} -result {}

# Why: just past at the top (3.19999 V, 10 uV short of 3.2 V): the error names the file and the
# [Pullup] keyword line, the table cut short, not the good [Pulldown] before it.
test span-1.2 {at min, a [Pullup] to 3.19999 V fails naming its keyword line} -body {
    lassign [written top out18_4ma Output [list [tab Pulldown -1.6 3.2] [tab Pullup -1.6 3.19999]]] m p
    list [catch {::newt::playback::check_span $m 1.60 min $p} e] \
        [regexp "[at $p [kwline $p Pullup]]\\\[Pullup\\\] of model\\s+out18_4ma spans -1.6..3.19999 V" $e] \
        [expr {[kwline $p Pullup] > [kwline $p Pulldown]}]
} -result {1 1 1}

# Why: just past at the bottom (-1.59999 V): the error names the [Pulldown] keyword line.
test span-1.3 {at min, a [Pulldown] from -1.59999 V fails naming its keyword line} -body {
    lassign [written bottom out18_4ma Output [list [tab Pulldown -1.59999 3.2] [tab Pullup -1.6 3.2]]] m p
    list [catch {::newt::playback::check_span $m 1.60 min $p} e] \
        [regexp "[at $p [kwline $p Pulldown]]\\\[Pulldown\\\] of model\\s+out18_4ma spans -1.59999..3.2 V" $e]
} -result {1 1}

# Why: the case of the review of the first landing: [Pulldown] cut to -0.429..0.732 V, so playback draws its unseen points
# only inside the cut and sees nothing wrong. It fails at every corner, naming the [Pulldown] line.
test span-1.4 {review of the first landing: [Pulldown] cut to -0.429..0.732 V fails at typ, min and max} -body {
    lassign [written cut out18_4ma Output [list [tab Pulldown -0.429 0.732] [tab Pullup -1.95 3.9]]] m p
    set re "[at $p [kwline $p Pulldown]]\\\[Pulldown\\\] of model\\s+out18_4ma spans -0.429..0.732 V"
    lmap {cn vcc} {typ 1.80 min 1.60 max 1.95} {
        list [catch {::newt::playback::check_span $m $vcc $cn $p} e] [regexp $re $e]
    }
} -result {{1 1} {1 1} {1 1}}

# Why: the message is one sentence with the span it needs at that corner, single-spaced as any
# message of the project (the text is printed by the bench on stderr).
test span-1.5 {the message reads whole: the table's span and the corner's} -body {
    lassign [written top2 out18_4ma Output [list [tab Pulldown -1.6 3.2] [tab Pullup -1.6 3.19999]]] m p
    catch {::newt::playback::check_span $m 1.60 min $p} e
    string map [list $p:[kwline $p Pullup]: FILE:LINE:] $e
} -result {FILE:LINE: [Pullup] of model out18_4ma spans -1.6..3.19999 V; at min (Vcc 1.60 V) it must span at least -1.6..3.2 V}

# ---------------------------------------------------------------------------------------------
# ::newt::playback::left_out: an Output cell's model must hold [Pulldown] and [Pullup]; an Input
# cell's [GND Clamp] and [POWER Clamp].
set out [::newt::cells::read [file join $::newt::root tests cases out18_4ma.sp]]
set in [::newt::cells::read [file join $::newt::root tests cases in_pad.sp]]

# Why: a model with all its tables leaves nothing out, at every corner.
test left-1.1 {all tables there: nothing left out at typ, min, max} -body {
    lassign [written all out18_4ma Output [list [tab Pulldown -1.95 3.9] [tab Pullup -1.95 3.9]]] m p
    lmap cn {typ min max} { ::newt::playback::left_out $out $m $cn }
} -result {{} {} {}}

# Why: a table the file lacks is left out at every corner, by its keyword.
test left-1.2 {[Pullup] missing: {Pullup} at typ, min, max} -body {
    lassign [written nopu out18_4ma Output [list [tab Pulldown -1.95 3.9]]] m p
    lmap cn {typ min max} { ::newt::playback::left_out $out $m $cn }
} -result {Pullup Pullup Pullup}

# Why: the case of the review of the first landing: NA in 23 middle rows of [Pullup] I(min) (rows 4 to 26 of 30; IBIS
# allows NA in min and max) leaves [Pullup] out at min, where playback would skip it, and only
# there.
test left-1.3 {review of the first landing: NA in 23 middle rows of [Pullup] I(min): {Pullup} at min, {} at typ and max} -body {
    set pu [tab Pullup -1.95 3.9 30]
    dict set pu i min [lreplace [dict get $pu i min] 3 25 {*}[lrepeat 23 NA]]
    lassign [written na out18_4ma Output [list [tab Pulldown -1.95 3.9] $pu]] m p
    set col [dict get [lindex [dict get $m tables] 1] i min]
    list [llength [lsearch -all -exact $col NA]] [lsearch -exact $col NA] \
        [lmap cn {typ min max} { ::newt::playback::left_out $out $m $cn }]
} -result {23 3 {{} Pullup {}}}

# Why: an Input cell needs both clamp tables; a table its type does not need ([Pulldown] on an
# Input model) does not stand in for one. Keywords of two words come back whole.
test left-1.4 {Input: [POWER Clamp] missing, a [Pulldown] there instead: {{POWER Clamp}}} -body {
    lassign [written inpad in_pad Input [list [tab Pulldown -1.95 3.9] [tab {GND Clamp} -1.95 3.9]]] m p
    ::newt::playback::left_out $in $m typ
} -result {{POWER Clamp}}

file delete -force $tmp
cleanupTests
