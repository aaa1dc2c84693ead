package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]
source [file join [file dirname [info script]] cases inputs second_run.tcl]

close [file tempfile tmp newt_rx]; file delete $tmp; file mkdir $tmp
# Figures to 6 decimals, so the hand values below compare as written.
proc f6 {l} { lmap x $l { format %.6f $x } }

# ::newt::rx::trips. Vcc 1.8 V, share 0.1: LO where Y first rises past 0.18 V, HI where it last
# rises past 1.62 V. The pad steps are unequal, so a crossing is off the grid in V and in Y.
set V {0.0 0.1 0.25 0.3 0.45 0.5}

# Why: LO lies between 0.1 V (Y 0.1 V) and 0.25 V (Y 0.3 V): 0.1 + 0.15 * 0.08 / 0.2 = 0.16 V;
# HI between 0.3 V (Y 1.2 V) and 0.45 V (Y 1.7 V): 0.3 + 0.15 * 0.42 / 0.5 = 0.426 V.
test trips-1.1 {both levels interpolated between unequal points} -body {
    f6 [::newt::rx::trips $V {0.0 0.1 0.3 1.2 1.7 1.8} 1.8 0.1 here]
} -result {0.160000 0.426000}

# Why: a crossing in the last interval (0.45..0.5 V, Y 1.5 V to 1.8 V) is found, not run past:
# HI = 0.45 + 0.05 * 0.12 / 0.3 = 0.47 V. Both levels in the one interval of a two-point
# transfer: LO 0.1 V, HI 0.9 V on 0..1 V with Y 0..1.8 V.
test trips-1.2 {crossings in the last interval} -body {
    list [f6 [::newt::rx::trips $V {0.0 0.1 0.3 1.2 1.5 1.8} 1.8 0.1 here]] \
         [f6 [::newt::rx::trips {0.0 1.0} {0.0 1.8} 1.8 0.1 here]]
} -result {{0.160000 0.470000} {0.100000 0.900000}}

# Why: HI is where Y stays high. Y past 90 % at 0.3 V (1.7 V), back to 1.5 V at 0.45 V, high
# again at 0.5 V: HI moves to the last rise, 0.45 + 0.05 * 0.12 / 0.3 = 0.47 V, not 0.3 V or
# before it (0.25 + 0.05 * 1.32 / 1.4 = 0.297143 V).
test trips-1.3 {a Y that dips back below 90 % moves HI later} -body {
    f6 [::newt::rx::trips $V {0.0 0.1 0.3 1.7 1.5 1.8} 1.8 0.1 here]
} -result {0.160000 0.470000}

# Why: LO is the first rise past 10 %: a Y that falls back under 10 % later does not move it
# (Y 0.3 V at 0.25 V, 0.1 V at 0.3 V: LO stays 0.16 V; HI 0.3 + 0.15 * 1.52 / 1.6 = 0.4425 V).
test trips-1.4 {a Y that dips back below 10 % does not move LO} -body {
    f6 [::newt::rx::trips $V {0.0 0.1 0.3 0.1 1.7 1.8} 1.8 0.1 here]
} -result {0.160000 0.442500}

# Why: the limits at the ends, just inside and just past: Y at the first point 0.1799 V is low,
# 0.1801 V is not; Y at the last point 1.6201 V is high, 1.6199 V is not.
test trips-2.1 {the ends: 0.1799 V and 1.6201 V inside, 0.1801 V and 1.6199 V past} -body {
    list [catch {::newt::rx::trips {0 1} {0.1799 1.8} 1.8 0.1 here}] \
         [catch {::newt::rx::trips {0 1} {0.1801 1.8} 1.8 0.1 here}] \
         [catch {::newt::rx::trips {0 1} {0.0 1.6201} 1.8 0.1 here}] \
         [catch {::newt::rx::trips {0 1} {0.0 1.6199} 1.8 0.1 here}]
} -result {0 1 0 1}

# Why: a Y not low at the first point has no LO; the message names WHERE (the run's table).
test trips-2.2 {Y not low at the first point fails naming WHERE} -body {
    ::newt::rx::trips $V {0.9 0.1 0.3 1.2 1.7 1.8} 1.8 0.1 rx/in_x/typ/rx_transfer/out.txt
} -returnCodes error -match regexp \
    -result {^rx/in_x/typ/rx_transfer/out\.txt:0: Y is not low at 0\.0 V and high at 0\.5 V$}

# Why: a Y not high at the last point has no HI (an inverting receiver, too).
test trips-2.3 {Y not high at the last point fails naming WHERE} -body {
    list [catch {::newt::rx::trips $V {0.0 0.1 0.3 1.2 1.7 1.0} 1.8 0.1 w1} e1] \
         [regexp {^w1:0: Y is not low at 0\.0 V and high at 0\.5 V$} $e1] \
         [catch {::newt::rx::trips $V {1.8 1.7 1.2 0.3 0.1 0.0} 1.8 0.1 w2} e2] \
         [regexp {^w2:0: Y is not low} $e2]
} -result {1 1 1 1}

