# Tests of lib/newt/benchmark.tcl: the worst error of a uniform grid, the least uniform grid that
# meets a target, one table's row and the Markdown. No ngspice, nothing read from build/: the
# columns are built here.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]
# Until the loader lists benchmark, it is sourced here; once it does, not twice.
if {![namespace exists ::newt::benchmark]} {
    source [file join $::newt::libdir benchmark.tcl]
}

# Ratios worked by hand come out within a few ulp of the figure; 1e-9 is far below any step here.
set eps 1e-9
proc near {x want} { expr {abs($x - $want) <= $::eps * max(1.0, abs($want))} }

# A parabola I = c + a V^2 on V = 0, 0.1, ..., 2.0 V (21 fine points, dv = 0.1 V). With c = 1 uA
# and a <= 4 uA/V^2, |I| <= 17 uA, so 5 % of |I| <= 0.85 uA and every allowance is the 1 uA floor.
# A chord across m fine steps is off by a (j dv)((m - j) dv) at the j-th point inside: at the
# middle, a (m dv)^2 / 4 for even m, a dv^2 (m^2 - 1) / 4 for odd m. With a = 4 uA/V^2 that is a
# ratio of 0.01 m^2 (m even) or 0.01 (m^2 - 1) (m odd); the widest gap decides:
#   n = 2: {0 20}, m = 20: 4.00        n = 3: {0 10 20}, m = 10: 1.00
#   n = 4: {0 7 13 20} (6.67 -> 7, 13.33 -> 13), m = 7: 0.48, m = 6: 0.36 -> 0.48
#   n = 5: {0 5 10 15 20}, m = 5: 0.24
# so at target 0.5 the least n is 4. With a = 1 uA/V^2 every ratio is a quarter: n = 2 gives 1.00,
# n = 3 gives 0.25, and the least n at 0.5 is 3.
proc parabola {a} {
    set v {}; set y {}
    for {set i 0} {$i <= 20} {incr i} {
        set x [expr {$i * 0.1}]
        lappend v $x; lappend y [expr {1e-6 + $a * $x * $x}]
    }
    return [list $v $y]
}
lassign [parabola 4e-6] V A
lassign [parabola 1e-6] - B

# Why: the grid is the one the brief names, round(k (N-1) / (n-1)), worked above for n = 4; n = N
# is every fine point.
test benchmark-1.1 {grid: 4 of 21 points is 0 7 13 20; 21 of 21 is every point} -body {
    list [::newt::benchmark::grid 21 4] [expr {[::newt::benchmark::grid 21 21] eq [lsearch -all [lrepeat 21 x] x]}]
} -result {{0 7 13 20} 1}

# Why: the hand-worked figures above, one per grid, before any search relies on them.
test benchmark-1.2 {uniform_worst on a = 4 uA/V^2: 4.00, 1.00, 0.48, 0.24 for n = 2..5} -body {
    lmap n {2 3 4 5} want {4.0 1.0 0.48 0.24} { near [::newt::benchmark::uniform_worst $V [list $A] $n] $want }
} -result {1 1 1 1}

# Why: the least n at 0.5 is 4 (worked above), and n - 1 = 3 must fail, else 4 is not the least.
test benchmark-1.3 {uniform_points at 0.5: n = 4 at 0.48, and n = 3 fails at 1.00} -body {
    lassign [::newt::benchmark::uniform_points $V [list $A] 0.5] n w
    list $n [near $w 0.48] [expr {[::newt::benchmark::uniform_worst $V [list $A] 3] > 0.5}]
} -result {4 1 1}

# Why: the target is met at equality (worst <= target) and missed just below it: at 4's own worst
# the answer is 4; a hair below, 4 fails and the answer is 5 (0.24).
test benchmark-1.4 {target just met at n = 4, just missed so n = 5} -body {
    set w4 [::newt::benchmark::uniform_worst $V [list $A] 4]
    set met [::newt::benchmark::uniform_points $V [list $A] $w4]
    lassign [::newt::benchmark::uniform_points $V [list $A] [expr {$w4 * (1 - $eps)}]] n5 w5
    list [expr {$met eq [list 4 $w4]}] $n5 [near $w5 0.24]
} -result {1 5 1}

