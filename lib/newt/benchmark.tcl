# benchmark: what the adaptive choice of I-V points (lib/newt/sample.tcl) saves. For each table,
# the points the sampler chose against the least n of a uniform grid on the same fine sweep whose
# linear interpolation reaches the same worst error over the same columns. The error is the
# sampler's: |I_interp - I| / max(5 % of |I|, 1 uA), worst over every fine point of every column.
# This file computes and writes the figures; it runs no ngspice and reads no run files.
namespace eval ::newt::benchmark {}

# The fine indices of a uniform grid of N points on an axis of NFINE points: round(k (NFINE-1) /
# (N-1)) for k = 0..N-1, in integers so that a half rounds up exactly, as Tcl's round() does on
# positive numbers. The step is at least one fine point, so the indices are strictly ascending.
proc ::newt::benchmark::grid {nfine n} {
    if {![string is integer -strict $nfine] || $nfine < 2} {
        error "benchmark:0: a fine axis of '$nfine' points (at least 2 needed)"
    }
    if {![string is integer -strict $n] || $n < 2 || $n > $nfine} {
        error "benchmark:0: a uniform grid of '$n' points on $nfine fine points (2 to $nfine)"
    }
    set m [expr {$nfine - 1}]; set d [expr {$n - 1}]
    set idx {}
    for {set k 0} {$k < $n} {incr k} { lappend idx [expr {(2 * $k * $m + $d) / (2 * $d)}] }
    return $idx
}

# The columns checked against the axis V, and each fine point's allowance (A) per column, once:
# the grids tried on one table all share them. V must ascend strictly (a repeated or falling
# voltage gives a slope of Inf, NaN or the wrong sign, not a clear error), every current must be
# a number, and there must be a column: no column is nothing to judge, never a worst of 0.
proc ::newt::benchmark::Prep {v cols} {
    set n [llength $v]
    if {$n < 2} { error "benchmark:0: a fine axis of $n points (at least 2 needed)" }
    if {![llength $cols]} { error "benchmark:0: no current column on the axis" }
    set prev ""
    foreach x $v {
        if {![string is double -strict $x]} { error "benchmark:0: the axis holds '$x', not a voltage" }
        if {$prev ne "" && $x <= $prev} { error "benchmark:0: the axis does not ascend at $prev V, $x V" }
        set prev $x
    }
    set allows {}
    foreach y $cols {
        if {[llength $y] != $n} { error "benchmark:0: a column of [llength $y] points on an axis of $n" }
        foreach i $y {
            if {![string is double -strict $i]} { error "benchmark:0: a column holds '$i', not a current" }
        }
        # The same expression as ::newt::sample::allow, inlined: this is the inner loop's data.
        lappend allows [lmap i $y { expr {max($::newt::sample::rel * abs($i), $::newt::sample::floor)} }]
    }
    return $allows
}

# Worst ratio over the fine points strictly inside the grid's intervals (the grid's own points are
# table rows, as in ::newt::sample::interval_worst), every column: {WORST AT}, AT the fine index
# halfway along the interval that holds the worst. The interpolation and the ratio are written as
# sample.tcl writes them (|d| / a and |d / a| are the same IEEE number), so the two agree to the
# bit. Returns as soon as the worst passes STOP: a grid that fails needs no more than that. HINT, a
# fine index, names the interval to try first: where the last grid failed, the next one most
# likely fails too, so a failing grid is found in one interval instead of a whole scan.
proc ::newt::benchmark::Worst {v cols allows idx stop {hint -1}} {
    set w 0.0; set at -1
    set last [expr {[llength $idx] - 2}]
    set order {}
    if {$hint >= 0} { lappend order [lsearch -bisect -integer $idx $hint] }
    for {set j 0} {$j <= $last} {incr j} { lappend order $j }
    set done {}
    foreach j $order {
        if {[dict exists $done $j]} continue
        dict set done $j 1
        if {$j < 0 || $j > $last} continue
        set a [lindex $idx $j]; set b [lindex $idx $j+1]
        set a1 [expr {$a + 1}]; set b1 [expr {$b - 1}]
        if {$a1 > $b1} continue
        set va [lindex $v $a]; set vb [lindex $v $b]
        set vs [lrange $v $a1 $b1]
        set w0 $w
        foreach y $cols al $allows {
            set ya [lindex $y $a]
            set s [expr {([lindex $y $b] - $ya) / ($vb - $va)}]
            set nw [expr {-$w}]
            foreach x $vs yk [lrange $y $a1 $b1] ak [lrange $al $a1 $b1] {
                set r [expr {($ya + $s * ($x - $va) - $yk) / $ak}]
                if {$r > $w} { set w $r; set nw [expr {-$r}] } elseif {$r < $nw} { set w [expr {-$r}]; set nw $r }
            }
        }
        if {$w > $w0} { set at [expr {($a + $b) / 2}] }
        if {$w > $stop} break
    }
    return [list $w $at]
}

