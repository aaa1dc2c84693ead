package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]

# made-up clamp tables
# The axis runs -1..2 V in 10 mV steps (0 V at index 100) and Vcc is 1.0 V, so pad point q reads
# [GND Clamp] at index q and [POWER Clamp] at index 300 - q. Every current is a few microamperes,
# so the 1 uA floor is the allowance and a bump of 0.45 uA is 0.45 of it.
set ax {vmax 1.0 dv 0.01 n 301 i0 100}
set v {}
for {set i 0} {$i <= 300} {incr i} { lappend v [expr {($i - 100) * 0.01}] }

# A column of zeros with BUMPS {index value ...} on single fine points.
proc bumps {n args} {
    set y [lrepeat $n 0.0]
    foreach {i value} $args { lset y $i $value }
    return $y
}

proc clamp {keyword y} {
    return [dict create keyword $keyword runs {typ x} v $::v i [dict create typ $y]]
}

# The rows of each result, in volts at two decimals, or the miss itself.
proc rows {results} {
    lmap res $results {
        if {[lindex $res 0] ne "ok"} { set res } else { lmap x [dict get [lindex $res 1] v] {format %.2f $x} }
    }
}

# Linear interpolation of rows XS, YS at X, written here apart from the sampler.
proc lin {xs ys x} {
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        if {$x >= $a - 1e-12 && $x <= $b + 1e-12} { return [expr {$ya + ($yb - $ya) * ($x - $a) / ($b - $a)}] }
    }
    error "lin: $x V is off the rows"
}

# Worst ratio of the two clamp tables summed in the off state, over every fine pad point of
# -Vcc..2Vcc, against the summed fine columns.
proc off_sum_worst {gnd power results vcc} {
    set g [lindex $results 0 1]; set p [lindex $results 1 1]
    set worst 0.0
    for {set q 0} {$q <= 300} {incr q} {
        set pad [expr {($q - 100) * 0.01}]
        set model [expr {[lin [dict get $g v] [dict get $g i typ] $pad] + [lin [dict get $p v] [dict get $p i typ] [expr {$vcc - $pad}]]}]
        set fine [expr {[lindex $gnd $q] + [lindex $power [expr {300 - $q}]]}]
        set worst [expr {max($worst, abs($model - $fine) / max(0.05 * abs($fine), 1e-6))}]
    }
    return $worst
}

# Why: each table alone is within half its allowance (0.45 and 0.40) on its three start rows, but
# both bumps sit at pad 0.6 V, where the sum is off by 0.85 of its allowance. [GND Clamp] errs
# most there, so it gets a row at V = 0.6 V, and then the sum is within half everywhere.
test sum-1.1 {a sum past half gets one row in the table that errs most, then passes} -body {
    set gnd [bumps 301 160 0.45e-6]
    set power [bumps 301 140 0.40e-6]
    set res [::newt::tables::joint [list [clamp {GND Clamp} $gnd] [clamp {POWER Clamp} $power]] typ $ax 1.0]
    list [rows $res] [expr {[off_sum_worst $gnd $power $res 1.0] <= 0.5}]
} -result {{{-1.00 0.00 0.60 2.00} {-1.00 0.00 2.00}} 1}

# Why: the same with the larger error in [POWER Clamp]: the row goes there, at V = Vcc - pad =
# 0.4 V of its own frame (not at 0.6 V, where a ground-relative reading would put it).
test sum-1.2 {the larger error in the Vcc-relative table: its row lands at Vcc - pad} -body {
    set gnd [bumps 301 160 0.40e-6]
    set power [bumps 301 140 0.45e-6]
    set res [::newt::tables::joint [list [clamp {GND Clamp} $gnd] [clamp {POWER Clamp} $power]] typ $ax 1.0]
    list [rows $res] [expr {[off_sum_worst $gnd $power $res 1.0] <= 0.5}]
} -result {{{-1.00 0.00 2.00} {-1.00 0.00 0.40 2.00}} 1}

# Why: bumps that do not meet at one pad voltage sum to no more than each alone, so no row is added.
test sum-1.3 {bumps at different pad voltages: no row added} -body {
    set res [::newt::tables::joint [list [clamp {GND Clamp} [bumps 301 160 0.45e-6]] \
        [clamp {POWER Clamp} [bumps 301 150 0.45e-6]]] typ $ax 1.0]
    rows $res
} -result {{-1.00 0.00 2.00} {-1.00 0.00 2.00}}