# Why: n = N leaves no fine point between rows, so a target of 0 is met there and nowhere before
# (the parabola is curved everywhere).
test benchmark-1.5 {target 0 on a curve: n = N with worst 0} -body {
    ::newt::benchmark::uniform_points $V [list $A] 0
} -result {21 0.0}

# A kink: I = 1 uA * |V - 4 V| on V = 0, 1, ..., 8 V (9 points), all at the 1 uA floor. Grids:
#   n = 2: {0 8}, the chord is 4 uA at 4 V against 0: 4.0
#   n = 3: {0 4 8} lands on the kink: linear between, ~0
#   n = 4: {0 3 5 8} (2.67 -> 3, 5.33 -> 5) steps over it: 1 uA at 4 V: 1.0
#   n = 5: {0 2 4 6 8} lands on it again: ~0
# Why: the worst is not monotonic in n. At 0.5 the least is 3 although 4 fails; a search that
# went down from N and stopped at the first failure would answer 5.
test benchmark-2.1 {non-monotonic: n = 3 meets, n = 4 fails, the scan answers 3} -body {
    set v {0.0 1.0 2.0 3.0 4.0 5.0 6.0 7.0 8.0}
    set y [lmap x $v { expr {1e-6 * abs($x - 4.0)} }]
    lassign [::newt::benchmark::uniform_points $v [list $y] 0.5] n w
    list $n [expr {$w < $eps}] \
        [lmap k {2 3 4 5} { format %.6f [::newt::benchmark::uniform_worst $v [list $y] $k] }]
} -result {3 1 {4.000000 0.000000 1.000000 0.000000}}

# Why: the worst column decides, whatever the order of the columns: a = 4 uA/V^2 needs 4 points,
# a = 1 uA/V^2 alone needs 3 (worked above); together, in either order, 4 at 0.48.
test benchmark-3.1 {two columns of unequal error, both orders: the worse decides} -body {
    set ab [::newt::benchmark::uniform_points $V [list $A $B] 0.5]
    set ba [::newt::benchmark::uniform_points $V [list $B $A] 0.5]
    set b [::newt::benchmark::uniform_points $V [list $B] 0.5]
    list [lindex $ab 0] [near [lindex $ab 1] 0.48] [expr {$ab eq $ba}] \
        [lindex $b 0] [near [lindex $b 1] 0.25] \
        [near [::newt::benchmark::uniform_worst $V [list $B $A] 3] 1.0]
} -result {4 1 1 3 1 1}

# Three clamp-like columns (a knee with series R per corner, at different voltages) on V = -1 V ..
# 2 V in 10 mV (301 points, 0 V at index 100).
proc knees {} {
    set v {}
    for {set i 0} {$i <= 300} {incr i} { lappend v [expr {($i - 100) * 0.01}] }
    set cols [lmap {vt r vk} {0.0259 20.0 0.65 0.0235 25.0 0.70 0.0285 16.0 0.60} {
        lmap x $v { expr {-$vt * log(1 + exp((-$x - $vk) / $vt)) / $r + $vt * log(1 + exp(($x - 1.2 - $vk) / $vt)) / $r} }
    }]
    return [list $v $cols]
}

# Why: the benchmark's figure must be the sampler's own (sample::interval_worst over the grid's
# intervals), to the bit, else adaptive and uniform are not compared like for like.
test benchmark-4.1 {uniform_worst equals the worst of sample::interval_worst over the grid} -body {
    lassign [knees] v cols
    lmap n {2 7 40 151} {
        set idx [::newt::benchmark::grid [llength $v] $n]
        set w 0.0
        foreach a [lrange $idx 0 end-1] b [lrange $idx 1 end] {
            set r [lindex [::newt::sample::interval_worst $v $cols $a $b] 0]
            if {$r > $w} { set w $r }
        }
        expr {$w == [::newt::benchmark::uniform_worst $v $cols $n]}
    }
} -result {1 1 1 1}

