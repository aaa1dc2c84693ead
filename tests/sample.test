# Tests of lib/newt/sample.tcl: the allowance, the worst pick and the greedy choice of I-V points
# (architecture part 6.4). No ngspice: the columns are built here.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]

# 5 %, 1 mA and 1 uA have no exact binary form, so a ratio "exactly 1" comes out 1 +- a few ulp:
# the just-inside cases compare with 1 + 1e-12, far below the 2 % step to the just-past cases.
set eps 1e-12

# Why: the 5 % limit itself at 1 mA: 5.0 % is inside, 5.1 % is past (architecture part 12).
test sample-1.1 {allowance at 1 mA: 5.0 % inside, 5.1 % past} -body {
    list [expr {[::newt::sample::ratio 1.050e-3 1e-3] <= 1 + $eps}] \
         [expr {[::newt::sample::ratio 1.051e-3 1e-3] > 1 + $eps}] \
         [expr {[::newt::sample::ratio 0.950e-3 1e-3] <= 1 + $eps}] \
         [expr {[::newt::sample::ratio 0.949e-3 1e-3] > 1 + $eps}]
} -result {1 1 1 1}

# Why: at 10 nA 5 % is 0.5 nA, so the 1 uA floor rules: 1.0 uA inside, 1.1 uA past.
test sample-1.2 {allowance at 10 nA: the 1 uA floor, 1.0 uA inside, 1.1 uA past} -body {
    list [expr {[::newt::sample::ratio [expr {10e-9 + 1.0e-6}] 10e-9] <= 1 + $eps}] \
         [expr {[::newt::sample::ratio [expr {10e-9 + 1.1e-6}] 10e-9] > 1 + $eps}] \
         [expr {[::newt::sample::ratio [expr {10e-9 - 1.0e-6}] 10e-9] <= 1 + $eps}] \
         [expr {[::newt::sample::allow 10e-9] == 1e-6}]
} -result {1 1 1 1}

# Why: a worst pick must not depend on the order of its items.
test sample-2.1 {worst: the greater ratio wins in both orders} -body {
    list [::newt::sample::worst {{0.2 a} {0.9 b}}] [::newt::sample::worst {{0.9 b} {0.2 a}}]
} -result {{0.9 b} {0.9 b}}

# Why: on a tie the first item is kept, as the proc says (a report names one place, stably).
test sample-2.2 {worst: a tie keeps the first item} -body {
    ::newt::sample::worst {{0.9 a} {0.9 b} {0.2 c}}
} -result {0.9 a}

# Why: nothing to pick from is an error, never a default.
test sample-2.3 {worst: an empty list fails} -body {
    ::newt::sample::worst {}
} -returnCodes error -result {sample:0: no items to pick the worst of}

# A zigzag on the fine axis V = (i - 100) * 0.01 V, i = 0..300 (0 V at i = 100): values 1 A and
# 2 A alternate at the kinks i = 2, 5, 8, ... (never 0 V), 1.5 A at both ends, linear between. Its
# exact form needs the ends, 0 V and every kink. The current never nears 0, so a missing kink is
# off by 1 A against an allowance of 0.05-0.1 A: no kink can be left out.
proc zigzag {nkinks} {
    set n 301
    set knots [dict create 0 1.5 300 1.5]
    for {set j 0} {$j < $nkinks} {incr j} { dict set knots [expr {3 * $j + 2}] [expr {$j % 2 ? 2.0 : 1.0}] }
    set ks [lsort -integer [dict keys $knots]]
    set v {}; set y {}
    for {set i 0} {$i < $n} {incr i} {
        lappend v [expr {($i - 100) * 0.01}]
        foreach a [lrange $ks 0 end-1] b [lrange $ks 1 end] {
            if {$i >= $a && $i <= $b} {
                set ya [dict get $knots $a]; set yb [dict get $knots $b]
                lappend y [expr {$ya + ($yb - $ya) * ($i - $a) / double($b - $a)}]
                break
            }
        }
    }
    return [list $v $y [lsort -integer [concat $ks 100]]]
}

