package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]
source [file join [file dirname [info script]] cases inputs second_run.tcl]

proc near {a b} { expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))} }
set eps 1e-12

# resample

# Why: off the grid (17.5 ps: 0.3 + 0.6 * 7.5 / 15 = 0.6 V), in the last interval (80 ps:
# 1.5 + 0.12 * 20 / 40 = 1.56 V), on a point (25 ps), before the first and after the last (held).
test resample-1.1 {resample: off the grid, last interval, on a point, held beyond the ends} -body {
    set v [::newt::vtp::resample {0 10e-12 25e-12 60e-12 100e-12} {0.1 0.3 0.9 1.5 1.62} \
        {-5e-12 0 17.5e-12 25e-12 80e-12 100e-12 150e-12}]
    lmap x $v want {0.1 0.1 0.6 0.9 1.56 1.62 1.62} { near $x $want }
} -result {1 1 1 1 1 1 1}

test resample-1.2 {resample: a grid that runs back fails; a garbled waveform fails} -body {
    list [catch {::newt::vtp::resample {0 1e-12} {0 1} {0 2e-13 1e-13}} e1] $e1 \
         [catch {::newt::vtp::resample {0 1e-12} {0 1 2} {0}} e2] $e2 \
         [catch {::newt::vtp::resample {0 1e-12} {0 1} {0 x}} e3] $e3
} -result {1 {vt_points:0: the grid falls at 2e-13 s, 1e-13 s} 1 {vt_points:0: a waveform of 2 times and 3 values} 1 {vt_points:0: 'x' is not a number (s)}}

# greedy on synthetic waveforms

# A fine axis of N points every DT (s) and a tanh edge of SWING (V) at T0 (s), time constant TAU.
proc axis {n dt} { set t {}; for {set i 0} {$i < $n} {incr i} { lappend t [expr {$i * $dt}] }; return $t }
proc tanh_edge {t swing t0 tau} { lmap x $t { expr {0.5 * $swing * (1 + tanh(($x - $t0) / $tau))} } }

# The fine points of column Y whose error, interpolated between the chosen points IDX, passes
# max(|dv/dt| tol_t, tol_v) (dv/dt by the central difference): our own check of the greedy's claim.
proc over {t y idx tol_t tol_v} {
    set bad {}
    foreach a [lrange $idx 0 end-1] b [lrange $idx 1 end] {
        set ta [lindex $t $a]; set tb [lindex $t $b]; set ya [lindex $y $a]; set yb [lindex $y $b]
        for {set k [expr {$a + 1}]} {$k < $b} {incr k} {
            set yi [expr {$ya + ($yb - $ya) * ([lindex $t $k] - $ta) / ($tb - $ta)}]
            set s [expr {([lindex $y $k+1] - [lindex $y $k-1]) / ([lindex $t $k+1] - [lindex $t $k-1])}]
            if {abs($yi - [lindex $y $k]) > max(abs($s) * $tol_t, $tol_v) * (1 + $::eps)} { lappend bad $k }
        }
    }
    return $bad
}

# Why: the greedy keeps both ends, meets its tolerance at every fine point, and spends its points
# where the waveform moves: a 1.8 V tanh edge (tau 40 ps) at 500 ps on 0..2 ns, every 1 ps.
test greedy-1.1 {greedy: a tanh edge keeps the ends, meets the tolerance, crowds the edge} -body {
    set t [axis 2001 1e-12]
    set y [tanh_edge $t 1.8 500e-12 40e-12]
    lassign [::newt::vtp::greedy $t [list $y]] st idx w
    set edge 0; set flat 0
    foreach i $idx { if {abs([lindex $t $i] - 500e-12) <= 100e-12} { incr edge } else { incr flat } }
    list $st [lindex $idx 0] [lindex $idx end] [expr {$w <= 1}] \
        [over $t $y $idx $::newt::vtp::tol_t $::newt::vtp::tol_v] [expr {$edge > 2 * $flat}] [expr {[llength $idx] <= 100}]
} -result {ok 0 2000 1 {} 1 1}

