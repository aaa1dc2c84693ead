package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]
source [file join [file dirname [info script]] cases inputs kukd_models.tcl]
source [file join [file dirname [info script]] cases inputs kukd_forward.tcl]

# a project root of its own for the pool; the IBIS side needs no kit
close [file tempfile tmp newt_vtplay]; file delete $tmp; file mkdir $tmp/decks
foreach f {spiceinit vt_playback.sp} { file copy [file join $::newt::root decks $f] $tmp/decks/$f }

set vcc 1.8
set cc 0.5e-12

# waveform tables of one edge of the linear model at typ
# Each fixture (50 ohm to 0 and to Vcc) is integrated from the known Ku(t), Kd(t) every 1 ps over
# 2 ns and cut to its greedy points, all three columns equal. The falling edge exchanges Ku and Kd.
proc edge_tables {edge} {
    global vcc cc
    set rs [dict get [::kukdfix::linear_r] typ]
    if {$edge eq "fall"} {
        rename ::kukdfix::ku ::kukdfix::ku_r; rename ::kukdfix::kd ::kukdfix::kd_r
        proc ::kukdfix::ku {t} { return [::kukdfix::kd_r $t] }
        proc ::kukdfix::kd {t} { return [::kukdfix::ku_r $t] }
    }
    set out {}
    foreach vf [list 0.0 $vcc] {
        set f [::kukdfix::forward $vcc $cc 50.0 $vf [dict get $rs ru] [dict get $rs rd] 1e-12 2e-9 4]
        set tab [::newt::vtp::table [dict get $f t] [list [dict get $f v]] typ]
        set v [dict get $tab v typ]
        lappend out [dict create keyword [expr {$edge eq "rise" ? "Rising Waveform" : "Falling Waveform"}] \
            r_fixture 50.0 v_fixture $vf v_fixture_min $vf v_fixture_max $vf runs {} \
            t [dict get $tab t] v [dict create typ $v min $v max $v]]
    }
    if {$edge eq "fall"} {
        rename ::kukdfix::ku {}; rename ::kukdfix::kd {}
        rename ::kukdfix::ku_r ::kukdfix::ku; rename ::kukdfix::kd_r ::kukdfix::kd
    }
    return $out
}

set model [::kukdfix::linear 1.95]
dict set model polarity Non-Inverting
dict set model c_comp [list $cc $cc $cc]
dict set model waveforms [concat [edge_tables rise] [edge_tables fall]]

# IBIS sides through the pool under this test's root
proc ibis_sides {items} {
    set ::env(NEWT_ROOT) $::tmp
    try {
        return [::newt::vtplay::ibis_batch $items vtplay ibis test.ibs]
    } finally {
        unset ::env(NEWT_ROOT)
    }
}

# Why: the model made here (RU 100 ohm, RD 60 ohm at typ, tables integrated from known Ku and Kd)
# plays through the pool on both edges into every load; the cases below read this one run.
test vtplay-1.0 {the IBIS side of the linear model runs, both edges, eight loads} -body {
    set ::ibis [dict get [ibis_sides [list [list lin $model typ $vcc {rise fall}]]] lin]
    list [dict exists $::ibis error] [lsort [dict keys $::ibis]] [lsort [dict keys [dict get $::ibis rise]]] \
        [file isfile $tmp/build/runs/vtplay/kukd_lin/typ/ibis/loads.txt]
} -result {0 {fall rise} {c10p line300 r100 r150g r1k r200 r50 tline} 1}

