# vt_measure: what is read off a V-t waveform (architecture part 7.5; design review R8). A
# waveform is PWL: a list T of times (s, strictly rising) and a list V of voltages (V), of equal
# length, at least two points. Between points it is linear; beyond its ends it holds its end
# values, as simulators hold a waveform's last value beyond its table. Crossing levels are
# fractions of the waveform's own settled levels, never of Vcc: a terminated load never reaches
# 20 % and 80 % of Vcc. A figure that can't be measured (no crossing, no settled end) is an error
# naming the waveform, never a default.
namespace eval ::newt::vtm {
    # Settling over the last 10 % of the window: the range there must be within max(0.2 % of the
    # waveform's whole swing, 0.5 mV). 0.2 %: a rising edge's hi level off by d moves its 20 % and
    # 80 % levels by 0.2 d and 0.8 d, so on a straight edge its 20-80 % time by d / swing of
    # itself, 0.2 % (a falling edge's lo likewise): a twenty-fifth of the 5 % allowance. 0.5 mV:
    # a flat or tiny swing would otherwise need an exact zero range; it is 0.03 % of 1.6 V (the
    # least Vcc of the spec), so it never loosens the check of a swing of 40 % of Vcc or more
    # (0.2 % of 0.64 V is 1.28 mV).
    variable settle_window 0.10
    variable settle_rel 0.002
    variable settle_floor 0.5e-3
    # The delay and slew allowance (architecture part 7.5): max(5 % of the figure, 2 ps).
    variable rel 0.05
    variable floor 2e-12
    # Threshold fractions of the own swing: 20 %, 50 %, 80 %.
    variable fractions {0.2 0.5 0.8}
}

# X as a finite double, or an error naming WHAT and the value: a waveform never holds text, NaN
# or Inf (ngspice writes nan for a failed point).
proc ::newt::vtm::num {x what {unit ""}} {
    if {[catch {expr {double($x)}} d] || $d != $d || abs($d) > 1.7976931348623157e308} {
        error "$what: '$x' is not a number[expr {$unit eq {} ? {} : " ($unit)"}]"
    }
    return $d
}

# T and V checked as a waveform: equal lengths, at least two points, numbers, times strictly
# rising. Returns {T V} as doubles. WHAT names the waveform in the error.
proc ::newt::vtm::check {t v what} {
    set n [llength $t]
    if {[llength $v] != $n} { error "$what: a waveform of $n times and [llength $v] values" }
    if {$n < 2} { error "$what: a waveform of $n points (at least 2 needed)" }
    set tt {}; set vv {}
    foreach a $t b $v {
        set a [num $a $what s]
        if {[llength $tt] && $a <= [lindex $tt end]} {
            error "$what: time does not rise at [lindex $tt end] s, $a s"
        }
        lappend tt $a
        lappend vv [num $b $what V]
    }
    return [list $tt $vv]
}

# The index k of the interval [t_k, t_k+1] holding X (T rising, t_0 <= X <= t_end): a bisection.
proc ::newt::vtm::find {t x} {
    set lo 0; set hi [expr {[llength $t] - 1}]
    while {$hi - $lo > 1} {
        set m [expr {($lo + $hi) / 2}]
        if {[lindex $t $m] <= $x} { set lo $m } else { set hi $m }
    }
    return $lo
}

# V at time X (s): linear between points; the first value before the first point and the last
# value after the last.
proc ::newt::vtm::at {t v x} {
    lassign [check $t $v vt_measure:0] t v
    return [At $t $v [num $x vt_measure:0 s]]
}

# `at` on a waveform already checked (T, V doubles, T rising) and a double X: the public procs
# check a waveform once, then measure it many times through these (a 10 ns run holds 10,001 points).
proc ::newt::vtm::At {t v x} {
    if {$x <= [lindex $t 0]} { return [lindex $v 0] }
    if {$x >= [lindex $t end]} { return [lindex $v end] }
    set k [find $t $x]
    set ta [lindex $t $k]; set tb [lindex $t $k+1]
    set va [lindex $v $k]; set vb [lindex $v $k+1]
    return [expr {$va + ($vb - $va) * ($x - $ta) / ($tb - $ta)}]
}

