# Tests of lib/newt/kukd.tcl: the I-V table read-back, the waveform slope, and the 2x2 solve for
# the switching coefficients Ku(t), Kd(t) (architecture part 7.3). No ngspice: the models are
# made up (tests/cases/inputs/kukd_models.tcl) and the round trip's waveforms are integrated here
# (tests/cases/inputs/kukd_forward.tcl).
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]
source [file join [file dirname [info script]] cases inputs kukd_models.tcl]
source [file join [file dirname [info script]] cases inputs kukd_forward.tcl]

# 1 when A is within REL of B, relative to |B| (or absolute when B is 0).
proc near {a b rel} {
    return [expr {abs($a - $b) <= $rel * (($b == 0) ? 1.0 : abs($b))}]
}
proc allnear {as bs rel} {
    if {[llength $as] != [llength $bs]} { return 0 }
    foreach a $as b $bs { if {![near $a $b $rel]} { return 0 } }
    return 1
}
set io [::kukdfix::io]

# --- iv: the I-V tables read back ---

# Why: a point between rows is linear between them, in the column asked (all three corners differ).
test kukd-1.1 {iv: off the grid, each corner its own column, within 1e-12} -body {
    allnear [lmap cn {typ min max} { ::newt::kukd::iv $io Pulldown $cn 0.3 }] {0.006 0.0042 0.0078} 1e-12
} -result 1

# Why: the last interval (1..3.6 V) is where an off-by-one in the segment search shows.
test kukd-1.2 {iv: in the last interval} -body {
    list [near [::newt::kukd::iv $io Pulldown typ 2.0] [expr {0.015 + 0.005 / 2.6}] 1e-12] \
         [near [::newt::kukd::iv $io Pullup max 2.0] [expr {-0.0115 - 0.0037 / 2.6}] 1e-12]
} -result {1 1}

# Why: beyond both ends the end segment carries on (ngspice's pwl() and IBIS simulators do),
# never a held value: at 4.0 V, 0.4 V past the top row; at -2.4 V, 0.6 V below the bottom one.
test kukd-1.3 {iv: beyond both ends, the end segments carried on linearly} -body {
    list [near [::newt::kukd::iv $io Pulldown typ 4.0] [expr {0.02 + 0.4 * 0.005 / 2.6}] 1e-12] \
         [near [::newt::kukd::iv $io Pulldown typ -2.4] [expr {-0.036 - 0.6 * 0.036 / 1.8}] 1e-12] \
         [near [::newt::kukd::iv $io {POWER Clamp} min -2.0] [expr {0.04 + 0.2 * 0.0393 / 1.3}] 1e-12]
} -result {1 1 1}

# Why: on a row the row's own value comes back exactly, the end rows too.
test kukd-1.4 {iv: exactly on a point, inner and end rows} -body {
    list [::newt::kukd::iv $io Pulldown typ 1.0] [::newt::kukd::iv $io Pulldown typ -1.8] \
         [::newt::kukd::iv $io Pulldown typ 3.6] [::newt::kukd::iv $io {GND Clamp} max -0.5]
} -result {0.015 -0.036 0.02 -0.0013}

# Why: NA in the column used is a table that was not measured: an error naming table and column.
test kukd-1.5 {iv: NA in the column used fails, naming the table and column} -body {
    set m $io
    set ts [dict get $m tables]
    set t [lindex $ts 0]; dict set t i min {-0.027 0 NA 0.011 0.015}
    dict set m tables [lreplace $ts 0 0 $t]
    list [near [::newt::kukd::iv $m Pulldown typ 0.3] 0.006 1e-12] \
        [catch {::newt::kukd::iv $m Pulldown min 0.3} e] $e
} -result {1 1 {kukd:0: [Pulldown] of model kukd_io holds NA in column min}}

