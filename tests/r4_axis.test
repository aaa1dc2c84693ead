# Design review R4 (architecture part 6.1): every run sweeps the pad on its table's own axis, in
# the table's frame, so the first row of every column is V = -Vmax and the last V = 2Vmax at every
# corner; and a run whose pad column leaves the axis is refused. No ngspice: decks are only filled.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]
cd $::newt::root

set spec signoff/newt_clamp.limits.toml
set corners [::newt::spec::corners $spec]
set cells [lmap f [lsort [glob tests/cases/*.sp]] { ::newt::cells::read $f }]
close [file tempfile tmp newt_r4]; file delete $tmp; file mkdir $tmp

# Why: the tables' frames are fixed by IBIS: [Pullup] and [POWER Clamp] Vcc-relative, the others
# ground-relative; each must come from a run in its own frame.
test r4-1.1 {each table comes from a run in its own frame} -body {
    set bad {}
    foreach cell $cells {
        dict for {kw src} [::newt::sweep::sources $cell] {
            set want [expr {$kw in {Pullup {POWER Clamp}} ? "vcc" : "gnd"}]
            if {![string match *_$want [lindex $src 0]]} {
                lappend bad "[dict get $cell name] $kw [lindex $src 0]"
            }
        }
    }
    set bad
} -result {}

# Why (R4): one pad sweep at one corner gave end rows from no run at another. Here, for every cell,
# corner and analysis, the `dc vpad` line of the filled deck, read in the table's frame
# (gnd: V = pad; vcc: V = Vcc - pad), starts at -Vmax, ends at 2Vmax, steps dv, and has the
# axis' point count; Vmax (worked here) is the cell's largest supply over the corners, so the
# column covers -Vcc..2Vcc of its own corner.
test r4-1.2 {every filled deck sweeps -Vmax..2Vmax in its table's frame} -body {
    set bad {}; set n 0; set want 0
    foreach cell $cells {
        incr want [expr {[llength [::newt::sweep::analyses $cell]] * [llength $corners]}]
        set p [dict get $cell header supply]
        set vmax [tcl::mathfunc::max {*}[lmap c $corners { ::newt::spec::supply $c $p }]]
        set ax [::newt::sweep::axis $cell $corners]
        foreach c $corners {
            set vcc [::newt::spec::supply $c $p]
            set h [::newt::deck::header $c]
            foreach a [::newt::sweep::analyses $cell] {
                set d [::newt::sweep::deck $cell $c $a $ax $h]
                if {![regexp -line {^dc vpad (\S+) (\S+) (\S+)$} $d -> start stop step]} {
                    lappend bad "$a: no dc vpad line"; continue
                }
                set vcc_frame [string match *_vcc $a]
                set first [expr {$vcc_frame ? $vcc - $start : $start}]
                set last  [expr {$vcc_frame ? $vcc - $stop : $stop}]
                set vstep [expr {$vcc_frame ? -$step : $step}]
                set npts [expr {round(($stop - $start) / $step) + 1}]
                if {abs($first + $vmax) > 1e-9 || abs($last - 2 * $vmax) > 1e-9
                    || abs($vstep - [dict get $ax dv]) > 1e-12 || $npts != [dict get $ax n]
                    || $first > -$vcc || $last < 2 * $vcc} {
                    lappend bad "[dict get $cell name] [dict get $c name] $a:\
                        $first..$last step $vstep, $npts points"
                }
                incr n
            }
        }
    }
    list [expr {$n == $want && $n > 0}] $bad
} -result {1 {}}

# A fabricated out file of CELL's ANALYSIS at CORNER on AX, as wrdata writes it: pad column
# v-sweep, then every column read_out asks for; with SHIFT volts added to the pad at row ROW.
proc fabricate {path cell corner analysis ax row shift} {
    set vcc [::newt::spec::supply $corner [dict get $cell header supply]]
    set names [concat v-sweep i(vpad) [::newt::sweep::saves $cell]]
    set lines [list " [join $names "  "]"]
    set i 0
    foreach v [::newt::sweep::axis_v $ax] {
        set pad [expr {[string match *_vcc $analysis] ? $vcc - $v : $v}]
        if {$i == $row} { set pad [expr {$pad + $shift}] }
        set rest [lrepeat [expr {[llength $names] - 1}] 1.00000000e-06]
        lappend lines [join [concat [format "% .8e" $pad] $rest]]
        incr i
    }
    set fh [open $path w]; puts $fh [join $lines \n]; close $fh
    return $path
}
proc at {f line} { return "^[regsub -all {\W} [::newt::util::rel $f] {\\&}]:$line: " }

# Why: a good file on the axis reads (so the failures below come from the shifted row alone).
test r4-2.1 {read_out takes a file on the axis, both frames} -body {
    set r {}
    foreach {name a cn} {in_pad iv_off_gnd typ out18_4ma iv_high_vcc min} {
        set cell [::newt::cells::read tests/cases/$name.sp]
        set c [::newt::spec::corner $spec $cn]
        set ax [::newt::sweep::axis $cell $corners]
        set o [::newt::sweep::read_out [fabricate $tmp/good_$name.txt $cell $c $a $ax -1 0] $cell $c $a $ax]
        lappend r [llength [dict get $o ipad]]
    }
    set r
} -result {5851 5851}

# Why (R4): a pad column one step off the axis at one row is a run on another axis: it fails,
# naming the file and the line of that row (row 1234 is line 1236: the header is line 1).
test r4-2.2 {read_out fails naming the line when one row is a step off the axis, gnd frame} -body {
    set cell [::newt::cells::read tests/cases/in_pad.sp]
    set c [::newt::spec::corner $spec typ]
    set ax [::newt::sweep::axis $cell $corners]
    set f [fabricate $tmp/off_gnd.txt $cell $c iv_off_gnd $ax 1234 [dict get $ax dv]]
    list [catch {::newt::sweep::read_out $f $cell $c iv_off_gnd $ax} e] [regexp "[at $f 1236]pad " $e]
} -result {1 1}

test r4-2.3 {read_out fails naming the line when one row is a step off the axis, vcc frame} -body {
    set cell [::newt::cells::read tests/cases/out18_4ma.sp]
    set c [::newt::spec::corner $spec min]
    set ax [::newt::sweep::axis $cell $corners]
    set f [fabricate $tmp/off_vcc.txt $cell $c iv_high_vcc $ax 5849 [expr {-[dict get $ax dv]}]]
    list [catch {::newt::sweep::read_out $f $cell $c iv_high_vcc $ax} e] [regexp "[at $f 5851]pad " $e]
} -result {1 1}

# read_out lets the pad leave the axis by up to dv/100 and no more. On a small fixture cell, NAME,
# at corner CN, analysis A: the pad at ROW moved by FRAC steps; "ok" when the file reads, 1 when it
# fails naming the file and the line of that row (ROW + 2: the header is line 1).
proc limit_case {name cn a row frac} {
    global spec corners tmp
    set cell [::newt::cells::read tests/cases/inputs/cells/$name.sp]
    set c [::newt::spec::corner $spec $cn]
    set ax [::newt::sweep::axis $cell $corners]
    set f [fabricate $tmp/limit_${name}_$frac.txt $cell $c $a $ax $row [expr {$frac * [dict get $ax dv]}]]
    if {[catch {::newt::sweep::read_out $f $cell $c $a $ax} e]} {
        return [regexp "[at $f [expr {$row + 2}]]pad \\S+ V where the axis wants \\S+ V\$" $e]
    }
    return ok
}
# Why: dv/100 just inside (0.99 % of a step) and just past (1.01 %), above and below, gnd frame.
test r4-3.1 {dv/100: 0.0099 dv off reads, 0.0101 dv fails at its line, both signs, gnd frame} -body {
    lmap frac {0.0099 -0.0099 0.0101 -0.0101} { limit_case good_input typ iv_off_gnd 1234 $frac }
} -result {ok ok 1 1}

# Why: the same limit in the vcc frame (pad = Vcc - V, min corner at Vcc 1.60 V), row 5849.
test r4-3.2 {dv/100: 0.0099 dv off reads, 0.0101 dv fails at its line, both signs, vcc frame} -body {
    lmap frac {0.0099 -0.0099 0.0101 -0.0101} { limit_case good_output min iv_high_vcc 5849 $frac }
} -result {ok ok 1 1}

file delete -force $tmp
cleanupTests