# Why: uniform_points stops early on a failing grid and tries first where the last one failed;
# its answer must still be the first n of a plain scan with uniform_worst.
test benchmark-4.2 {uniform_points agrees with a plain scan of uniform_worst} -body {
    lassign [knees] v cols
    set got [::newt::benchmark::uniform_points $v $cols 0.5]
    for {set n 2} {[set w [::newt::benchmark::uniform_worst $v $cols $n]] > 0.5} {incr n} {}
    list [expr {$got eq [list $n $w]}] [expr {$n > 2}]
} -result {1 1}

# Garbled inputs: each must fail with an error, never give a worst of 0 or a grid.
# Why: a column that doesn't fit the axis.
test benchmark-5.1 {a column shorter than the axis fails} -body {
    ::newt::benchmark::uniform_worst $V [list $A [lrange $B 0 end-1]] 3
} -returnCodes error -result {benchmark:0: a column of 20 points on an axis of 21}

# Why: n below 2 has no interval, n above N repeats fine points, n not a count is garbled.
test benchmark-5.2 {n out of range or not a count fails} -body {
    lmap n {1 22 3.5 x} { catch {::newt::benchmark::uniform_worst $V [list $A] $n} }
} -result {1 1 1 1}
test benchmark-5.3 {n = N + 1 names the range} -body {
    ::newt::benchmark::uniform_worst $V [list $A] 22
} -returnCodes error -result {benchmark:0: a uniform grid of '22' points on 21 fine points (2 to 21)}

# Why: an empty axis or no column is nothing to judge; it must not read as a worst of 0.
test benchmark-5.4 {an empty axis fails} -body {
    ::newt::benchmark::uniform_points {} [list {}] 0.5
} -returnCodes error -result {benchmark:0: a fine axis of 0 points (at least 2 needed)}
test benchmark-5.5 {no column fails} -body {
    ::newt::benchmark::uniform_worst $V {} 3
} -returnCodes error -result {benchmark:0: no current column on the axis}

# Why: a repeated or falling voltage gives a slope of Inf or of the wrong sign, not an error, so
# the axis is checked; a current that is not a number is garbled too.
test benchmark-5.6 {an axis that does not ascend fails} -body {
    ::newt::benchmark::uniform_worst {0.0 0.1 0.1 0.3} [list {1 2 3 4}] 2
} -returnCodes error -result {benchmark:0: the axis does not ascend at 0.1 V, 0.1 V}
test benchmark-5.7 {a current that is not a number fails} -body {
    ::newt::benchmark::uniform_worst {0.0 0.1 0.2} [list {1e-3 nan? 3e-3}] 2
} -returnCodes error -result {benchmark:0: a column holds 'nan?', not a current}

# Why: a target below 0 can't be met (not even by n = N) and a word is not a target.
test benchmark-5.8 {a negative or non-numeric target fails} -body {
    lmap t {-0.1 x} { catch {::newt::benchmark::uniform_points $V [list $A] $t} }
} -result {1 1}

# The zigzag of tests/sample.test (its sample-3.2): V = -1 V .. 2 V in 10 mV, 1 A and 2 A at
# kinks every third point, 1.5 A at the ends. 98 kinks need 101 points: the sampler misses.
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
    return [list $v $y]
}

# Why: a row is the sampler's count and worst against uniform_points held to that same worst,
# started at 0 V as tables.tcl starts the sampler.
test benchmark-6.1 {table_row: adaptive from the sampler, uniform held to its worst} -body {
    lassign [knees] v cols
    set row [::newt::benchmark::table_row in_pad {GND Clamp} $v $cols]
    lassign [::newt::sample::greedy $v $cols {100}] st idx wa
    lassign [::newt::benchmark::uniform_points $v $cols $wa] nu wu
    list [lsort [dict keys $row]] [dict get $row cell] [dict get $row table] [dict get $row fine] \
        [expr {[dict get $row adaptive] == [llength $idx]}] [expr {[dict get $row adaptive_worst] == $wa}] \
        [expr {[dict get $row uniform] == $nu && [dict get $row uniform_worst] == $wu}] \
        [expr {[dict get $row ratio] == double($nu) / [llength $idx]}]
} -result {{adaptive adaptive_worst cell fine ratio table uniform uniform_worst} in_pad {GND Clamp} 301 1 1 1 1}