# Why (R8): a terminated load settles where the divider puts it, never at the rails. The linear
# model at typ (RU 100 ohm, RD 60 ohm) into 100 ohm to Vcc/2 = 0.9 V: low (Kd = 1) at
# 0.9 * 60 / 160 = 0.3375 V, high (Ku = 1) at 0.9 + 0.9 * 100 / 200 = 1.35 V; the swing 1.0125 V
# is 56 % of Vcc (at least 40 %). Thresholds are of that swing: 20 % at 0.54 V, 50 % at 0.84375 V,
# 80 % at 1.1475 V. 80 % of Vcc (1.44 V) is never reached, so a Vcc-fraction threshold could
# not time this edge at all. Within 1 mV: the start is the operating point at Ku(0), Kd(0) as solved
# from the greedy table, whose first knot takes half its first segment's slope for dV/dt (0.4 mV
# off the divider here).
test vtplay-1.1 {R8: the r100 load's levels and thresholds of the rising edge, worked by hand} -body {
    set w [dict get $ibis rise r100]
    set e [::newt::vtm::edge [dict get $w t] [dict get $w v] rise 50e-12 r100]
    set lo [dict get $e lo]; set hi [dict get $e hi]
    list [expr {abs($lo - 0.3375) < 1e-3}] [expr {abs($hi - 1.35) < 1e-3}] \
        [expr {abs([::newt::vtm::at [dict get $w t] [dict get $w v] [dict get $e t20]] - 0.54) < 1e-3}] \
        [expr {abs([::newt::vtm::at [dict get $w t] [dict get $w v] [dict get $e t80]] - 1.1475) < 1e-3}] \
        [expr {abs(($hi - $lo) / $vcc - 0.5625) < 1e-3}] \
        [catch {::newt::vtm::cross [dict get $w t] [dict get $w v] [expr {0.8 * $vcc}] rise "r100 at 80 % of Vcc"} m] $m
} -result {1 1 1 1 1 1 {r100 at 80 % of Vcc: never crosses 1.44 V rising}}

# Why: the falling edge on the same load goes the other way between the same two levels, and the
# capacitive load swings rail to rail (RD to ground holds it at 0 V, RU to Vcc at 1.8 V).
test vtplay-1.2 {the falling edge on r100 and both edges on c10p settle at the hand levels} -body {
    set out {}
    foreach {edge load lo hi} [list fall r100 0.3375 1.35 rise c10p 0.0 1.8 fall c10p 0.0 1.8] {
        set w [dict get $ibis $edge $load]
        set e [::newt::vtm::edge [dict get $w t] [dict get $w v] $edge 50e-12 $load]
        lappend out [expr {abs([dict get $e lo] - $lo) < 1e-3 && abs([dict get $e hi] - $hi) < 1e-3}]
    }
    set out
} -result {1 1 1}

# Why: the load's own level formula agrees with the divider worked above (typ, RU and RD), and by
# hand for the others: 50 ohm to 0.9 V behind 60 ohm from ground at 0.9 * 60 / 110 = 0.4909 V, the
# matched line the same at its far end, 150 ohm to ground behind 100 ohm from 1.8 V at
# 1.8 * 150 / 250 = 1.08 V.
test vtplay-1.3 {level: resistors to Vcc/2 and to ground, the matched line at its end; c10p and tline at the driver's level} -body {
    list [format %.4f [::newt::vtplay::level r100 1.8 0.0 60.0]] [format %.4f [::newt::vtplay::level r100 1.8 1.8 100.0]] \
        [format %.4f [::newt::vtplay::level r200 1.8 0.0 100.0]] [format %.4f [::newt::vtplay::level r1k 1.8 1.8 100.0]] \
        [::newt::vtplay::level c10p 1.8 1.8 100.0] [::newt::vtplay::level tline 1.8 0.0 100.0] \
        [format %.4f [::newt::vtplay::level r50 1.8 0.0 60.0]] [format %.4f [::newt::vtplay::level line300 1.8 0.0 60.0]] \
        [format %.4f [::newt::vtplay::level r150g 1.8 1.8 100.0]] \
        [catch {::newt::vtplay::level nokit 1.8 0 1} m] $m
} -result {0.3375 1.3500 0.3000 1.6364 1.8 0.0 0.4909 0.4909 1.0800 1 {vt_playback:0: no load nokit (c10p, r100, tline, r200, r1k, r50, r150g, line300)}}