# Why: 100 points is the IBIS 3.2 limit; a table needing exactly 100 must be written.
test sample-3.1 {greedy: a zigzag needing exactly 100 points gives ok with those 100} -body {
    lassign [zigzag 97] v y want
    lassign [::newt::sample::greedy $v [list $y $y $y] {100}] st idx w
    # Exact up to rounding: the worst ratio left is ~1e-13, not 0.
    list $st [llength $want] [llength $idx] [expr {$idx eq $want}] [expr {$w < 1e-9}]
} -result {ok 100 100 1 1}

# Why: one point past the limit is a miss, reported with the points used and its error.
test sample-3.2 {greedy: one more kink (101 needed) is a miss at 100 points, worst > 0.5} -body {
    lassign [zigzag 98] v y
    lassign [::newt::sample::greedy $v [list $y] {100}] st np w at
    list $st $np [expr {$w > 0.5}] [expr {$at >= -1.0 && $at <= 2.0}]
} -result {miss 100 1 1}

# Why: a column that doesn't fit the axis is garbled input and must fail.
test sample-3.3 {greedy: a column of the wrong length fails} -body {
    lassign [zigzag 5] v y
    ::newt::sample::greedy $v [list $y [lrange $y 0 end-1]] {100}
} -returnCodes error -result {sample:0: a column of 300 points on an axis of 301}

# Three columns (typ, min, max) with knees at different voltages and a diode-like exponential, so
# no one column's points suit the others; checked here by our own interpolation over the points
# chosen, every fine point of every column within half its allowance.
test sample-4.1 {greedy chooses over all columns jointly: each within half its allowance} -body {
    set v {}; set c1 {}; set c2 {}; set c3 {}
    for {set i 0} {$i <= 300} {incr i} {
        set x [expr {($i - 100) * 0.01}]
        lappend v $x
        lappend c1 [expr {$x > 0.37 ? 0.2 * ($x - 0.37) : 0.0}]
        lappend c2 [expr {$x < -0.53 ? 0.5 * ($x + 0.53) : ($x > 1.41 ? 0.05 * ($x - 1.41) : 1e-7 * $x)}]
        lappend c3 [expr {1e-3 * (exp(($x - 1.0) / 0.1) - exp(-10.0))}]
    }
    lassign [::newt::sample::greedy $v [list $c1 $c2 $c3] {100}] st idx
    set bad {}
    foreach col [list $c1 $c2 $c3] name {c1 c2 c3} {
        foreach a [lrange $idx 0 end-1] b [lrange $idx 1 end] {
            set va [lindex $v $a]; set vb [lindex $v $b]; set ya [lindex $col $a]; set yb [lindex $col $b]
            for {set k $a} {$k <= $b} {incr k} {
                set yi [expr {$ya + ($yb - $ya) * ([lindex $v $k] - $va) / ($vb - $va)}]
                set yk [lindex $col $k]
                if {abs($yi - $yk) > 0.5 * max(0.05 * abs($yk), 1e-6) * (1 + $eps)} { lappend bad "$name $k" }
            }
        }
    }
    # Each column's knees (fine indices 137, 47, 241) are among the points.
    list $st [expr {[llength $idx] <= 100}] $bad [lmap k {137 47 241} {expr {$k in $idx}}]
} -result {ok 1 {} {1 1 1}}

# Why: the interpolation inside an interval, off the grid (unequal spacing, the point not at the
# middle) and in the last interval of the table, on values that all differ. Worked by hand:
#   at 2.15 V between (1.3 V, 7 mA) and (2.9 V, 19 mA): 7e-3 + 12e-3 * 0.85 / 1.6 = 13.375 mA;
#   the point's own 12 mA allows 0.6 mA, so the ratio is 1.375 / 0.6 = 2.291666...
test sample-5.1 {interval_worst: interpolated value inside the last interval, off the grid} -body {
    set v {-0.5 0.1 0.8 1.3 2.15 2.9}
    set y {1e-3 2e-3 4.5e-3 7e-3 12e-3 19e-3}
    lassign [::newt::sample::interval_worst $v [list $y] 3 5] r at
    list $at [expr {abs($r / (1.375 / 0.6) - 1) < 1e-9}]
} -result {4 1}

# Why: a pick is max or min; any other word is an error, never read as one of them.
test pick-2.1 {an unknown sense fails} -body {
    ::newt::sample::pick worst {{0.2 a} {0.9 b}}
} -returnCodes error -result {sample:0: no pick 'worst' (max, min)}

cleanupTests