# The first time >= AFTER (s; default the first time) at which the waveform crosses LEVEL (V)
# going SENSE: rise (from below LEVEL to at-or-above it) or fall (from above to at-or-below),
# linearly interpolated inside the interval. No such crossing is an error naming WHAT.
proc ::newt::vtm::cross {t v level sense what {after ""}} {
    if {$sense ni {rise fall}} { error "$what: no crossing sense '$sense' (rise, fall)" }
    lassign [check $t $v $what] t v
    set level [num $level $what V]
    if {$after ne ""} { set after [num $after $what s] }
    return [Cross $t $v $level $sense $what $after]
}

# `cross` on a waveform already checked, LEVEL and AFTER doubles (AFTER "" for the first time).
proc ::newt::vtm::Cross {t v level sense what after} {
    if {$after eq ""} { set after [lindex $t 0] }
    set up [expr {$sense eq "rise"}]
    # Start at the interval holding AFTER: no crossing before it counts.
    set k0 [expr {$after <= [lindex $t 0] ? 0 : [find $t [expr {min($after, [lindex $t end])}]]}]
    set n [llength $t]
    for {set k $k0} {$k < $n - 1} {incr k} {
        set va [lindex $v $k]; set vb [lindex $v $k+1]
        if {$up ? ($va < $level && $vb >= $level) : ($va > $level && $vb <= $level)} {
            set ta [lindex $t $k]; set tb [lindex $t $k+1]
            set tc [expr {$ta + ($tb - $ta) * ($level - $va) / ($vb - $va)}]
            if {$tc >= $after} { return $tc }
        }
    }
    set how [expr {$up ? "rising" : "falling"}]
    set tail [expr {$after > [lindex $t 0] ? " after [format %.6g $after] s" : ""}]
    error "$what: never crosses [format %.6g $level] V $how$tail"
}

# The end level (V) of a waveform that has settled: over the last 10 % of its window its range
# is at most max(0.2 % of its whole swing, 0.5 mV). Else an error naming WHAT and the figures.
proc ::newt::vtm::settled {t v what} {
    lassign [check $t $v $what] t v
    return [Settled $t $v $what]
}

# `settled` on a waveform already checked.
proc ::newt::vtm::Settled {t v what} {
    variable settle_window; variable settle_rel; variable settle_floor
    set t0 [lindex $t 0]; set t1 [lindex $t end]
    set tw [expr {$t1 - $settle_window * ($t1 - $t0)}]
    # The window's values: the waveform at its start, then every point inside it.
    set w [list [At $t $v $tw]]
    foreach a $t b $v { if {$a > $tw} { lappend w $b } }
    set swing [expr {[tcl::mathfunc::max {*}$v] - [tcl::mathfunc::min {*}$v]}]
    set range [expr {[tcl::mathfunc::max {*}$w] - [tcl::mathfunc::min {*}$w]}]
    set lim [expr {max($settle_rel * $swing, $settle_floor)}]
    if {$range > $lim} {
        error [format "%s: not settled: %.4g mV over the last 10 %% of the window (from %.6g s),\
            more than %.4g mV (0.2 %% of the swing %.4g V, at least 0.5 mV)" \
            $what [expr {$range * 1e3}] $tw [expr {$lim * 1e3}] $swing]
    }
    return [lindex $v end]
}

