package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]

set inpad [::newt::cells::read [file join $::newt::root tests cases in_pad.sp]]
close [file tempfile tmp newt_cardruns]; file delete $tmp; file mkdir $tmp

test card_runs-1.1 {in_pad places the two kit diodes, each with its geometry} {
    lmap d [::newt::cardrun::diodes $inpad] { list [dict get $d model] [::newt::cardrun::geometry [dict get $d geometry]] }
} {{sky130_fd_pr__diode_pw2nd_05v5 {area=400 perim=80 rs_int=0}} {sky130_fd_pr__diode_pd2nw_05v5 {area=400 perim=80 rs_int=0}}}

test card_runs-1.2 {a diode placed without rs_int=0 fails naming its line (the cell reader refuses it)} -body {
    set f $tmp/in_pad.sp
    set fh [open $f w]; puts -nonewline $fh [string map {{perim=80 rs_int=0} {perim=80}} [::newt::util::slurp [dict get $inpad file]]]; close $fh
    ::newt::cardrun::diodes [::newt::cells::read $f]
} -returnCodes error -match glob -result {*in_pad.sp:17: xdg: kit diode sky130_fd_pr__diode_pw2nd_05v5 without rs_int=0*}

test card_runs-1.3 {a cell with no kit diode fails} -body {
    ::newt::cardrun::diodes [::newt::cells::read [file join $::newt::root tests cases out18_4ma.sp]]
} -returnCodes error -match glob -result {*out18_4ma places no kit diode}

test card_runs-1.4 {a diode the kit lacks fails naming it} -body {
    ::newt::cardrun::check_model sky130_fd_pr__diode_nokit
} -returnCodes error -match glob -result {sky130_fd_pr__diode_nokit:0: no such diode in the sky130A kit*}

test card_runs-2.1 {the C-V list runs from -Vmax to 0.3 V in 50 mV steps} {
    set b [::newt::cardrun::cv_biases 1.95]
    list [llength $b] [lindex $b 0] [lindex $b end]
} {46 -1.95 0.3}

test card_runs-2.2 {a C-V list of one point fails naming the run} -body {
    set c [::newt::spec::corner [file join $::newt::root signoff newt_clamp.limits.toml] typ]
    ::newt::cardrun::cv_spec [lindex [::newt::cardrun::diodes $inpad] 0] $c "* header" {-1.0} card/x/typ/cv
} -returnCodes error -result {card/x/typ/cv: a C-V list of 1 points; the fit needs 3 or more}

# the unseen biases: the same at every call, off the fit's grids, inside the ranges
proc offgrid {xs step} {
    lsort -unique [lmap x $xs {
        set f [expr {abs($x / $step - round($x / $step))}]
        expr {$f > 0.05 ? 1 : 0}
    }]
}
test card_runs-3.1 {the unseen biases are the same at every call (a fixed seed)} {
    expr {[::newt::cardrun::unseen 1.95] eq [::newt::cardrun::unseen 1.95]}
} 1

test card_runs-3.2 {every unseen bias lies off its grid and inside its range} {
    set u [::newt::cardrun::unseen 1.95]
    set f [dict get $u forward]; set r [dict get $u reverse]; set c [dict get $u cv]
    list [offgrid $f 0.005] [offgrid $r 0.01] [offgrid $c 0.05] \
        [expr {[tcl::mathfunc::min {*}$f] > 0.15 && [tcl::mathfunc::max {*}$f] < 0.9}] \
        [expr {[tcl::mathfunc::min {*}$r] > -1.95 && [tcl::mathfunc::max {*}$r] < 0}] \
        [expr {[tcl::mathfunc::min {*}$c] > -1.95 && [tcl::mathfunc::max {*}$c] < 0.3}]
} {1 1 1 1 1 1}

# the C-V fit below FC * VJ: a made-up depletion capacitance CJO 1 pF, VJ 0.6 V, M 0.4, listed to 0.4 V
test card_runs-4.1 {C-V points at or above FC * VJ are left out of the fit, and said so} {
    set v {}; set c {}
    for {set k -20} {$k <= 8} {incr k} {
        set x [expr {$k * 0.05}]
        lappend v $x; lappend c [expr {$x < 0.3 ? 1e-12 * (1 - $x / 0.6) ** -0.4 : 1e-12 * 0.5 ** -1.4 * (1 - 0.5 * 1.4 + 0.4 * $x / 0.6)}]
    }
    set q [::newt::cardrun::fit_cv $v $c made]
    list [format %.3f [expr {[dict get $q CJO] * 1e12}]] [format %.3f [dict get $q VJ]] [format %.3f [dict get $q M]] \
        [string match "C-V points above 0.3 V lie at or above FC * VJ = 0.3 V*" [lindex [dict get $q notes] 0]]
} {1.000 0.600 0.400 1}

# the reverse sweep is read below 0 V only
test card_runs-5.1 {read_dc: I into the diode, forward to 0.1 A, reverse below 0 V} {
    set dir [file join $tmp build runs card x typ dc]
    file mkdir $dir
    set fh [open $dir/forward.txt w]; puts $fh " v-sweep i(va)\n 0.1 -1e-12\n 0.2 -1e-3\n 0.3 -0.2"; close $fh
    set fh [open $dir/reverse.txt w]; puts $fh " v-sweep i(va)\n -1.0 1e-12\n -0.5 5e-13\n 1.6e-15 0"; close $fh
    set ::env(NEWT_ROOT) $tmp
    set d [::newt::cardrun::read_dc card/x/typ/dc]
    unset ::env(NEWT_ROOT)
    list [dict get $d forward] [dict get $d reverse]
} {{v {0.1 0.2} i {1e-12 0.001}} {v {-1.0 -0.5} i {-1e-12 -5e-13}}}

test card_runs-6.1 {the card's model name} {
    ::newt::cardrun::card_name sky130_fd_pr__diode_pd2nw_05v5 min
} newt_pd2nw_05v5_min

file delete -force $tmp
cleanupTests
