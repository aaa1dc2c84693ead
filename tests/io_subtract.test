package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]
source [file join $::newt::root tests cases inputs project_copy.tcl]
source [file join $::newt::root tests cases inputs second_run.tcl]

set copy [::project_copy::make $::newt::root newt_io]
set ::env(NEWT_ROOT) $copy
set spec $copy/signoff/newt_clamp.limits.toml
set typ [::newt::spec::corner $spec typ]
set cellfile $copy/tests/cases/bidir18.sp
set cell [::newt::cells::read $cellfile]
set ax [::newt::sweep::axis $cell]

# points (V, ground frame, so pad = V) and the tolerance relative to [Pulldown]
# At 0.8 V the nfet pulls down and I_off is leakage. At -0.5 V the ground clamp conducts, so a
# [Pulldown] that still holds I_off shows there.
set vs {-0.5 0.8}
set tol 1e-4

# |I - [Pulldown]| within tol of [Pulldown].
proc within {i pd} { expr {abs($i - $pd) <= $::tol * abs($pd)} }

# Why: the [Pulldown] column comes from fresh iv runs of the product, built as the flow builds
# them, never the checkout's build/ (sweep::table reads all three corners); a run that fails fails
# here, and the cases after it error.
test io-0.1 {the iv runs of bidir18 at the three corners run in a copy} -body {
    ::project_copy::iv_runs $copy bidir18
} -result {bidir18/typ/iv bidir18/min/iv bidir18/max/iv}

# Why: the column under test is the product's: sweep::table names its typ column as the low-state
# sweep minus the off-state sweep of the same frame, both of the typ iv run.
test io-0.2 {[Pulldown] of bidir18 at typ is bidir18/typ/iv:low_gnd minus off_gnd} -body {
    set ::pd [::newt::sweep::table $cell Pulldown $spec]
    dict get $::pd runs typ
} -result bidir18/typ/iv:low_gnd-off_gnd

# Why: the second simulation must reach the two points: both pads at -0.5 V and at 0.8 V (1 uV).
test io-1.0 {the pair deck runs at typ with both pads at -0.5 V and 0.8 V} -body {
    set text [::newt::deck::fill [file join $::newt::root tests cases inputs io_subtract_pair.sp] [dict create \
        HEADER [::newt::deck::header $typ] NETLIST ".include \"$cellfile\"" \
        SUPPLY [::newt::spec::supply $typ vdd] START -0.5 STOP 0.8 STEP 1.3 OUT out.raw]]
    set t [::second::run_deck $copy/build/io_subtract/typ $text {v(padlow) v(padoff) i(vplow) i(vpoff)} 2]
    ::newt::playback::check_pads [dict get $t v(padlow)] $vs $copy/build/io_subtract/typ/out.raw
    ::newt::playback::check_pads [dict get $t v(padoff)] $vs $copy/build/io_subtract/typ/out.raw
    # currents into the cell, by V
    foreach v $vs a [dict get $t i(vplow)] b [dict get $t i(vpoff)] {
        dict set ::ilow $v [expr {-$a}]; dict set ::ioff $v [expr {-$b}]
    }
    dict keys $::ilow
} -result {-0.5 0.8}

# [Pulldown] at typ at V, from the column: the fine point at V (checked on the axis).
proc pulldown {v} {
    set k [expr {[dict get $::ax i0] + round($v / [dict get $::ax dv])}]
    set x [lindex [dict get $::pd v] $k]
    if {abs($x - $v) > 1e-9} { error "axis point $k is $x V, not $v V" }
    return [lindex [dict get $::pd i typ] $k]
}
proc show {v} {
    set p [pulldown $v]; set l [dict get $::ilow $v]; set o [dict get $::ioff $v]
    puts [format "io bidir18 typ (tt, 25 C, Vcc 1.80 V) V = %.1f V: \[Pulldown\] %.10e A\
        (bidir18/typ/iv:low_gnd-off_gnd); pair deck I_low %.10e A, I_off %.10e A,\
        I_low - I_off %.10e A, off by %.2e of \[Pulldown\]" $v $p $l $o [expr {$l - $o}] \
        [expr {abs($l - $o - $p) / abs($p)}]]
}

# Why: [Pulldown] at 0.8 V is the driver's own current: I_low - I_off of the second simulation
# within 1e-4 (a factor of 2 or a swapped sign is far outside).
test io-1.1 {typ, V = 0.8 V: [Pulldown] = I_low - I_off of the pair deck within 1e-4} -body {
    show 0.8
    within [expr {[dict get $ilow 0.8] - [dict get $ioff 0.8]}] [pulldown 0.8]
} -result 1

# Why: the same at -0.5 V, where the off-state current is the ground clamp's and not negligible.
test io-1.2 {typ, V = -0.5 V: [Pulldown] = I_low - I_off of the pair deck within 1e-4} -body {
    show -0.5
    within [expr {[dict get $ilow -0.5] - [dict get $ioff -0.5]}] [pulldown -0.5]
} -result 1

# Why: the subtraction matters where I_off is not negligible. At -0.5 V the whole low-state pad
# current fails the same check; at 0.8 V, where I_off is leakage, it would pass, which is why the
# -0.5 V point is here.
test io-2.1 {the whole low-state current fails the 1e-4 check at -0.5 V, not at 0.8 V} -body {
    lmap v $vs { list $v [within [dict get $ilow $v] [pulldown $v]] }
} -result {{-0.5 0} {0.8 1}}

# Why: at -0.5 V the whole low-state current differs from [Pulldown] by the off-state current
# (within 1 % of I_off): the difference is I_off, not some other error.
test io-2.2 {at -0.5 V, I_low - [Pulldown] = I_off within 1 % of I_off} -body {
    set d [expr {[dict get $ilow -0.5] - [pulldown -0.5]}]
    set o [dict get $ioff -0.5]
    puts [format "io bidir18 typ V = -0.5 V: I_low - \[Pulldown\] %.5e A, I_off %.5e A" $d $o]
    expr {abs($d - $o) <= 0.01 * abs($o)}
} -result 1

# Why: the 1e-4 check has teeth: [Pulldown] doubled, or of the other sign, fails at both points.
test io-2.3 {twice [Pulldown], or minus [Pulldown], fails the 1e-4 check} -body {
    lmap v $vs {
        set i [expr {[dict get $ilow $v] - [dict get $ioff $v]}]
        list [within $i [expr {2 * [pulldown $v]}]] [within $i [expr {-[pulldown $v]}]]
    }
} -result {{0 0} {0 0}}

unset ::env(NEWT_ROOT)
file delete -force $copy
cleanupTests