# One edge of a waveform, SENSE rise or fall, against the input's 50 % time T_IN (s). Levels:
# rising, lo = the first value and hi = the settled end; falling, hi = the first value and lo =
# the settled end. Thresholds lo + 0.2/0.5/0.8 (hi - lo). Returns the dict
# {lo V hi V swing V t20 s t50 s t80 s delay s slew s}: delay = t50 - T_IN; slew is the 20-80 %
# time, from the first crossing of the level the edge meets first to the first crossing of the
# other after it. An end on the wrong side of the start is an error naming WHAT.
proc ::newt::vtm::edge {t v sense t_in what} {
    variable fractions
    if {$sense ni {rise fall}} { error "$what: no edge sense '$sense' (rise, fall)" }
    lassign [check $t $v $what] t v
    set t_in [num $t_in $what s]
    set first [lindex $v 0]
    set end [Settled $t $v $what]
    if {$sense eq "rise"} {
        if {!($end > $first)} {
            error [format "%s: a rising edge that ends at %.6g V, not above its start %.6g V" \
                $what $end $first]
        }
        set lo $first; set hi $end
    } else {
        if {!($end < $first)} {
            error [format "%s: a falling edge that ends at %.6g V, not below its start %.6g V" \
                $what $end $first]
        }
        set lo $end; set hi $first
    }
    return [Times $t $v $sense $t_in $lo $hi $what]
}

# The crossings of an edge, SENSE rise or fall, timed by the levels LO and HI (V) of a waveform
# that may be another's: thresholds lo + 0.2/0.5/0.8 (hi - lo), so two waveforms timed by one pair
# of levels show where they settle apart. A level the waveform never crosses is an error naming
# WHAT. Returns the dict edge does.
proc ::newt::vtm::times {t v sense t_in lo hi what} {
    if {$sense ni {rise fall}} { error "$what: no edge sense '$sense' (rise, fall)" }
    lassign [check $t $v $what] t v
    return [Times $t $v $sense [num $t_in $what s] [num $lo $what V] [num $hi $what V] $what]
}

proc ::newt::vtm::Times {t v sense t_in lo hi what} {
    variable fractions
    set swing [expr {$hi - $lo}]
    set r [At3 $t $v $sense $t_in {*}[lmap f $fractions {expr {$lo + $f * $swing}}] $what]
    return [dict merge [dict create lo $lo hi $hi swing $swing] $r]
}

# The 20, 50 and 80 % crossings at the levels L20 L50 L80, each the last in the edge's direction
# (design review V3): the time after which the waveform stays past the level, so an edge that rings
# through a level and settles short of it never crosses it.
proc ::newt::vtm::At3 {t v sense t_in l20 l50 l80 what} {
    set t20 [Last $t $v $l20 $sense "$what (20 %)"]
    set t50 [Last $t $v $l50 $sense "$what (50 %)"]
    set t80 [Last $t $v $l80 $sense "$what (80 %)"]
    set slew [expr {$sense eq "rise" ? $t80 - $t20 : $t20 - $t80}]
    return [dict create t20 $t20 t50 $t50 t80 $t80 delay [expr {$t50 - $t_in}] slew $slew]
}

# The last crossing of LEVEL in direction SENSE on a checked waveform: interpolated after the last
# point short of the level. A waveform that ends short of the level, or never is short of it, is
# an error naming WHAT.
proc ::newt::vtm::Last {t v level sense what} {
    set up [expr {$sense eq "rise"}]
    set how [expr {$up ? "rising" : "falling"}]
    set n [llength $v]
    set ve [lindex $v end]
    if {$up ? $ve < $level : $ve > $level} {
        error "$what: never crosses [format %.6g $level] V $how: it ends at [format %.6g $ve] V, short of it"
    }
    for {set k [expr {$n - 2}]} {$k >= 0} {incr k -1} {
        set va [lindex $v $k]
        if {$up ? $va < $level : $va > $level} {
            set vb [lindex $v $k+1]
            set ta [lindex $t $k]; set tb [lindex $t $k+1]
            return [expr {$ta + ($tb - $ta) * ($level - $va) / ($vb - $va)}]
        }
    }
    error "$what: never crosses [format %.6g $level] V $how: it starts past it"
}

