package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]

# made-up fixture runs in a scratch root: each corner's edges differ in level and time constant,
# so a column read from another corner, or in another order, shows
close [file tempfile tmp newt_waveform]; file delete $tmp; file mkdir $tmp
set ::env(NEWT_ROOT) $tmp
set spec [file join $::newt::root signoff newt_clamp.limits.toml]
set taus {typ 50e-12 min 80e-12 max 30e-12}
# the settled low and high of each fixture, as shares of Vcc
set shares {gnd {0.0 0.6} vcc {0.3 1.0}}

proc write_runs {cell} {
    foreach c [::newt::spec::corners $::spec] {
        set cn [dict get $c name]
        set vcc [::newt::spec::supply $c [dict get $cell header supply]]
        set tau [dict get $::taus $cn]
        set dir [::newt::pool::run_dir [dict get $cell name]/$cn/vt]
        file mkdir $dir
        foreach edge {rise fall} {
            foreach fixture {gnd vcc} {
                lassign [lmap s [dict get $::shares $fixture] {expr {$s * $vcc}}] lo hi
                set node [::newt::vtplay::node $edge $fixture]
                set text "time v($node)\n"
                set n [expr {round(($::newt::waveform::t_stop + $::newt::waveform::t_lead) / 1e-12)}]
                for {set k 0} {$k <= $n} {incr k} {
                    set x [expr {$k * 1e-12 - $::newt::waveform::t_lead}]
                    set g [expr {$x <= 0 ? 0.0 : 1.0 - exp(-$x / $tau)}]
                    set v [expr {$edge eq "rise" ? $lo + ($hi - $lo) * $g : $hi - ($hi - $lo) * $g}]
                    append text [format "%.12e %.12e\n" [expr {$k * 1e-12}] $v]
                }
                ::newt::util::write_atomic [file join $dir ${edge}_$fixture.txt] $text
            }
        }
    }
}

foreach name {out18_4ma out33_8ma} {
    set cells($name) [::newt::cells::read [file join $::newt::root tests cases $name.sp]]
    write_runs $cells($name)
}

# each table's last value at each corner, and its V_fixture column, in volts at three decimals
proc ends {m} {
    lmap w [dict get $m waveforms] {
        list [dict get $w keyword] [format %.2f [dict get $w v_fixture]] [format %.2f [dict get $w v_fixture_min]] \
            [format %.2f [dict get $w v_fixture_max]] [lmap cn {typ min max} {format %.3f [lindex [dict get $w v $cn] end]}]
    }
}

test waveform_model-1.1 {a vdd cell: each corner's column and V_fixture from its own runs} {
    ends [::newt::waveform::model $cells(out18_4ma) $spec]
} {{{Rising Waveform} 0.00 0.00 0.00 {1.080 0.960 1.170}} {{Rising Waveform} 1.80 1.60 1.95 {1.800 1.600 1.950}} {{Falling Waveform} 0.00 0.00 0.00 {0.000 0.000 0.000}} {{Falling Waveform} 1.80 1.60 1.95 {0.540 0.480 0.585}}}

test waveform_model-1.2 {the vddio cell: V_fixture 3.30 / 3.00 / 3.60 V} {
    ends [::newt::waveform::model $cells(out33_8ma) $spec]
} {{{Rising Waveform} 0.00 0.00 0.00 {1.980 1.800 2.160}} {{Rising Waveform} 3.30 3.00 3.60 {3.300 3.000 3.600}} {{Falling Waveform} 0.00 0.00 0.00 {0.000 0.000 0.000}} {{Falling Waveform} 3.30 3.00 3.60 {0.990 0.900 1.080}}}

test waveform_model-1.3 {each column names its own corner's run} {
    set w [lindex [dict get [::newt::waveform::model $cells(out33_8ma) $spec] waveforms] 0]
    dict get $w runs
} {typ out33_8ma/typ/vt:rise_gnd min out33_8ma/min/vt:rise_gnd max out33_8ma/max/vt:rise_gnd}

# [Ramp]: dV is 60 % of the swing, dt tau ln 4 (20 to 80 % of an exponential), per corner
test waveform_ramp-1.1 {a vdd cell: dV and dt of each corner from its own runs} {
    set r [::newt::waveform::ramp $cells(out18_4ma) $spec]
    # falling into 50 ohm to Vcc: 0.6 of 0.7 Vcc
    list [lmap x [dict get $r dv_r] {format %.3f $x}] [lmap x [dict get $r dt_r] {format %.1f [expr {$x * 1e12}]}] \
        [lmap x [dict get $r dv_f] {format %.3f $x}] [dict get $r r_load]
} [list {0.648 0.576 0.702} [lmap tau {50 80 30} {format %.1f [expr {$tau * log(4.0)}]}] {0.756 0.672 0.819} 50.0]

test waveform_ramp-1.2 {the vddio cell: dV of 3.30 / 3.00 / 3.60 V swings} {
    set r [::newt::waveform::ramp $cells(out33_8ma) $spec]
    list [lmap x [dict get $r dv_r] {format %.3f $x}] [lmap x [dict get $r dv_f] {format %.3f $x}]
} {{1.188 1.080 1.296} {1.386 1.260 1.512}}

# the fixture rule (doc/vt_method.rst): the file's tables are its fixtures, for each cell and corner
test waveform_fixtures-1.1 {each table's R_fixture and V_fixture at each corner are the rule's} {
    set out {}
    foreach name {out18_4ma out33_8ma} {
        foreach w [dict get [::newt::waveform::model $cells($name) $spec] waveforms] {
            set f [expr {[dict get $w v_fixture] == 0 ? "gnd" : "vcc"}]
            foreach c [::newt::spec::corners $spec] key {v_fixture v_fixture_min v_fixture_max} {
                set rule [dict get [::newt::waveform::fixtures $cells($name) $c] $f]
                lappend out [expr {[dict get $w r_fixture] == [dict get $rule r] && [dict get $w $key] == [dict get $rule vf]}]
            }
        }
    }
    lsort -unique $out
} 1

test waveform_fixtures-1.2 {the rule: 50 ohm to 0 and to Vcc of the corner} {
    lmap c [::newt::spec::corners $spec] { ::newt::waveform::fixtures $cells(out33_8ma) $c }
} {{gnd {r 50.0 vf 0.0} vcc {r 50.0 vf 3.3}} {gnd {r 50.0 vf 0.0} vcc {r 50.0 vf 3.0}} {gnd {r 50.0 vf 0.0} vcc {r 50.0 vf 3.6}}}

test waveform_model-2.1 {a missing run fails naming its file} -body {
    file delete [file join [::newt::pool::run_dir out18_4ma/min/vt] fall_vcc.txt]
    ::newt::waveform::model $cells(out18_4ma) $spec
} -returnCodes error -match glob -result {*fall_vcc.txt*}

file delete -force $tmp
cleanupTests