# Why: an Output model has no clamp tables; they add no current. A missing [Pulldown] or
# [Pullup] is no driver at all and must fail.
test kukd-1.6 {iv: a missing clamp table is 0, a missing Pulldown or Pullup fails} -body {
    set m [::kukdfix::linear 1.8]
    list [::newt::kukd::iv $m {GND Clamp} typ 0.4] [::newt::kukd::iv $m {POWER Clamp} typ -0.4] \
        [catch {::newt::kukd::iv [::kukdfix::without $io Pulldown] Pulldown typ 0.3} e1] $e1 \
        [catch {::newt::kukd::iv [::kukdfix::without $io Pullup] Pullup typ 0.3} e2] $e2
} -result {0.0 0.0 1 {kukd:0: model kukd_io has no [Pulldown] table} 1 {kukd:0: model kukd_io has no [Pullup] table}}

# Why: a column that is not there, a kind of table that is not one of the four, a voltage that is
# no number, and rows not rising are garbled input.
test kukd-1.7 {iv: garbled column, keyword, voltage and rows fail} -body {
    set m $io
    set ts [dict get $m tables]
    set t [lindex $ts 0]; dict set t v {-1.8 0 0.5 0.5 3.6}
    dict set m tables [lreplace $ts 0 0 $t]
    set r {}
    foreach cmd [list {::newt::kukd::iv $io Pulldown nom 0.3} {::newt::kukd::iv $io Ramp typ 0.3} \
            {::newt::kukd::iv $io Pulldown typ abc} {::newt::kukd::iv $m Pulldown typ 0.3}] {
        catch $cmd e; lappend r $e
    }
    join $r \n
} -result {kukd:0: [Pulldown] of model kukd_io has no column nom
kukd:0: no I-V table kind 'Ramp' (Pulldown, Pullup, GND Clamp, POWER Clamp)
kukd:0: table voltage is not a finite number: 'abc'
kukd:0: [Pulldown] of model kukd_io voltages not rising: 0.5 V then 0.5 V}

# --- wave_at: a fixture waveform at a time ---

# Why: the slope rule: the segment's own slope inside it; at a point the mean of both sides; the
# hold beyond each end is a segment of slope 0 (so the end points get half the end slope).
test kukd-2.1 {wave_at: inside a segment, at a point, at the end points, beyond the ends} -body {
    set t {0 1e-10 3e-10}; set v {0.0 0.2 0.3}
    set r {}
    foreach x {0.5e-10 1e-10 2e-10 0 3e-10 -1e-10 4e-10} {
        lassign [::newt::kukd::wave_at $t $v $x] vv dv
        lappend r [format %.6g/%.6g $vv $dv]
    }
    set r
} -result {0.1/2e+09 0.2/1.25e+09 0.25/5e+08 0/1e+09 0.3/2.5e+08 0/0 0.3/0}

# --- solve ---

