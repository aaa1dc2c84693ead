package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]

close [file tempfile tmp newt_report]; file delete $tmp; file mkdir $tmp
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# Two results: a clamp table with its split figure, a driver table without one (its split "-").
set results [list \
    [dict create cell in_pad table {GND Clamp} corner min rows 41 points 90 worst 0.41234 at -0.31249 \
        split 0.10849 split_at -0.5 column in_pad/min/iv:off_gnd \
        runs {in_pad/min/iv:points_off in_pad/min/playback_off} \
        hist {80 5 3 1 0 1 0 0 0 0 0} misses {} split_hist {90 0 0 0 0 0 0 0 0 0 0} split_misses {}] \
    [dict create cell out18_4ma table Pulldown corner typ rows 12 points 61 worst 1.0766 at 1.23456 \
        column out18_4ma/typ/iv:low_gnd runs {out18_4ma/typ/iv:points_low out18_4ma/typ/playback_low} \
        hist {50 0 0 0 0 0 0 0 0 10 1} misses {{1.23456 1.0766}}]]
set misses [list [dict create cell out18_4ma table Pullup points 100 worst 1.2345 at 2.5]]
# 4.6 mA at 0.4 V against a nominal of 4 mA: 1.150 of nominal.
set strength [list [dict create cell out18_4ma i 4.6e-3 nominal 4e-3 run out18_4ma/typ/iv:low_gnd]]
set cells [lmap c {in_pad out18_4ma out33_8ma} {::newt::cells::read [file join $::newt::root tests cases $c.sp]}]
set corners [::newt::spec::corners [file join $::newt::root signoff newt_clamp.limits.toml]]
proc report {results misses strength name} {
    ::newt::report::iv $results $misses $strength $::cells $::corners $::tmp/$name.md
    split [slurp $::tmp/$name.md] \n
}

# Why: each playback result is one row with its figures to 3 decimals, its bias to 4, the split
# where a clamp table has one and "-" where it has none, and the runs that made it.
test iv-1.1 {one row per result, split or "-", the column run and the playback runs} -body {
    set l [report $results $misses $strength r1]
    list [expr {[lsearch -exact $l {| in_pad | [GND Clamp] | min | 41 | 90 | 0.412 | -0.3125 | 0.108 | in_pad/min/iv:off_gnd | in_pad/min/iv:points_off, in_pad/min/playback_off |}] >= 0}] \
         [expr {[lsearch -exact $l {| out18_4ma | [Pulldown] | typ | 12 | 61 | 1.077 | 1.2346 | - | out18_4ma/typ/iv:low_gnd | out18_4ma/typ/iv:points_low, out18_4ma/typ/playback_low |}] >= 0}]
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
        [expr {[lsearch -exact $l {| out18_4ma | 4.600 | 4.000 | 1.150 | out18_4ma/typ/iv:low_gnd |}] >= 0}]
} -result {1 1}

# Why: the share is I / nominal, not nominal / I: a weak driver (3 mA of 4 mA) reads 0.750.
test iv-1.5 {a weak driver reads a share under 1} -body {
    set l [report $results $misses [list [dict create cell w i 3e-3 nominal 4e-3 run w/typ/iv:low_gnd]] r5]
    expr {[lsearch -exact $l {| w | 3.000 | 4.000 | 0.750 | w/typ/iv:low_gnd |}] >= 0}
} -result 1

# Why (part 18): every point judged is counted once in its class; a class sums its tables; the
# clamps summed are counted once a state (from [GND Clamp]), each clamp alone from its split.
test hist-1.1 {the histogram table: classes, bins, totals} -body {
    set l [report $results $misses $strength h1]
    list [lsearch -inline -glob $l {| \[Pulldown\], its state summed |*}] \
        [lsearch -inline -glob $l {| \[GND Clamp\] + \[POWER Clamp\], off state summed |*}] \
        [lsearch -inline -glob $l {| \[GND Clamp\] alone, against its path |*}]
} -result {{| [Pulldown], its state summed | 50 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 10 | 1 | 61 |} {| [GND Clamp] + [POWER Clamp], off state summed | 80 | 5 | 3 | 1 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 90 |} {| [GND Clamp] alone, against its path | 90 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 90 |}}

# Why: every point over its allowance is listed by model, corner, table, point and ratio.
test hist-1.2 {the list of misses} -body {
    set l [report $results $misses $strength h2]
    lsearch -inline -all -glob $l {| out18_4ma | typ | \[Pulldown\]*}
} -result {{| out18_4ma | typ | [Pulldown] | 1.2346 | 1.077 |}}

# Why: the bins are [k/10, (k+1)/10), the last below 1 closed at 1, then one above 1: each edge
# just inside and just past.
test hist-1.3 {histogram: bin edges 0.1 and 1 from both sides} -body {
    ::newt::playback::histogram {0 0.0999 0.1 0.9999 1.0 1.0001 25}
} -result {2 1 0 0 0 0 0 0 0 2 2}

test hist-1.4 {histogram: a negative or garbled ratio fails} -body {
    list [catch {::newt::playback::histogram {0.5 -0.1}} m1] $m1 [catch {::newt::playback::histogram {x}} m2] $m2
} -result {1 {playback:0: ratio '-0.1' is not a number of 0 or more} 1 {playback:0: ratio 'x' is not a number of 0 or more}}

# Why (part 18): the 3.3 V cell's sweep beyond its devices' rated voltage is said to be
# extrapolation, with the rating the kit's device name carries; the 1.8 V cells' too; and the
# corners' temperatures are within -40 to 125 C.
test extra-1.1 {extrapolation: ratings by device, beyond or not, and the temperatures} -body {
    set l [report $results $misses $strength e1]
    list [lsearch -inline -glob $l {| out33_8ma | 3.60 | 7.20 | sky130_fd_pr__nfet_g5v0d10v5 |*}] \
        [lsearch -inline -glob $l {| in_pad | 1.95 | 3.90 | sky130_fd_pr__diode_pw2nd_05v5 |*}] \
        [lsearch -inline -glob $l {| out18_4ma | 1.95 | 3.90 | sky130_fd_pr__nfet_01v8 |*}] \
        [llength [lsearch -all -glob $l {lies within -40 to 125 C.}]]
} -result {{| out33_8ma | 3.60 | 7.20 | sky130_fd_pr__nfet_g5v0d10v5 | gate 5.0 V, drain 10.5 V | yes (gate) |} {| in_pad | 1.95 | 3.90 | sky130_fd_pr__diode_pw2nd_05v5 | junction 5.5 V | no |} {| out18_4ma | 1.95 | 3.90 | sky130_fd_pr__nfet_01v8 | device 1.8 V | yes (device) |} 1}

test extra-1.2 {rating: names without a voltage class give none} -body {
    list [::newt::report::rating sky130_fd_pr__res_generic_po] [::newt::report::rating sky130_fd_pr__pfet_g5v0d10v5]
} -result {{} {gate 5.0 drain 10.5}}

file delete -force $tmp
cleanupTests
