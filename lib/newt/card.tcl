namespace eval ::newt::card {
    variable kq 8.617333262e-5
    variable band 0.02
    variable rel 0.01
    variable floor 1e-9
    variable fc 0.5
    # the scan stops short of 0 and 1, where Cj^(-1/M) has no finite line to be straight
    variable mgrid {0.1 0.9 0.01}
    variable rounds 2000
    variable order {IS N RS ISR NR IKF CJO VJ M FC}
}

proc ::newt::card::num {x what {unit ""}} {
    if {[catch {expr {double($x)}} d] || $d != $d || abs($d) > 1.7976931348623157e308} {
        error "$what: '$x' is not a number[expr {$unit eq {} ? {} : " ($unit)"}]"
    }
    return $d
}

proc ::newt::card::Numbers {values what unit} {
    if {[catch {llength $values}]} { error "$what: '$values' is not a list" }
    return [lmap x $values {num $x $what $unit}]
}

proc ::newt::card::vt {tempC what} {
    variable kq
    set t [num $tempC $what C]
    if {$t <= -273.15} { error "$what: [format %.6g $t] C is not above absolute zero" }
    return [expr {$kq * ($t + 273.15)}]
}

proc ::newt::card::Sweep {sweep what} {
    if {[catch {dict size $sweep}] || ![dict exists $sweep v] || ![dict exists $sweep i]} {
        error "$what: a sweep is a dict of lists v and i"
    }
    return [list [Numbers [dict get $sweep v] $what V] [Numbers [dict get $sweep i] $what A]]
}

proc ::newt::card::Forward {v i what} {
    set count [llength $v]
    if {[llength $i] != $count} { error "$what: $count voltages and [llength $i] currents" }
    if {$count < 3} { error "$what: a sweep of $count points (at least 3 needed)" }
    set v [Numbers $v $what V]
    set i [Numbers $i $what A]
    for {set k 0} {$k < $count} {incr k} {
        if {$k && [lindex $v $k] <= [lindex $v $k-1]} {
            error "$what: V does not rise at [format %.6g [lindex $v $k-1]] V, [format %.6g [lindex $v $k]] V"
        }
        if {[lindex $i $k] <= 0} {
            error "$what: current [format %.6g [lindex $i $k]] A at [format %.6g [lindex $v $k]] V is not positive"
        }
    }
    return [list $v $i]
}

# second-order derivative of y at interior point k of an unequal grid x
proc ::newt::card::Slope {x y k} {
    set h1 [expr {[lindex $x $k] - [lindex $x $k-1]}]
    set h2 [expr {[lindex $x $k+1] - [lindex $x $k]}]
    return [expr {-$h2 / ($h1 * ($h1 + $h2)) * [lindex $y $k-1]
        + ($h2 - $h1) / ($h1 * $h2) * [lindex $y $k]
        + $h1 / ($h2 * ($h1 + $h2)) * [lindex $y $k+1]}]
}

proc ::newt::card::neff {v i tempC {what neff}} {
    set vt [vt $tempC $what]
    lassign [Forward $v $i $what] v i
    set ln [lmap x $i {expr {log($x)}}]
    set vs {}
    set ns {}
    for {set k 1} {$k < [llength $v] - 1} {incr k} {
        set d [Slope $v $ln $k]
        if {$d <= 0} { error "$what: ln I does not rise at [format %.6g [lindex $v $k]] V" }
        lappend vs [lindex $v $k]
        lappend ns [expr {1.0 / ($vt * $d)}]
    }
    return [dict create v $vs n $ns]
}

# y-plot of the lecture: 1/I against dV/dI at every interior point
proc ::newt::card::yplot {v i {what yplot}} {
    lassign [Forward $v $i $what] v i
    set vs {}
    set xs {}
    set ys {}
    for {set k 1} {$k < [llength $v] - 1} {incr k} {
        set d [Slope $v $i $k]
        if {$d <= 0} { error "$what: I does not rise at [format %.6g [lindex $v $k]] V" }
        lappend vs [lindex $v $k]
        lappend xs [expr {1.0 / $d}]
        lappend ys [expr {1.0 / [lindex $i $k]}]
    }
    return [dict create v $vs x $xs y $ys]
}

