package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]
source [file join $::newt::root tests cases inputs project_copy.tcl]
source [file join $::newt::root tests cases inputs second_run.tcl]

set copy [::project_copy::make $::newt::root newt_v33]
set spec $copy/signoff/newt_clamp.limits.toml
set cellfile $copy/tests/cases/out33_8ma.sp
set cell [::newt::cells::read $cellfile]
set ax [::newt::sweep::axis $cell]

# The table voltage (V), the tolerance against the right frame (relative), and how far the wrong
# frame must be: more than 10 % of the value, twice the 5 % acceptance.
set v 1.0
set tol 1e-6
set far 0.10

# Why: the [Pullup] column comes from fresh iv runs of the product, built as the flow builds them,
# never the checkout's build/; a run that fails fails here, and the cases after it error.
test v33-0.1 {the iv runs of out33_8ma at typ and min run in a copy} -body {
    ::project_copy::iv_runs $copy out33_8ma {typ min}
} -result {out33_8ma/typ/iv out33_8ma/min/iv}

# Why: the check assumes the cell's header names vddio and drives high with A high, the product
# takes [Pullup] from the pad current of the high_vcc sweep, and the spec's supplies are as the
# figures below say.
test v33-0.2 {out33_8ma: supply vddio, [Pullup] from high_vcc ipad; vddio and vdd at typ, min} -body {
    list [dict get $cell header supply] [dict get $cell header polarity] [dict get [::newt::sweep::sources $cell] Pullup] \
        [lmap cn {typ min} {
            set c [::newt::spec::corner $spec $cn]
            list $cn [::newt::spec::supply $c vddio] [::newt::spec::supply $c vdd]
        }]
} -result {vddio Non-Inverting {high_vcc ipad} {{typ 3.30 1.80} {min 3.00 1.60}}}

# At corner CN: {Pullup(V) I(vddio - V) I(vdd - V)}, currents in A into the buffer. The netlist
# side is an op deck of our own in build/v33/CN of the copy: two instances driving high on
# Vcc = vddio, one pad held at vdd - V and one at vddio - V.
proc hand {cn} {
    global spec cell ax v copy cellfile
    set c [::newt::spec::corner $spec $cn]
    set vddio [::newt::spec::supply $c vddio]
    set vdd [::newt::spec::supply $c vdd]
    set r [::newt::sweep::read_out $copy/build/runs/out33_8ma/$cn/iv/high_vcc.txt $cell $c high_vcc $ax]
    set k [expr {[dict get $ax i0] + round($v / [dict get $ax dv])}]
    if {abs([lindex [dict get $r v] $k] - $v) > 1e-9} { error "axis point $k is not $v V" }
    set pu [lindex [dict get $r ipad] $k]

    set pads [list [expr {$vdd - $v}] [expr {$vddio - $v}]]
    set t [::second::run_deck $copy/build/v33/$cn [join [list \
        "newt-clamp vcc_relative_33 hand check: out33_8ma driving high on vddio, pads at vdd - V and vddio - V" \
        [::newt::deck::header $c] ".include \"$cellfile\"" \
        "vsup vcc 0 $vddio" "va a 0 $vddio" \
        "xwrong a padw vcc 0 out33_8ma" "vpw padw 0 [lindex $pads 0]" \
        "xright a padr vcc 0 out33_8ma" "vpr padr 0 [lindex $pads 1]" \
        ".control" "set num_threads=1" "save i(vpw) i(vpr)" "op" \
        "set wr_singlescale" "set wr_vecnames" "wrdata out.raw i(vpw) i(vpr)" \
        "quit" ".endc" ".end"] \n]\n {i(vpw) i(vpr)} 1]
    set iwrong [expr {-[dict get $t i(vpw)]}]
    set iright [expr {-[dict get $t i(vpr)]}]
    puts [format "v33 out33_8ma %s (%s, %s C, vddio %.2f V): \[Pullup\] at V = %.1f V %.9e A\
        (out33_8ma/%s/iv:high_vcc); netlist at pad %.2f V %.9e A (off by %.2e), at pad %.2f V\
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

# Why: the judge has teeth both ways: a current 2e-6 off fails the tolerance, 0.5e-6 off passes;
# a wrong-frame current 9 % off is not far enough, 11 % is.
test v33-2.1 {judge: just inside and just past each limit} -body {
    list [judge 1e-3 [expr {1e-3 * (1 + 0.5e-6)}] 2e-3] [judge 1e-3 [expr {1e-3 * (1 + 2e-6)}] 2e-3] \
        [judge 1e-3 1e-3 [expr {1e-3 * 1.09}]] [judge 1e-3 1e-3 [expr {1e-3 * 1.11}]]
} -result {{1 1} {0 1} {1 0} {1 1}}

file delete -force $copy
cleanupTests
