# The Vcc-relative frame at the 3.3 V cell's own supply (design review R4; lib/newt/sweep.tcl,
# `pad`): out33_8ma is an Output on the spec's vddio (3.30 V at typ, 3.00 V at min), not on vdd
# (1.80 V, 1.60 V). Its [Pullup] column at V = 1.0 V, from the product's iv_high_vcc run read by
# ::newt::sweep::read_out, must be the pad current of the netlist driving high at
# pad = vddio - 1.0 V (2.30 V typ, 2.00 V min), run fresh by ::newt::playback::netlist_points,
# within 1e-6 of its value; and far from the current at pad = vdd - 1.0 V, the frame on the wrong
# supply. A hand check at two corners; the runs are fresh, in a copy of the project.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]
source [file join $::newt::root tests cases inputs project_copy.tcl]

set copy [::project_copy::make $::newt::root newt_v33]
set ::env(NEWT_ROOT) $copy
set spec $copy/signoff/newt_clamp.limits.toml
set corners [::newt::spec::corners $spec]
set cellfile $copy/tests/cases/out33_8ma.sp
set cell [::newt::cells::read $cellfile]
set ax [::newt::sweep::axis $cell $corners]
# The table voltage (V), the tolerance against the right frame (relative), and how far the wrong
# frame must be: more than 10 % of the value, twice the 5 % acceptance.
set v 1.0
set tol 1e-6
set far 0.10

# Why: the [Pullup] column comes from a fresh run of the product's own command, never the
# checkout's build/; a run that fails fails here, and the cases after it error.
test v33-0.1 {the iv_high_vcc sweeps of out33_8ma at typ and min run in a copy} -body {
    ::project_copy::runs $copy {out33_8ma/typ/iv_high_vcc out33_8ma/min/iv_high_vcc}
} -result 2

# Why: the check assumes the cell's header names vddio, the product takes [Pullup] from the pad
# current of iv_high_vcc, and the spec's supplies are as the figures below say.
test v33-0.2 {out33_8ma: supply vddio, [Pullup] from iv_high_vcc ipad; vddio and vdd at typ, min} -body {
    list [dict get $cell header supply] [dict get [::newt::sweep::sources $cell] Pullup] \
        [lmap cn {typ min} {
            set c [::newt::spec::corner $spec $cn]
            list $cn [::newt::spec::supply $c vddio] [::newt::spec::supply $c vdd]
        }]
} -result {vddio {iv_high_vcc ipad} {{typ 3.30 1.80} {min 3.00 1.60}}}

# At corner CN: {Pullup(V) I(vddio - V) I(vdd - V)}, currents in A into the buffer; the netlist
# runs fresh in build/v33/CN of the copy, driver high, Vcc = vddio, pads at vdd - V and vddio - V.
proc hand {cn} {
    global spec cell ax v copy cellfile
    set c [::newt::spec::corner $spec $cn]
    set vddio [::newt::spec::supply $c vddio]
    set vdd [::newt::spec::supply $c vdd]
    set r [::newt::sweep::read_out $copy/build/runs/out33_8ma/$cn/iv_high_vcc/out.txt $cell $c iv_high_vcc $ax]
    set k [expr {[dict get $ax i0] + round($v / [dict get $ax dv])}]
    if {abs([lindex [dict get $r v] $k] - $v) > 1e-9} { error "axis point $k is not $v V" }
    set pu [lindex [dict get $r ipad] $k]
    set pads [list [expr {$vdd - $v}] [expr {$vddio - $v}]]
    set net [::newt::playback::netlist_points $cell high $vddio $pads {} [::newt::deck::header $c] \
        ".include \"$cellfile\"" $copy/build/v33/$cn/iv_points_high]
    lassign [lmap i [dict get $net i(vpad)] {expr {-$i}}] iwrong iright
    puts [format "v33 out33_8ma %s (%s, %s C, vddio %.2f V): \[Pullup\] at V = %.1f V %.9e A\
        (out33_8ma/%s/iv_high_vcc); netlist at pad %.2f V %.9e A (off by %.2e), at pad %.2f V\
        (vdd - V) %.9e A (off by %.3f)" $cn [dict get $c process] [dict get $c temp] $vddio $v $pu \
        $cn [lindex $pads 1] $iright [expr {abs($pu - $iright) / abs($pu)}] [lindex $pads 0] \
        $iwrong [expr {abs($pu - $iwrong) / abs($pu)}]]
    return [list $pu $iright $iwrong]
}
# {right wrong}: 1 when [Pullup] is within tol of the netlist at vddio - V; 1 when it is more than
# far from the netlist at vdd - V.
proc judge {pu iright iwrong} {
    list [expr {abs($pu - $iright) <= $::tol * abs($pu)}] [expr {abs($pu - $iwrong) > $::far * abs($pu)}]
}

# Why: the frame takes the cell's own supply: at typ [Pullup](1.0 V) is the netlist at pad 2.30 V
# (vddio 3.30 V - 1.0 V), not at 0.80 V (vdd 1.80 V - 1.0 V).
test v33-1.1 {typ: [Pullup] at 1.0 V = netlist at pad 2.30 V (1e-6), far from pad 0.80 V} -body {
    judge {*}[hand typ]
} -result {1 1}

# Why: the same at min, whose supply differs: pad 2.00 V (vddio 3.00 V), not 0.60 V (vdd 1.60 V).
test v33-1.2 {min: [Pullup] at 1.0 V = netlist at pad 2.00 V (1e-6), far from pad 0.60 V} -body {
    judge {*}[hand min]
} -result {1 1}

unset ::env(NEWT_ROOT)
file delete -force $copy
cleanupTests