# least squares y = a + b x, with the rms of the residual relative to y
proc ::newt::card::line {x y} {
    set count [llength $x]
    if {$count < 2 || [llength $y] != $count} { error "line: $count abscissae and [llength $y] ordinates" }
    set mx [expr {[tcl::mathop::+ {*}$x] / double($count)}]
    set my [expr {[tcl::mathop::+ {*}$y] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach a $x b $y {
        set sxx [expr {$sxx + ($a - $mx) ** 2}]
        set sxy [expr {$sxy + ($a - $mx) * ($b - $my)}]
    }
    if {$sxx == 0} { error "line: every abscissa is [format %.6g $mx]" }
    set slope [expr {$sxy / $sxx}]
    set icpt [expr {$my - $slope * $mx}]
    set sum 0.0
    foreach a $x b $y { set sum [expr {$sum + (($b - $icpt - $slope * $a) / $b) ** 2}] }
    return [list $icpt $slope [expr {sqrt($sum / $count)}]]
}

# the widest run of N_eff within the band, measured in decades of current so that a
# low-bias run near N = 2 loses to the main term over the same volts; the first of equal runs
proc ::newt::card::plateau {i n {band ""}} {
    if {$band eq ""} { set band $::newt::card::band }
    set count [llength $n]
    if {!$count || [llength $i] != $count} { error "plateau: $count values of N_eff and [llength $i] currents" }
    set best {}
    set width -1.0
    for {set a 0} {$a < $count} {incr a} {
        set lo [lindex $n $a]
        set hi $lo
        set b $a
        while {$b + 1 < $count} {
            set x [lindex $n $b+1]
            if {max($hi, $x) > (1 + $band) * min($lo, $x)} break
            set lo [expr {min($lo, $x)}]
            set hi [expr {max($hi, $x)}]
            incr b
        }
        set w [expr {log([lindex $i $b] / [lindex $i $a])}]
        if {$w > $width} {
            set width $w
            set best [list $a $b]
        }
        if {$b == $count - 1} break
    }
    return $best
}

# indices where the residual is over 1 % of the current and over 1 nA
proc ::newt::card::over {r i} {
    variable rel
    variable floor
    set out {}
    set k 0
    foreach a $r b $i {
        if {abs($a) > $rel * abs($b) && abs($a) > $floor} { lappend out $k }
        incr k
    }
    return $out
}

# minimum of f over [lo, hi]: parabolic steps through the three best points, golden-section
# steps where a parabola would leave the bracket or stall
proc ::newt::card::Minimum {f lo hi} {
    set cgold [expr {(3 - sqrt(5.0)) / 2}]
    set a $lo
    set b $hi
    set x [expr {$a + $cgold * ($b - $a)}]
    set w $x
    set v $x
    set fx [{*}$f $x]
    set fw $fx
    set fv $fx
    set d 0.0
    set e 0.0
    for {set k 0} {$k < 200} {incr k} {
        set xm [expr {($a + $b) / 2}]
        set tol1 [expr {1e-10 * abs($x) + 1e-12}]
        set tol2 [expr {2 * $tol1}]
        if {abs($x - $xm) <= $tol2 - ($b - $a) / 2} break
        set parabola 0
        if {abs($e) > $tol1} {
            set r [expr {($x - $w) * ($fx - $fv)}]
            set q [expr {($x - $v) * ($fx - $fw)}]
            set p [expr {($x - $v) * $q - ($x - $w) * $r}]
            set q [expr {2 * ($q - $r)}]
            if {$q > 0} { set p [expr {-$p}] }
            set q [expr {abs($q)}]
            set last $e
            set e $d
            if {abs($p) < abs($q * $last / 2) && $p > $q * ($a - $x) && $p < $q * ($b - $x)} {
                set d [expr {$p / $q}]
                set u [expr {$x + $d}]
                if {$u - $a < $tol2 || $b - $u < $tol2} { set d [expr {$xm >= $x ? $tol1 : -$tol1}] }
                set parabola 1
            }
        }
        if {!$parabola} {
            set e [expr {$x >= $xm ? $a - $x : $b - $x}]
            set d [expr {$cgold * $e}]
        }
        set u [expr {abs($d) >= $tol1 ? $x + $d : $x + ($d >= 0 ? $tol1 : -$tol1)}]
        set fu [{*}$f $u]
        if {$fu <= $fx} {
            if {$u >= $x} { set a $x } else { set b $x }
            set v $w
            set fv $fw
            set w $x
            set fw $fx
            set x $u
            set fx $fu
        } else {
            if {$u < $x} { set a $u } else { set b $u }
            if {$fu <= $fw || $w == $x} {
                set v $w
                set fv $fw
                set w $u
                set fw $fu
            } elseif {$fu <= $fv || $v == $x || $v == $w} {
                set v $u
                set fv $fu
            }
        }
    }
    return $x
}

# spread of ln y - ln(exp(vd / (n vt)) - 1), and its mean
proc ::newt::card::Spread {vd y vt n} {
    set z [lmap a $vd b $y {expr {log($b) - log(exp($a / ($n * $vt)) - 1)}}]
    set mean [expr {[tcl::mathop::+ {*}$z] / double([llength $z])}]
    set sum 0.0
    foreach x $z { set sum [expr {$sum + ($x - $mean) ** 2}] }
    return [list $sum $mean]
}

# The local exponential of the lecture over the plateau's points: N_eff of the main current Y
# against the junction voltage VD, its mean the emission coefficient to within 5 %; IS and N are
# then the single exponential that fits the points best with N in that range, since a mean of
# N_eff off by a few parts in a thousand moves IS by several percent. Returns {IS N}.
proc ::newt::card::Local {vd y tempC what} {
    set n [dict get [neff $vd $y $tempC $what] n]
    set n [expr {[tcl::mathop::+ {*}$n] / double([llength $n])}]
    return [Expfit $vd $y [vt $tempC $what] [expr {0.95 * $n}] [expr {1.05 * $n}]]
}

# saturation current and emission coefficient of y = is (exp(vd / (n vt)) - 1), N within LO..HI
proc ::newt::card::Expfit {vd y vt {lo 0.25} {hi 16.0}} {
    set f [list apply {{vd y vt x} {
        lindex [::newt::card::Spread $vd $y $vt [expr {exp($x)}]] 0
    }} $vd $y $vt]
    set n [expr {exp([Minimum $f [expr {log($lo)}] [expr {log($hi)}]])}]
    return [list [expr {exp([lindex [Spread $vd $y $vt $n] 1])}] $n]
}

# ngspice's forward current at junction voltage vd
proc ::newt::card::Rec {p vd vt vj m} {
    set gen [expr {((1 - $vd / $vj) ** 2 + 0.005) ** ($m / 2.0)}]
    return [expr {[dict get $p ISR] * (exp($vd / ([dict get $p NR] * $vt)) - 1) * $gen}]
}

proc ::newt::card::Junction {p vd vt vj m} {
    set cd [expr {[dict get $p IS] * (exp($vd / ([dict get $p N] * $vt)) - 1)}]
    if {[dict exists $p ISR]} { set cd [expr {$cd + [Rec $p $vd $vt $vj $m]}] }
    return $cd
}

proc ::newt::card::Knee {p cd} {
    if {![dict exists $p IKF] || $cd <= 1e-18} { return $cd }
    return [expr {$cd / (1 + sqrt($cd / [dict get $p IKF]))}]
}

proc ::newt::card::Unknee {p i} {
    if {![dict exists $p IKF] || $i <= 1e-18} { return $i }
    set a [expr {$i / [dict get $p IKF]}]
    set s [expr {($a + sqrt($a * $a + 4 * $a)) / 2}]
    return [expr {[dict get $p IKF] * $s * $s}]
}

proc ::newt::card::Vd {p v i} {
    if {![dict exists $p RS]} { return $v }
    return [expr {$v - [dict get $p RS] * $i}]
}

proc ::newt::card::Current {p v i vt vj m} {
    return [Knee $p [Junction $p [Vd $p $v $i] $vt $vj $m]]
}

# squared log error over the high-current points, for rs and ikf given
proc ::newt::card::HighError {p vt vj m vs is} {
    set sum 0.0
    foreach v $vs i $is {
        set vd [Vd $p $v $i]
        if {$vd <= 0} { return 1e300 }
        set sum [expr {$sum + (log([Knee $p [Junction $p $vd $vt $vj $m]]) - log($i)) ** 2}]
    }
    return $sum
}

proc ::newt::card::Range {v ks} {
    set a [lindex $v [lindex $ks 0]]
    set b [lindex $v [lindex $ks end]]
    if {$a == $b} { return [format "at %.6g V" $a] }
    return [format "%.6g V to %.6g V" $a $b]
}

# ngspice scales the recombination term by a generation factor of the card's VJ and M, so the
# C-V fit (CV) goes in when there is one; without it SPICE's defaults (VJ 1, M 0.5) stand
proc ::newt::card::fit_dc {fwd rev tempC {cv {}} {what fit_dc}} {
    variable rounds
    set vt [vt $tempC $what]

    # sweeps
    lassign [Sweep $fwd "$what forward"] v i
    lassign [Forward $v $i "$what forward"] v i
    if {[lindex $v 0] <= 0} { error "$what forward: starts at [format %.6g [lindex $v 0]] V, not above 0 V" }
    lassign [Sweep $rev "$what reverse"] rv ri
    if {[llength $rv] != [llength $ri]} { error "$what reverse: [llength $rv] voltages and [llength $ri] currents" }
    if {[llength $rv] < 2} { error "$what reverse: a sweep of [llength $rv] points (at least 2 needed)" }
    foreach a $rv b $ri {
        if {$a > 0} { error "$what reverse: [format %.6g $a] V is forward bias" }
        if {$a < 0 && $b >= 0} { error "$what reverse: current [format %.6g $b] A at [format %.6g $a] V is not negative" }
    }
    set vj 1.0
    set m 0.5
    if {[llength $cv]} {
        foreach key {VJ M} {
            if {[catch {dict get $cv $key} x]} { error "$what: no $key in the C-V fit" }
        }
        set vj [num [dict get $cv VJ] $what V]
        set m [num [dict get $cv M] $what]
    }

    # plateau
    set curve [neff $v $i $tempC "$what forward"]
    lassign [plateau [lrange $i 1 end-1] [dict get $curve n]] first last
    # the ends have no N_eff of their own, so a run that reaches the last interior point takes them
    if {$first > 0} { incr first }
    if {$last < [llength $v] - 3} { incr last } else { set last [expr {[llength $v] - 1}] }
    if {$last - $first < 2} { error "$what forward: N_eff holds within 2 % over no 3 points" }
    set main {}
    for {set k $first} {$k <= $last} {incr k} { lappend main $k }
    set low {}
    for {set k 0} {$k < $first} {incr k} { lappend low $k }
    set high {}
    for {set k [expr {$last + 1}]} {$k < [llength $v]} {incr k} { lappend high $k }
    set imax [format %.6g [lindex $i end]]

    # terms one at a time, each on what the others leave, until none moves
    set allowed {RS 1 IKF 1}
    set p {}
    set notes {}
    while 1 {
        set p [dict remove $p RS IKF]
        set lownote ""
        set highnote ""
        set settled 0
        for {set round 0} {$round < $rounds} {incr round} {
            set old $p

            # main term
            set vds {}
            set ys {}
            foreach k $main {
                set vd [Vd $p [lindex $v $k] [lindex $i $k]]
                set y [Unknee $p [lindex $i $k]]
                if {[dict exists $p ISR]} { set y [expr {$y - [Rec $p $vd $vt $vj $m]}] }
                if {$vd <= 0 || $y <= 0} { error "$what forward: the plateau at [format %.6g [lindex $v $k]] V holds no main current" }
                lappend vds $vd
                lappend ys $y
            }
            lassign [Local $vds $ys $tempC "$what forward"] is n
            dict set p IS $is
            dict set p N $n

            # low-bias term
            set p [dict remove $p ISR NR]
            set rs {}
            set vds {}
            foreach k $low {
                set vd [Vd $p [lindex $v $k] [lindex $i $k]]
                lappend vds $vd
                lappend rs [expr {[Unknee $p [lindex $i $k]] - [Junction $p $vd $vt $vj $m]}]
            }
            set q [lmap k [over $rs [lrange $i 0 [expr {$first - 1}]]] {
                if {[lindex $rs $k] > 0 && [lindex $vds $k] > 0} { set k } else continue
            }]
            if {![llength $low]} {
                set lownote "ISR and NR are not fitted: the N_eff plateau starts at the sweep's first point ([format %.6g [lindex $v 0]] V), so there is no low-bias region."
            } elseif {![llength $q]} {
                set lownote "ISR and NR are not fitted: below the plateau ([Range $v $low]) the current stays within 1 % or 1 nA of IS and N."
            } elseif {[llength $q] < 3} {
                set lownote "ISR and NR are not fitted: below the plateau ([Range $v $low]) the current exceeds IS and N by over 1 % and 1 nA at only [llength $q] points."
            } else {
                set gen [lmap k $q { expr {((1 - [lindex $vds $k] / $vj) ** 2 + 0.005) ** ($m / 2.0)} }]
                lassign [Expfit [lmap k $q {lindex $vds $k}] [lmap k $q g $gen {expr {[lindex $rs $k] / $g}}] $vt] isr nr
                dict set p ISR $isr
                dict set p NR $nr
                set lownote ""
            }

            # high-current terms
            set rs {}
            foreach k $high {
                lappend rs [expr {[lindex $i $k] - [Junction $p [lindex $v $k] $vt $vj $m]}]
            }
            set q [lmap k [over $rs [lmap k $high {lindex $i $k}]] {lindex $high $k}]
            if {![llength $high]} {
                set highnote "RS and IKF are not fitted: the N_eff plateau runs to the sweep's last point ([format %.6g [lindex $v end]] V, $imax A), so the sweep never reaches the high-current region."
                set p [dict remove $p RS IKF]
            } elseif {![llength $q]} {
                set highnote "RS and IKF are not fitted: above the plateau ([Range $v $high]) the current stays within 1 % or 1 nA of IS and N up to $imax A, so the sweep never reaches the high-current region."
                set p [dict remove $p RS IKF]
            } elseif {[llength $q] < 3} {
                set highnote "RS and IKF are not fitted: above the plateau ([Range $v $high]) the current leaves IS and N by over 1 % and 1 nA at only [llength $q] points, too few to fit."
                set p [dict remove $p RS IKF]
            } else {
                set highnote ""
                set vq [lmap k $q {lindex $v $k}]
                set iq [lmap k $q {lindex $i $k}]
                set top [expr {max(3, [llength $q] / 3)}]
                set rsmax [tcl::mathfunc::min {*}[lmap a $vq b $iq {expr {0.999 * $a / $b}}]]
                if {[dict get $allowed RS] && ![dict exists $p RS]} {
                    dict set p RS [expr {min(max([Intercept $v $i [lrange $q end-[expr {$top - 1}] end]], 0.0), $rsmax)}]
                }
                if {[dict get $allowed IKF]} {
                    set f [list apply {{p vt vj m vq iq x} {
                        ::newt::card::HighError [dict replace $p IKF [expr {exp($x)}]] $vt $vj $m $vq $iq
                    }} $p $vt $vj $m $vq $iq]
                    set lo [expr {log(1e-3 * [tcl::mathfunc::min {*}$iq])}]
                    set hi [expr {log(1e6 * [tcl::mathfunc::max {*}$iq])}]
                    dict set p IKF [expr {exp([Minimum $f $lo $hi])}]
                }
                if {[dict get $allowed RS]} {
                    set f [list apply {{p vt vj m vq iq x} {
                        ::newt::card::HighError [dict replace $p RS $x] $vt $vj $m $vq $iq
                    }} $p $vt $vj $m $vq $iq]
                    dict set p RS [Minimum $f 0.0 $rsmax]
                }
            }

            if {[Settled $old $p]} {
                set settled 1
                break
            }
        }
        if {!$settled} { error "$what: the terms still move after $rounds rounds" }

        # each high-current term must carry its own 1 %
        set dropped 0
        if {[dict exists $p IKF] || [dict exists $p RS]} {
            foreach term {IKF RS} {
                if {![dict exists $p $term]} continue
                set without [dict remove $p $term]
                set rs [lmap k $q {
                    set x [lindex $v $k]
                    set y [lindex $i $k]
                    expr {[Current $p $x $y $vt $vj $m] - [Current $without $x $y $vt $vj $m]}
                }]
                if {![llength [over $rs [lmap k $q {lindex $i $k}]]]} {
                    set other [expr {$term eq "RS" ? "IKF" : "RS"}]
                    set with [expr {[dict exists $p $other] ? "with $other in place, " : ""}]
                    lappend notes "$term is not fitted: ${with}it changes no current above the plateau by over 1 % and 1 nA."
                    dict set allowed $term 0
                    set dropped 1
                    break
                }
            }
        }
        if {!$dropped} break
    }
    foreach note [list $lownote $highnote] {
        if {$note ne ""} { lappend notes $note }
    }

    # reverse current against the card
    set worst 0.0
    foreach x $rv y $ri {
        set model [Reverse $p $x $y $vt $vj $m]
        set r [ratio $model $y]
        if {$r > $worst} {
            set worst $r
            set at [list $x $y $model]
        }
    }
    if {$worst > 1} {
        lassign $at x y model
        lappend notes [format "The card has no reverse leakage: at %.6g V the sweep gives %.6g A and the card %.6g A." $x $y $model]
    }

    set out {}
    foreach key {IS N RS ISR NR IKF} {
        if {[dict exists $p $key]} { dict set out $key [dict get $p $key] }
    }
    dict set out notes $notes
    return $out
}

# RS where the y-plot's line through the points ks meets 1/I = 0
proc ::newt::card::Intercept {v i ks} {
    set xs {}
    set ys {}
    foreach k $ks {
        if {$k < 1 || $k > [llength $v] - 2} continue
        lappend xs [expr {1.0 / [Slope $v $i $k]}]
        lappend ys [expr {1.0 / [lindex $i $k]}]
    }
    if {[llength $xs] < 2} { return 0.0 }
    lassign [line $xs $ys] icpt slope
    if {$slope == 0} { return 0.0 }
    return [expr {-$icpt / $slope}]
}

proc ::newt::card::Settled {old new} {
    if {[lsort [dict keys $old]] ne [lsort [dict keys $new]]} { return 0 }
    dict for {key x} $new {
        set y [dict get $old $key]
        if {abs($x - $y) > 1e-8 * max(abs($x), abs($y))} { return 0 }
    }
    return 1
}

# ngspice's branches below the forward one take -3 N Vt as their edge
proc ::newt::card::Reverse {p v i vt vj m} {
    set vd [Vd $p $v $i]
    set vte [expr {[dict get $p N] * $vt}]
    if {$vd >= -3 * $vte} { return [Knee $p [Junction $p $vd $vt $vj $m]] }
    set arg [expr {(3 * $vte / ($vd * exp(1))) ** 3}]
    return [expr {-[dict get $p IS] * (1 + $arg)}]
}

proc ::newt::card::Resid {v c m} {
    return [lindex [line $v [lmap x $c {expr {$x ** (-1.0 / $m)}}]] 2]
}

# the grading of the straightest line among candidates; the first of equal ones
proc ::newt::card::straightest {v c ms} {
    if {![llength $ms]} { error "straightest: no candidate M" }
    set best {}
    foreach m $ms {
        set r [Resid $v $c $m]
        if {![llength $best] || $r < [lindex $best 1]} { set best [list $m $r] }
    }
    return [lindex $best 0]
}

proc ::newt::card::fit_cv {v c {what fit_cv}} {
    variable fc
    variable mgrid

    # points
    if {[catch {llength $v}] || [catch {llength $c}]} { error "$what: V and Cj must be lists" }
    if {[llength $v] != [llength $c]} { error "$what: [llength $v] biases and [llength $c] capacitances" }
    if {[llength $c] < 3} { error "$what: [llength $c] C-V points (at least 3 needed)" }
    set v [Numbers $v $what V]
    set c [Numbers $c $what F]
    foreach x $v y $c {
        if {$y <= 0} { error "$what: Cj [format %.6g $y] F at [format %.6g $x] V is not positive" }
    }
    if {[llength [lsort -real -unique $v]] != [llength $v]} { error "$what: a bias appears twice" }

    # grading
    lassign $mgrid lo hi step
    set ms {}
    for {set k 0} {$lo + $k * $step <= $hi + 1e-9} {incr k} { lappend ms [expr {$lo + $k * $step}] }
    set m [straightest $v $c $ms]
    if {$m == [lindex $ms 0] || $m == [lindex $ms end]} {
        error "$what: the straightest line lies at the end of the scan (M = [format %.6g $m]), so M is not found"
    }
    set m [Minimum [list ::newt::card::Resid $v $c] [expr {$m - $step}] [expr {$m + $step}]]

    # intercepts
    lassign [line $v [lmap x $c {expr {$x ** (-1.0 / $m)}}]] icpt slope
    if {$slope >= 0} { error "$what: Cj does not rise toward forward bias" }
    set cjo [expr {$icpt ** (-$m)}]
    set vj [expr {-$icpt / $slope}]
    foreach x $v {
        if {$x >= $fc * $vj} {
            error [format "%s: %.6g V is at or above FC * VJ = %.6g V, past the depletion formula" $what $x [expr {$fc * $vj}]]
        }
    }
    return [dict create CJO $cjo VJ $vj M $m FC $fc]
}

proc ::newt::card::card {name params tempC header} {
    variable order
    if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} { error "card: '$name' is not a model name" }
    set t [num $tempC card C]
    if {[catch {dict size $params}]} { error "card $name: the parameters are not a dict" }
    foreach key [dict keys $params] {
        if {$key ni $order && $key ne "notes"} { error "card $name: no parameter $key ([join $order {, }])" }
    }
    foreach key {IS N} {
        if {![dict exists $params $key]} { error "card $name: no $key" }
    }

    # comments
    set text ""
    set notes [expr {[dict exists $params notes] ? [dict get $params notes] : {}}]
    foreach line [concat $header $notes] {
        if {[string first \n $line] >= 0} { error "card $name: a comment line holds a line break" }
        append text "* $line\n"
    }

    # model line
    set fields {}
    foreach key $order {
        if {[dict exists $params $key]} {
            lappend fields "$key=[format %.6g [num [dict get $params $key] "card $name $key"]]"
        }
    }
    lappend fields "TNOM=[format %.6g $t]"
    append text ".model $name D ([join $fields])\n"
    return $text
}

proc ::newt::card::allow {i} {
    variable floor
    return [expr {max(0.05 * abs([num $i allow A]), $floor)}]
}

proc ::newt::card::ratio {model ref} {
    return [expr {abs([num $model ratio A] - [num $ref ratio A]) / [allow $ref]}]
}

proc ::newt::card::cj_ratio {model ref} {
    set ref [num $ref cj_ratio F]
    if {$ref <= 0} { error "cj_ratio: reference Cj [format %.6g $ref] F is not positive" }
    return [expr {abs([num $model cj_ratio F] - $ref) / (0.05 * $ref)}]
}
