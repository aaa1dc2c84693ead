# Tests of lib/newt/report.tcl (the review of the first landing, cases 2 and 7): ::newt::report::iv writes build/report/iv.md
# from the playback results, the tables left out and the strength of each driver; and
# ::newt::report::unlisted returns the tables left out that no newt_clamp:spec:iv_left_out row of
# signoff/pending names. Fabricated results, written to a temporary folder; no ngspice.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]

close [file tempfile tmp newt_report]; file delete $tmp; file mkdir $tmp
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# Two results: a clamp table with its split figure, a driver table without one (its split "-").
set results [list \
    [dict create cell in_pad table {GND Clamp} corner min rows 41 points 90 worst 0.41234 at -0.31249 \
        split 0.10849 split_at -0.5 column in_pad/min/iv_off_gnd \
        runs {in_pad/min/iv_points_off in_pad/min/iv_playback_off}] \
    [dict create cell out18_4ma table Pulldown corner typ rows 12 points 61 worst 0.0766 at 1.23456 \
        column out18_4ma/typ/iv_low_gnd runs {out18_4ma/typ/iv_points_low out18_4ma/typ/iv_playback_low}]]
set misses [list [dict create cell out18_4ma table Pullup points 100 worst 1.2345 at 2.5]]
# 4.6 mA at 0.4 V against a nominal of 4 mA: 1.150 of nominal.
set strength [list [dict create cell out18_4ma i 4.6e-3 nominal 4e-3 run out18_4ma/typ/iv_low_gnd]]
proc report {results misses strength name} {
    ::newt::report::iv $results $misses $strength $::tmp/$name.md
    split [slurp $::tmp/$name.md] \n
}

# Why: each playback result is one row with its figures to 3 decimals, its bias to 4, the split
# where a clamp table has one and "-" where it has none, and the runs that made it.
test iv-1.1 {one row per result, split or "-", the column run and the playback runs} -body {
    set l [report $results $misses $strength r1]
    list [expr {[lsearch -exact $l {| in_pad | [GND Clamp] | min | 41 | 90 | 0.412 | -0.3125 | 0.108 | in_pad/min/iv_off_gnd | in_pad/min/iv_points_off, in_pad/min/iv_playback_off |}] >= 0}] \
         [expr {[lsearch -exact $l {| out18_4ma | [Pulldown] | typ | 12 | 61 | 0.077 | 1.2346 | - | out18_4ma/typ/iv_low_gnd | out18_4ma/typ/iv_points_low, out18_4ma/typ/iv_playback_low |}] >= 0}]
} -result {1 1}

