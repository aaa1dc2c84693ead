# Design review R5, "clamp split by voltage counts current twice" (doc/design_review.rst): at the min
# corner (ss, 100 C, vdd 1.60 V) the power clamp (pd2nw) already conducts at pad 1.6..2.1 V, a
# range inside both clamp tables, so a split by voltage there would count its current twice. In
# that range the WRITTEN [GND Clamp] and [POWER Clamp] of bidir18 and of in_pad, summed as a
# simulator sums them, must give the off-state netlist current within 1 % or 1 nA: tighter than
# the acceptance (5 % or 1 uA), so a double count shows.
#
# The path, as the product's: the off runs (iv_off_gnd, iv_off_vcc) of both cells at typ, min and
# max, run fresh in a copy of the project (the sampler shares one V axis over the three columns);
# each table built as lib/newt/tables.tcl builds it (::newt::sweep::table, then
# ::newt::sample::greedy with 0 V kept); both models written by ::newt::ibis::write as a small
# component and read back by ::newt::ibis::read; the two tables of a model placed as playback's
# ::newt::playback::bsource writes them in decks/iv_playback.sp and run by ngspice at Vcc 1.60 V;
# the netlist run fresh at the same pad voltages by ::newt::playback::netlist_points, driver off.
#
# Where the sum is compared: only at the pad voltages in 1.6..2.1 V where a written table has a
# row, in its own frame ([GND Clamp]: pad = V; [POWER Clamp]: pad = Vcc - V, Vcc = 1.60 V at
# min), every such row of either table. The sampler keeps each table only within half its
# allowance, max(5 % of |I|, 1 uA), so between rows a table's linear interpolation may be off by
# up to half that allowance (half a microampere below 20 uA): within the acceptance, far over
# 1 nA. At a row, the table that owns the row is exact (to the file's 6 digits) and the other
# table is interpolated between its own rows; so the comparison sees the interpolated table's
# error at the other's rows, not between.
# Each case prints how many points came from each table.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]
source [file join $::newt::root tests cases inputs project_copy.tcl]

set copy [::project_copy::make $::newt::root newt_r5]
set ::env(NEWT_ROOT) $copy
set spec $copy/signoff/newt_clamp.limits.toml
set corners [::newt::spec::corners $spec]
set min [::newt::spec::corner $spec min]
set vcc [::newt::spec::supply $min vdd]
set cellnames {bidir18 in_pad}
# The pad range of the review's case (V), and the tolerance: 1 % of |I_netlist| or 1 nA.
set padlo 1.6; set padhi 2.1
set rel 0.01; set floor 1e-9

proc cellfile {name} { return $::copy/tests/cases/$name.sp }

# |I_model - I_netlist| over 1 % of |I_netlist| or 1 nA: within the tolerance when <= 1.
proc ratio {imod inet} { expr {abs($imod - $inet) / max($::rel * abs($inet), $::floor)} }

# A table as the writer takes it: the fine columns COLS {typ {...} min {...} max {...}} on axis V
# sampled by the product's ::newt::tables::sampled (0 V kept), or an error when the sampler misses.
# The sampler's worst (fit) is not a key of the writer's, as bin/newt-clamp's ibis drops it too.
proc sampled {keyword runs v cols ax} {
    set res [::newt::tables::sampled [dict create keyword $keyword runs $runs v $v i $cols] {typ min max} $ax]
    if {[lindex $res 0] ne "ok"} { error "sample: \[$keyword\] missed: $res" }
    return [dict remove [lindex $res 1] fit]
}

# The clamp tables of cell NAME as the product makes them: sweep::table (with its split check),
# then the sampler.
proc clamp_tables {name} {
    set cell [::newt::cells::read [cellfile $name]]
    set ax [::newt::sweep::axis $cell $::corners]
    set out {}
    foreach k {{GND Clamp} {POWER Clamp}} {
        set t [::newt::sweep::table $cell $k $::spec]
        lappend out [sampled $k [dict get $t runs] [dict get $t v] [dict get $t i] $ax]
    }
    return $out
}

