package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]
source [file join [file dirname [info script]] cases inputs second_run.tcl]
source [file join [file dirname [info script]] cases inputs card_hand.tcl]
cd $::newt::root

close [file tempfile tmp newt_card]; file delete $tmp; file mkdir $tmp
set vt27 [::cardhand::vt 27]

proc at {v x} {
    set k 0
    foreach a $v {
        if {abs($a - $x) < 1e-9} { return $k }
        incr k
    }
    error "no point at $x V"
}
proc err {got want} { expr {$got / $want - 1} }
proc report {title got want} {
    set out {}
    foreach key [dict keys $want] {
        if {![dict exists $got $key]} { lappend out "$key not fitted"; continue }
        lappend out [format "%s %.6g (card %.6g, %+.2e)" $key [dict get $got $key] [dict get $want $key] [err [dict get $got $key] [dict get $want $key]]]
    }
    puts "$title: [join $out {; }]"
}
proc within {got want bounds} {
    set out {}
    dict for {key bound} $bounds {
        lappend out $key [expr {[dict exists $got $key] && abs([err [dict get $got $key] [dict get $want $key]]) < $bound}]
    }
    return $out
}
set flat {v {0 -1 -2} i {0 -1e-12 -1e-12}}
proc reverse {p} { dict create v {0 -1 -2} i [list 0 -[dict get $p IS] -[dict get $p IS]] }

# local exponent

test card-1.0 {N_eff of a single exponential is flat at its N on an unequal grid} -body {
    set v {0.1 0.13 0.2 0.21 0.35 0.4 0.62 0.7}
    set i [lmap x $v {expr {3e-14 * exp($x / (1.4 * $vt27))}}]
    set c [::newt::card::neff $v $i 27]
    list [dict get $c v] [lmap n [dict get $c n] {expr {abs($n - 1.4) < 1e-9}}]
} -result {{0.13 0.2 0.21 0.35 0.4 0.62} {1 1 1 1 1 1}}

# ln I quadratic in V: the three-point derivative is exact off a uniform grid and in the last
# interval, where equal-step differences would not be
test card-1.1 {N_eff off the grid and in the last interval} -body {
    set v {0.2 0.21 0.25 0.26 0.4 0.41 0.7}
    set i [lmap x $v {expr {exp(-30 + 25 * $x + 12 * $x * $x)}}]
    set c [::newt::card::neff $v $i 27]
    set out {}
    foreach x [dict get $c v] n [dict get $c n] {
        lappend out [expr {abs($n * $vt27 * (25 + 24 * $x) - 1) < 1e-9}]
    }
    set naive [expr {(log([lindex $i end]) - log([lindex $i end-2])) / (0.7 - 0.4)}]
    list $out [expr {abs($naive / (25 + 24 * 0.41) - 1) > 0.05}]
} -result {{1 1 1 1 1} 1}

test card-1.2 {a garbled forward sweep fails} -body {
    set out {}
    foreach {v i t} {
        {0.1 0.2 0.3} {1e-9 x 1e-7} 27
        {0.1 0.2 0.2 0.3} {1e-9 1e-8 2e-8 1e-7} 27
        {0.1 0.3 0.2} {1e-9 1e-8 1e-7} 27
        {0.1 0.2} {1e-9 1e-8} 27
        {0.1 0.2 0.3} {1e-9 1e-8} 27
        {0.1 0.2 0.3} {1e-9 0 1e-7} 27
        {0.1 0.2 0.3} {1e-9 1e-8 1e-7} -300
        {0.1 0.2 0.3} {1e-9 1e-8 1e-7} warm
        {0.1 0.2 0.3} {1e-7 1e-8 1e-9} 27
    } {
        catch {::newt::card::neff $v $i $t sweep} msg
        lappend out $msg
    }
    join $out \n
} -result [join {
    {sweep: 'x' is not a number (A)}
    {sweep: V does not rise at 0.2 V, 0.2 V}
    {sweep: V does not rise at 0.3 V, 0.2 V}
    {sweep: a sweep of 2 points (at least 3 needed)}
    {sweep: 3 voltages and 2 currents}
    {sweep: current 0 A at 0.2 V is not positive}
    {sweep: -300 C is not above absolute zero}
    {sweep: 'warm' is not a number (C)}
    {sweep: ln I does not rise at 0.2 V}
} \n]