# Why: V and Y of unequal lengths are no transfer: a point would pair with nothing. Both orders.
test trips-2.4 {unequal lengths fail naming WHERE and both counts} -body {
    list [catch {::newt::rx::trips $V {0.0 0.1 0.3 1.7 1.8} 1.8 0.1 here} e1] $e1 \
         [catch {::newt::rx::trips {0.0 0.1} {0.0 0.1 1.8} 1.8 0.1 here} e2] $e2
} -result {1 {here:0: a transfer of 6 and 5 points} 1 {here:0: a transfer of 2 and 3 points}}

# ::newt::rx::gaps: (LO - Vinl) / Vcc and (Vinh - HI) / Vcc.

# Why: by hand, Vcc 1.8 V, trips 0.69 V and 0.74 V: Vinl 0.60 V lies 0.09 V below LO, 0.05 of Vcc;
# Vinh 0.80 V lies 0.06 V above HI, 0.033333 of Vcc.
test gaps-1.1 {Vinl below LO and Vinh above HI: positive gaps} -body {
    f6 [::newt::rx::gaps 0.60 0.80 0.69 0.74 1.8]
} -result {0.050000 0.033333}

# Why: a Vinl above its trip (0.70 V over 0.69 V) or a Vinh below its trip (0.72 V under 0.74 V)
# is on the wrong side: the gap is negative (-0.01 / 1.8 and -0.02 / 1.8), each alone.
test gaps-1.2 {a Vinl above LO or a Vinh below HI gives a negative gap} -body {
    list [f6 [::newt::rx::gaps 0.70 0.80 0.69 0.74 1.8]] [f6 [::newt::rx::gaps 0.60 0.72 0.69 0.74 1.8]]
} -result {{-0.005556 0.033333} {0.050000 -0.011111}}

# in_pad at typ (tt, 25 C, Vdd 1.80 V from the spec copy), run fresh
file mkdir $tmp/decks
foreach f {spiceinit iv_sweep.sp} { file copy [file join $::newt::root decks $f] $tmp/decks/$f }
set spec [file join $::newt::root signoff newt_clamp.limits.toml]
set typ [::newt::spec::corner $spec typ]
set cellfile [file join $::newt::root tests cases in_pad.sp]
set cell [::newt::cells::read $cellfile]
set vcc [::newt::spec::supply $typ vdd]
set netlist ".include \"$cellfile\""

# the bench's dc run of in_pad, and Vinl and Vinh set by hand to be read on it
proc model {vinl vinh} { dict create name in_pad polarity "" vinl $vinl vinh $vinh }
set reads {hand {0.60 0.80} halved_doubled {0.41 1.83} model {0.682 0.726}}
proc rundir {name} { return $::tmp/build/runs/rx/$name }

# Why: the product's own transfer runs (the off state's unseen points inside 0..Vcc, 1 mV apart
# and half a step off the grid: 1,800 points from 0.5 mV to 1.7995 V) and its trips read at the
# product's own share (the bench's: ::newt::rx::share), so a wrong share fails bisect-1.1.
test transfer-1.0 {in_pad typ: the product's transfer and trips} -body {
    set hdr [::newt::deck::header $typ]
    set ::env(NEWT_ROOT) $tmp
    ::newt::pool::run [list [::newt::bench::dc_spec $cell $typ $vcc $hdr $netlist rx/hand]]
    unset ::env(NEWT_ROOT)
    set ::tr [::newt::rx::transfer $cell [rundir hand] $vcc]
    set ::trips [::newt::rx::trips [dict get $::tr v] [dict get $::tr y] $vcc $::newt::rx::share rx_transfer]
    puts "rx transfer: in_pad typ (tt, 25 C, Vcc $vcc V), run rx/hand table points_off:\
        LO [format %.7f [lindex $::trips 0]] V, HI [format %.7f [lindex $::trips 1]] V"
    list [llength [dict get $::tr v]] [format %.4f [lindex [dict get $::tr v] 0]] \
        [format %.4f [lindex [dict get $::tr v] end]] \
        [expr {[lindex $::trips 0] > 0 && [lindex $::trips 0] < [lindex $::trips 1] && [lindex $::trips 1] < $vcc}]
} -result {1800 0.0005 1.7995 1}