# The hand-worked point: model kukd_io, typ, Vcc = 1.8 V, C_comp = 2 pF, t = 150 ps.
# Fixture 1: R = 50 ohm to V_fixture = 0 V; the waveform's segment 100..200 ps runs 0.18..0.22 V,
#   so V1 = 0.2 V, dV1/dt = 0.04 V / 100 ps = 4e8 V/s.
# Fixture 2: R = 50 ohm to V_fixture = 1.8 V; segment 120..220 ps runs 1.31..1.61 V,
#   so V2 = 1.31 + 0.3 * 0.3 = 1.4 V, dV2/dt = 0.3 V / 100 ps = 3e9 V/s.
# Tables at those voltages (typ):
#   Ipu(1.8 - 0.2 = 1.6) = -0.009 - 0.003 * 0.6/2.6 = -0.126/13 = -0.00969231 A (last interval)
#   Ipd(0.2) = 0.01 * 0.2/0.5 = 0.004 A
#   I_gndclamp(0.2) = 0.00036 * 0.2/3.6 = 2e-5 A;  I_powerclamp(1.6) = -0.00018 * 1.6/3.6 = -8e-5 A
#   Ipu(1.8 - 1.4 = 0.4) = -0.006 * 0.4/0.5 = -0.0048 A
#   Ipd(1.4) = 0.015 + 0.005 * 0.4/2.6 = 0.205/13 = 0.0157692 A (last interval)
#   I_gndclamp(1.4) = 1.4e-4 A;  I_powerclamp(0.4) = -2e-5 A
# The two equations, (Vf - V)/R - Iclamps - C_comp dV/dt = Ku Ipu + Kd Ipd:
#   -0.004 - (-6e-5) - 8e-4 = -0.00474 A  = Ku (-0.00969231) + Kd (0.004)
#    0.008 - 1.2e-4  - 6e-3 =  0.00188 A  = Ku (-0.0048)     + Kd (0.0157692)
# det = (-0.00969231)(0.0157692) - (0.004)(-0.0048) = -1.52840e-4 + 1.92e-5 = -1.33640e-4 A^2
# Ku = ((-0.00474)(0.0157692) - (0.004)(0.00188)) / det = -8.22662e-5 / -1.33640e-4 = 0.6156
# Kd = ((-0.00969231)(0.00188) - (-0.0048)(-0.00474)) / det = -4.09735e-5 / -1.33640e-4 = 0.3066
set hand1 {r 50 vf 0.0 t {0 1e-10 2e-10 4e-10} v {0.0 0.18 0.22 0.26}}
set hand2 {r 50 vf 1.8 t {0 0.5e-10 1.2e-10 2.2e-10 3e-10} v {0.9 1.0 1.31 1.61 1.65}}
proc hand_k {} {
    set a11 [expr {-0.126 / 13}]; set a12 0.004; set a21 -0.0048; set a22 [expr {0.205 / 13}]
    set b1 -0.00474; set b2 0.00188
    set det [expr {$a11 * $a22 - $a12 * $a21}]
    return [list [expr {($b1 * $a22 - $a12 * $b2) / $det}] [expr {($a11 * $b2 - $a21 * $b1) / $det}]]
}

# Why: the whole equation (fixture current, both clamps in their frames, C_comp dV/dt, both
# driver tables in their frames, two waveforms with knots of their own) against hand numbers.
test kukd-3.1 {solve: the hand-worked point, within 1e-9} -body {
    set r [::newt::kukd::solve $io typ 1.8 2e-12 $hand1 $hand2 {1.5e-10}]
    lassign [hand_k] ku kd
    list [dict get $r t] [near [lindex [dict get $r ku] 0] $ku 1e-9] \
        [near [lindex [dict get $r kd] 0] $kd 1e-9] [format %.4f/%.4f $ku $kd]
} -result {1.5e-10 1 1 0.6156/0.3066}

# Why: the two fixtures are two rows of one system; which is given first must not matter.
test kukd-3.2 {solve: the fixtures in either order give the same Ku, Kd} -body {
    set a [::newt::kukd::solve $io typ 1.8 2e-12 $hand1 $hand2 {1.5e-10 2.5e-10}]
    set b [::newt::kukd::solve $io typ 1.8 2e-12 $hand2 $hand1 {1.5e-10 2.5e-10}]
    list [allnear [dict get $a ku] [dict get $b ku] 1e-12] [allnear [dict get $a kd] [dict get $b kd] 1e-12]
} -result {1 1}

# Why: each corner reads its own column; the same waveforms at min must give other numbers.
test kukd-3.3 {solve: the min column gives other Ku, Kd than typ} -body {
    set a [::newt::kukd::solve $io typ 1.8 2e-12 $hand1 $hand2 {1.5e-10}]
    set b [::newt::kukd::solve $io min 1.8 2e-12 $hand1 $hand2 {1.5e-10}]
    expr {abs([dict get $a ku] - [dict get $b ku]) > 0.05 && abs([dict get $a kd] - [dict get $b kd]) > 0.05}
} -result 1

