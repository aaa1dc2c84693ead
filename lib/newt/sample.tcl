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
# Returns {ok INDICES WORST} or {miss POINTS WORST V_AT_WORST}: WORST is the worst ratio over the
# fine points with the points chosen (at the limit, for a miss).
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
        if {[llength $pts] >= $maxpts} { return [list miss [llength $pts] $w [lindex $v $k]] }
        lappend pts $k
        set pts [lsort -integer $pts]
        dict set iw $wa [list $k {*}[interval_worst $v $cols $wa $k]]
        dict set iw $k [list $b {*}[interval_worst $v $cols $k $b]]
    }
}
