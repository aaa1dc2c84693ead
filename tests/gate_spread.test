package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]

# made-up gate waveforms of out18_4ma's two gates in every instance of its vt run, in a scratch
# root: each a linear swing from Vcc to 0 (pad rising) or 0 to Vcc (pad falling) over 40 ps, its
# crossing of Vcc/2 at a time of its own
close [file tempfile tmp newt_gates]; file delete $tmp; file mkdir $tmp
set ::env(NEWT_ROOT) $tmp
set cell [::newt::cells::read [file join $::newt::root tests cases out18_4ma.sp]]
set vcc 1.8
set instances [concat $::newt::waveform::fixtures $::newt::vtplay::loads]
# the 50 % time (s after the edge) of each gate, edge and instance: 100 ps plus 3 ps a step along
# the instances for the pull-up gate, 5 ps for the pull-down gate, falling edges 20 ps later
proc t50 {k e i} { expr {100e-12 + ($k eq "pullup_gate" ? 3e-12 : 5e-12) * $i + ($e eq "fall" ? 20e-12 : 0.0)} }
# the fixture pair alone: every load at the ground fixture's time
proc t50_pair {k e i} { t50 $k $e [expr {$i == 1 ? 1 : 0}] }
proc write_gates {dir {t50 t50}} {
    set probes [::newt::waveform::gate_probes $::cell]
    set cols {}
    foreach {k g} [::newt::waveform::gates $::cell] {
        foreach e {rise fall} {
            set i 0
            foreach l $::instances { lappend cols [list $k $e [$t50 $k $e $i]]; incr i }
        }
    }
    set text "time [join $probes]\n"
    set n [expr {round(($::newt::vtplay::t_stop + $::newt::waveform::t_lead) / 1e-12)}]
    for {set j 0} {$j <= $n} {incr j} {
        set x [expr {$j * 1e-12 - $::newt::waveform::t_lead}]
        set row [list [format %.12e [expr {$j * 1e-12}]]]
        foreach c $cols {
            lassign $c k e tc
            set u [expr {min(1.0, max(0.0, ($x - ($tc - 20e-12)) / 40e-12))}]
            lappend row [format %.9e [expr {$e eq "rise" ? $::vcc * (1.0 - $u) : $::vcc * $u}]]
        }
        append text [join $row " "]\n
    }
    file mkdir $dir
    ::newt::util::write_atomic $dir/gates.txt $text
}
write_gates [::newt::pool::run_dir out18_4ma/typ/vt]

test gate_spread-1.1 {the gates of every instance are probed: two gates, two edges, ten instances} {
    llength [::newt::waveform::gate_probes $cell]
} 40

test gate_spread-1.2 {worked by hand: 9 x 3 ps for the pull-up gate, 9 x 5 ps for the pull-down gate} {
    set s [::newt::waveform::gate_spread $cell out18_4ma/typ/vt $vcc]
    lmap k {pullup_gate pulldown_gate} { lmap e {rise fall} { format %.2f [expr {[dict get $s $k $e] * 1e12}] } }
} {{27.00 27.00} {45.00 45.00}}

test gate_spread-1.3 {one fixture pair by hand: the pull-up gate at 100 ps and 103 ps, the pull-down gate at 100 ps and 105 ps} {
    write_gates [::newt::pool::run_dir out18_4ma/max/vt] t50_pair
    set s [::newt::waveform::gate_spread $cell out18_4ma/max/vt $vcc]
    lmap k {pullup_gate pulldown_gate} { lmap e {rise fall} { format %.2f [expr {[dict get $s $k $e] * 1e12}] } }
} {{3.00 3.00} {5.00 5.00}}

test gate_spread-2.1 {a gate that never crosses Vcc/2 fails naming it} -body {
    set dir [::newt::pool::run_dir out18_4ma/min/vt]
    file mkdir $dir
    set text [::newt::util::slurp [::newt::pool::run_dir out18_4ma/typ/vt]/gates.txt]
    # every value held at its first row's
    set lines [split [string trim $text] \n]
    set first [lindex $lines 1]
    set out [list [lindex $lines 0]]
    foreach l [lrange $lines 1 end] { lappend out [lreplace $first 0 0 [lindex $l 0]] }
    ::newt::util::write_atomic $dir/gates.txt [join $out \n]\n
    ::newt::waveform::gate_spread $cell out18_4ma/min/vt $vcc
} -returnCodes error -match glob -result {*gates.txt: gp of x_rise_gnd*}

test gate_spread-2.2 {a cell whose header names no gates has none to probe} {
    ::newt::waveform::gate_probes [dict set cell header [dict remove [dict get $cell header] pullup_gate pulldown_gate]]
} {}

# the cell against its copy with the weakened pre-driver (tests/cases/inputs/weak_predriver.patch),
# each run through the vt deck at typ
source [file join $::newt::root tests cases inputs project_copy.tcl]
proc vt_spread {dir} {
    set c [::newt::cells::read $dir/tests/cases/out18_4ma.sp]
    set typ [::newt::spec::corner $dir/signoff/newt_clamp.limits.toml typ]
    set ::env(NEWT_ROOT) $dir
    ::newt::pool::run [list [::newt::waveform::run_spec $c $typ [::newt::deck::header $typ] ".include \"$dir/tests/cases/out18_4ma.sp\""]]
    set s [::newt::waveform::gate_spread $c out18_4ma/typ/vt 1.8]
    set ::env(NEWT_ROOT) $::tmp
    return [::tcl::mathfunc::max {*}[concat {*}[lmap {k e} $s {dict values $e}]]]
}

test gate_spread-3.1 {a pre-driver weakened in a copy (last stages a quarter as wide) spreads the gates more than the cell's} -body {
    set a [::project_copy::make $::newt::root newt_gate_cell]
    set b [::project_copy::make $::newt::root newt_gate_weak]
    exec patch -s -p1 -d $b -i [file join $::newt::root tests cases inputs weak_predriver.patch]
    set sa [vt_spread $a]; set sb [vt_spread $b]
    puts [format "gate spread, out18_4ma typ: cell %.1f ps, weakened pre-driver %.1f ps" [expr {$sa * 1e12}] [expr {$sb * 1e12}]]
    file delete -force $a $b
    expr {$sb > $sa}
} -result 1

file delete -force $tmp
cleanupTests
