package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set out18 [::newt::cells::read [file join $root tests cases out18_4ma.sp]]
set bidir [::newt::cells::read [file join $root tests cases bidir18.sp]]
set inpad [::newt::cells::read [file join $root tests cases in_pad.sp]]
set tmp [file join $root build tests waveform]
file delete -force $tmp
file mkdir $tmp

# A run's table as ngspice writes it: time on the uniform grid from 0 to t_lead + STOP, v(pad) by
# the script V (of the time from the edge, tt), i(vfix) 0.
proc table {path v {stop 2e-9}} {
    set step $::newt::waveform::t_step
    set lead $::newt::waveform::t_lead
    set n [expr {round(($stop + $lead) / $step)}]
    set fh [open $path w]
    puts $fh " time v(p_rise_gnd) i(vfix_rise_gnd)"
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$k * $step}]
        set tt [expr {$t - $lead}]
        puts $fh " [format %.10e $t] [format %.10e [apply [list tt $v] $tt]] 0"
    }
    close $fh
    return $path
}
# A rising edge: still at 0 V before the edge, 0 -> 0.5 V between 100 and 300 ps, then still.
set rise {expr {$tt < 100e-12 ? 0.0 : ($tt < 300e-12 ? 0.5 * ($tt - 100e-12) / 200e-12 : 0.5)}}

# Why: an Input has no driver to switch; a driver has both edges into both fixtures.
test waveform-1.1 {analyses: none for an Input, four for a driver} -body {
    list [::newt::waveform::analyses $inpad] [::newt::waveform::analyses $out18]
} -result {{} {rise_gnd rise_vcc fall_gnd fall_vcc}}

# Why: a name the flow does not make is refused, never read as some other run.
test waveform-1.2 {parse: good names, and a garbled one fails} -body {
    list [::newt::waveform::parse fall_vcc] [catch {::newt::waveform::parse fall_vdd} m] $m
} -result {{fall vcc} 1 {waveform:0: no V-t fixture run fall_vdd}}

# Why: the stimulus is the ramp the deck template states (held 10 ps, then 100 ps), the pad making
# the edge named (Non-Inverting: A rises for a rising edge), and an I/O's enable held active.
test waveform-1.3 {input_lines and enable_lines: the ramp, Polarity, the enable} -body {
    list [::newt::waveform::input_lines $out18 rise "" a_rise] [::newt::waveform::input_lines $out18 fall "" a_fall] \
        [::newt::waveform::input_lines $out18 rise Inverting a_rise] [::newt::waveform::enable_lines $bidir] \
        [::newt::waveform::enable_lines $out18] \
        [catch {::newt::waveform::input_lines $inpad rise "" a_rise} m] [string match "*in_pad has no input to ramp" $m]
} -result [list "va_a_rise a_rise 0 pwl(0 0 1e-11 0 1.1e-10 {vsup_v})" "va_a_fall a_fall 0 pwl(0 {vsup_v} 1e-11 {vsup_v} 1.1e-10 0)" \
    "va_a_rise a_rise 0 pwl(0 {vsup_v} 1e-11 {vsup_v} 1.1e-10 0)" "ven en 0 {vsup_v}" "" 1 1]

# Why: the fixture is what the file will say: 50 ohm to 0 V, or to the corner's Vcc; the loads
# share the transient, so its window is theirs.
test waveform-1.4 {run_spec: R_fixture, V_fixture, the window and the step, the tables written} -body {
    set c [::newt::spec::corner [file join $root signoff newt_clamp.limits.toml] min]
    set r [::newt::waveform::run_spec $out18 $c "* header" "* netlist"]
    set d [dict get $r text]
    list [dict get $r id] [regexp -line {^rfix_rise_vcc p_rise_vcc fix_rise_vcc 50$} $d] \
        [regexp -line {^vfix_rise_vcc fix_rise_vcc 0 1.6$} $d] [regexp -line {^vfix_fall_gnd fix_fall_gnd 0 0$} $d] \
        [llength [regexp -all -line -inline {^tran 1e-12 1.001e-08 0 1e-12$} $d]] [regexp {@[A-Z]+@} $d] \
        [dict get $r outputs]
} -result {out18_4ma/min/vt 1 1 1 2 0 {rise_gnd tran rise_vcc tran fall_gnd tran fall_vcc tran loads tran gates tran}}