# the worst picks
# One sum of two terms over 4 pad points, fine values 0 so the allowance is 1 uA everywhere.
set zeros {{0.0 0.0 0.0 0.0}}
set pair {4 {{0 0 0 1} {1 0 0 1}}}

# Why: the sum's worst point is the greater summed error, wherever it stands.
test sum-2.1 {sum_worst: the greater error wins in both orders} -body {
    list [::newt::sample::sum_worst $pair [list $zeros $zeros] {{{0 0.2e-6 0 0.5e-6}} {{0 0.1e-6 0 0.2e-6}}}] \
         [::newt::sample::sum_worst $pair [list $zeros $zeros] {{{0 0.5e-6 0 0.2e-6}} {{0 0.2e-6 0 0.1e-6}}}]
} -result {{0.7 3} {0.7 1}}

# Why: errors of opposite sign cancel in the sum, as they do in the simulator.
test sum-2.2 {sum_worst: opposite errors cancel} -body {
    ::newt::sample::sum_worst $pair [list $zeros $zeros] {{{0 0.6e-6 0 0.3e-6}} {{0 -0.5e-6 0 0.1e-6}}}
} -result {0.4 3}

# Why: the row goes to the term of the larger error, in either table order, by magnitude.
test sum-2.3 {contributor: the larger magnitude wins in both orders} -body {
    list [lrange [::newt::sample::contributor $pair {{{0 0.2e-6 0 0}} {{0 -0.6e-6 0 0}}} 1] 1 2] \
         [lrange [::newt::sample::contributor $pair {{{0 -0.6e-6 0 0}} {{0 0.2e-6 0 0}}} 1] 1 2]
} -result {{1 1} {0 1}}

# the row limit
# The axis runs -1..2 V in 1 mV steps (0 V at index 1000), Vcc 1.0 V. [GND Clamp] zigzags
# between 1 uA and 2 uA at K kinks below 0 V, falls to 0 at index 400 and carries the 0.45 uA
# bump at pad 0.6 V, so alone it needs exactly K + 4 rows. [POWER Clamp] holds the 0.40 uA bump
# at V = 0.4 V. The sum adds the bump row to [GND Clamp].
proc zigzag_pair {kinks} {
    set n 3001
    set xs {}
    for {set i 0} {$i < $n} {incr i} { lappend xs [expr {($i - 1000) * 0.001}] }
    set knots [dict create 0 1.5e-6 400 0.0 3000 0.0]
    for {set j 0} {$j < $kinks} {incr j} { dict set knots [expr {3 * $j + 2}] [expr {$j % 2 ? 2e-6 : 1e-6}] }
    set ks [lsort -integer [dict keys $knots]]
    set y {}
    foreach a [lrange $ks 0 end-1] b [lrange $ks 1 end] {
        set ya [dict get $knots $a]; set yb [dict get $knots $b]
        for {set i $a} {$i < $b} {incr i} { lappend y [expr {$ya + ($yb - $ya) * ($i - $a) / double($b - $a)}] }
    }
    lappend y 0.0
    lset y 1600 0.45e-6
    set gnd [dict create keyword {GND Clamp} runs {typ x} v $xs i [dict create typ $y]]
    set power [dict create keyword {POWER Clamp} runs {typ x} v $xs i [dict create typ [bumps $n 1400 0.40e-6]]]
    return [::newt::tables::joint [list $gnd $power] typ {vmax 1.0 dv 0.001 n 3001 i0 1000} 1.0]
}

# Why: 99 rows alone and one more for the sum is exactly the IBIS 3.2 limit of 100: written.
test sum-3.1 {99 rows alone plus the sum's row: 100 rows, ok} -body {
    set res [zigzag_pair 95]
    set g [lindex $res 0 1]
    list [lindex $res 0 0] [llength [dict get $g v]] [format %.3f [lindex [dict get $g v] end-1]] \
        [llength [dict get [lindex $res 1 1] v]]
} -result {ok 100 0.600 3}