# picks

# two runs within 2 %, one 3 decades of current wide and one 2, in both orders
test card-2.0 {the plateau pick takes the wider run in either order} -body {
    set n1 {1.0 1.0 1.0 1.0 1.5 2.0 2.0 2.0}
    set i1 {1e-9 1e-8 1e-7 1e-6 2e-6 3e-6 1e-5 3e-4}
    set n2 {2.0 2.0 2.0 1.5 1.0 1.0 1.0 1.0}
    set i2 {1e-9 1e-8 1e-7 2e-7 3e-7 3e-6 3e-5 3e-4}
    list [::newt::card::plateau $i1 $n1] [::newt::card::plateau $i2 $n2]
} -result {{0 3} {4 7}}

test card-2.1 {the plateau's band: 2 % holds, just past it splits the run} -body {
    set i {1e-9 1e-8 1e-7 1e-6 1e-5}
    list [::newt::card::plateau $i {1.0 1.0 1.0 1.0199 1.0}] [::newt::card::plateau $i {1.0 1.0 1.0 1.0201 1.0}]
} -result {{0 4} {0 2}}

test card-2.2 {the straightest-line pick takes the better grading in either order} -body {
    set v {0 -0.5 -1 -2 -3 -5}
    set out {}
    foreach m {0.3 0.5} {
        set c [lmap x $v {expr {1e-12 * (1 - $x / 0.7) ** (-$m)}}]
        lappend out [::newt::card::straightest $v $c {0.3 0.5}] [::newt::card::straightest $v $c {0.5 0.3}]
    }
    set out
} -result {0.3 0.3 0.5 0.5}

# the 1 % and 1 nA rule on a made-up two-term current: the second term is exactly 1 % of the
# whole at the first point, scaled by 1.005 or 0.995; then 1 nA likewise at 5 %
proc twoterm {share scale} {
    set v {0.1 0.15 0.2 0.25}
    set main [lmap x $v {expr {$scale * 1e-9 * (exp($x / $::vt27) - 1) / (exp(0.1 / $::vt27) - 1)}}]
    set m0 [lindex $main 0]
    set r0 [expr {$share / (1 - $share) * $m0}]
    set rec [lmap x $v {expr {$r0 * (exp($x / (2 * $::vt27)) - 1) / (exp(0.1 / (2 * $::vt27)) - 1)}}]
    return [list $rec [lmap a $main b $rec {expr {$a + $b}}]]
}
test card-3.0 {1 % of the current: just past is over, just inside is not} -body {
    set out {}
    foreach s {1.005 0.995} {
        lassign [twoterm [expr {0.01 * $s}] 1000] rec total
        lappend out [::newt::card::over $rec $total]
    }
    set out
} -result {0 {}}

test card-3.1 {1 nA: just past is over, just inside is not} -body {
    set out {}
    foreach s {1.005 0.995} {
        lassign [twoterm 0.05 1] rec total
        set k [expr {$s * 1e-9 / [lindex $rec 0]}]
        lappend out [::newt::card::over [list [expr {$k * [lindex $rec 0]}]] [list [expr {$k * [lindex $total 0]}]]]
    }
    set out
} -result {0 {}}

