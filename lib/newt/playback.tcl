namespace eval ::newt::playback {
    # table keyword -> {frame, the driver state it is played in, B source name}
    variable kinds {
        Pulldown      {gnd low  bpd}
        Pullup        {vcc high bpu}
        {GND Clamp}   {gnd off  bgc}
        {POWER Clamp} {vcc off  bpc}
    }
    # histogram bins of an error ratio: ten of 0.1 up to 1, then one above 1
    variable bins 11
}

proc ::newt::playback::kind {keyword what} {
    variable kinds
    if {![dict exists $kinds $keyword]} { error "playback:0: no I-V table kind $keyword" }
    return [lindex [dict get $kinds $keyword] [lsearch {frame state bsrc} $what]]
}

# Tables summed in STATE: the clamps always, and the driver table of that state.
proc ::newt::playback::in_state {keyword state} {
    set own [kind $keyword state]
    return [expr {$own eq "off" || $own eq $state}]
}

# The driver states a cell is played in.
proc ::newt::playback::states {cell} {
    switch -- [dict get $cell header Model_type] {
        Input  { return {off} }
        Output { return {low high} }
        I/O    { return {off low high} }
    }
    error "[dict get $cell file]:0: unknown Model_type [dict get $cell header Model_type]"
}

# 1 when V lies within an eighth of a fine step of a point of the fine grid of AX.
proc ::newt::playback::on_grid {v ax} {
    set dv [dict get $ax dv]
    set k [expr {round($v / $dv)}]
    return [expr {abs($v - $k * $dv) < $dv / 8.0}]
}

# The unseen pad voltages of a corner (design review R11, architecture part 6.5): the fine grid of
# AX shifted by half a step over -Vcc..2Vcc of the corner, so every table row, which lies on that
# grid, sits between two points in either frame, and the list depends on the corner alone, never
# on the table judged. A supply off the grid is an error: its Vcc-relative points would then
# land on the grid. Returns {start V stop V step V n N}.
proc ::newt::playback::grid {vcc ax} {
    set dv [dict get $ax dv]
    set k [expr {round($vcc / $dv)}]
    if {abs($k * $dv - $vcc) > 1e-9} { error "playback:0: Vcc $vcc V is not a whole number of $dv V steps" }
    return [dict create start [expr {(-$k + 0.5) * $dv}] stop [expr {(2 * $k - 0.5) * $dv}] step $dv n [expr {3 * $k}]]
}

proc ::newt::playback::pads {g} {
    set out {}
    for {set i 0} {$i < [dict get $g n]} {incr i} { lappend out [expr {[dict get $g start] + $i * [dict get $g step]}] }
    return $out
}

# The control lines that sweep the pad over grid G in each of STATES, written as PREFIX points_STATE.
proc ::newt::playback::points_lines {cell vcc g states prefix {polarity ""}} {
    set out {}
    foreach s $states {
        lappend out {*}[::newt::sweep::ramp_lines $cell $s $vcc [dict get $g start] [dict get $g step] \
            [dict get $g n] $prefix points_$s [::newt::sweep::saves $cell] $polarity]
    }
    return $out
}

proc ::newt::playback::pwl_pairs {xs ys} {
    set pairs {}
    foreach x $xs y $ys { lappend pairs [format %.9e $x] [format %.9e $y] }
    # eight pairs a line
    set lines {}
    for {set k 0} {$k < [llength $pairs]} {incr k 16} {
        lappend lines [join [lrange $pairs $k [expr {$k + 15}]] ", "]
    }
    return [join $lines ",\n+ "]
}

# The B source of table T at corner CN. A ground-relative table is pwl(V(pad)) from the pad to the
# ground return gret (a 0 V source: ngspice would take a node named gnd for ground itself); a
# Vcc-relative one is pwl(V(vcc)-V(pad)) from the pad to vcc. Each table's current returns through
# its own rail as IBIS places it, so the deck can read each rail.
proc ::newt::playback::bsource {t cn} {
    set k [dict get $t keyword]
    if {[kind $k frame] eq "gnd"} { set ctl V(pad); set to gret } else { set ctl V(vcc)-V(pad); set to vcc }
    return "[kind $k bsrc] pad $to I = pwl($ctl, [pwl_pairs [dict get $t v] [dict get $t i $cn]])"
}

