package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]

proc ps {x} { format %.1f [expr {$x * 1e12}] }

# made-up edges on a 1 ps grid to 3 ns: an RC rise 0 -> 1 V with tau 100 ps from 50 ps
set t {}; set rc {}
for {set k 0} {$k <= 3000} {incr k} {
    set x [expr {$k * 1e-12}]
    lappend t $x
    lappend rc [expr {$x < 50e-12 ? 0.0 : 1.0 - exp(-($x - 50e-12) / 100e-12)}]
}
set ref [::newt::vtm::edge $t $rc rise 0.0 rc]

test times-1.1 {the same levels give edge's crossings} {
    set e [::newt::vtm::times $t $rc rise 0.0 0.0 1.0 rc]
    list [ps [dict get $e delay]] [ps [dict get $ref delay]]
} [list [ps [expr {50e-12 + 100e-12 * log(2.0)}]] [ps [expr {50e-12 + 100e-12 * log(2.0)}]]]

test times-1.2 {an edge squeezed to a tenth of its swing never crosses the shared 50 % level} -body {
    ::newt::vtm::times $t [lmap v $rc {expr {0.1 * $v}}] rise 0.0 0.0 1.0 squeezed
} -returnCodes error -match glob -result {squeezed (20 %): never crosses 0.2 V rising: it ends at 0.1 V, short of it}

test times-1.3 {an edge lifted 0.3 V starts above the shared 20 % level and never crosses it} -body {
    ::newt::vtm::times $t [lmap v $rc {expr {$v + 0.3}}] rise 0.0 0.0 1.0 lifted
} -returnCodes error -match glob -result {lifted (20 %): never crosses 0.2 V rising*}

test times-1.4 {+15 mV on every point shows in the delay: 100 ps ln(0.515 / 0.5) earlier} {
    set e [::newt::vtm::times $t [lmap v $rc {expr {$v + 0.015}}] rise 0.0 0.0 1.0 plus15]
    format %.2f [expr {([dict get $ref delay] - [dict get $e delay]) * 1e12}]
} [format %.2f [expr {100.0 * log(0.515 / 0.5)}]]

test times-1.5 {a falling edge timed by another's levels} {
    set e [::newt::vtm::times $t [lmap v $rc {expr {1.0 - $v}}] fall 0.0 0.0 1.0 fall]
    ps [dict get $e slew]
} [ps [dict get $ref slew]]

test times-2.1 {an unknown sense, a garbled level fail} -body {
    list [catch {::newt::vtm::times $t $rc up 0.0 0.0 1.0 x} a] [catch {::newt::vtm::times $t $rc rise 0.0 zero 1.0 x} b]
} -result {1 1}

# an edge that rings through the 80 % level on time and settles at 75 % never crosses it
test times-1.6 {an edge ringing through the 80 % level and settling short of it fails} -body {
    set ring {}
    foreach x $t {
        lappend ring [expr {$x < 50e-12 ? 0.0 : 0.75 + 0.3 * exp(-($x - 50e-12) / 300e-12) * sin(($x - 50e-12) / 100e-12 * 3.14159) - 0.75 * exp(-($x - 50e-12) / 100e-12)}]
    }
    ::newt::vtm::times $t $ring rise 0.0 0.0 1.0 ring
} -returnCodes error -match glob -result {ring (80 %): never crosses 0.8 V rising: it ends at 0.7* V, short of it}

# conditioning (design review R15, V1): an RC edge of tau 500 ps on a 6 ns window
set t6 {}; set rc6 {}
for {set k 0} {$k <= 6000} {incr k} {
    set x [expr {$k * 1e-12}]
    lappend t6 $x
    lappend rc6 [expr {$x < 50e-12 ? 0.0 : 1.0 - exp(-($x - 50e-12) / 500e-12)}]
}
set ref6 [::newt::vtm::edge $t6 $rc6 rise 0.0 rc6]