# The second simulation: tests/cases/inputs/rx_bisect.sp halves the bracket 0..Vcc 30 times, each
# point a fresh op of the netlist; 1.8 V / 2^30 is 1.7 nV. Returns {pad V, Y V} at the end. The
# input and enable, where the cell has them, are held at the off state's levels.
proc bisect {level name} {
    set held {}
    dict for {src v} [::newt::sweep::levels $::cell off $::vcc] { lappend held "$src [dict get {va a ven en} $src] 0 $v" }
    set t [::second::run_deck $::tmp/bisect/$name [::newt::deck::fill \
        [file join $::newt::root tests cases inputs rx_bisect.sp] [dict create \
        HEADER [::newt::deck::header $::typ] NETLIST $::netlist \
        INSTANCE [::newt::deck::instance $::cell] SUPPLY $::vcc STATE [join $held \n] \
        LEVEL [format %.6g $level] LO 0 HI $::vcc COUNT 30 OUT out.raw]] {v(pad) v(y)} 1]
    return [list [dict get $t v(pad)] [dict get $t v(y)]]
}

# The tolerance, 0.2 mV: the product's trip is linear between 1 mV points. Around LO the transfer
# is convex (Y 0.113, 0.162, 0.274, 0.434 V at 0.7155..0.7185 V: secant slopes 49, 112 and
# 160 mV/mV, so Y'' is about 55 mV/mV^2), and the chord from 0.7165 V to 0.7175 V lies above the
# curve where it crosses 0.18 V by (Y''/2) h^2 x (1 - x) = 28 mV/mV^2 x (1 mV)^2 x 0.16 x 0.84 =
# 3.7 mV of Y (x = 0.16, the crossing's place in the step). Y rises about 93 mV/mV there, so the
# chord crosses early by 3.7 / 93 = 0.04 mV. This test's runs (rx/hand against the bisections)
# show 0.059 mV at LO and 0.046 mV at HI, and 0.2 mV is over three times that and a fifth of the
# step. The wrong levels lie far past it: 20 % (a factor of 2) 1.3 mV, 5 % 2.1 mV, and the 90 %
# level taken for the 10 % one 8.7 mV (test bisect-1.3).
set tol 0.2e-3

# Why: the bisection ends on the level asked (Y within 0.1 mV of 0.18 V: the bracket held Y low at
# 0 V and high at Vcc all through), and there its pad voltage agrees with the product's LO.
test bisect-1.1 {Y = 10 % of Vcc: bisected op points and the product's LO within 0.2 mV} -body {
    set ::b10 [bisect [expr {0.1 * $vcc}] lo]
    lassign $::b10 vp y
    puts "rx bisect: in_pad typ, Y = [expr {0.1 * $vcc}] V at pad [format %.7f $vp] V (Y [format %.7f $y] V);\
        product's LO [format %.7f [lindex $::trips 0]] V, off by [format %.4f [expr {([lindex $::trips 0] - $vp) * 1e3}]] mV"
    list [expr {abs($y - 0.1 * $vcc) < 1e-4}] [expr {abs([lindex $::trips 0] - $vp) < $tol}]
} -result {1 1}

# Why: the same for the 90 % level and HI, so both levels of trips are checked by a second
# simulation.
test bisect-1.2 {Y = 90 % of Vcc: bisected op points and the product's HI within 0.2 mV} -body {
    set ::b90 [bisect [expr {0.9 * $vcc}] hi]
    lassign $::b90 vp y
    puts "rx bisect: in_pad typ, Y = [expr {0.9 * $vcc}] V at pad [format %.7f $vp] V (Y [format %.7f $y] V);\
        product's HI [format %.7f [lindex $::trips 1]] V, off by [format %.4f [expr {([lindex $::trips 1] - $vp) * 1e3}]] mV"
    list [expr {abs($y - 0.9 * $vcc) < 1e-4}] [expr {abs([lindex $::trips 1] - $vp) < $tol}]
} -result {1 1}

# Why: the tolerance is tight enough to catch a wrong level: the product's trips at 20 % and at
# 5 % of Vcc (a factor of 2 either way) and its 90 % trip each miss the 10 % bisection by more
# than 0.2 mV.
test bisect-1.3 {a factor of 2 in the level, or the 90 % trip for the 10 % one, fails the tolerance} -body {
    set vp [lindex $::b10 0]
    set v [dict get $::tr v]; set y [dict get $::tr y]
    list [expr {abs([lindex [::newt::rx::trips $v $y $vcc 0.2 x] 0] - $vp) > $tol}] \
         [expr {abs([lindex [::newt::rx::trips $v $y $vcc 0.05 x] 0] - $vp) > $tol}] \
         [expr {abs([lindex $::trips 1] - $vp) > $tol}]
} -result {1 1 1}

# ::newt::rx::read_check: Y / Vcc at the written Vinl and Vinh, on the same transfer
proc read_at {name} {
    ::newt::rx::read_check [::newt::rx::transfer $::cell [rundir hand] $::vcc 1] [model {*}[dict get $::reads $name]] $::vcc
}