# The worst ratio of linear interpolation through the uniform grid of N points on the fine axis V,
# over every column of COLS and every fine point.
proc ::newt::benchmark::uniform_worst {v cols n} {
    set allows [Prep $v $cols]
    return [lindex [Worst $v $cols $allows [grid [llength $v] $n] Inf] 0]
}

# The least N whose uniform grid has a worst ratio <= TARGET, and that worst: {N WORST}. The scan
# goes up from 2, one at a time, because the worst is not monotonic in N (a grid of more points
# can miss a knee that a grid of fewer lands on). N = the fine points leaves no point between
# rows (worst 0), so any TARGET >= 0 is met.
proc ::newt::benchmark::uniform_points {v cols target} {
    if {![string is double -strict $target] || !($target >= 0)} {
        error "benchmark:0: a target of '$target' (a ratio >= 0 needed)"
    }
    set allows [Prep $v $cols]
    set nfine [llength $v]
    set hint -1
    for {set n 2} {$n <= $nfine} {incr n} {
        set idx [grid $nfine $n]
        lassign [Worst $v $cols $allows $idx $target $hint] w at
        if {$w <= $target} {
            # Met: no early stop was taken, so W is the grid's whole worst.
            return [list $n $w]
        }
        set hint $at
    }
    # Not reached: the grid of every fine point has worst 0. Kept as an error, never a default.
    error "benchmark:0: no uniform grid of up to $nfine points met $target"
}

# One table's row: CELL, KEYWORD (Pulldown, Pullup, GND Clamp, POWER Clamp), the fine axis V and
# its columns COLS (typ, min, max). The adaptive points are the sampler's, started as
# ::newt::tables::model starts it: the ends and 0 V, which V must hold. The uniform grid is held
# to the sampler's worst; when the sampler missed (more than its limit of points needed), to the
# sampler's own target, and the row says adaptive "miss" with the worst at the limit and ratio "-".
proc ::newt::benchmark::table_row {cell keyword v cols} {
    # Checked here first: the sampler checks the column lengths but not that V ascends.
    Prep $v $cols
    set i0 [lsearch -exact -real $v 0.0]
    if {$i0 < 0} { error "benchmark:0: $cell \[$keyword\]: the axis has no 0 V point to start the sampler at" }
    set res [::newt::sample::greedy $v $cols [list $i0]]
    set row [dict create cell $cell table $keyword fine [llength $v]]
    switch -- [lindex $res 0] {
        ok {
            set na [llength [lindex $res 1]]
            set wa [lindex $res 2]
            lassign [uniform_points $v $cols $wa] nu wu
            dict set row adaptive $na
            dict set row adaptive_worst $wa
            dict set row uniform $nu
            dict set row uniform_worst $wu
            dict set row ratio [expr {double($nu) / $na}]
        }
        miss {
            lassign [uniform_points $v $cols $::newt::sample::target] nu wu
            dict set row adaptive miss
            dict set row adaptive_worst [lindex $res 2]
            dict set row uniform $nu
            dict set row uniform_worst $wu
            dict set row ratio -
        }
        default { error "benchmark:0: $cell \[$keyword\]: the sampler answered '[lindex $res 0]'" }
    }
    return $row
}

