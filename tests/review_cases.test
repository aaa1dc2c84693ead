package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]

close [file tempfile tmp newt_review]; file delete $tmp; file mkdir $tmp/decks
foreach f {spiceinit iv_sweep.sp} { file copy [file join $::newt::root decks $f] $tmp/decks/$f }
set spec [file join $::newt::root signoff newt_clamp.limits.toml]
set typ [::newt::spec::corner $spec typ]
set casefile [file join $::newt::root tests cases in_pad.sp]
set cell [::newt::cells::read $casefile]
set ax [::newt::sweep::axis $cell]

# case 1 of the second review of the plan
# The receiver's crossover current flows from VDD to VSS, not through the pad. A split of I_off by
# the rails' currents would write it into [GND Clamp] and [POWER Clamp] with opposite signs, while
# the split by clamp path (the cell's gnd_clamp and power_clamp elements) leaves it out. The pad is
# read at 0.9 V, near the receiver's switching point.
set k [expr {[dict get $ax i0] + round(0.9 / [dict get $ax dv])}]
set columns {v(pad) i(vsup) i(vpad) @r.xdut.rgnd[i] @r.xdut.rpwr[i]}

# The product's iv run keeps no supply current, so i(vsup) is added to its saves, to every
# linearize, to both off_gnd tables and to every operating point the ramps are checked against. An edit that finds nothing fails, so a change in the
# deck's lines shows here and not as a missing column.
proc with_supply {text} {
    foreach {from to want} {
        "save v(pad) i(vpad)"              "save i(vsup) v(pad) i(vpad)"              1
        "linearize v(pad) i(vpad)"         "linearize i(vsup) v(pad) i(vpad)"         any
        "wrdata off_gnd.raw v(pad)"        "wrdata off_gnd.raw i(vsup) v(pad)"        1
        "wrdata recheck_off_gnd.raw v(pad)" "wrdata recheck_off_gnd.raw i(vsup) v(pad)" 1
        "_op0.raw v(pad)"                  "_op0.raw i(vsup) v(pad)"                  any
        "_op1.raw v(pad)"                  "_op1.raw i(vsup) v(pad)"                  any
        "_op2.raw v(pad)"                  "_op2.raw i(vsup) v(pad)"                  any
    } {
        set n [regsub -all -- ***=$from $text $to text]
        if {$n == 0 || ($want ne "any" && $n != $want)} { error "review_cases:0: '$from' found $n times in the iv run" }
    }
    return $text
}

# Why: the product's own iv run, with i(vsup) added to what it keeps, runs through the pool and
# its off-state ground-relative table reads.
test case1-1.0 {in_pad typ iv run with the supply current kept} -body {
    set run [::newt::sweep::run_spec $cell $typ [::newt::deck::header $typ] ".include \"$casefile\"" review/in_pad]
    dict set run text [with_supply [dict get $run text]]
    set ::env(NEWT_ROOT) $tmp
    try {
        ::newt::pool::run [list $run]
    } finally {
        unset ::env(NEWT_ROOT)
    }
    set t [::newt::ngspice::read_table $tmp/build/runs/review/in_pad/off_gnd.txt $columns [dict get $ax n]]
    foreach n $columns short {v isup ipad g p} {
        set ::c($short) [lindex [dict get $t $n] $k]
    }
    puts [format "review case 1: in_pad typ, pad %.4f V: supply %.4e A, pad %.4e A, rgnd %.4e A, rpwr %.4e A" \
        $::c(v) $::c(isup) $::c(ipad) $::c(g) $::c(p)]
    format %.3f $::c(v)
} -result 0.900

# Why: the case holds for the plan's rail split: more than 10 uA leaves the supply at 0.9 V.
test case1-1.1 {the receiver draws more than 10 uA from the supply at pad 0.9 V (typ)} -body {
    expr {-$::c(isup) > 10e-6}
} -result 1

# Why: the clamp paths carry under 1 nA there, so the tables built from them hold no crossover
# current; and they still add up to the pad current (nothing is lost by the split).
test case1-1.2 {the clamp paths carry under 1 nA at pad 0.9 V and sum to the pad current} -body {
    set g $::c(g); set p $::c(p); set ip [expr {-$::c(ipad)}]
    list [expr {abs($g) < 1e-9}] [expr {abs($p) < 1e-9}] [expr {abs($ip - ($g + $p)) < 1e-12}]
} -result {1 1 1}

# Why: an edit that finds nothing to change, or finds a line twice that the run holds once, fails
# naming what it looked for.
test case1-1.3 {with_supply fails on a missing line and on a line given twice} -body {
    set lines {"save v(pad) i(vpad)" "linearize v(pad) i(vpad)" "wrdata off_gnd.raw v(pad)"}
    list [catch {with_supply [join $lines \n]} m1] $m1 \
        [catch {with_supply [join [linsert $lines 0 "save v(pad) i(vpad)"] \n]} m2] $m2
} -result {1 {review_cases:0: 'wrdata recheck_off_gnd.raw v(pad)' found 0 times in the iv run} 1 {review_cases:0: 'save v(pad) i(vpad)' found 2 times in the iv run}}

file delete -force $tmp
cleanupTests