# Why: Vinl 0.60 V and Vinh 0.80 V, set by hand either side of the trips (about 0.717 V and 0.725 V):
# Y reads low (under 10 % of Vcc) at Vinl and high (over 90 %) at Vinh.
test read-1.1 {in_pad typ, Vinl 0.60 V and Vinh 0.80 V: Y low, then high} -body {
    lassign [read_at hand] a b
    puts "rx read: in_pad typ, Y/Vcc [format %.3g $a] at 0.60 V, [format %.6f $b] at 0.80 V"
    list [expr {$a < 0.1}] [expr {$b > 0.9}]
} -result {1 1}

# Why: the case of the review of the first landing. The model's Vinl and Vinh are about 0.682 V
# and 0.726 V (the flow's thresholds of in_pad over typ, min and max); Vinl halved (0.41 V) and
# Vinh doubled (1.83 V) still read correctly, so the read alone passes them. The gaps to this
# corner's trips catch them: (0.717 - 0.41) / 1.8 = 0.17 and (1.83 - 0.725) / 1.8 = 0.61, each
# over the rows' 0.05 (rx_vinl_gap, rx_vinh_gap).
test read-1.2 {review of the first landing: Vinl 0.41 V and Vinh 1.83 V read correctly, and their gaps are over 0.05} -body {
    lassign [read_at halved_doubled] a b
    lassign [::newt::rx::gaps 0.41 1.83 {*}$::trips $vcc] g1 g2
    puts "rx read: in_pad typ, review case: Y/Vcc [format %.3g $a] at 0.41 V, [format %.6f $b] at 1.83 V;\
        gaps [format %.4f $g1] and [format %.4f $g2] of Vcc"
    list [expr {$a < 0.1}] [expr {$b > 0.9}] [expr {$g1 > 0.05}] [expr {$g2 > 0.05}] \
        [format %.2f $g1] [format %.2f $g2]
} -result {1 1 1 1 0.17 0.61}

# Why: the model's own Vinl and Vinh (about 0.682 V and 0.726 V) pass both ways at typ: read
# correctly, and each within 0.05 of Vcc of its trip, on the right side (gaps above 0).
test read-1.3 {the model's Vinl 0.682 V and Vinh 0.726 V: read correctly, gaps 0..0.05} -body {
    lassign [read_at model] a b
    lassign [::newt::rx::gaps 0.682 0.726 {*}$::trips $vcc] g1 g2
    list [expr {$a < 0.1}] [expr {$b > 0.9}] [expr {$g1 > 0 && $g1 < 0.05}] [expr {$g2 > 0 && $g2 < 0.05}]
} -result {1 1 1 1}

# Why: a model without Vinh has nothing to read: it fails naming the model.
test read-2.1 {a model without Vinh fails naming it} -body {
    ::newt::rx::read_check $::tr [dict create name in_pad polarity "" vinl 0.6] $vcc
} -returnCodes error -result {ibis:0: [Model] in_pad has no Vinh}

# Why: a Vinl outside the transfer can't be read on it, and fails rather than holds an end value.
test read-2.2 {a Vinl below the transfer's first point fails, on either transfer} -body {
    list [catch {::newt::rx::read_check $::tr [model -0.1 0.8] $vcc} m] [string match "*has Vinl -0.1 V, outside the transfer's*" $m] \
        [catch {::newt::rx::read_check [::newt::rx::transfer $cell [rundir hand] $vcc 1] [model -1.81 0.8] $vcc}]
} -result {1 1 1}

# Why: Y at a written level is read between the transfer's points 1 mV apart; at the model's Vinh
# (0.726 V, where Y is steepest near the trip) it equals a fresh operating point there, a second
# simulation, within 1 % of Vcc, a tenth of the 10 % the rows read Y against.
test read-3.1 {Y read at 0.726 V on the transfer against a fresh op at 0.726 V} -body {
    set held {}
    dict for {src v} [::newt::sweep::levels $cell off $vcc] { lappend held "$src [dict get {va a ven en} $src] 0 $v" }
    set t [::second::run_deck $tmp/op726 [join [list "newt-clamp rx test: in_pad at pad 0.726 V, typ" \
        [::newt::deck::header $typ] $netlist [::newt::deck::instance $cell] "vsup vcc 0 $vcc" {*}$held \
        "vpad pad 0 0.726" ".control" "set num_threads=1" "op" "set wr_singlescale" "set wr_vecnames" \
        "wrdata out.raw v(y)" ".endc" ".end"] \n]\n v(y) 1]
    set op [lindex [dict get $t v(y)] 0]
    set read [expr {[lindex [read_at model] 1] * $vcc}]
    puts "rx read: in_pad typ, Y at 0.726 V: [format %.5f $read] V on the transfer, [format %.5f $op] V by op"
    expr {abs($read - $op) < 0.01 * $vcc}
} -result 1

file delete -force $tmp
cleanupTests
