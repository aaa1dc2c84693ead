# sample: the adaptive choice of I-V table points (architecture part 6.4). From the fine sweep,
# start with the ends and 0 V and insert, one at a time, the fine point whose linear
# interpolation error, as a share of its allowance max(5 % of |I|, 1 uA) and taken over every
# column (typ, min, max share one V axis), is worst; stop when every fine point is within half its
# allowance. A table that needs more than the limit (100 rows, IBIS 3.2) is not written.
namespace eval ::newt::sample {
    variable rel 0.05       ;# 5 % of |I|
    variable floor 1e-6     ;# 1 uA
    variable target 0.5     ;# half the allowance, so playback between the points keeps margin
    variable limit 100      ;# IBIS 3.2: at most 100 rows in an I-V table
}

# The allowance of a current I (A): max(5 % of |I|, 1 uA).
proc ::newt::sample::allow {i} {
    variable rel; variable floor
    return [expr {max($rel * abs($i), $floor)}]
}

# Error as a share of the allowance of the reference current IREF.
proc ::newt::sample::ratio {imodel iref} {
    return [expr {abs($imodel - $iref) / [allow $iref]}]
}

# The worst of a list of {ratio where ...} items: the first item of greatest ratio.
proc ::newt::sample::worst {items} {
    if {![llength $items]} { error "sample:0: no items to pick the worst of" }
    return [pick max $items]
}

# The item of ITEMS {figure where ...} with the greatest figure when SENSE is max, the least when
# min; the first of equal ones. No items is an error: nothing to judge must fail, never default.
proc ::newt::sample::pick {sense items} {
    if {$sense ni {max min}} { error "sample:0: no pick '$sense' (max, min)" }
    if {![llength $items]} { error "sample:0: nothing to pick the $sense of" }
    set best [lindex $items 0]
    foreach it [lrange $items 1 end] {
        set f [lindex $it 0]; set b [lindex $best 0]
        if {($sense eq "max" && $f > $b) || ($sense eq "min" && $f < $b)} { set best $it }
    }
    return $best
}

# Worst {ratio index} over the fine points strictly inside interval (a, b).
proc ::newt::sample::interval_worst {v cols a b} {
    set w 0.0; set at -1
    set va [lindex $v $a]; set vb [lindex $v $b]
    foreach y $cols {
        set ya [lindex $y $a]; set yb [lindex $y $b]
        set s [expr {($yb - $ya) / ($vb - $va)}]
        for {set k [expr {$a + 1}]} {$k < $b} {incr k} {
            set yk [lindex $y $k]
            set r [ratio [expr {$ya + $s * ([lindex $v $k] - $va)}] $yk]
            if {$r > $w} { set w $r; set at $k }
        }
    }
    return [list $w $at]
}

# V: fine axis (ascending); COLS: list of current columns on it; START: indices always kept.
# Returns {ok INDICES WORST} or {miss POINTS WORST V_AT_WORST INDICES}: WORST is the worst ratio
# over the fine points with the points chosen (at the limit, for a miss, with those points).
proc ::newt::sample::greedy {v cols start {maxpts ""}} {
    variable target
    variable limit
    if {$maxpts eq ""} { set maxpts $limit }
    set n [llength $v]
    foreach y $cols {
        if {[llength $y] != $n} { error "sample:0: a column of [llength $y] points on an axis of $n" }
    }
    set pts [lsort -integer -unique [concat 0 [expr {$n - 1}] $start]]
    set iw {}
    foreach a [lrange $pts 0 end-1] b [lrange $pts 1 end] { dict set iw $a [list $b {*}[interval_worst $v $cols $a $b]] }
    while 1 {
        set wa -1; set w -1.0
        dict for {a e} $iw { if {[lindex $e 1] > $w} { set w [lindex $e 1]; set wa $a } }
        if {$w <= $target} { return [list ok $pts $w] }
        lassign [dict get $iw $wa] b r k
        if {[llength $pts] >= $maxpts} { return [list miss [llength $pts] $w [lindex $v $k] $pts] }
        lappend pts $k
        set pts [lsort -integer $pts]
        dict set iw $wa [list $k {*}[interval_worst $v $cols $wa $k]]
        dict set iw $k [list $b {*}[interval_worst $v $cols $k $b]]
    }
}

# Interpolated minus fine value at every fine point, for rows IDX of column Y on axis V.
proc ::newt::sample::residual {v y idx} {
    set out {}
    foreach a [lrange $idx 0 end-1] b [lrange $idx 1 end] {
        set va [lindex $v $a]; set vb [lindex $v $b]
        set ya [lindex $y $a]; set yb [lindex $y $b]
        set s [expr {($yb - $ya) / ($vb - $va)}]
        for {set k $a} {$k < $b} {incr k} {
            lappend out [expr {$ya + $s * ([lindex $v $k] - $va) - [lindex $y $k]}]
        }
    }
    lappend out 0.0
    return $out
}