# Why: typ, min and max share one time axis: a point is judged over every column, so both edges
# (500 ps and 1200 ps) get their points, and each column meets the tolerance.
test greedy-1.2 {greedy: two columns with edges apart are both met} -body {
    set t [axis 2001 1e-12]
    set y1 [tanh_edge $t 1.8 500e-12 40e-12]
    set y2 [tanh_edge $t 1.6 1200e-12 60e-12]
    lassign [::newt::vtp::greedy $t [list $y1 $y2]] st idx
    set near1 0; set near2 0
    foreach i $idx {
        if {abs([lindex $t $i] - 500e-12) <= 100e-12} { incr near1 }
        if {abs([lindex $t $i] - 1200e-12) <= 150e-12} { incr near2 }
    }
    list $st [over $t $y1 $idx $::newt::vtp::tol_t $::newt::vtp::tol_v] \
        [over $t $y2 $idx $::newt::vtp::tol_t $::newt::vtp::tol_v] [expr {$near1 > 5 && $near2 > 5}]
} -result {ok {} {} 1}

# A zigzag of NKINKS kinks every 3 ps, alternately 1 V and 0 V, and ends at 0 V (before the first
# kink) and at the other level (after the last), 3 ps away: every segment has the slope 1/3 V/ps,
# so the error against any chord is greatest at a kink, where the central slope is 0 and the
# allowance 1 mV. Its exact form needs the ends and every kink; a kink left out is off by about
# 0.5 V, so none can be left out. Returns {t y indices-of-ends-and-kinks}.
proc zigzag {nkinks} {
    set n [expr {3 * ($nkinks + 1) + 1}]
    set y {}; set ks {}
    for {set i 0} {$i < $n} {incr i} {
        set j [expr {$i / 3}]; set r [expr {$i % 3}]
        # Between knot j (value j % 2) and knot j + 1.
        set a [expr {$j % 2 ? 1.0 : 0.0}]
        lappend y [expr {$a + (1.0 - 2.0 * $a) * $r / 3.0}]
        if {$r == 0} { lappend ks $i }
    }
    return [list [axis $n 1e-12] $y $ks]
}

# Why: 100 points is the IBIS 3.2 limit of a waveform table: a waveform needing exactly 100 is met.
test greedy-2.1 {greedy: a zigzag needing exactly 100 points gives ok with those 100} -body {
    lassign [zigzag 98] t y want
    lassign [::newt::vtp::greedy $t [list $y $y $y]] st idx w
    list $st [llength $want] [expr {$idx eq $want}] [expr {$w < 1e-9}]
} -result {ok 100 1 1}

# Why: one point past the limit is a miss, reported with the points used, its worst and where.
test greedy-2.2 {greedy: one more kink (101 needed) is a miss at 100 points, worst > 1} -body {
    lassign [zigzag 99] t y ks
    lassign [::newt::vtp::greedy $t [list $y]] st np w at
    list $st $np [expr {$w > 1}] [expr {round($at / 1e-12) in $ks}]
} -result {miss 100 1 1}

# A tent on 11 points every 10 ps: 0 V, up 0.1 V a step to 0.5 V at 50 ps, back down to 0 V.
set TT [axis 11 10e-12]
set TENT {0.0 0.1 0.2 0.3 0.4 0.5 0.4 0.3 0.2 0.1 0.0}

# Why: limit 2 is the ends alone: a straight line is met by them, the tent is a miss at its peak.
test greedy-3.1 {greedy: limit 2, a line is ok with its ends, a tent misses at its peak} -body {
    set line [lmap x $TT {expr {0.1 + 1e10 * $x}}]
    lassign [::newt::vtp::greedy $TT [list $line] {} {} 2] s1 i1 w1
    lassign [::newt::vtp::greedy $TT [list $TENT] {} {} 2] s2 n2 w2 at2
    list $s1 $i1 [expr {$w1 < 1e-9}] $s2 $n2 [near $w2 [expr {0.5 / $::newt::vtp::tol_v}]] [near $at2 50e-12]
} -result {ok {0 10} 1 miss 2 1 1}

# Why: limit 3 holds one inserted point: the tent is met by its peak; two peaks are a miss at 3.
test greedy-3.2 {greedy: limit 3, one peak ok, two peaks a miss} -body {
    lassign [::newt::vtp::greedy $TT [list $TENT] {} {} 3] s1 i1 w1
    set two {0.0 0.2 0.4 0.2 0.0 0.0 0.0 0.2 0.4 0.2 0.0}
    lassign [::newt::vtp::greedy $TT [list $two] {} {} 3] s2 n2 w2
    list $s1 $i1 [expr {$w1 < 1e-9}] $s2 $n2 [expr {$w2 > 1}]
} -result {ok {0 5 10} 1 miss 3 1}

