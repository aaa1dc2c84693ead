package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]
source [file join $::newt::root tests cases inputs project_copy.tcl]
source [file join $::newt::root tests cases inputs second_run.tcl]

set copy [::project_copy::make $::newt::root newt_r5]
set ::env(NEWT_ROOT) $copy
set spec $copy/signoff/newt_clamp.limits.toml
set corners [::newt::spec::corners $spec]
set min [::newt::spec::corner $spec min]
set vcc [::newt::spec::supply $min vdd]
set cellnames {bidir18 in_pad}

# the pad range of design review R5 at min, and the tolerance
# The power clamp already conducts at pad 1.6..2.1 V, a range inside both clamp tables, so a split
# by voltage would count its current there twice. 1 % or 1 nA is far tighter than the acceptance
# (5 % or 1 uA), so a double count shows.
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

# The clamp tables of cell NAME as the product makes its model, the sampler's worst dropped as
# bin/newt-clamp's ibis drops it; a clamp table the model leaves out is an error.
proc clamp_tables {name} {
    set r [::newt::tables::model [::newt::cells::read [cellfile $name]] $::spec]
    foreach m [dict get $r misses] {
        if {[dict get $m table] in {{GND Clamp} {POWER Clamp}}} { error "model: \[[dict get $m table]\] of $name missed: $m" }
    }
    set out {}
    foreach t [dict get $r model tables] {
        if {[dict get $t keyword] in {{GND Clamp} {POWER Clamp}}} { lappend out [dict remove $t fit] }
    }
    return $out
}

# The fault R5 names, made in memory from the same off-state sweeps: [GND Clamp] is the whole
# pad current (off_gnd) for pad <= 1.95 V and 0 above; [POWER Clamp] the whole pad current
# (off_vcc) for pad >= 1.6 V and 0 below, at each corner's own Vcc. So 1.6..1.95 V is counted
# twice. Sampled as the good tables are.
proc split_by_voltage {name} {
    set cell [::newt::cells::read [cellfile $name]]
    set ax [::newt::sweep::axis $cell]
    set v [::newt::sweep::axis_v $ax]
    set out {}
    # keyword, sweep, and the side of the split (V) the table keeps: below (<=) or above (>=) it
    foreach {k a side split} {{GND Clamp} off_gnd below 1.95 {POWER Clamp} off_vcc above 1.6} {
        set cols {}; set runs {}
        foreach c $::corners {
            set cn [dict get $c name]
            set s [::newt::spec::supply $c vdd]
            set r [::newt::sweep::read_out [::newt::sweep::output $name/$cn/iv $a] $cell $c $a $ax]
            dict set runs $cn $name/$cn/iv:$a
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
# The sum is compared at rows only. The sampler keeps a table within half its allowance, so between
# rows its interpolation may be off by half a microampere, far over 1 nA. At a row the table that
# owns it is exact to the file's 6 digits, and the other table is read between its own rows.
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

# A deck of our own that holds the pad at each of PADS in turn, one dc sweep over an index, with
# LINES above the pad source; its table out.raw holds v(pad) and i(vpad).
proc points_deck {title lines pads} {
    set idx {}
    for {set k 0} {$k < [llength $pads]} {incr k} { lappend idx $k }
    return [join [list $title {*}$lines \
        "vidx idx 0 0" "bpadv padd 0 V = pwl(V(idx), [::newt::playback::pwl_pairs $idx $pads])" "vpad pad padd 0" \
        ".options itl1=200 itl2=100" ".control" "set num_threads=1" "optran 1 1 10 0 1n 0" \
        "save v(pad) i(vpad)" "dc vidx 0 [expr {[llength $pads] - 1}] 1" "set wr_singlescale" "set wr_vecnames" \
        "wrdata out.raw v(pad) i(vpad)" "quit" ".endc" ".end"] \n]\n
}

# One side at PADS in folder DIR, its pads checked: {v(pad) {...} i(vpad) {...}}.
proc points_run {dir text pads} {
    set t [::second::run_deck $dir $text {v(pad) i(vpad)} [llength $pads]]
    ::newt::playback::check_pads [dict get $t v(pad)] $pads $dir/out.raw
    return $t
}

# Cell NAME's MODEL at min, at PADS, both sides second simulations in build/r5/TAG/NAME: the
# netlist with its driver off, and the written tables summed by the product's B source lines.
# Returns one {pad I_netlist I_model ratio} per pad; currents in A, into the buffer.
proc compare {name model pads tag} {
    set cell [::newt::cells::read [cellfile $name]]
    set dir $::copy/build/r5/$tag/$name
    set state {}
    dict for {src v} [::newt::sweep::levels $cell off $::vcc] { lappend state "$src [dict get {va a ven en} $src] 0 $v" }
    set net [points_run $dir/netlist [points_deck "newt-clamp r5 check: $name driver off, min" \
        [list [::newt::deck::header $::min] ".include \"[cellfile $name]\"" [::newt::deck::instance $cell] \
            "vsup vcc 0 $::vcc" {*}$state] $pads] $pads]
    set srcs [lmap t [dict get $model tables] {::newt::playback::bsource $t min}]
    set mod [points_run $dir/tables [points_deck "newt-clamp r5 check: the clamp tables of $name summed, min" \
        [list "vsup vcc 0 $::vcc" "vgnd gret 0 0" {*}$srcs] $pads] $pads]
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

# Why: every table below comes from fresh iv runs of the product, built as the flow builds them,
# never the checkout's build/; a run that fails fails here, and the cases after it error for want
# of its tables.
test r5-0.1 {the iv runs of bidir18 and in_pad at the three corners run in a copy} -body {
    ::project_copy::iv_runs $copy $cellnames
} -result {bidir18/typ/iv bidir18/min/iv bidir18/max/iv in_pad/typ/iv in_pad/min/iv in_pad/max/iv}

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