# Why: a good table reads back from the edge on: the lead-in dropped, t = 0 at the ramp's start.
test waveform-2.1 {read_out: a good rising run, t from the edge} -body {
    set w [::newt::waveform::read_out [table $tmp/good.txt $rise] rise_gnd 1.8]
    list [llength [dict get $w t]] [lindex [dict get $w t] 0] [format %.4f [::newt::vtm::at [dict get $w t] [dict get $w v] 200e-12]]
} -result {2001 0.0 0.2500}

# Why: a node that moves before the input does is no operating point: the run is refused, named.
test waveform-2.2 {read_out: a pad moving in the lead-in fails, naming the run's table} -body {
    catch {::newt::waveform::read_out [table $tmp/lead.txt {expr {$tt < 0 ? 1e-3 * ($tt + 10e-12) / 10e-12 : 1e-3}}] rise_gnd 1.8} m
    string match "*lead.txt:*: v(p_rise_gnd) moves * V before the input edge" $m
} -result 1

# Why: a fixture run that does not settle within its window gives no table (the issue's bad
# input): the error names the run.
test waveform-2.3 {read_out: a run still moving at the end of its window fails, named} -body {
    catch {::newt::waveform::read_out [table $tmp/slow.txt {expr {$tt < 100e-12 ? 0.0 : 0.5 * ($tt - 100e-12) / 2e-9}}] rise_gnd 1.8} m
    string match "*slow.txt (rise_gnd): not settled*" $m
} -result 1

# Why: a run named rising whose pad falls is the wrong run (or a wrong Polarity): refused.
test waveform-2.4 {read_out: a rising run whose pad falls fails} -body {
    catch {::newt::waveform::read_out [table $tmp/wrong.txt {expr {$tt < 100e-12 ? 0.5 : ($tt < 300e-12 ? 0.5 - 0.5 * ($tt - 100e-12) / 200e-12 : 0.0)}}] rise_gnd 1.8} m
    string match "*wrong.txt:0: a rise edge from 0.5000 V to 0.0000 V" $m
} -result 1

# Why: a table cut short, or a garbled number, is never read as a waveform.
test waveform-2.5 {read_out: rows missing, or a value not a number, fails} -body {
    table $tmp/short.txt $rise 1e-9
    set fh [open $tmp/good.txt]; set text [read $fh]; close $fh
    set fh [open $tmp/garbled.txt w]; puts -nonewline $fh [string map {" 0.0000000000e+00 0" " zero 0"} $text]; close $fh
    list [catch {::newt::waveform::read_out $tmp/short.txt rise_gnd 1.8} m1] [string match "*rows, the window needs 2011" $m1] \
        [catch {::newt::waveform::read_out $tmp/garbled.txt rise_gnd 1.8} m2] [string match "*not a number: zero" $m2] \
        [catch {::newt::waveform::read_out $tmp/none.txt rise_gnd 1.8}]
} -result {1 1 1 1 1}

# Why: a waveform table that needs more rows than the limit is not written; the miss carries its
# points and worst error (the issue's bad input). Here a ringing waveform on a limit of 10 rows;
# the same waveform on the IBIS 3.2 limit of 100 is met and written with its runs and fixture.
test waveform-3.1 {table: over the limit it is a miss, under it a table as the writer takes it} -body {
    set t {}; set v {}
    for {set k 0} {$k <= 2000} {incr k} {
        lappend t [expr {$k * 1e-12}]
        lappend v [expr {0.9 + 0.5 * sin($k / 150.0) * exp(-$k / 800.0)}]
    }
    set runs {typ a/typ/vt_rise_gnd min a/min/vt_rise_gnd max a/max/vt_rise_gnd}
    set miss [::newt::waveform::table {Rising Waveform} {0 0 0} $t [list $v $v $v] {typ min max} $runs 10]
    set ok [::newt::waveform::table {Rising Waveform} {0 0 0} $t [list $v $v $v] {typ min max} $runs]
    set tab [lindex $ok 1]
    list [lindex $miss 0] [lindex $miss 1] [expr {[lindex $miss 2] > 1}] [lindex $ok 0] \
        [expr {[llength [dict get $tab t]] <= 100}] [dict get $tab r_fixture] [dict get $tab runs]
} -result {miss 10 1 ok 1 50.0 {typ a/typ/vt_rise_gnd min a/min/vt_rise_gnd max a/max/vt_rise_gnd}}

file delete -force $tmp
cleanupTests