# The fault R5 names, made in memory from the same off runs: [GND Clamp] is the whole off-state
# pad current (iv_off_gnd) for pad <= 1.95 V and 0 above; [POWER Clamp] the whole pad current
# (iv_off_vcc) for pad >= 1.6 V and 0 below, at each corner's own Vcc. So 1.6..1.95 V is counted
# twice. Sampled as the good tables are.
proc split_by_voltage {name} {
    set cell [::newt::cells::read [cellfile $name]]
    set ax [::newt::sweep::axis $cell $::corners]
    set v [::newt::sweep::axis_v $ax]
    set out {}
    # keyword, run, and the side of the split (V) the table keeps: below (<=) or above (>=) it.
    foreach {k a side split} {{GND Clamp} iv_off_gnd below 1.95 {POWER Clamp} iv_off_vcc above 1.6} {
        set cols {}; set runs {}
        foreach c $::corners {
            set cn [dict get $c name]
            set s [::newt::spec::supply $c vdd]
            set r [::newt::sweep::read_out $::copy/build/runs/$name/$cn/$a/out.txt $cell $c $a $ax]
            dict set runs $cn $name/$cn/$a
            dict set cols $cn [lmap x $v i [dict get $r ipad] {
                set pad [::newt::sweep::pad [::newt::sweep::frame $a] $s $x]
                set keep [expr {$side eq "below" ? $pad <= $split + 1e-9 : $pad >= $split - 1e-9}]
                expr {$keep ? $i : 0.0}
            }]
        }
        lappend out [sampled $k $runs $v $cols $ax]
    }
    return $out
}

# Write the models {name tables ...} as one component FILE (in build/r5 of the copy) and read it
# back; returns the component as read.
proc write_read {file tabs} {
    set models {}; set pins {}; set n 0
    foreach {name tables} $tabs {
        set cell [::newt::cells::read [cellfile $name]]
        set h [dict get $cell header]
        set m [dict create name $name model_type [dict get $h Model_type] \
            temp_range [lmap c $::corners {dict get $c temp}] \
            voltage_range [lmap c $::corners {::newt::spec::supply $c vdd}] tables $tables]
        if {[dict exists $h polarity]} { dict set m polarity [dict get $h polarity] }
        if {[dict exists $h enable_sense]} { dict set m enable [dict get $h enable_sense] }
        lappend models $m
        lappend pins [list [incr n] [string toupper $name]_PAD $name]
    }
    lappend pins [list [incr n] VDD POWER] [list [incr n] VSS GND]
    set comp [dict create file_name $file file_rev 0.1 \
        date [clock format [clock seconds] -format "%Y-%m-%d" -gmt 1] \
        source "newt-clamp tests/r5_clamp_sum.test" \
        notes [list "Clamp tables of bidir18 and in_pad only, for design review R5."] \
        component r5_clamps manufacturer newt-clamp \
        package_note [list "No package parasitics are modelled: R_pkg, L_pkg and C_pkg are 0."] \
        pins $pins models $models]
    set path $::copy/build/r5/$file
    ::newt::ibis::write $comp $path
    return [::newt::ibis::read $path]
}

# The comparison points of MODEL: the pad voltage of every row, of either clamp table, that lies
# in padlo..padhi at min. Returns {pads counts}: pads sorted, one per voltage (1 nV apart or
# more), counts {keyword N ...} of the rows each table gave.
proc points {model} {
    set marks {}; set counts {}
    foreach t [dict get $model tables] {
        set k [dict get $t keyword]
        set fr [::newt::playback::kind $k frame]
        dict set counts $k 0
        foreach x [dict get $t v] {
            set pad [::newt::sweep::pad $fr $::vcc $x]
            if {$pad >= $::padlo - 1e-9 && $pad <= $::padhi + 1e-9} { lappend marks $pad; dict incr counts $k }
        }
    }
    set pads {}
    foreach p [lsort -real $marks] {
        if {![llength $pads] || $p - [lindex $pads end] > 1e-9} { lappend pads $p }
    }
    return [list $pads $counts]
}

# Cell NAME's MODEL at min, at PADS: the netlist run fresh (driver off) and the written tables
# summed by ngspice B sources, each in run folders under build/r5/TAG. Returns one
# {pad I_netlist I_model ratio} per pad; currents in A, into the buffer.
proc compare {name model pads tag} {
    set cell [::newt::cells::read [cellfile $name]]
    set dir $::copy/build/r5/$tag/$name
    set net [::newt::playback::netlist_points $cell off $::vcc $pads [::newt::sweep::saves $cell] \
        [::newt::deck::header $::min] ".include \"[cellfile $name]\"" $dir/iv_points_off]
    set srcs [lmap t [dict get $model tables] {::newt::playback::bsource $t min}]
    set mod [::newt::playback::run_points $dir/iv_playback_off \
        [::newt::deck::fill $::copy/decks/iv_playback.sp [dict create SUPPLY $::vcc \
            PADS [::newt::playback::index_pairs $pads] LAST [expr {[llength $pads] - 1}] \
            SOURCES [join $srcs \n] OUT out.raw]] \
        $pads {i(vsup) i(vgnd)}]
    set out {}
    foreach p $pads a [dict get $net i(vpad)] b [dict get $mod i(vpad)] {
        set inet [expr {-$a}]; set imod [expr {-$b}]
        lappend out [list $p $inet $imod [ratio $imod $inet]]
    }
    return $out
}

