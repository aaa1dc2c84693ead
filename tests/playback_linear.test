package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]
source [file join $::newt::root tests cases inputs linear_out_hand.tcl]

# a project root of its own, so the pool's build/ is never the checkout's
close [file tempfile tmp newt_linear]; file delete $tmp; file mkdir $tmp/decks
foreach f {spiceinit iv_sweep.sp iv_playback.sp} { file copy [file join $::newt::root decks $f] $tmp/decks/$f }
set ::env(NEWT_ROOT) $tmp

set fixture [file join $::newt::root tests cases inputs cells linear_out.sp]
set spec [file join $::newt::root signoff newt_clamp.limits.toml]
set cell [::newt::cells::read $fixture]
set corners [::newt::spec::corners $spec]
set ax [::newt::sweep::axis $cell]
set rows [::linear::rows [dict get $ax vmax]]
set netlist ".include \"$fixture\""

# The file keeps 6 digits (%.5e), so each written current is within 5e-6 of itself. The largest
# here is 12.0 mA (max, -1.95 V), so a straight table plays back within 60 nA of the line, 0.06 of
# the 1 uA floor. ngspice's own error on a linear circuit is some digits below that.
set near 0.1

# The figures of one playback: {table worst ...} in the order cell_corner gives them.
proc figures {res} {
    set out {}
    foreach r $res { lappend out [dict get $r table] [dict get $r worst] }
    return $out
}
# Each table's figure below BOUND (1) or not (0), by table name.
proc below {res bound} {
    set out {}
    foreach r $res { lappend out [dict get $r table] [expr {[dict get $r worst] < $bound}] }
    return $out
}
# playback of the model in file IBS at corner CN against the iv run there, model side under PREFIX
proc play {ibs cn prefix} {
    set comp [::newt::ibis::read $ibs]
    set m [::newt::bench::model_of $comp linear_out $ibs]
    set c [::newt::spec::corner $::spec $cn]
    set id linear_out/$cn/iv
    set res [::newt::playback::cell_corner $::cell $m $c [::newt::pool::run_dir $id] $id $prefix $ibs]
    foreach r $res {
        puts [format "linear_out \[%s\] %s (%s, %s C, Vcc %s V): worst %.4g at %.4f V over %d points" \
            [dict get $r table] $cn [dict get $c process] [dict get $c temp] [dict get $c vdd] \
            [dict get $r worst] [dict get $r at] [dict get $r points]]
    }
    return $res
}

# Why: the hand resistances are the kit's: at 25 C rd 1025.696 ohm and ru 512.848 ohm, at the
# 27 C of ngspice's tnom the nominal 1032.258 and 516.129 ohm (to the 7 digits given).
test linear-0.1 {hand calculation: rd and ru at 25 C and at 27 C} -body {
    lmap x [list [::linear::rd 25] [::linear::ru 25] [::linear::rd 27] [::linear::ru 27]] { format %.3f $x }
} -result {1025.696 512.848 1032.258 516.129}

# Why: the hand tables take each column at the spec copy's corner and Vmax 1.95 V; a spec that
# moved would show here, not as a playback figure.
test linear-0.2 {the spec copy's corners and the axis the hand tables assume} -body {
    list [lmap c $corners { list [dict get $c name] [dict get $c process] [dict get $c vdd] [dict get $c temp] }] \
        [dict get $ax vmax] $rows
} -result {{{typ tt 1.80 25} {min ss 1.60 100} {max ff 1.95 -40}} 1.95 {-1.95 -0.4 1.1 3.9}}

# Why: the transistor side of the playback is the flow's own iv run of the fixture, run fresh
# through the pool at the two corners played below; a run that fails fails here.
test linear-0.3 {the iv runs of linear_out at typ and max run through the pool} -body {
    ::newt::pool::run [lmap cn {typ max} {
        set c [::newt::spec::corner $spec $cn]
        ::newt::sweep::run_spec $cell $c [::newt::deck::header $c] $netlist
    }]
    lmap cn {typ max} { file isfile $tmp/build/runs/linear_out/$cn/iv/points_low.txt }
} -result {1 1}