# Why: a table the sampler missed says "miss" with its worst (past 0.5), and its uniform grid is
# held to the sampler's target, 0.5; there is no count to divide by, so no ratio.
test benchmark-6.2 {table_row: a miss says so, the uniform grid is held to 0.5} -body {
    lassign [zigzag 98] v y
    set row [::newt::benchmark::table_row zig Pulldown $v [list $y]]
    list [dict get $row adaptive] [expr {[dict get $row adaptive_worst] > 0.5}] \
        [expr {[dict get $row uniform_worst] <= 0.5}] [dict get $row ratio] \
        [expr {[dict get $row uniform] == [lindex [::newt::benchmark::uniform_points $v [list $y] 0.5] 0]}]
} -result {miss 1 1 - 1}

# Why: the sampler starts at 0 V; an axis without it can't be run as tables.tcl runs it.
test benchmark-6.3 {table_row: an axis without 0 V fails} -body {
    ::newt::benchmark::table_row p Pullup {0.1 0.2 0.3} [list {1e-3 2e-3 4e-3}]
} -returnCodes error -result {benchmark:0: p [Pullup]: the axis has no 0 V point to start the sampler at}

# Rows as table_row gives them, one met and one missed; the figures are made up for the layout.
set rows [list \
    [dict create cell out18_4ma table Pulldown fine 5851 adaptive 27 adaptive_worst 0.4731 \
        uniform 412 uniform_worst 0.4702 ratio [expr {412 / 27.0}]] \
    [dict create cell in_pad table {GND Clamp} fine 5851 adaptive miss adaptive_worst 0.8123 \
        uniform 2925 uniform_worst 0.4990 ratio -]]

# Why: every row appears, with its table keyword in IBIS brackets, and the cost line with the
# starts, seconds and cores given.
test benchmark-7.1 {markdown: every row and the starts/seconds line} -body {
    set md [::newt::benchmark::markdown $rows 24 31.4 8]
    list [expr {[string first "| out18_4ma | \[Pulldown\] | 5851 | 27 | 0.473 | 412 | 0.470 | 15.26 |" $md] >= 0}] \
        [expr {[string first "| in_pad | \[GND Clamp\] | 5851 | miss | 0.812 | 2925 | 0.499 | - |" $md] >= 0}] \
        [expr {[string first "I-V stage: 24 ngspice starts, 31.4 s of wall time on 8 cores." $md] >= 0}] \
        [regexp -all -line {^\| (out18_4ma|in_pad) \|} $md]
} -result {1 1 1 2}

# Why: a row that lacks a figure, no rows, or a count that is not a count must fail, never print
# a blank or a zero.
test benchmark-7.2 {markdown: a row without uniform fails} -body {
    ::newt::benchmark::markdown [list [dict remove [lindex $rows 0] uniform]] 24 31.4 8
} -returnCodes error -match glob -result {benchmark:0: a row without uniform: *}
# Why: the pool's figures of the stage are printed as given; a set without one fails.
test benchmark-7.4 {markdown: the pool's simulated, cached and CPU seconds} -body {
    set md [::newt::benchmark::markdown $rows 24 31.4 8 {simulated 14 cached 1 user 301.26 system 9.1}]
    list [expr {[string first "The pool simulated 14 runs and served 1 from its cache; ngspice took 301.3 s of user and 9.1 s of system time" $md] >= 0}] \
        [catch {::newt::benchmark::markdown $rows 24 31.4 8 {simulated 14 cached 1 user 301.26}} m] $m
} -result {1 1 {benchmark:0: the pool's figures lack system}}

test benchmark-7.3 {markdown: no rows, or starts, seconds or cores garbled, fails} -body {
    list [catch {::newt::benchmark::markdown {} 24 31.4 8}] \
        [catch {::newt::benchmark::markdown $rows x 31.4 8}] \
        [catch {::newt::benchmark::markdown $rows 24 {} 8}] \
        [catch {::newt::benchmark::markdown $rows 24 31.4 0}]
} -result {1 1 1 1}

cleanupTests