# The round trip: waveforms of the linear Output model kukd_lin (RU, RD per corner, tables on
# -1.98..3.96 V) into 50 ohm to 0 V and to Vcc, from the known Ku(t), Kd(t) of kukd_forward.tcl,
# 0..600 ps. Solve at every 10 ps up to 590 ps: the 600 ps end is left out, as the edge has not
# settled there and the rule at an end point (half the end slope) does not hold a moving waveform.
proc round_trip {cn vcc c dt nsub} {
    set rs [dict get [::kukdfix::linear_r] $cn]
    set f1 [::kukdfix::forward $vcc $c 50.0 0.0 [dict get $rs ru] [dict get $rs rd] $dt 600e-12 $nsub]
    set f2 [::kukdfix::forward $vcc $c 50.0 $vcc [dict get $rs ru] [dict get $rs rd] $dt 600e-12 $nsub]
    set times {}
    for {set k 0} {$k < 60} {incr k} {
        lappend times [lindex [dict get $f1 t] [expr {int(round($k * 10e-12 / $dt))}]]
    }
    set r [::newt::kukd::solve [::kukdfix::linear 1.98] $cn $vcc $c $f1 $f2 $times]
    set eu 0.0; set ed 0.0; set eswap 0.0
    foreach t $times u [dict get $r ku] d [dict get $r kd] {
        set eu [expr {max($eu, abs($u - [::kukdfix::ku $t]))}]
        set ed [expr {max($ed, abs($d - [::kukdfix::kd $t]))}]
        # How far Ku lies from the known Kd: what a swap of the two would be off by.
        set eswap [expr {max($eswap, abs($u - [::kukdfix::kd $t]))}]
    }
    return [list $eu $ed $eswap]
}

# Why: with C_comp = 0 each waveform point is the exact algebraic solution, so Ku and Kd come
# back to rounding (measured 4e-16 and 7e-16 at typ); 1e-10 leaves room for any platform.
test kukd-4.1 {solve: round trip, C_comp 0, typ 1.8 V and min 1.62 V, exact} -body {
    lassign [round_trip typ 1.8 0.0 1e-12 1] u1 d1 s1
    lassign [round_trip min 1.62 0.0 1e-12 1] u2 d2 s2
    list [expr {$u1 < 1e-10 && $d1 < 1e-10 && $u2 < 1e-10 && $d2 < 1e-10}] \
        [expr {$s1 > 0.5 && $s2 > 0.5}]
} -result {1 1}

# Why: with C_comp = 2 pF the waveform's dV/dt at a point is the mean of the slopes on either
# side, a central difference whose error falls as the step squared. Measured at typ: max |Ku
# error| 1.97e-5 and |Kd error| 3.43e-5 with points every 2 ps, 4.94e-6 and 8.58e-6 every 1 ps
# (RK4 at 0.1 ps). The bound 2e-5 at 1 ps is 2.3 times the measured; the ratio between the two
# steps must be about 4 (3..5), which shows the error is the slope estimate's and no bug's.
test kukd-4.2 {solve: round trip, C_comp 2 pF, error within 2e-5 and falling as step^2} -body {
    lassign [round_trip typ 1.8 2e-12 2e-12 20] u2 d2
    lassign [round_trip typ 1.8 2e-12 1e-12 10] u1 d1 s1
    list [expr {$u1 < 2e-5 && $d1 < 2e-5}] \
        [expr {$u2 / $u1 > 3 && $u2 / $u1 < 5 && $d2 / $d1 > 3 && $d2 / $d1 < 5}] [expr {$s1 > 0.5}]
} -result {1 1 1}

