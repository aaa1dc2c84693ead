package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]

close [file tempfile tmp newt_interp]; file delete $tmp; file mkdir $tmp/decks
foreach f {spiceinit iv_playback.sp} { file copy [file join $::newt::root decks $f] $tmp/decks/$f }

# Two tables of 4 points, every voltage and current different, so a swapped pair, a swapped frame
# or a wrong end segment shows. Vcc = 1.8 V. wrdata writes numdgt digits (9 by default; 11 with
# decks/spiceinit), so the last intervals' slopes (0.25 A/V and -0.2 A/V) and the pads are picked
# to make every value asked exact in 9 digits: the 1e-9 compare then tests ngspice's arithmetic,
# not the print.
set vcc 1.8
set gv {-1.0 0.2 0.9 2.5};   set gi {-0.31 -1.7e-3 2.5e-4 0.40025}    ;# [GND Clamp]-like, pad = V
set pv {-1.2 0.1 0.7 2.9};   set pi {0.27 4.1e-4 -6.5e-4 -0.44065}    ;# [POWER Clamp]-like, pad = Vcc - V
# pad voltages inside the last interval of both tables (pad 0.9..2.5 V; Vcc - pad 0.7..2.9 V) and
# off the 1 mV grid in both frames, the deck's sweep from 0.9373125 V by 37.5 mV
set grid {start 0.9373125 stop 1.0873125 step 0.0375 n 5}
set pads [::newt::playback::pads $grid]

# Linear interpolation inside the tables (every pad here lies inside).
proc lin {xs ys x} {
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$x >= $x0 && $x <= $x1} { return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}] }
    }
    error "interp.test:0: $x V lies outside $xs"
}
proc close_to {a b} { expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))} }

# The product's own B source lines (::newt::playback::bsource), as the playback writes them.
set gt [dict create keyword {GND Clamp} v $gv i [dict create typ $gi]]
set pt [dict create keyword {POWER Clamp} v $pv i [dict create typ $pi]]

# Why: each kind's frame and return rail, written out: ground-relative tables read V(pad) and return
# to the ground return gret; Vcc-relative ones read V(vcc)-V(pad) and return to vcc (IBIS places
# [Pullup] and [POWER Clamp] current on Vcc). A frame or a rail changed in the product shows here.
test interp-0.1 {B source lines: frame and rail of each of the four kinds} -body {
    lmap k {Pulldown Pullup {GND Clamp} {POWER Clamp}} {
        regexp -inline {^\S+ pad \S+ I = pwl\([^,]+,} \
            [::newt::playback::bsource [dict create keyword $k v {0 1} i {typ {0 1e-3}}] typ]
    }
} -result {{{bpd pad gret I = pwl(V(pad),}} {{bpu pad vcc I = pwl(V(vcc)-V(pad),}} {{bgc pad gret I = pwl(V(pad),}} {{bpc pad vcc I = pwl(V(vcc)-V(pad),}}}

# Why: the product's model deck runs through the pool and its table reads (one run, shared below).
test interp-1.0 {the playback deck of the off state runs} -body {
    set ::env(NEWT_ROOT) $tmp
    ::newt::pool::run [list [dict create id interp/off text \
        [::newt::playback::model_deck [dict create tables [list $gt $pt]] typ $vcc off $grid] outputs {points iv}]]
    unset ::env(NEWT_ROOT)
    set ::t [::newt::playback::read_points $tmp/build/runs/interp/off/points.txt $pads {i(vsup) i(vgnd)}]
    llength [dict get $::t v(pad)]
} -result 5

# Why: the sweep must place the pad exactly at each voltage asked, or every point is elsewhere.
test interp-1.1 {the sweep places the pad at the voltages asked} -body {
    lmap got [dict get $t v(pad)] want $pads { expr {abs($got - $want) < 1e-9} }
} -result {1 1 1 1 1}

# Why: the ground-relative table is read as pwl(V(pad)), linear inside its last interval, and its
# current (into the buffer) returns through ground alone: the deck's ground return carries it.
test interp-1.2 {ground-relative B source: linear interpolation in the last interval, on ground} -body {
    lmap p $pads i [dict get $t i(vgnd)] { close_to $i [lin $gv $gi $p] }
} -result {1 1 1 1 1}

# Why: the Vcc-relative table is read at V = Vcc - pad, linear inside its last interval, and its
# current returns through Vcc alone: the supply carries it (a source tied to ground reads 0 here).
test interp-1.3 {Vcc-relative B source: linear interpolation at Vcc - pad, last interval, on Vcc} -body {
    lmap p $pads i [dict get $t i(vsup)] { close_to $i [lin $pv $pi [expr {$vcc - $p}]] }
} -result {1 1 1 1 1}

# Why: the simulator sums the tables: the pad current (into the buffer, -i(vpad)) is their sum.
test interp-1.4 {the pad current is the sum of the two tables} -body {
    lmap p $pads i [dict get $t i(vpad)] {
        close_to [expr {-$i}] [expr {[lin $gv $gi $p] + [lin $pv $pi [expr {$vcc - $p}]]}]
    }
} -result {1 1 1 1 1}

file delete -force $tmp
cleanupTests