# the lecture's Dbreak without its knee and RS, whose second term carries most of the current
# at low bias; then a large diode whose second term is over 1 nA at most points but under 1 % of
# the current at every one (the test checks both premises); the -1 of the diode equation bends
# its N_eff below 0.14 V, so it has a low-bias region to judge
test card-3.2 {the rule in the fit: a second term well over 1 % is fitted, one under 1 % is not} -body {
    set out {}
    foreach {p start stop} {{IS 1e-13 N 1 ISR 1.1e-10 NR 2} 0.1 0.7 {IS 3e-8 N 1.35 ISR 3e-10 NR 2} 0.05 0.45} {
        set v [::cardhand::grid $start $stop 0.005]
        set s [::cardhand::sweep $p 27 $v]
        set rec [lmap x $v i [dict get $s i] {expr {$i - [::cardhand::current [dict remove $p ISR NR] $x 27]}}]
        set share [tcl::mathfunc::max {*}[lmap r $rec i [dict get $s i] {expr {$r / $i}}]]
        set nano [llength [lmap r $rec { if {$r > 1e-9} { set r } else continue }]]
        set r [::newt::card::fit_dc $s [reverse $p] 27]
        report "card-3.2 ISR [dict get $p ISR]" $r $p
        puts [format "card-3.2 ISR %g: second term at most %.3g of the current, over 1 nA at %d of %d points" \
            [dict get $p ISR] $share $nano [llength $v]]
        lappend out [expr {$share > 0.01}] [expr {$nano > 3}] [dict exists $r ISR] [lsearch -inline -glob [dict get $r notes] ISR*]
    }
    set out
} -match glob -result {1 1 1 {} 0 1 0 {ISR and NR are not fitted: below the plateau (0.05 V to * V) the current stays within 1 % or 1 nA of IS and N.}}

# R3: one exponential gives no second term

test card-4.0 {a single-exponential diode gives no ISR} -body {
    set p {IS 2e-15 N 1.05}
    set r [::newt::card::fit_dc [::cardhand::sweep $p 27 [::cardhand::grid 0.1 0.7 0.005]] $flat 27]
    report card-4.0 $r $p
    list [lsort [dict keys $r]] [within $r $p {IS 1e-6 N 1e-6}] [lsearch -inline -glob [dict get $r notes] ISR*]
} -match glob -result {{IS N notes} {IS 1 N 1} {ISR and NR are not fitted: below the plateau (0.1 V to * V) the current stays within 1 % or 1 nA of IS and N.}}

# the 1N4002 card up to 76 uA: 9 uV across RS, far short of 1 %
test card-4.1 {a sweep that never reaches the high-current region leaves RS out with its reason} -body {
    set p {IS 46.5e-12 N 1.35 RS 0.123}
    set r [::newt::card::fit_dc [::cardhand::sweep $p 27 [::cardhand::grid 0.1 0.5 0.005]] $flat 27]
    list [dict exists $r RS] [string match *RS=* [::newt::card::card d $r 27 {}]] [lsearch -inline -glob [dict get $r notes] RS*]
} -match glob -result {0 0 {RS and IKF are not fitted: *never reaches the high-current region.}}

test card-4.2 {a garbled pair of sweeps fails} -body {
    set fwd [::cardhand::sweep {IS 1e-14 N 1} 27 [::cardhand::grid 0.1 0.6 0.05]]
    set out {}
    foreach {f r} [list \
        {v {0.1 0.2}} $flat \
        $fwd {v {0 -1} i {0 1e-12}} \
        $fwd {v {0 1} i {0 -1e-12}} \
        $fwd {v {0} i {0}} \
        [dict replace $fwd v [lreplace [dict get $fwd v] 0 0 -0.1]] $flat \
    ] {
        catch {::newt::card::fit_dc $f $r 27 {} d1} msg
        lappend out $msg
    }
    catch {::newt::card::fit_dc $fwd $flat 27 {CJO 1e-12 M 0.5} d1} msg
    lappend out $msg
    join $out \n
} -result [join {
    {d1 forward: a sweep is a dict of lists v and i}
    {d1 reverse: current 1e-12 A at -1 V is not negative}
    {d1 reverse: 1 V is forward bias}
    {d1 reverse: a sweep of 1 points (at least 2 needed)}
    {d1 forward: starts at -0.1 V, not above 0 V}
    {d1: no VJ in the C-V fit}
} \n]