# One sum is {COUNT TERMS}: COUNT pad points q = 0 .. COUNT-1, and each term {TABLE COLUMN BASE
# STEP} reads column COLUMN of table TABLE at fine index BASE + STEP * q. FINE and RESIDUAL hold,
# per table, its columns and their residuals. Returns the worst {ratio q} of the summed tables
# against the summed fine columns, the first of equal ones.
proc ::newt::sample::sum_worst {sum fine residual} {
    lassign $sum count terms
    set w -1.0; set at -1
    for {set q 0} {$q < $count} {incr q} {
        set y 0.0; set e 0.0
        foreach term $terms {
            lassign $term t c base step
            set j [expr {$base + $step * $q}]
            set y [expr {$y + [lindex $fine $t $c $j]}]
            set e [expr {$e + [lindex $residual $t $c $j]}]
        }
        set r [expr {abs($e) / [allow $y]}]
        if {$r > $w} { set w $r; set at $q }
    }
    return [list $w $at]
}

# The term of SUM whose residual is largest at pad point Q: {|residual| TABLE INDEX}.
proc ::newt::sample::contributor {sum residual q} {
    set items {}
    foreach term [lindex $sum 1] {
        lassign $term t c base step
        set j [expr {$base + $step * $q}]
        lappend items [list [expr {abs([lindex $residual $t $c $j])}] $t $j]
    }
    return [pick max $items]
}

# Greedy choice over several tables on one axis V, each table alone and each sum of SUMS (see
# sum_worst) within the target. TABLES is a list of {COLUMNS START}. Returns one result a table,
# as greedy gives it.
proc ::newt::sample::joint {v tables sums {maxpts ""}} {
    variable target
    variable limit
    if {$maxpts eq ""} { set maxpts $limit }
    set n [llength $v]

    # inputs
    set fine {}
    foreach table $tables {
        set cols [lindex $table 0]
        if {![llength $cols]} { error "sample:0: a table with no columns" }
        foreach y $cols {
            if {[llength $y] != $n} { error "sample:0: a column of [llength $y] points on an axis of $n" }
        }
        lappend fine $cols
    }
    foreach sum $sums {
        lassign $sum count terms
        if {![string is integer -strict $count] || $count < 1} { error "sample:0: a sum of $count points" }
        foreach term $terms {
            lassign $term t c base step
            if {![string is integer -strict $t] || $t < 0 || $t >= [llength $tables]
                || ![string is integer -strict $c] || $c < 0 || $c >= [llength [lindex $fine $t]]} {
                error "sample:0: a sum reads column $c of table $t, which is not given"
            }
            set last [expr {$base + $step * ($count - 1)}]
            if {min($base, $last) < 0 || max($base, $last) >= $n} {
                error "sample:0: a sum reads fine points $base..$last on an axis of $n"
            }
        }
    }

    # each table alone
    set results {}
    set residual {}
    foreach table $tables {
        set res [greedy $v [lindex $table 0] [lindex $table 1] $maxpts]
        lappend results $res
        if {[lindex $res 0] eq "ok"} {
            lappend residual [lmap y [lindex $table 0] {residual $v $y [lindex $res 1]}]
        } else {
            lappend residual {}
        }
    }

    # sums
    # a row that brings a sum within the target can move a table's own worst past it between its
    # new neighbours, so the table alone goes through greedy again after every row
    set worst [lrepeat [llength $sums] {}]
    set stale {}
    for {set s 0} {$s < [llength $sums]} {incr s} { lappend stale $s }
    while 1 {
        set items {}
        foreach s [lsort -integer -unique $stale] {
            set sum [lindex $sums $s]
            set live 1
            foreach term [lindex $sum 1] {
                if {[lindex $results [lindex $term 0] 0] ne "ok"} { set live 0 }
            }
            # a sum with a table left out is not judged
            if {$live} { lset worst $s [sum_worst $sum $fine $residual] } else { lset worst $s {} }
        }
        set stale {}
        set s -1
        foreach w $worst {
            incr s
            if {[llength $w]} { lappend items [list {*}$w $s] }
        }
        if {![llength $items]} break
        lassign [pick max $items] w q s
        if {$w <= $target} break

        set sum [lindex $sums $s]
        lassign [contributor $sum $residual $q] e t j
        set idx [lindex $results $t 1]
        if {[llength $idx] >= $maxpts} {
            lset results $t [list miss [llength $idx] $w [lindex $v $j] $idx]
        } else {
            set cols [lindex $fine $t]
            set res [greedy $v $cols [lsort -integer [concat $idx $j]] $maxpts]
            lset results $t $res
            if {[lindex $res 0] eq "ok"} {
                lset residual $t [lmap y $cols {residual $v $y [lindex $res 1]}]
            }
        }
        set k -1
        foreach other $sums {
            incr k
            if {$t in [lmap term [lindex $other 1] {lindex $term 0}]} { lappend stale $k }
        }
    }
    return $results
}