# Why: Ku and Kd swapped must not pass silently. The model's [Pullup] and [Pulldown] differ, so
# the same waveforms solved with the two tables swapped give other (Ku, Kd), and the round trip
# above finds Ku at least 0.5 from the known Kd (its third figure), so a swapped result fails it.
test kukd-5.1 {solve: a model with Pullup and Pulldown swapped gives other Ku, Kd} -body {
    set a [::newt::kukd::solve $io typ 1.8 2e-12 $hand1 $hand2 {1.5e-10}]
    set b [::newt::kukd::solve [::kukdfix::swapped $io] typ 1.8 2e-12 $hand1 $hand2 {1.5e-10}]
    set au [dict get $a ku]; set ad [dict get $a kd]; set bu [dict get $b ku]; set bd [dict get $b kd]
    list [format %.4f/%.4f $au $ad] [expr {abs($au - $bu) > 0.1 && abs($ad - $bd) > 0.1}] \
        [expr {abs($au - $bd) > 0.1 || abs($ad - $bu) > 0.1}]
} -result {0.6156/0.3066 1 1}

test kukd-5.2 {solve: the linear model swapped does not give back the known Ku, Kd} -body {
    set rs [dict get [::kukdfix::linear_r] typ]
    set f1 [::kukdfix::forward 1.8 0.0 50.0 0.0 [dict get $rs ru] [dict get $rs rd] 10e-12 300e-12 1]
    set f2 [::kukdfix::forward 1.8 0.0 50.0 1.8 [dict get $rs ru] [dict get $rs rd] 10e-12 300e-12 1]
    set r [::newt::kukd::solve [::kukdfix::swapped [::kukdfix::linear 1.98]] typ 1.8 0.0 $f1 $f2 {1.5e-10}]
    list [expr {abs([dict get $r ku] - [::kukdfix::ku 1.5e-10]) > 0.1}] \
        [expr {abs([dict get $r kd] - [::kukdfix::kd 1.5e-10]) > 0.1}]
} -result {1 1}

# The near-singular limit. Model sing: [Pulldown] a constant 10 mA, [Pullup] 10 mA/V in its
# frame; at Vcc = 1 V the rows are {0.01 (1 - Vk), 0.01}, so det = 1e-4 (V2 - V1) A^2 and
# |a11 a22| + |a12 a21| = 1e-4 (|1 - V1| + |1 - V2|). With V1 = 0.5 V and V2 = 0.5 V + d the
# test |det| <= 1e-6 (...) reads d <= 1e-6 (1 - d): the limit is d = 9.99999e-7 V. Fixture 2
# reaches V2 at 200 ps and holds; at 100 ps it is far from V1.
proc sing_model {} {
    return [dict create name sing model_type Output tables [list \
        [::kukdfix::table Pulldown {-10 10} {0.01 0.01} {0.008 0.008} {0.012 0.012}] \
        [::kukdfix::table Pullup {-10 10} {-0.1 0.1} {-0.08 0.08} {-0.12 0.12}]]]
}
proc sing_solve {d} {
    set f1 {r 50 vf 0.0 t {0 3e-10} v {0.5 0.5}}
    set f2 [dict create r 50 vf 1.0 t {0 1e-10 2e-10 3e-10} \
        v [list 0.9 0.9 [expr {0.5 + $d}] [expr {0.5 + $d}]]]
    return [::newt::kukd::solve [sing_model] typ 1.0 0.0 $f1 $f2 {1e-10 2e-10 2.5e-10}]
}

# Why: 1 % inside the limit (d = 1.01e-6 V) still solves, at every time.
test kukd-6.1 {solve: just inside the near-singular limit solves} -body {
    llength [dict get [sing_solve 1.01e-6] ku]
} -result 3