# One line of figures for a comparison; returns the points over the tolerance.
proc report {name what counts res} {
    set w [lindex [lsort -real -decreasing -index 3 $res] 0]
    lassign $w p inet imod r
    puts [format "r5 %s %s at min (ss, 100 C, Vcc %.2f V), pad %.1f..%.1f V: %d points (%s);\
        worst %.3g of (1 %% or 1 nA) at pad %.4f V: netlist %.5e A, tables %.5e A" \
        $name $what $::vcc $::padlo $::padhi [llength $res] \
        [join [lmap {k n} $counts {string cat "\[$k\] rows " $n}] ", "] $r $p $inet $imod]
    return [lmap x $res { expr {[lindex $x 3] > 1 ? $x : [continue]} }]
}

# Why: every table below comes from fresh runs of the product's own command, never the checkout's
# build/; a run that fails fails here, and the cases after it error for want of its tables.
test r5-0.1 {the twelve off-state sweeps of bidir18 and in_pad run in a copy} -body {
    set ids {}
    # max first: its runs take longest (dynamic gmin stepping at many points).
    foreach cn {max min typ} {
        foreach name $cellnames {
            foreach a {iv_off_gnd iv_off_vcc} { lappend ids $name/$cn/$a }
        }
    }
    ::project_copy::runs $copy $ids
} -result 12

# Why: the review's case is the min corner: ss, 100 C, vdd 1.60 V, as the spec copy gives it.
test r5-0.2 {the min corner is ss, 100 C, vdd 1.60 V} -body {
    list [dict get $min process] [dict get $min temp] $vcc
} -result {ss 100 1.60}

# Why: the comparison is of the written file: both models' clamp tables, built as the product
# builds them, come back from ::newt::ibis::read with both keywords and min columns.
test r5-1.0 {the clamp tables of bidir18 and in_pad write and read back} -body {
    set ::good [write_read r5_clamps.ibs [list bidir18 [clamp_tables bidir18] in_pad [clamp_tables in_pad]]]
    lmap name $cellnames {
        list $name [lmap t [dict get [::newt::bench::model_of $::good $name r5_clamps.ibs] tables] {dict get $t keyword}]
    }
} -result {{bidir18 {{GND Clamp} {POWER Clamp}}} {in_pad {{GND Clamp} {POWER Clamp}}}}

# Why (R5): bidir18's rgnd and rpwr each carry all of their side's off-state current; the written
# tables summed must be the netlist's pad current at every row in 1.6..2.1 V, within 1 % or 1 nA.
test r5-1.1 {bidir18 at min: [GND Clamp] + [POWER Clamp] = netlist at every row in 1.6..2.1 V} -body {
    set m [::newt::bench::model_of $::good bidir18 r5_clamps.ibs]
    lassign [points $m] pads counts
    set bad [report bidir18 "written tables" $counts [compare bidir18 $m $pads good]]
    list [expr {[llength $pads] > 0}] $bad
} -result {1 {}}

# Why (R5): the same for in_pad, whose clamp paths are the same diodes behind 3 ohm.
test r5-1.2 {in_pad at min: [GND Clamp] + [POWER Clamp] = netlist at every row in 1.6..2.1 V} -body {
    set m [::newt::bench::model_of $::good in_pad r5_clamps.ibs]
    lassign [points $m] pads counts
    set bad [report in_pad "written tables" $counts [compare in_pad $m $pads good]]
    list [expr {[llength $pads] > 0}] $bad
} -result {1 {}}

# Why: the check must have teeth. Tables split by voltage (each the whole pad current on its own
# side of the split, overlapping in 1.6..1.95 V), written, read back and compared the same way at
# their own rows in 1.6..2.1 V, must fail at some point, for each cell.
test r5-2.1 {tables split by voltage count 1.6..1.95 V twice and fail the check} -body {
    set bad [write_read r5_split_v.ibs [list bidir18 [split_by_voltage bidir18] in_pad [split_by_voltage in_pad]]]
    lmap name $cellnames {
        set m [::newt::bench::model_of $bad $name r5_split_v.ibs]
        lassign [points $m] pads counts
        list $name [expr {[llength [report $name "tables split by voltage" $counts [compare $name $m $pads split]]] > 0}]
    }
} -result {{bidir18 1} {in_pad 1}}

unset ::env(NEWT_ROOT)
file delete -force $copy
cleanupTests