# Why: 100 rows alone leave no room for the sum's row: [GND Clamp] is a miss at 100 rows with the
# sum's error (0.85 at V = 0.6 V); [POWER Clamp] is kept as it was.
test sum-3.2 {100 rows alone plus the sum's row: a miss with the sum's error} -body {
    set res [zigzag_pair 96]
    lassign [lindex $res 0] state points worst at
    list $state $points [format %.6f $worst] [format %.3f $at] [lindex $res 1 0] [llength [dict get [lindex $res 1 1] v]]
} -result {miss 100 0.850000 0.600 ok 3}

# Why: a table that misses alone is left out, so its sum is not judged, and the other table of
# the sum keeps its own rows.
test sum-3.3 {101 rows alone: a miss with its own error, the other table kept} -body {
    set res [zigzag_pair 97]
    lassign [lindex $res 0] state points worst
    list $state $points [expr {$worst > 0.5}] [lindex $res 1 0] [llength [dict get [lindex $res 1 1] v]]
} -result {miss 100 1 ok 3}

# the sums of each state
# Why: each state sums what the simulator sums, [Pulldown] and the clamps in the low state,
# [Pullup] and the clamps in the high state. Pad -Vcc..2Vcc at 1.0 V reads the ground-relative
# tables from index 0 up and the Vcc-relative ones from index 300 down; at 0.8 V from 20 up and
# from 260 down, over 241 points.
test sum-4.1 {I/O: the terms of each state and corner} -body {
    ::newt::tables::sums {Pulldown Pullup {GND Clamp} {POWER Clamp}} {1.0 0.8} $ax
} -result {{off 0} {301 {{2 0 0 1} {3 0 300 -1}}} {low 0} {301 {{0 0 0 1} {2 0 0 1} {3 0 300 -1}}} {high 0} {301 {{1 0 300 -1} {2 0 0 1} {3 0 300 -1}}} {off 1} {241 {{2 1 20 1} {3 1 260 -1}}} {low 1} {241 {{0 1 20 1} {2 1 20 1} {3 1 260 -1}}} {high 1} {241 {{1 1 260 -1} {2 1 20 1} {3 1 260 -1}}}}

# Why: a state is judged only where playback plays it, on a table of its own. An Output cell has
# no off state and holds one driver table a state; an Input cell has the off state alone.
test sum-4.2 {Output: each state holds its driver table alone} -body {
    ::newt::tables::sums {Pulldown Pullup} {1.0} $ax
} -result {{low 0} {301 {{0 0 0 1}}} {high 0} {301 {{1 0 300 -1}}}}

test sum-4.3 {Input: the off state alone} -body {
    ::newt::tables::sums {{GND Clamp} {POWER Clamp}} {1.0} $ax
} -result {{off 0} {301 {{0 0 0 1} {1 0 300 -1}}}}

# garbled input
test sum-5.1 {a column one point short fails} -body {
    ::newt::sample::joint $v [list [list [list [bumps 301] [bumps 300]] 100]] {}
} -returnCodes error -result {sample:0: a column of 300 points on an axis of 301}

test sum-5.2 {a sum that reads past the axis fails} -body {
    ::newt::sample::joint $v [list [list [list [bumps 301]] 100]] {{302 {{0 0 0 1}}}}
} -returnCodes error -result {sample:0: a sum reads fine points 0..301 on an axis of 301}

test sum-5.3 {a sum that reads a column not given fails} -body {
    ::newt::sample::joint $v [list [list [list [bumps 301]] 100]] {{301 {{0 1 0 1}}}}
} -returnCodes error -result {sample:0: a sum reads column 1 of table 0, which is not given}

# Why: the two frames meet on fine points only when Vcc is a whole number of steps.
test sum-5.4 {a supply off the fine grid fails} -body {
    ::newt::tables::sums {{GND Clamp} {POWER Clamp}} {1.005} $ax
} -returnCodes error -result {tables:0: Vcc 1.005 V is not on the 0.01 V grid}

test sum-5.5 {a supply past the axis fails} -body {
    ::newt::tables::sums {{GND Clamp} {POWER Clamp}} {1.01} $ax
} -returnCodes error -result {tables:0: Vcc 1.01 V is past the axis' 1.0 V}

test sum-5.6 {tables on two axes fail} -body {
    ::newt::tables::joint [list [clamp {GND Clamp} [bumps 301]] \
        [dict create keyword {POWER Clamp} runs {typ x} v [lrange $v 1 end] i {typ {}}]] typ $ax 1.0
} -returnCodes error -result {tables:0: [POWER Clamp] is not on the axis of the other tables}

cleanupTests