# Every table of MODEL spans at least -Vcc..2Vcc of the corner in its own frame (architecture part
# 6.1): rows cut short would leave part of the range to the end segment's extrapolation. IBS names
# the file read, for the table's line in the message.
proc ::newt::playback::check_span {model vcc cn ibs} {
    set lo [expr {-double($vcc)}]; set hi [expr {2.0 * $vcc}]
    foreach t [dict get $model tables] {
        set v [dict get $t v]
        # 1 nV is far below the file's 6 digits, so only a row really short of the span fails
        if {[lindex $v 0] > $lo + 1e-9 || [lindex $v end] < $hi - 1e-9} {
            set k [dict get $t keyword]
            error "$ibs:[::newt::ibis::table_line $ibs [dict get $model name] $k]: \[$k\] of model\
                [dict get $model name] spans [lindex $v 0]..[lindex $v end] V; at $cn (Vcc $vcc V)\
                it must span at least $lo..$hi V"
        }
    }
}

# The tables CELL's model must hold that MODEL lacks, or holds with NA in corner CN's column.
proc ::newt::playback::left_out {cell model cn} {
    set have {}
    foreach t [dict get $model tables] {
        if {"NA" ni [dict get $t i $cn]} { lappend have [dict get $t keyword] }
    }
    set out {}
    foreach k [dict keys [::newt::sweep::sources $cell]] {
        if {$k ni $have} { lappend out $k }
    }
    return $out
}

# The pad voltages a table reached, GOT, against those asked, WANT: each within 1 uV, else an
# error naming the table. wrdata keeps 10 digits, and 1 uV is far below the half step that keeps
# the points off the grid.
proc ::newt::playback::check_pads {got want path} {
    if {[llength $got] != [llength $want]} {
        error "[::newt::util::rel $path]:0: [llength $got] pad voltages where [llength $want] were asked"
    }
    foreach g $got w $want {
        if {abs($g - $w) > 1e-6} { error "[::newt::util::rel $path]:0: pad $g V where $w V was asked" }
    }
}

# A points table of a run folder DIR, its pad column checked: {v-sweep {...} i(vpad) {...} ...}.
proc ::newt::playback::read_points {path want names} {
    set t [::newt::ngspice::read_table $path [concat v(pad) i(vpad) $names] [llength $want]]
    check_pads [dict get $t v(pad)] $want $path
    return $t
}

# The model side's deck of STATE: every table of MODEL summed in that state, swept over grid G.
proc ::newt::playback::model_deck {model cn vcc state g} {
    set srcs {}
    foreach t [dict get $model tables] {
        if {"NA" in [dict get $t i $cn]} continue
        if {[in_state [dict get $t keyword] $state]} { lappend srcs [bsource $t $cn] }
    }
    return [::newt::deck::fill [file join [::newt::util::root] decks iv_playback.sp] [dict create \
        SUPPLY [format %.9g $vcc] SOURCES [join $srcs \n] \
        RANGE [::newt::sweep::dc_range [dict get $g start] [dict get $g stop] [dict get $g step]]]]
}

# Counts of RATIOS in the report's bins: [0, 0.1), ..., [0.9, 1], then above 1.
proc ::newt::playback::histogram {ratios} {
    variable bins
    set h [lrepeat $bins 0]
    foreach r $ratios {
        if {![string is double -strict $r] || $r < 0} { error "playback:0: ratio '$r' is not a number of 0 or more" }
        set k [expr {$r > 1.0 ? $bins - 1 : min(int(floor($r * 10.0)), $bins - 2)}]
        lset h $k [expr {[lindex $h $k] + 1}]
    }
    return $h
}

# The transistor side's points of CELL at one corner: the table of STATE in run folder DIR.
proc ::newt::playback::transistor {cell dir table pads} {
    return [read_points $dir/$table.txt $pads [::newt::sweep::saves $cell]]
}