# How well conditioned an edge's crossings are (architecture part 7.5, design review R15 and V1):
# each threshold moved 1 % of the swing up and then down, the larger shift of the delay or slew as
# a share of that figure's allowance (move), and the difference of the two shifts' sizes as a share
# of half the allowance (apart). A crossing on a plateau or bump (a line's reflection just above
# a threshold) jumps one way and barely moves the other; a tilted plateau moves far both ways. The
# rule as part 7.5 words it, each shift within half the allowance, fails every smooth edge into
# 10 pF: on an RC tail the 80 % crossing moves 0.0513 tau up and 0.0488 tau down, 1.48 times half
# the slew's allowance (5 % of 1.386 tau). E is edge's dict. Returns {move M apart A conditioning
# C}, C the larger of the two; a load is well conditioned when C is at most 1.
proc ::newt::vtm::conditioned {t v sense t_in e what} {
    variable fractions
    lassign [check $t $v $what] t v
    set move 0.0; set apart 0.0
    set lo [dict get $e lo]; set swing [dict get $e swing]
    set levels [lmap f $fractions {expr {$lo + $f * $swing}}]
    foreach k {0 1 2} f $fractions {
        set moves {}
        foreach d {0.01 -0.01} {
            set moved $levels
            lset moved $k [expr {[lindex $levels $k] + $d * $swing}]
            dict set moves $d [At3 $t $v $sense $t_in {*}$moved "$what (the [expr {int($f * 100)}] % level moved)"]
        }
        foreach fig {delay slew} {
            set up [expr {abs([dict get $moves 0.01 $fig] - [dict get $e $fig])}]
            set down [expr {abs([dict get $e $fig] - [dict get $moves -0.01 $fig])}]
            set allow [allow [dict get $e $fig]]
            set move [expr {max($move, $up / $allow, $down / $allow)}]
            set apart [expr {max($apart, abs($up - $down) / (0.5 * $allow))}]
        }
    }
    return [dict create move $move apart $apart conditioning [expr {max($move, $apart)}]]
}

# A load's swing from LO to HI (V) must be at least SHARE of VCC (V): every load keeps a swing
# of 40 % of Vcc or more (architecture part 7.5), so its own 20 % and 80 % levels are far apart.
# Returns the swing |HI - LO| (V); a smaller one is an error naming WHAT.
proc ::newt::vtm::check_swing {lo hi vcc share what} {
    set lo [num $lo $what V]; set hi [num $hi $what V]
    set vcc [num $vcc $what V]; set share [num $share $what]
    if {$vcc <= 0} { error "$what: Vcc $vcc V (above 0 needed)" }
    if {$share <= 0 || $share > 1} { error "$what: a swing share of $share (0 to 1 needed)" }
    set s [expr {abs($hi - $lo)}]
    if {!($s >= $share * $vcc)} {
        error [format "%s: a swing of %.6g V (%.6g V to %.6g V) is under %.4g %% of Vcc %.6g V\
            (%.6g V)" \
            $what $s $lo $hi [expr {100 * $share}] $vcc [expr {$share * $vcc}]]
    }
    return $s
}

# The allowance of a delay or slew X (s): max(5 % of |X|, 2 ps).
proc ::newt::vtm::allow {x} {
    variable rel; variable floor
    set x [num $x vt_measure:0 s]
    return [expr {max($rel * abs($x), $floor)}]
}

# Error of MODEL against REF (s) as a share of REF's allowance.
proc ::newt::vtm::ratio {model ref} {
    set model [num $model vt_measure:0 s]
    return [expr {abs($model - [num $ref vt_measure:0 s]) / [allow $ref]}]
}

# The worst of {ratio what ...} items: the project's one worst pick.
proc ::newt::vtm::worst {items} {
    return [::newt::sample::pick max $items]
}
