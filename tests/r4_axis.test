package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]
cd $::newt::root

set spec signoff/newt_clamp.limits.toml
set corners [::newt::spec::corners $spec]
set cells [lmap f [lsort [glob tests/cases/*.sp]] { ::newt::cells::read $f }]
close [file tempfile tmp newt_r4]; file delete $tmp; file mkdir $tmp

# Why: the tables' frames are fixed by IBIS: [Pullup] and [POWER Clamp] Vcc-relative, the others
# ground-relative; each must come from a sweep in its own frame.
test r4-1.1 {each table comes from a sweep in its own frame} -body {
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

# the ramps of a filled iv deck: table -> {start step n}, read from the alter, tran and wrdata lines
proc ramps {text} {
    set out {}
    foreach line [split $text \n] {
        regexp {^alter vps dc=(\S+)$} $line -> start
        regexp {^alter vst dc=(\S+)$} $line -> step
        regexp {^tran (\S+) (\S+) 0 \S+$} $line -> tick stop
        if {[regexp {^wrdata (\S+)\.raw } $line -> name]} {
            dict set out $name [list $start $step [expr {round($stop / $tick) + 1}]]
        }
    }
    return $out
}

# the last step of the deck's index source
proc last_index {text} {
    if {![regexp {vidx idx 0 pwl\(([^)]*)\)} $text -> pairs]} { return -1 }
    return [lindex [string map {+ {}} $pairs] end]
}

# Why (R4): one pad sweep at one corner gave end rows from no run at another. Here, for every cell,
# corner and sweep, the ramp of the product's iv deck (and of its recheck), read in the table's
# frame (gnd: V = pad; vcc: V = Vcc - pad), starts at -vmax, ends at 2 vmax, steps dv and has the
# axis' point count, and the index source reaches its last point. vmax is the header's, and it
# covers -Vcc..2Vcc of every corner.
test r4-1.2 {every iv deck ramps -vmax..2 vmax in its table's frame} -body {
    set bad {}; set n 0; set want 0
    foreach cell $cells {
        set ax [::newt::sweep::axis $cell]
        set vmax [dict get $ax vmax]
        foreach c $corners {
            set vcc [::newt::spec::supply $c [dict get $cell header supply]]
            set text [dict get [::newt::sweep::run_spec $cell $c [::newt::deck::header $c] "* netlist"] text]
            set r [ramps $text]
            set top [last_index $text]
            foreach a [::newt::sweep::analyses $cell] {
                incr want 2
                foreach name [list $a recheck_$a] {
                    if {![dict exists $r $name]} { lappend bad "$name: no ramp"; continue }
                    lassign [dict get $r $name] start step npts
                    set vcc_frame [string match *_vcc $a]
                    set last [expr {$start + ($npts - 1) * $step}]
                    set first [expr {$vcc_frame ? $vcc - $start : $start}]
                    set last [expr {$vcc_frame ? $vcc - $last : $last}]
                    set vstep [expr {$vcc_frame ? -$step : $step}]
                    if {abs($first + $vmax) > 1e-9 || abs($last - 2 * $vmax) > 1e-9
                        || abs($vstep - [dict get $ax dv]) > 1e-12 || $npts != [dict get $ax n]
                        || $top < $npts - 1 || $first > -$vcc || $last < 2 * $vcc} {
                        lappend bad "[dict get $cell name] [dict get $c name] $name:\
                            $first..$last step $vstep, $npts points, index to $top"
                    }
                    incr n
                }
            }
        }
    }
    list [expr {$n == $want && $n > 0}] $bad
} -result {1 {}}

# A table of CELL's sweep NAME at CORNER on AX as wrdata writes it: the pad column v(pad), then every
# column read_out asks for; with SHIFT volts added to the pad at row ROW.
proc fabricate {path cell corner name ax row shift} {
    set vcc [::newt::spec::supply $corner [dict get $cell header supply]]
    set names [concat v(pad) i(vpad) [::newt::sweep::saves $cell]]
    set lines [list " [join $names "  "]"]
    set i 0
    foreach v [::newt::sweep::axis_v $ax] {
        set pad [expr {[string match *_vcc $name] ? $vcc - $v : $v}]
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
    foreach {name a cn} {in_pad off_gnd typ out18_4ma high_vcc min} {
        set cell [::newt::cells::read tests/cases/$name.sp]
        set c [::newt::spec::corner $spec $cn]
        set ax [::newt::sweep::axis $cell]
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
    set ax [::newt::sweep::axis $cell]
    set f [fabricate $tmp/off_gnd.txt $cell $c off_gnd $ax 1234 [dict get $ax dv]]
    list [catch {::newt::sweep::read_out $f $cell $c off_gnd $ax} e] [regexp "[at $f 1236]pad " $e]
} -result {1 1}

test r4-2.3 {read_out fails naming the line when one row is a step off the axis, vcc frame} -body {
    set cell [::newt::cells::read tests/cases/out18_4ma.sp]
    set c [::newt::spec::corner $spec min]
    set ax [::newt::sweep::axis $cell]
    set f [fabricate $tmp/off_vcc.txt $cell $c high_vcc $ax 5849 [expr {-[dict get $ax dv]}]]
    list [catch {::newt::sweep::read_out $f $cell $c high_vcc $ax} e] [regexp "[at $f 5851]pad " $e]
} -result {1 1}

# read_out lets the pad leave the axis by up to dv/100 and no more. On a small cell of our own,
# NAME, at corner CN, sweep A: the pad at ROW moved by FRAC steps; "ok" when the file reads, 1 when
# it fails naming the file and the line of that row (ROW + 2: the header is line 1).
proc limit_case {name cn a row frac} {
    global spec tmp
    set cell [::newt::cells::read tests/cases/inputs/cells/$name.sp]
    set c [::newt::spec::corner $spec $cn]
    set ax [::newt::sweep::axis $cell]
    set f [fabricate $tmp/limit_${name}_$frac.txt $cell $c $a $ax $row [expr {$frac * [dict get $ax dv]}]]
    if {[catch {::newt::sweep::read_out $f $cell $c $a $ax} e]} {
        return [regexp "[at $f [expr {$row + 2}]]pad \\S+ V where the axis wants \\S+ V\$" $e]
    }
    return ok
}
# Why: dv/100 just inside (0.99 % of a step) and just past (1.01 %), above and below, gnd frame.
test r4-3.1 {dv/100: 0.0099 dv off reads, 0.0101 dv fails at its line, both signs, gnd frame} -body {
    lmap frac {0.0099 -0.0099 0.0101 -0.0101} { limit_case good_input typ off_gnd 1234 $frac }
} -result {ok ok 1 1}

# Why: the same limit in the vcc frame (pad = Vcc - V, min corner at Vcc 1.60 V), row 5849.
test r4-3.2 {dv/100: 0.0099 dv off reads, 0.0101 dv fails at its line, both signs, vcc frame} -body {
    lmap frac {0.0099 -0.0099 0.0101 -0.0101} { limit_case good_output min high_vcc 5849 $frac }
} -result {ok ok 1 1}

file delete -force $tmp
cleanupTests