# Why: the written file reads back with both tables, each within the file's 6 digits of the hand
# values, and [Pullup] Vcc-relative: its typ row at V = -0.4 V is the current at pad 2.2 V.
test linear-1.0 {hand tables write and read back} -body {
    set ::good [::linear::write [::linear::model $rows $corners] $tmp/good/linear_fix.ibs]
    set m [::newt::bench::model_of [::newt::ibis::read $::good] linear_out $::good]
    set ok 1
    foreach t [dict get $m tables] w [dict get [::linear::model $rows $corners] tables] {
        foreach cn {typ min max} {
            foreach a [dict get $t i $cn] b [dict get $w i $cn] {
                if {abs($a - $b) > 5e-6 * abs($b)} { set ok 0 }
            }
        }
    }
    set pu [lindex [dict get $m tables] 1]
    list [lmap t [dict get $m tables] {dict get $t keyword}] $ok \
        [expr {abs([lindex [dict get $pu i typ] 1] - [::linear::ipad 2.2 1.80 25]) < 5e-6 * 2e-3}]
} -result {{Pulldown Pullup} 1 1}

# Why: the netlist side the playback reads is the hand calculation: its pad current at typ, at
# every unseen point of the driver-low state, is pad/rd + (pad - Vcc)/ru within 1e-7 of itself or
# 1 pA (wrdata keeps 10 digits here). A kit or fixture that moved shows here.
test linear-1.1 {hand calculation: the netlist's pad current at typ} -body {
    set ::typres [play $::good typ good]
    set t [::newt::ngspice::read_table $tmp/build/runs/linear_out/typ/iv/points_low.txt {v(pad) i(vpad)}]
    set bad {}; set n 0
    foreach p [dict get $t v(pad)] i [dict get $t i(vpad)] {
        incr n
        set h [::linear::ipad $p 1.80 25]
        if {abs(-$i - $h) > max(1e-7 * abs($h), 1e-12)} { lappend bad [list $p [expr {-$i}] $h] }
    }
    list [expr {$n >= 50}] $bad
} -result {1 {}}

# Why: straight tables play back exactly, so at typ each table's worst ratio is the file's
# rounding, below 0.1 (see $near); a frame, rail or sign wrong in the B source lines is not.
test linear-1.2 {playback at typ: each table's worst ratio near 0} -body {
    below $typres $near
} -result {Pulldown 1 Pullup 1}

# Why: the same at max (ff, -40 C, Vcc 1.95 V): the corner whose Vcc is Vmax, so [Pullup]'s rows
# run exactly -Vcc..2Vcc, and its own supply places the Vcc-relative frame.
test linear-1.3 {playback at max: each table's worst ratio near 0} -body {
    below [play $::good max good] $near
} -result {Pulldown 1 Pullup 1}

# Why: a [Pullup] written in the wrong frame (hand values at pad = V) is far off when played back
# Vcc-relative (worst above 10: near pad 1.2 V the line is 1.75 mA off a current under 1 uA),
# while [Pulldown] stays near 0. With linear-1.2, this fails if the playback's frame of [Pullup]
# were V(pad) or V(pad)-V(vcc): the right table would then be the one far off.
test linear-2.1 {a [Pullup] in the wrong frame gives a figure far above 1} -body {
    set bad [::linear::write [::linear::model $rows $corners gnd] $tmp/bad/linear_fix.ibs]
    set res [play $bad typ bad]
    set f [figures $res]
    list [expr {[dict get $f Pulldown] < $near}] [expr {[dict get $f Pullup] > 10}]
} -result {1 1}

unset ::env(NEWT_ROOT)
file delete -force $tmp
cleanupTests