# Why: the worst point is the one of greatest error whichever comes first, and of equal ones the
# first (the project's one worst pick), so a miss names one place, stably. Bumps at 30 ps and 70 ps.
test greedy-3.3 {greedy: the worst point of unequal bumps in both orders, the first of equal ones} -body {
    lmap bumps {{0.4 0.5} {0.5 0.4} {0.5 0.5}} {
        lassign $bumps b1 b2
        lassign [::newt::vtp::greedy $TT [list [list 0 0 0 $b1 0 0 0 $b2 0 0 0]] {} {} 2] st n w at
        list $st [format %.0f [expr {$at * 1e12}]] [near $w [expr {max($b1, $b2) / $::newt::vtp::tol_v}]]
    }
} -result {{miss 70 1} {miss 30 1} {miss 30 1}}

# Why: garbled input fails, never a table.
test greedy-4.1 {greedy: a column of the wrong length fails} -body {
    set t [axis 11 1e-12]
    ::newt::vtp::greedy $t [list $TENT [lrange $TENT 0 end-1]]
} -returnCodes error -result {vt_points:0: a column of 10 points on a time axis of 11}

test greedy-4.2 {greedy: a bad axis, column, tolerance or limit fails} -body {
    set r {}
    foreach cmd {
        {::newt::vtp::greedy {0 1e-12 1e-12} {{0 1 2}}}
        {::newt::vtp::greedy {0} {{0}}}
        {::newt::vtp::greedy {0 1e-12} {}}
        {::newt::vtp::greedy {0 1e-12} {{0 nan}}}
        {::newt::vtp::greedy {0 1e-12} {{0 1}} 0 1e-3}
        {::newt::vtp::greedy {0 1e-12} {{0 1}} 1e-13 -1e-3}
        {::newt::vtp::greedy {0 1e-12} {{0 1}} {} {} 1}
        {::newt::vtp::greedy {0 1e-12} {{0 1}} {} {} many}
    } { lappend r [catch $cmd e] $e }
    join $r \n
} -result {1
vt_points:0: time does not rise at 1e-12 s, 1e-12 s
1
vt_points:0: a time axis of 1 points (at least 2 needed)
1
vt_points:0: no V column on the time axis
1
vt_points:0: 'nan' is not a number (V)
1
vt_points:0: tolerances 0.0 s and 0.001 V (both above 0 needed)
1
vt_points:0: tolerances 1e-13 s and -0.001 V (both above 0 needed)
1
vt_points:0: a limit of '1' points (at least 2: the ends)
1
vt_points:0: a limit of 'many' points (at least 2: the ends)}

# Why: the table names each column and carries the chosen points; a miss comes back as the miss;
# names that don't fit the columns fail.
test table-1.1 {table: the chosen points by name; a miss as it stands; names must fit} -body {
    set a [::newt::vtp::table $TT [list $TENT [lmap x $TENT {expr {2 * $x}}]] {typ max}]
    lassign [zigzag 99] t y
    list [dict keys $a] [lmap x [dict get $a t] want {0 50e-12 100e-12} {near $x $want}] [dict get $a v] \
        [lrange [::newt::vtp::table $t [list $y] {typ}] 0 1] \
        [catch {::newt::vtp::table $TT [list $TENT] {typ min}} e] $e
} -result {{t v} {1 1 1} {typ {0.0 0.5 0.0} max {0.0 1.0 0.0}} {miss 100} 1 {vt_points:0: 2 names for 1 columns}}

# R9: real waveforms. One driver edge into 50 ohm to ground (tests/cases/inputs/vt_r9.sp), every 1 ps
# over 2 ns; the greedy's points, resampled back onto the fine axis, keep the fine waveform's 50 %
# delay (t_in 50 ps, the middle of the 100 ps input ramp) and 20-80 % slew within a quarter of
# the allowance max(5 %, 2 ps).

set spec [file join $::newt::root signoff newt_clamp.limits.toml]
close [file tempfile tmp newt_vt_points]; file delete $tmp; file mkdir $tmp

# The fine run of CELL at corner CN with the input ramping V0 -> V1: {t v}.
proc fine {cell cn v0 v1} {
    set c [::newt::spec::corner $::spec $cn]
    set vcc [::newt::spec::supply $c vdd]
    set text [::newt::deck::fill [file join $::newt::root tests cases inputs vt_r9.sp] [dict create \
        HEADER [::newt::deck::header $c] \
        NETLIST ".include \"[file join $::newt::root tests cases $cell.sp]\"" CELL $cell VCC $vcc \
        V0 [expr {$v0 eq "vcc" ? $vcc : $v0}] V1 [expr {$v1 eq "vcc" ? $vcc : $v1}] OUT out.raw]]
    set tab [::second::run_deck [file join $::tmp $cell-$cn-$v0-$v1] $text {time v(pad)} 2001]
    return [list [dict get $tab time] [dict get $tab v(pad)]]
}