# Why: a table the sampler left out is listed under its own heading with its measured error,
# after the playback rows and before the strength.
test iv-1.2 {"Tables left out": the miss with its points, worst ratio and V} -body {
    set l [report $results $misses $strength r2]
    set h [lsearch -exact $l {## Tables left out}]
    set r [lsearch -exact $l {| out18_4ma | [Pullup] | 100 | 1.234 | 2.5000 |}]
    set s [lsearch -glob $l {## Strength*}]
    set row [lsearch -glob $l {| out18_4ma | \[Pulldown\]*}]
    list [expr {$row < $h}] [expr {$h < $r}] [expr {$r < $s}]
} -result {1 1 1}

# Why: with no misses the section still stands and says so in words, never left empty.
test iv-1.3 {no misses: the section says "None"} -body {
    set l [report $results {} $strength r3]
    set h [lsearch -exact $l {## Tables left out}]
    list [expr {$h >= 0}] [string match {None: *} [lindex $l $h+2]] \
        [llength [lsearch -all -glob $l {| out18_4ma | \[Pullup\]*}]]
} -result {1 1 0}

# Why: the strength row gives the current and the nominal in mA and their share (4.6 / 4 = 1.150),
# with the run the current comes from.
test iv-1.4 {strength: I and nominal in mA, the share of nominal, the run} -body {
    set l [report $results $misses $strength r4]
    list [string match {## Strength (pulldown current at 0.4 V, typ*} [lindex $l [lsearch -glob $l {## Strength*}]]] \
        [expr {[lsearch -exact $l {| out18_4ma | 4.600 | 4.000 | 1.150 | out18_4ma/typ/iv_low_gnd |}] >= 0}]
} -result {1 1}

# Why: the share is I / nominal, not nominal / I: a weak driver (3 mA of 4 mA) reads 0.750.
test iv-1.5 {a weak driver reads a share under 1} -body {
    set l [report $results $misses [list [dict create cell w i 3e-3 nominal 4e-3 run w/typ/iv_low_gnd]] r5]
    expr {[lsearch -exact $l {| w | 3.000 | 4.000 | 0.750 | w/typ/iv_low_gnd |}] >= 0}
} -result 1

# ---------------------------------------------------------------------------------------------
# ::newt::report::unlisted: a miss is listed when a row keyed newt_clamp:spec:iv_left_out names
# "CELL [TABLE]" in its reason.
proc miss {cell table} { dict create cell $cell table $table points 100 worst 1.5 at 0.5 }
set pending {# signoff/pending (fabricated): the comment names in_pad [POWER Clamp] only here.
newt_clamp:spec:iv_left_out    out18_4ma [Pullup] left out: worst 1.234 at 2.5 V with 100 points
newt_clamp:spec:iv_tables      in_pad [GND Clamp] is named, but under another key
newt_clamp:spec:iv_left_out_x  out18_4ma [Pulldown] under a key that only starts like it
unbuilt:cell:out18_8ma         not built yet
}

# Why: a miss named in an iv_left_out row is listed; one named only in a comment, only under
# another key, or under a key that merely starts with iv_left_out is not; one named nowhere is
# not either. Those are returned, in the order given.
test unlisted-1.1 {only an iv_left_out row's naming counts} -body {
    set m [list [miss out18_4ma Pullup] [miss in_pad {POWER Clamp}] [miss in_pad {GND Clamp}] \
        [miss out18_4ma Pulldown] [miss out33_8ma Pullup]]
    lmap x [::newt::report::unlisted $m $pending] { list [dict get $x cell] [dict get $x table] }
} -result {{in_pad {POWER Clamp}} {in_pad {GND Clamp}} {out18_4ma Pulldown} {out33_8ma Pullup}}

# Why: the table is part of the name: out18_4ma [Pullup] listed does not list out18_4ma [Pulldown];
# and a row may name several misses.
test unlisted-1.2 {one row naming two misses lists both; the table must match} -body {
    set p "newt_clamp:spec:iv_left_out  in_pad \[GND Clamp\] and in_pad \[POWER Clamp\] left out\n"
    set m [list [miss in_pad {GND Clamp}] [miss in_pad {POWER Clamp}] [miss in_pad Pullup]]
    lmap x [::newt::report::unlisted $m $p] { list [dict get $x cell] [dict get $x table] }
} -result {{in_pad Pullup}}

# Why: no misses: nothing to list, whatever the pending text holds.
test unlisted-1.3 {no misses: none returned} -body {
    ::newt::report::unlisted {} $pending
} -result {}

# Why: a name must be named whole: "xin_pad [GND Clamp]" in a row is another cell's table and does
# not list in_pad's; the same row naming "in_pad [GND Clamp]" after it (or after a comma) does.
test unlisted-1.4 {a longer cell name that ends in the name does not count} -body {
    set m [list [miss in_pad {GND Clamp}]]
    list [llength [::newt::report::unlisted $m "newt_clamp:spec:iv_left_out  xin_pad \[GND Clamp\] left out\n"]] \
         [llength [::newt::report::unlisted $m "newt_clamp:spec:iv_left_out  xin_pad \[GND Clamp\],in_pad \[GND Clamp\]\n"]]
} -result {1 0}

file delete -force $tmp
cleanupTests