# One cell at one corner. MODEL: the [Model] read back from the file IBS; NETDIR: the run folder
# of the transistor side's points, a table a driver state (points_STATE, or as NAMES gives them);
# PREFIX: the id the model side's decks run under (PREFIX/CELL/CORNER/playback_STATE). Returns a list of result dicts, one per table
# present at this corner:
#   {cell C table K corner N rows R points P worst W at V split S hist {...} misses {{V ratio} ...}
#    column ID runs {...}}
# A driver table's figure is its state's sum against the pad current; a clamp table's is the off
# state's sum, and its split that table alone against its own clamp path.
proc ::newt::playback::cell_corner {cell model corner netdir netid prefix ibs {names {}}} {
    set name [dict get $cell name]
    set cn [dict get $corner name]
    set vcc [::newt::spec::supply $corner [dict get $cell header supply]]
    check_span $model $vcc $cn $ibs
    set g [grid $vcc [::newt::sweep::axis $cell]]
    set pads [pads $g]
    set tables [lmap t [dict get $model tables] {expr {"NA" in [dict get $t i $cn] ? [continue] : $t}}]
    set states {}
    foreach t $tables {
        set s [kind [dict get $t keyword] state]
        if {$s ni $states} { lappend states $s }
    }
    set runs {}
    foreach s $states {
        lappend runs [dict create id [join [concat $prefix [list $name $cn playback_$s]] /] \
            text [model_deck $model $cn $vcc $s $g] outputs {points iv}]
    }
    ::newt::pool::run $runs
    set results {}
    foreach s $states {
        set table [expr {[dict exists $names $s] ? [dict get $names $s] : "points_$s"}]
        set net [transistor $cell $netdir $table $pads]
        set mid [join [concat $prefix [list $name $cn playback_$s]] /]
        set mod [read_points [::newt::pool::run_dir $mid]/points.txt $pads {i(vsup) i(vgnd)}]
        set inet [lmap x [dict get $net i(vpad)] {expr {-$x}}]
        set imod [lmap x [dict get $mod i(vpad)] {expr {-$x}}]
        set sum [lmap a $imod b $inet {::newt::sample::ratio $a $b}]
        foreach t $tables {
            set k [dict get $t keyword]
            if {[kind $k state] ne $s} continue
            set fr [kind $k frame]
            set at [lmap p $pads {expr {$fr eq "gnd" ? $p : $vcc - $p}}]
            set r [Result $name $k $cn $t $sum $at]
            dict set r runs [list $netid:$table $mid]
            # a clamp table alone against its own clamp path: in the off state only the clamps are
            # summed, so the model's ground return carries [GND Clamp] alone and its supply
            # [POWER Clamp] alone; a table on the wrong rail reads 0 there
            switch -- $k {
                {GND Clamp}   { set path gnd_clamp;   set rail i(vgnd) }
                {POWER Clamp} { set path power_clamp; set rail i(vsup) }
                default       { set path "" }
            }
            if {$path ne ""} {
                set ib [dict get $net "@r.xdut.[string tolower [dict get $cell header $path]]\[i\]"]
                set split [lmap a [dict get $mod $rail] b $ib {::newt::sample::ratio $a $b}]
                set sr [::newt::sample::worst [lmap x $split v $at {list $x $v}]]
                dict set r split [lindex $sr 0]; dict set r split_at [lindex $sr 1]
                dict set r split_hist [histogram $split]
                dict set r split_misses [Misses $split $at]
            }
            lappend results $r
        }
    }
    return $results
}

proc ::newt::playback::Result {name k cn t ratios at} {
    set w [::newt::sample::worst [lmap x $ratios v $at {list $x $v}]]
    return [dict create cell $name table $k corner $cn rows [llength [dict get $t v]] \
        points [llength $ratios] worst [lindex $w 0] at [lindex $w 1] column [dict get $t runs $cn] \
        hist [histogram $ratios] misses [Misses $ratios $at]]
}

# {V ratio} of every point over its allowance
proc ::newt::playback::Misses {ratios at} {
    return [lmap x $ratios v $at {expr {$x > 1.0 ? [list $v $x] : [continue]}}]
}