# 1 uA at -5 V against the card's 1e-14 A: 1 uA is past the allowance, 0.5 nA is not
test card-4.3 {a reverse current the card lacks is named in its notes} -body {
    set fwd [::cardhand::sweep {IS 1e-14 N 1} 27 [::cardhand::grid 0.1 0.6 0.005]]
    set out {}
    foreach leak {-1e-6 -0.5e-9} {
        set r [::newt::card::fit_dc $fwd [dict create v {0 -1 -5} i [list 0 -1e-14 $leak]] 27]
        lappend out [lsearch -inline -glob [dict get $r notes] "The card*"]
    }
    set out
} -result {{The card has no reverse leakage: at -5 V the sweep gives -1e-06 A and the card -1e-14 A.} {}}

# C-V

test card-5.0 {fit_cv recovers a made-up depletion capacitance} -body {
    set v {0 -0.1 -0.25 -0.5 -1 -2 -3.5 -5}
    set out {}
    foreach {cjo vj m} {51.5e-12 0.381 0.333 1e-13 0.75 0.5 2e-12 0.6 0.27} {
        set r [::newt::card::fit_cv $v [lmap x $v {expr {$cjo * (1 - $x / $vj) ** (-$m)}}]]
        lappend out [within $r [dict create CJO $cjo VJ $vj M $m FC 0.5] {CJO 1e-6 VJ 1e-6 M 1e-6 FC 1e-12}]
    }
    set out
} -result {{CJO 1 VJ 1 M 1 FC 1} {CJO 1 VJ 1 M 1 FC 1} {CJO 1 VJ 1 M 1 FC 1}}

test card-5.1 {garbled C-V points fail} -body {
    set out {}
    foreach {v c} {
        {-1 -2} {1e-12 0.9e-12}
        {-1} {1e-12}
        {0 -1 -2} {1e-12 0 0.8e-12}
        {0 -1 -2} {1e-12 -1e-13 0.8e-12}
        {0 -1 -2} {1e-12 pF 0.8e-12}
        {0 -1 -2} {1e-12 0.9e-12}
        {0 -1 -1} {1e-12 0.9e-12 0.9e-12}
        {0 -1 -2} {1e-12 1.1e-12 1.2e-12}
    } {
        catch {::newt::card::fit_cv $v $c d1} msg
        lappend out $msg
    }
    join $out \n
} -result [join {
    {d1: 2 C-V points (at least 3 needed)}
    {d1: 1 C-V points (at least 3 needed)}
    {d1: Cj 0 F at -1 V is not positive}
    {d1: Cj -1e-13 F at -1 V is not positive}
    {d1: 'pF' is not a number (F)}
    {d1: 3 biases and 2 capacitances}
    {d1: a bias appears twice}
    {d1: the straightest line lies at the end of the scan (M = 0.9), so M is not found}
} \n]

# the card's text

test card-6.0 {the card: comments, SPICE's names in order, 6 digits, TNOM} -body {
    ::newt::card::card dpw [dict create M 0.3331234 IS 4.65e-11 N 1.3500004 CJO 5.15e-11 VJ 0.381 \
        FC 0.5 RS 0.1229967 notes {{IKF is not fitted.}}] -40 {{from build/runs/x}}
} -result "* from build/runs/x\n* IKF is not fitted.\n.model dpw D (IS=4.65e-11 N=1.35 RS=0.122997 CJO=5.15e-11 VJ=0.381 M=0.333123 FC=0.5 TNOM=-40)\n"