test conditioned-1.1 {an RC edge is well conditioned: the 80 % shift 0.74 of the slew allowance, apart 0.07 of its half} {
    set c [::newt::vtm::conditioned $t6 $rc6 rise 0.0 $ref6 rc6]
    list [format %.2f [dict get $c move]] [format %.2f [dict get $c apart]] [format %.2f [dict get $c conditioning]]
} [list [format %.2f [expr {500 * log(0.2 / 0.19) / (0.05 * 500 * log(4.0))}]] \
    [format %.2f [expr {500 * (log(0.2 / 0.19) - log(0.21 / 0.2)) / (0.025 * 500 * log(4.0))}]] \
    [format %.2f [expr {500 * log(0.2 / 0.19) / (0.05 * 500 * log(4.0))}]]]

# 0 -> 0.805 V over 50-250 ps, held to 500 ps, then to 1.0 V by 600 ps
set step {}
foreach x $t {
    lappend step [expr {$x < 50e-12 ? 0.0 : $x < 250e-12 ? 0.805 * ($x - 50e-12) / 200e-12 : $x < 500e-12 ? 0.805 : $x < 600e-12 ? 0.805 + 0.195 * ($x - 500e-12) / 100e-12 : 1.0}]
}

test conditioned-2.1 {a plateau 5 mV above the 80 % level jumps one way: apart past 1} {
    set c [::newt::vtm::conditioned $t $step rise 0.0 [::newt::vtm::edge $t $step rise 0.0 step] step]
    expr {[dict get $c apart] > 1 && [dict get $c conditioning] == [dict get $c apart]}
} 1

test conditioned-2.2 {a plateau tilted 1.5 % of the swing over 300 ps, centred on the 80 % level, moves far both ways} {
    set tilt {}
    foreach x $t {
        lappend tilt [expr {$x < 50e-12 ? 0.0 : $x < 250e-12 ? 0.7925 * ($x - 50e-12) / 200e-12 : $x < 550e-12 ? 0.7925 + 0.015 * ($x - 250e-12) / 300e-12 : $x < 650e-12 ? 0.8075 + 0.1925 * ($x - 550e-12) / 100e-12 : 1.0}]
    }
    set c [::newt::vtm::conditioned $t $tilt rise 0.0 [::newt::vtm::edge $t $tilt rise 0.0 tilt] tilt]
    list [expr {[dict get $c move] > 1}] [expr {[dict get $c apart] <= 1}]
} {1 1}

test conditioned-2.3 {the same plateau 25 mV above the level: 1 % is 10 mV, so it is never reached} {
    set s2 {}
    foreach x $t {
        lappend s2 [expr {$x < 50e-12 ? 0.0 : $x < 250e-12 ? 0.825 * ($x - 50e-12) / 200e-12 : $x < 500e-12 ? 0.825 : $x < 600e-12 ? 0.825 + 0.175 * ($x - 500e-12) / 100e-12 : 1.0}]
    }
    expr {[dict get [::newt::vtm::conditioned $t $s2 rise 0.0 [::newt::vtm::edge $t $s2 rise 0.0 s2] s2] conditioning] <= 1}
} 1

# end points: a made-up driver of 25 ohm each way at Vcc 1.8 V; rows -1.8..3.6 V
proc table {keyword slope} {
    set v {-1.8 0 1.8 3.6}
    dict create keyword $keyword v $v i [dict create typ [lmap x $v {expr {$slope * $x}}] min {NA NA NA NA} max {NA NA NA NA}]
}
proc wave {keyword vf start end} {
    dict create keyword $keyword r_fixture 50.0 v_fixture $vf v_fixture_min 0 v_fixture_max 0 t {0 1e-9} v [dict create typ [list $start $end]]
}
set model [dict create name made tables [list [table Pulldown 0.04] [table Pullup -0.04]]]

test load_point-1.1 {the low state into 50 ohm to Vcc: V / 25 = (1.8 - V) / 50, V = 0.6 V} {
    format %.6f [::newt::vtplay::load_point $model low typ 1.8 50.0 1.8 made]
} 0.600000

test load_point-1.2 {the high state into 50 ohm to 0: V = 1.2 V} {
    format %.6f [::newt::vtplay::load_point $model high typ 1.8 50.0 0.0 made]
} 1.200000