# The Markdown of the benchmark: what it is, one line per row of ROWS (table_row's dicts), and
# the cost of the I-V stage that made the columns: STARTS ngspice starts in SECONDS of wall time
# on CORES cores. Every figure comes from the arguments or from sample.tcl's own settings; the
# caller adds the run line (date, ngspice, commit).
# The pool's figures of runs IDS from their meta.tsv: {simulated N cached N user S system S}.
proc ::newt::benchmark::pool {ids} {
    set out [dict create simulated 0 cached 0 user 0.0 system 0.0]
    foreach id $ids {
        set f [::newt::pool::run_dir $id]/meta.tsv
        lassign [split [string trim [::newt::util::slurp $f]] \t] - - - how user system
        if {$how ni {simulated cached}} { error "[::newt::util::rel $f]:1: '$how' is neither simulated nor cached" }
        dict incr out $how
        dict set out user [expr {[dict get $out user] + $user}]
        dict set out system [expr {[dict get $out system] + $system}]
    }
    return $out
}

proc ::newt::benchmark::markdown {rows starts seconds cores {pool {}}} {
    if {![llength $rows]} { error "benchmark:0: no rows: nothing to report" }
    if {![string is integer -strict $starts] || $starts < 1} {
        error "benchmark:0: '$starts' ngspice starts (a count >= 1 needed)"
    }
    if {![string is double -strict $seconds] || !($seconds > 0)} {
        error "benchmark:0: a wall time of '$seconds' s (a time > 0 needed)"
    }
    if {![string is integer -strict $cores] || $cores < 1} {
        error "benchmark:0: '$cores' cores (a count >= 1 needed)"
    }
    set rel [format %g [expr {$::newt::sample::rel * 100}]]
    set floor [format %g [expr {$::newt::sample::floor * 1e6}]]
    set md "# I-V tables: adaptive points against a uniform grid\n\n"
    append md "For each table, the points the sampler chose (lib/newt/sample.tcl, greedy insertion from\n"
    append md "the ends and 0 V) against the least n of a uniform grid on the same fine sweep (of N fine\n"
    append md "points, the n at fine index round(k (N-1) / (n-1)), k = 0..n-1) whose linear interpolation\n"
    append md "reaches the same worst error over the same columns (typ, min, max). Error: |I_interp - I| /\n"
    append md "max($rel % of |I|, $floor uA), worst over every fine point of every column. n is found by\n"
    append md "trying n = 2, 3, ... in turn, since the worst is not monotonic in n. A table the sampler\n"
    append md "missed (more than $::newt::sample::limit points needed) is shown as \"miss\" with its worst at\n"
    append md "$::newt::sample::limit points, and its uniform grid is held to the sampler's target,\n"
    append md "$::newt::sample::target of the allowance.\n\n"
    append md "| cell | table | fine points (count) | adaptive points (count) | adaptive worst (ratio of the allowance) | uniform points (count) | uniform worst (ratio of the allowance) | uniform / adaptive (ratio of counts) |\n"
    append md "|---|---|---|---|---|---|---|---|\n"
    foreach r $rows {
        foreach k {cell table fine adaptive adaptive_worst uniform uniform_worst ratio} {
            if {![dict exists $r $k]} { error "benchmark:0: a row without $k: $r" }
        }
        set miss [expr {[dict get $r adaptive] eq "miss"}]
        # Not in expr: expr would read "4.60" back as the number 4.6.
        if {$miss} { set ratio - } else { set ratio [format %.2f [dict get $r ratio]] }
        set adaptive [expr {$miss ? "miss" : [format %d [dict get $r adaptive]]}]
        append md [format "| %s | \[%s\] | %d | %s | %.3f | %d | %.3f | %s |\n" \
            [dict get $r cell] [dict get $r table] [dict get $r fine] $adaptive \
            [dict get $r adaptive_worst] [dict get $r uniform] [dict get $r uniform_worst] $ratio]
    }
    append md [format "\nI-V stage: %d ngspice starts, %.1f s of wall time on %d cores.\n" $starts $seconds $cores]
    if {[llength $pool]} {
        foreach k {simulated cached user system} {
            if {![dict exists $pool $k]} { error "benchmark:0: the pool's figures lack $k" }
        }
        append md [format "The pool simulated %d runs and served %d from its cache; ngspice took %.1f s of user and %.1f s of system time (CPU seconds of the stage, from build/runs/manifest.tsv).\n" \
            [dict get $pool simulated] [dict get $pool cached] [dict get $pool user] [dict get $pool system]]
    }
    return $md
}