test card-6.1 {a card with a wrong name, a foreign or missing parameter fails} -body {
    set out {}
    foreach {name p} {
        {d 1} {IS 1e-14 N 1}
        d {IS 1e-14 N 1 Rs 2}
        d {N 1}
        d {IS 1e-14 N 1 RS x}
    } {
        catch {::newt::card::card $name $p 27 {}} msg
        lappend out $msg
    }
    join $out \n
} -result [join {
    {card: 'd 1' is not a model name}
    {card d: no parameter Rs (IS, N, RS, ISR, NR, IKF, CJO, VJ, M, FC)}
    {card d: no IS}
    {card d RS: 'x' is not a number}
} \n]

test card-7.0 {allowance: 5 % or 1 nA; ratios either side} -body {
    set out [lmap i {1e-3 -1e-9 1e-12} {format %.6g [::newt::card::allow $i]}]
    foreach {model ref} {1.0499e-3 1e-3 1.0501e-3 1e-3 0.89e-9 -0.1e-9 0.91e-9 -0.1e-9} {
        lappend out [format %.4f [::newt::card::ratio $model $ref]]
    }
    foreach model {1.0499e-12 1.0501e-12 0.9501e-12 0.9499e-12} {
        lappend out [format %.4f [::newt::card::cj_ratio $model 1e-12]]
    }
    lappend out [catch {::newt::card::cj_ratio 1e-12 0} msg] $msg
} -result {5e-05 1e-09 1e-09 0.9980 1.0020 0.9900 1.0100 0.9980 1.0020 0.9980 1.0020 1 {cj_ratio: reference Cj 0 F is not positive}}

# hand check (a): the lecture's Dbreak card, 27 C, which is ngspice's own TNOM

set dbreak {IS 1e-13 N 1 RS 0.5 IKF 5e-3 ISR 0.11e-9 NR 2}
set dbreak_model ".model dut D(Is=1e-13 N=1 Rs=.5 Ikf=5m Isr=.11n Nr=2)"
test card-8.0 {Dbreak: forward and reverse sweeps run} -body {
    set f [::second::run_deck $tmp/dbreak_fwd [::cardhand::dc_deck "newt-clamp card check: Dbreak forward" \
        [list $dbreak_model] 27 0.1 1.0 0.005] {v(a) id} 181]
    set r [::second::run_deck $tmp/dbreak_rev [::cardhand::dc_deck "newt-clamp card check: Dbreak reverse" \
        [list $dbreak_model] 27 -5 0 0.1] {v(a) id} 51]
    set ::a_fwd [dict create v [dict get $f v(a)] i [dict get $f id]]
    set ::a_rev [dict create v [dict get $r v(a)] i [dict get $r id]]
    list [llength [dict get $::a_fwd i]] [llength [dict get $::a_rev i]]
} -result {181 51}

test card-8.1 {Dbreak: the local figures agree with the card's own, worked by hand} -body {
    set v [dict get $a_fwd v]
    set i [dict get $a_fwd i]
    set c [::newt::card::neff $v $i 27]
    set y [::newt::card::yplot $v $i]
    set out {}
    foreach x {0.2 0.515} {
        set n [lindex [dict get $c n] [at [dict get $c v] $x]]
        set is [expr {[lindex $i [at $v $x]] * exp(-$x / ($n * $vt27))}]
        set hand [::cardhand::neff $dbreak $x 27]
        set ::a_figures($x) [list $n $is]
        puts [format "card-8.1 N_eff at %g V: %.4f (card by hand %.4f, %+.2e), IS_eff %.4g A" $x $n $hand [err $n $hand] $is]
        # 0.2 %: the 5 mV differences read 0.01 %; a Vt at 25 C, not 27 C, is 0.7 %
        lappend out [expr {abs([err $n $hand]) < 0.002}]
    }
    set k [at [dict get $y v] 0.9]
    lassign [::newt::card::line [lrange [dict get $y x] $k-1 $k+1] [lrange [dict get $y y] $k-1 $k+1]] icpt slope
    set rs [expr {-$icpt / $slope}]
    set hx {}
    set hy {}
    foreach x {0.895 0.9 0.905} {
        set ih [::cardhand::current $dbreak $x 27]
        lappend hx [expr {2e-5 / ([::cardhand::current $dbreak [expr {$x + 1e-5}] 27] - [::cardhand::current $dbreak [expr {$x - 1e-5}] 27])}]
        lappend hy [expr {1.0 / $ih}]
    }
    lassign [::newt::card::line $hx $hy] hicpt hslope
    set hand [expr {-$hicpt / $hslope}]
    set ::a_figures(0.9) $rs
    puts [format "card-8.1 y-plot RS at 0.9 V: %.4f ohm (card by hand %.4f, %+.2e)" $rs $hand [err $rs $hand]]
    # 1 %: the 5 mV differences read 0.01 %; the card's RS is 0.5 ohm and dV/dI there 0.81 ohm
    lappend out [expr {abs([err $rs $hand]) < 0.01}]
} -result {1 1 1}