# Why: 1 % past it (d = 0.99e-6 V) is an error naming the first time it happens, 200 ps; and a
# system singular outright (d = 0) too. Never a value.
test kukd-6.2 {solve: just past the near-singular limit fails, naming the time} -body {
    list [catch {sing_solve 0.99e-6} e1] $e1 [catch {sing_solve 0.0} e2] [string range $e2 0 60]
} -match glob -result {1 {kukd:0: fixture equations near-singular at t = 2e-10 s (model sing, typ):*too alike*} 1 {kukd:0: fixture equations near-singular at t = 2e-10 s (model*}}

# --- garbled input ---

proc solve_err {args} {
    catch {::newt::kukd::solve {*}$args} e
    return $e
}
# Why: every garbled input fails with its own message, never a value or a skip.
test kukd-7.1 {solve: unequal lengths of a waveform fail} -body {
    solve_err $io typ 1.8 2e-12 $hand1 [dict replace $hand2 v {0.9 1.0 1.31 1.61}] {1.5e-10}
} -result {kukd:0: fixture 2 has 5 times and 4 voltages}

test kukd-7.2 {solve: times not rising fail, the solve's and a waveform's, equal or falling} -body {
    list [solve_err $io typ 1.8 2e-12 $hand1 $hand2 {1e-10 2e-10 1.5e-10}] \
        [solve_err $io typ 1.8 2e-12 $hand1 $hand2 {1e-10 1e-10}] \
        [solve_err $io typ 1.8 2e-12 [dict replace $hand1 t {0 1e-10 1e-10 4e-10}] $hand2 {1.5e-10}]
} -result {{kukd:0: times to solve at not rising: 2e-10 s then 1.5e-10 s} {kukd:0: times to solve at not rising: 1e-10 s then 1e-10 s} {kukd:0: times of fixture 1 not rising: 1e-10 s then 1e-10 s}}

test kukd-7.3 {solve: R_fixture 0 or negative fails} -body {
    list [solve_err $io typ 1.8 2e-12 [dict replace $hand1 r 0] $hand2 {1.5e-10}] \
        [solve_err $io typ 1.8 2e-12 $hand1 [dict replace $hand2 r -50] {1.5e-10}]
} -result {{kukd:0: R_fixture of fixture 1 is 0.0 ohm; it must be positive} {kukd:0: R_fixture of fixture 2 is -50.0 ohm; it must be positive}}

test kukd-7.4 {solve: a missing Pulldown or Pullup table fails} -body {
    list [solve_err [::kukdfix::without $io Pulldown] typ 1.8 2e-12 $hand1 $hand2 {1.5e-10}] \
        [solve_err [::kukdfix::without $io Pullup] typ 1.8 2e-12 $hand1 $hand2 {1.5e-10}]
} -result {{kukd:0: model kukd_io has no [Pulldown] table} {kukd:0: model kukd_io has no [Pullup] table}}

test kukd-7.5 {solve: no times, a negative C_comp, a value not a number, a key missing fail} -body {
    list [solve_err $io typ 1.8 2e-12 $hand1 $hand2 {}] \
        [solve_err $io typ 1.8 -1e-12 $hand1 $hand2 {1.5e-10}] \
        [solve_err $io typ 1.8 2e-12 $hand1 [dict replace $hand2 v {0.9 1.0 nan 1.61 1.65}] {1.5e-10}] \
        [solve_err $io typ 1.8 2e-12 [dict remove $hand1 vf] $hand2 {1.5e-10}]
} -result {{kukd:0: no times to solve at} {kukd:0: C_comp is -1e-12 F; it must not be negative} {kukd:0: a voltage of fixture 2 is not a finite number: 'nan'} {kukd:0: fixture 1 has no 'vf'}}

test kukd-7.6 {solve: NA in the corner's column fails, naming table and column} -body {
    set m $io
    set ts [dict get $m tables]
    set t [lindex $ts 3]; dict set t i max {0.06 NA 0 -0.00023}
    dict set m tables [lreplace $ts 3 3 $t]
    list [llength [dict get [::newt::kukd::solve $m typ 1.8 2e-12 $hand1 $hand2 {1.5e-10}] ku]] \
        [solve_err $m max 1.8 2e-12 $hand1 $hand2 {1.5e-10}]
} -result {1 {kukd:0: [POWER Clamp] of model kukd_io holds NA in column max}}

cleanupTests