# The R9 figures of one fine waveform: {points ratio_delay ratio_slew} of the greedy's points,
# and the same ratios of 100 uniform points (what R9 found wanting), printed with the run.
proc r9 {label t v sense} {
    set e0 [::newt::vtm::edge $t $v $sense 50e-12 "$label fine"]
    lassign [::newt::vtp::greedy $t [list $v]] st idx w
    if {$st ne "ok"} { error "$label: greedy: [lrange [list $st $idx $w] 0 end]" }
    set e1 [::newt::vtm::edge $t [::newt::vtp::resample [lmap i $idx {lindex $t $i}] [lmap i $idx {lindex $v $i}] $t] \
        $sense 50e-12 "$label greedy"]
    set u [lmap i [axis 100 1] { expr {int(round($i * ([llength $t] - 1) / 99.0))} }]
    set e2 [::newt::vtm::edge $t [::newt::vtp::resample [lmap i $u {lindex $t $i}] [lmap i $u {lindex $v $i}] $t] \
        $sense 50e-12 "$label uniform"]
    set out [list [llength $idx]]
    foreach e [list $e1 $e2] {
        foreach k {delay slew} { lappend out [::newt::vtm::ratio [dict get $e $k] [dict get $e0 $k]] }
    }
    puts [format "R9 %s: fine delay %.3f ps, slew %.3f ps; greedy %d points: delay off %.4f ps, slew off\
        %.4f ps (ratios %.4f, %.4f of max(5 %%, 2 ps)); 100 uniform points: delay off %.3f ps, slew off\
        %.3f ps (ratios %.3f, %.3f)" $label [expr {[dict get $e0 delay] * 1e12}] [expr {[dict get $e0 slew] * 1e12}] \
        [llength $idx] [expr {([dict get $e1 delay] - [dict get $e0 delay]) * 1e12}] \
        [expr {([dict get $e1 slew] - [dict get $e0 slew]) * 1e12}] {*}[lrange $out 1 2] \
        [expr {([dict get $e2 delay] - [dict get $e0 delay]) * 1e12}] \
        [expr {([dict get $e2 slew] - [dict get $e0 slew]) * 1e12}] {*}[lrange $out 3 4]]
    return $out
}

# Why: the corners are the spec's: max is ff, -40 C, 1.95 V; typ is tt, 25 C, 1.8 V.
test r9-1.0 {R9: the corners as the design review states them} -body {
    lmap cn {max typ} {
        set c [::newt::spec::corner $spec $cn]
        list [dict get $c process] [dict get $c temp] [format %.2f [dict get $c vdd]]
    }
} -result {{ff -40 1.95} {tt 25 1.80}}

# Why (R9): at max (ff) a 1.8 V buffer's slew is under 20 ps, so its allowance is the 2 ps floor;
# 100 uniform points lose more than a quarter of it (R9's finding), the greedy's points must not.
test r9-1.1 {R9: out18_8ma rising at max (ff, -40 C, 1.95 V), greedy within a quarter} -body {
    lassign [fine out18_8ma max 0 vcc] t v
    lassign [r9 {out18_8ma max (ff, -40 C, 1.95 V) rising into 50 ohm to ground} $t $v rise] n rd rs ud us
    list [expr {$n <= 100}] [expr {$rd <= 0.25}] [expr {$rs <= 0.25}] [expr {$us > 0.25}]
} -result {1 1 1 1}

test r9-1.2 {R9: out18_4ma rising at typ (tt, 25 C, 1.8 V), greedy within a quarter} -body {
    lassign [fine out18_4ma typ 0 vcc] t v
    lassign [r9 {out18_4ma typ (tt, 25 C, 1.8 V) rising into 50 ohm to ground} $t $v rise] n rd rs
    list [expr {$n <= 100}] [expr {$rd <= 0.25}] [expr {$rs <= 0.25}]
} -result {1 1 1}

test r9-1.3 {R9: out18_4ma falling at typ (tt, 25 C, 1.8 V), greedy within a quarter} -body {
    lassign [fine out18_4ma typ vcc 0] t v
    lassign [r9 {out18_4ma typ (tt, 25 C, 1.8 V) falling into 50 ohm to ground} $t $v fall] n rd rs
    list [expr {$n <= 100}] [expr {$rd <= 0.25}] [expr {$rs <= 0.25}]
} -result {1 1 1}

file delete -force $tmp
cleanupTests