# the lecture's figures come from PSpice, whose knee factor sqrt(IKF / (IKF + I)) is not
# ngspice's 1 / (1 + sqrt(I / IKF)); 10 % holds that and catches a figure from the other
# region (N near 1 against 2)
test card-8.2 {Dbreak: the local figures near the lecture's} -body {
    set out {}
    foreach {x lecture} {0.2 1.97 0.515 1.01} {
        set n [lindex $a_figures($x) 0]
        puts [format "card-8.2 N_eff at %g V: %.4f against the lecture's %.2f (%+.3f)" $x $n $lecture [err $n $lecture]]
        lappend out [expr {abs([err $n $lecture]) < 0.10}]
    }
    set out
} -result {1 1}

# the same 10 %; the y-plot of the card's own equations gives 0.508 ohm at 0.9 V (card-8.1)
test card-8.3 {Dbreak: the y-plot's RS near the lecture's} -body {
    puts [format "card-8.3 RS at 0.9 V: %.4f ohm against the lecture's 0.725 (%+.3f)" $a_figures(0.9) [err $a_figures(0.9) 0.725]]
    expr {abs([err $a_figures(0.9) 0.725]) < 0.10}
} -result 1

# 1 % on each: the fit reads under 2e-4 (ngspice's gmin current, 1e-12 S, is no term of the
# card); a factor of 2, or a term read off the wrong region, is far past it (card-8.6)
test card-8.4 {Dbreak: fit_dc recovers IS, N, RS, ISR, NR and IKF} -body {
    set ::a_fit [::newt::card::fit_dc $a_fwd $a_rev 27 {} dbreak]
    report card-8.4 $a_fit $dbreak
    list [within $a_fit $dbreak {IS 0.01 N 0.01 RS 0.01 ISR 0.01 NR 0.01 IKF 0.01}] [dict get $a_fit notes]
} -result {{IS 1 N 1 RS 1 ISR 1 NR 1 IKF 1} {}}

# 1: the allowance of architecture part 8, at points off the fit's grid
test card-8.5 {Dbreak: the fitted card in ngspice against the lecture's, off the fit's grid} -body {
    set text [::newt::card::card fit $a_fit 27 {{Dbreak, fitted from the sweeps of card-8.0}}]
    lassign [::cardhand::pair_deck "newt-clamp card check: Dbreak and its fit" \
        [list [string map {dut ref} $dbreak_model]] [split [string trim $text] \n] 27 -1.9975 0.9975 0.005 {} 1e6] deck
    set d [::second::run_deck $tmp/dbreak_pair $deck {v(a) iref ifit} 600]
    set worst 0.0
    foreach v [dict get $d v(a)] a [dict get $d iref] b [dict get $d ifit] {
        set r [::newt::card::ratio $b $a]
        if {$r > $worst} { set worst $r; set where $v }
    }
    puts [format "card-8.5 Dbreak fitted card: worst %.3g of the allowance at %.4f V" $worst $where]
    expr {$worst < 1}
} -result 1