test load_point-1.3 {with a clamp the root moves: 1 mA more into the buffer from 0 V up} {
    set m2 $model
    dict lappend m2 tables [dict create keyword {GND Clamp} v {-1.8 0 3.6} i [dict create typ {-0.01 0.0 0.0}]]
    format %.6f [::newt::vtplay::load_point $m2 low typ 1.8 50.0 1.8 made]
} 0.600000

test load_point-2.1 {tables that never meet the load line fail naming the state} -body {
    set m3 [dict create name made tables [list [dict create keyword Pulldown v {-1.8 3.6} i {typ {1.0 1.0}}] [table Pullup -0.04]]]
    ::newt::vtplay::load_point $m3 low typ 1.8 50.0 1.8 "made rise"
} -returnCodes error -match glob -result {made rise: the low state's tables meet the load line of 50 ohm to 1.8 V 0 times*}

test end_points-1.1 {ends on the load line read 0} {
    lindex [::newt::vtplay::end_points $model [wave {Rising Waveform} 0.0 0.0 1.2] typ 1.8] 0
} 0.0

test end_points-1.2 {the larger distance wins, in both orders: start 18 mV off, end 9 mV off, and the other way} {
    list [format %.4f [lindex [::newt::vtplay::end_points $model [wave {Falling Waveform} 1.8 1.818 0.609] typ 1.8] 0]] \
        [format %.4f [lindex [::newt::vtplay::end_points $model [wave {Falling Waveform} 1.8 1.809 0.618] typ 1.8] 0]]
} {0.0100 0.0100}

test end_points-1.3 {a rising table written as falling reads the whole swing off} {
    format %.4f [lindex [::newt::vtplay::end_points $model [wave {Falling Waveform} 0.0 0.0 1.2] typ 1.8] 0]
} 0.6667

# rows at the fixtures' DC intersections: a 25 ohm made-up driver on the 1 mV axis of vmax 1.8 V
test fixture_rows-1.1 {each table gets the four intersections of its corner, in its own frame} {
    set ax [dict create vmax 1.8 dv 0.001 n 5401 i0 1800]
    set v [::newt::sweep::axis_v $ax]
    set pd [dict create keyword Pulldown v $v i [dict create typ [lmap x $v {expr {0.04 * $x}}]]]
    set pu [dict create keyword Pullup v $v i [dict create typ [lmap x $v {expr {-0.04 * $x}}]]]
    set rows [::newt::tables::fixture_rows {Pulldown Pullup} [list $pd $pu] typ $ax 1.8]
    # pad 0 and 0.6 V (low), 1.2 and 1.8 V (high); [Pullup] reads Vcc - pad
    lmap r $rows { lmap i $r {format %.3f [lindex $v $i]} }
} {{0.000 0.600 1.200 1.800} {0.000 0.600 1.200 1.800}}

test fixture_rows-1.2 {a state whose tables never meet a load line fails} -body {
    set ax [dict create vmax 1.8 dv 0.001 n 5401 i0 1800]
    set v [::newt::sweep::axis_v $ax]
    set pd [dict create keyword Pulldown v $v i [dict create typ [lmap x $v {expr {-0.04 * $x}}]]]
    ::newt::tables::fixture_rows {Pulldown} [list $pd] typ $ax 1.8
} -returnCodes error -match glob -result {tables:0: the low state at typ meets the load line of 50 ohm to * 0 times*}

# the bench's figures (design review V8)
test worsts-1.1 {each figure's worst, in both orders} {
    ::newt::bench::worsts "bench vt" typ {a {{0.2 x} {0.7 y}} b {{0.7 y} {0.2 x}}}
} {{a 0.7} {b 0.7}}

test worsts-1.2 {a figure over nothing fails naming it and the corner} -body {
    ::newt::bench::worsts "bench vt" min {a {{0.2 x}} end_points {}}
} -returnCodes error -result {bench vt: end_points at min: nothing to judge}

cleanupTests