# Why: the loads are what the architecture and the requirement name (part 7.5), the lines' sections
# add up to their impedance and delay, and an unknown load is refused.
proc line_sums {load} {
    set lines [split [::newt::vtplay::load_lines $load p 1.8] \n]
    set l 0.0; set c 0.0
    foreach x $lines {
        if {[string match ls* $x]} { set l [expr {$l + [lindex $x 3]}] }
        if {[string match cs* $x]} { set c [expr {$c + [lindex $x 3]}] }
    }
    list [llength $lines] [lindex $lines 0] [lrange $lines end-1 end] \
        [format %.2f [expr {sqrt($l / $c)}]] [format %.2f [expr {sqrt($l * $c) * 1e12}]]
}
test vtplay-1.4 {load_lines: the eight loads; the lines' sections add up to 50 ohm and 50 ps or 300 ps; an unknown load fails} -body {
    list [::newt::vtplay::load_lines c10p p 1.8] [::newt::vtplay::load_lines r100 p 1.8] \
        [::newt::vtplay::load_lines r200 p 1.8] [::newt::vtplay::load_lines r1k p 1.8] \
        [::newt::vtplay::load_lines r50 p 1.8] [::newt::vtplay::load_lines r150g p 1.8] \
        [line_sums tline] [line_sums line300] \
        [catch {::newt::vtplay::load_lines fx50 p 1.8} m] $m
} -result {{cl_p p 0 10p} {rl_p p h_p 100
vh_p h_p 0 0.9} {rl_p p h_p 200
vh_p h_p 0 0.9} {rl_p p 0 1k
cl_p p 0 1p} {rl_p p h_p 50
vh_p h_p 0 0.9} {rl_p p 0 150} {41 {ls1_p p s1_p 1.25e-10} {{cs20_p f_p 0 5e-14} {cf_p f_p 0 1e-11}} 50.00 50.00} {302 {ls1_p p s1_p 1e-10} {{rf_p f_p hf_p 50} {vhf_p hf_p 0 0.9}} 50.00 300.00} 1 {vt_playback:0: no load fx50 (c10p, r100, tline, r200, r1k, r50, r150g, line300)}}

# Why: a transistor waveform that never crosses its 50 % level is an error naming its load, never a
# delay of 0 (the reference is bad, so there is nothing to judge). Here the r100 rising edge is
# held flat at its start.
test vtplay-2.1 {a transistor load that never crosses fails, naming the driver, edge and load} -body {
    set flat $ibis
    set w [dict get $ibis rise r100]
    dict set flat rise r100 v [lmap x [dict get $w v] {lindex [dict get $w v] 0}]
    catch {::newt::vtplay::compare lin typ $vcc $flat $ibis 50e-12} m
    string match "*lin typ rise into r100 (transistor)*" $m
} -result 1

# Why: the model under test that never makes its edge within the window is judged, not skipped:
# its ratios are the least error a delay past the window implies (10 ns - 50 ps - the transistor's
# delay, over its allowance), which fails, and the note names the load; never a delay of 0.
test vtplay-2.1b {an IBIS edge never made reads as a failing bound with its load named} -body {
    set flat $ibis
    set w [dict get $ibis rise r100]
    dict set flat rise r100 v [lmap x [dict get $w v] {lindex [dict get $w v] 0}]
    set rs [::newt::vtplay::compare lin typ $vcc $ibis $flat 50e-12]
    set r [lindex [lmap x $rs {expr {[dict get $x edge] eq "rise" && [dict get $x load] eq "r100" ? $x : [continue]}}] 0]
    set d [dict get $r delay_net]
    list [expr {abs([dict get $r delay_ratio] - (10e-9 - 50e-12 - $d) / max(0.05 * $d, 2e-12)) < 1e-9}] \
        [expr {[dict get $r delay_ratio] > 1 && [dict get $r slew_ratio] > 1}] [dict get $r delay_ibis] \
        [string match "never crosses the transistor side's levels within the window: lin typ rise into r100 (IBIS)*" [dict get $r note]]
} -result {1 1 {} 1}

# Why: a model that can't be played at all (its coefficients near-singular, or its deck failing)
# fails every figure with the reason in each note; it never stops the judge as if the bench broke.
test vtplay-2.1c {a model that could not be played: every ratio a failing bound, the reason noted} -body {
    set rs [::newt::vtplay::compare lin typ $vcc $ibis {error "kukd:0: near-singular at t = 1e-10 s"} 50e-12]
    list [llength $rs] [lsort -unique [lmap r $rs {expr {[dict get $r delay_ratio] > 1 && [dict get $r slew_ratio] > 1}}]] \
        [lsort -unique [lmap r $rs {string match "*near-singular at t = 1e-10 s" [dict get $r note]}]]
} -result {16 1 1}