# the local figures of card-8.1 taken for terms (IS and N at 0.515 V, ISR and NR at 0.2 V, RS as
# dV/dI at the sweep's top), and each term doubled or halved, all fail card-8.4's 1 %
test card-8.6 {Dbreak: a term from the wrong region or off by 2 fails the bounds} -body {
    set v [dict get $a_fwd v]
    set i [dict get $a_fwd i]
    lassign $a_figures(0.515) n is
    lassign $a_figures(0.2) nr isr
    set dvdi [expr {([lindex $v end] - [lindex $v end-2]) / ([lindex $i end] - [lindex $i end-2])}]
    set wrong [dict create IS $is N $n ISR $isr NR $nr RS $dvdi]
    puts [format "card-8.6 wrong-region figures: IS %.4g, N %.4f, ISR %.4g, NR %.4f, RS %.4f ohm" $is $n $isr $nr $dvdi]
    set out [list [within $wrong $dbreak {IS 0.01 N 0.01 RS 0.01 ISR 0.01 NR 0.01}]]
    foreach f {2.0 0.5} {
        lappend out [within [dict map {key x} $a_fit { if {$key eq "notes"} { set x } else { expr {$f * $x} } }] \
            $dbreak {IS 0.01 N 0.01 RS 0.01 ISR 0.01 NR 0.01 IKF 0.01}]
    }
    set out
} -result {{IS 0 N 0 RS 0 ISR 0 NR 0} {IS 0 N 0 RS 0 ISR 0 NR 0 IKF 0} {IS 0 N 0 RS 0 ISR 0 NR 0 IKF 0}}

# hand check (b): the 1N4002 card of the SI-list thread, TT left out, Cj at reverse bias only

set n4002 {IS 46.5e-12 RS 0.123 N 1.35 CJO 51.5e-12 M 0.333 VJ 0.381 FC 0.5}
set n4002_model ".model dut D(IS=46.5p RS=123m N=1.35 CJO=51.5p M=0.333 VJ=0.381 FC=0.5)"
set biases {0 -0.1 -0.2 -0.3 -0.5 -0.75 -1 -1.5 -2 -3 -4 -5}
test card-9.0 {1N4002: DC sweeps and Cj at reverse bias run} -body {
    set f [::second::run_deck $tmp/n4002_fwd [::cardhand::dc_deck "newt-clamp card check: 1N4002 forward" \
        [list $n4002_model] 27 0.1 0.8 0.005] {v(a) id} 141]
    set r [::second::run_deck $tmp/n4002_rev [::cardhand::dc_deck "newt-clamp card check: 1N4002 reverse" \
        [list $n4002_model] 27 -5 0 0.1] {v(a) id} 51]
    lassign [::cardhand::cv_deck "newt-clamp card check: 1N4002 C-V" [list $n4002_model] 27 $biases 1e6] deck names
    set c [::second::run_deck $tmp/n4002_cv $deck $names 1]
    set ::b_fwd [dict create v [dict get $f v(a)] i [dict get $f id]]
    set ::b_rev [dict create v [dict get $r v(a)] i [dict get $r id]]
    set ::b_cj [lmap n $names {dict get $c $n}]
    list [llength [dict get $::b_fwd i]] [llength [dict get $::b_rev i]] [llength $::b_cj] \
        [format %.4g [lindex [dict get $::b_fwd i] end]]
} -result {141 51 12 0.2029}

# 1 % on each: the fit reads under 3e-5; a factor of 2 is 50 % or 100 % (card-9.3), and RS
# read as 123 megohm is x1e9
test card-9.1 {1N4002: IS, N, RS, CJO, VJ and M recovered} -body {
    set cv [::newt::card::fit_cv $biases $b_cj n4002]
    set dc [::newt::card::fit_dc $b_fwd $b_rev 27 $cv n4002]
    set ::b_fit [dict merge $dc $cv]
    report card-9.1 $b_fit $n4002
    list [within $b_fit $n4002 {IS 0.01 N 0.01 RS 0.01 CJO 0.01 VJ 0.01 M 0.01 FC 1e-12}] [lsort [dict keys $b_fit]]
} -result {{IS 1 N 1 RS 1 CJO 1 VJ 1 M 1 FC 1} {CJO FC IS M N RS VJ notes}}

# 1: the allowance of architecture part 8, currents and Cj off the fit's points
test card-9.2 {1N4002: the fitted card in ngspice against the thread's, off the fit's points} -body {
    set text [::newt::card::card fit $b_fit 27 {{1N4002, fitted from the runs of card-9.0}}]
    set off {-0.05 -0.45 -1.25 -2.5 -4.5}
    lassign [::cardhand::pair_deck "newt-clamp card check: 1N4002 and its fit" \
        [list [string map {dut ref} $n4002_model]] [split [string trim $text] \n] 27 -4.9975 0.7975 0.005 $off 1e6] deck names
    set d [::second::run_deck $tmp/n4002_pair $deck {v(a) iref ifit} 1160]
    set c [::newt::ngspice::read_table $tmp/n4002_pair/cv.raw $names 1]
    set worst 0.0
    foreach v [dict get $d v(a)] a [dict get $d iref] b [dict get $d ifit] {
        set r [::newt::card::ratio $b $a]
        if {$r > $worst} { set worst $r; set where $v }
    }
    set cworst 0.0
    for {set k 1} {$k <= [llength $off]} {incr k} {
        set cworst [expr {max($cworst, [::newt::card::cj_ratio [dict get $c cf$k] [dict get $c cr$k]])}]
    }
    puts [format "card-9.2 1N4002 fitted card: current worst %.3g of the allowance at %.4f V, Cj worst %.3g" $worst $where $cworst]
    list [expr {$worst < 1}] [expr {$cworst < 1}]
} -result {1 1}

test card-9.3 {1N4002: each term doubled or halved fails the bounds} -body {
    set out {}
    foreach f {2.0 0.5} {
        lappend out [within [dict map {key x} $b_fit { if {$key eq "notes"} { set x } else { expr {$f * $x} } }] \
            $n4002 {IS 0.01 N 0.01 RS 0.01 CJO 0.01 VJ 0.01 M 0.01}]
    }
    set out
} -result {{IS 0 N 0 RS 0 CJO 0 VJ 0 M 0} {IS 0 N 0 RS 0 CJO 0 VJ 0 M 0}}

# design review R2: a card fitted at 100 C holds at 100 C only with its TNOM

set hot {IS 2e-12 N 1.2 RS 0.3}
test card-10.0 {a card fitted at 100 C: TNOM=100 holds in ngspice, the same card without it does not} -body {
    set fit [::newt::card::fit_dc [::cardhand::sweep $hot 100 [::cardhand::grid 0.1 1.0 0.005]] $flat 100]
    report card-10.0 $fit $hot
    set text [::newt::card::card dut $fit 100 {}]
    set out [list [regexp {TNOM=100\)} $text]]
    foreach {name card} [list tnom $text bare [regsub { TNOM=100} $text {}]] {
        set d [::second::run_deck $tmp/hot_$name [::cardhand::dc_deck "newt-clamp card check: 100 C, $name" \
            [split [string trim $card] \n] 100 0.1025 0.9975 0.005] {v(a) id} 180]
        set worst 0.0
        foreach v [dict get $d v(a)] i [dict get $d id] {
            set worst [expr {max($worst, [::newt::card::ratio $i [::cardhand::current $hot $v 100]])}]
        }
        puts [format "card-10.0 card %s at 100 C: worst %.3g of the allowance" $name $worst]
        lappend out [expr {$worst < 1}]
    }
    set out
} -result {1 1 0}

file delete -force $tmp
cleanupTests