# Why: every load keeps a swing of at least 40 % of Vcc (architecture part 7.5); a weaker driver
# (RU = RD = 400 ohm: r100 from 0.72 V to 1.08 V, 20 % of Vcc) fails naming the load.
test vtplay-2.2 {a swing under 40 % of Vcc fails naming the load} -body {
    set w [dict get $ibis rise r100]
    set weak $ibis
    set t [dict get $w t]
    dict set weak rise r100 v [lmap x $t {expr {0.72 + 0.36 * min(1.0, $x / 1e-9)}}]
    catch {::newt::vtplay::compare lin typ $vcc $weak $weak 50e-12} m
    string match "*lin typ rise into r100 (transistor)*" $m
} -result 1

# Why: the loads of 50 ohm to Vcc/2 have no swing floor, so the same 20 % swing there is judged
# (its own waveform against itself reads 0), while r100 with it still fails.
test vtplay-2.2b {a swing of 20 % of Vcc on r50 is judged; on r100 it fails} -body {
    set w [dict get $ibis rise r50]
    set t [dict get $w t]
    set weak $ibis
    dict set weak rise r50 v [lmap x $t {expr {0.72 + 0.36 * min(1.0, $x / 1e-9)}}]
    set rs [::newt::vtplay::compare lin typ $vcc $weak $weak 50e-12 rise]
    set r [lindex [lmap x $rs {expr {[dict get $x load] eq "r50" ? $x : [continue]}}] 0]
    dict set weak rise r100 v [dict get $weak rise r50 v]
    list [format %.3f [dict get $r swing]] [dict get $r delay_ratio] [dict get $r slew_ratio] \
        [catch {::newt::vtplay::compare lin typ $vcc $weak $weak 50e-12 rise}]
} -result {0.200 0.0 0.0 1}

# Why: the figure of the model against itself is 0 on every load and edge: the playback reads
# both sides alike.
test vtplay-2.3 {compare of a side against itself: every ratio 0, sixteen results (two edges, eight loads)} -body {
    set rs [::newt::vtplay::compare lin typ $vcc $ibis $ibis 50e-12]
    list [llength $rs] [lsort -unique [lmap r $rs {dict get $r delay_ratio}]] [lsort -unique [lmap r $rs {dict get $r slew_ratio}]]
} -result {16 0.0 0.0}

# Why: the worst pick over loads and edges takes the greatest ratio whichever comes first, and the
# first of equal ones.
test vtplay-3.1 {worst: unequal ratios in both orders, and a tie} -body {
    set a [dict create cell x corner typ edge rise load c10p delay_ratio 0.2 slew_ratio 0.9]
    set b [dict create cell x corner typ edge fall load r100 delay_ratio 0.7 slew_ratio 0.1]
    list [::newt::vtplay::worst [list $a $b] delay_ratio] [::newt::vtplay::worst [list $b $a] delay_ratio] \
        [::newt::vtplay::worst [list $a $b] slew_ratio] [::newt::vtplay::worst [list $b $a] slew_ratio] \
        [catch {::newt::vtplay::worst {} delay_ratio}]
} -result {{0.7 x typ fall r100} {0.7 x typ fall r100} {0.9 x typ rise c10p} {0.9 x typ rise c10p} 1}

# Why: the playback needs one table of each fixture for each edge; a model without them is named.
test vtplay-4.1 {a model without its waveform tables fails naming the model} -body {
    set m $model
    dict unset m waveforms
    catch {::newt::vtplay::coefficients $m rise typ $vcc test.ibs} e
    string match "*model kukd_lin has 0 \\\[Rising Waveform\\\] tables with v_fixture = 0.0 V*" $e
} -result 1

# Why: IBIS sides run side by side keep apart: a model that can't be played (here its waveform
# tables removed) is {error ...} under its own key, and the other's table comes back whole.
test vtplay-4.2 {ibis_batch: a model without tables is an error under its key, the other is played} -body {
    set m2 $model
    dict unset m2 waveforms
    dict set m2 name kukd_lin2
    set sides [ibis_sides [list [list good $model typ $vcc {rise}] [list bad $m2 typ $vcc {rise}]]]
    list [dict exists $sides bad error] [string match "*kukd_lin2 has 0*" [dict get $sides bad error]] \
        [dict exists $sides good error] [lsort [dict keys [dict get $sides good]]] [lsort [dict keys [dict get $sides good rise]]]
} -result {1 1 0 rise {c10p line300 r100 r150g r1k r200 r50 tline}}

file delete -force $tmp
cleanupTests
