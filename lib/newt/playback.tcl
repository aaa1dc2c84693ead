# playback: the written I-V tables, read back from the .ibs through the project's reader, placed as
# B sources and summed as a simulator sums them, against the transistor netlist run fresh at the
# same unseen pad voltages (architecture part 6.5). Figure per table and corner:
#   worst |I_model - I_netlist| / max(5 % of |I_netlist|, 1 uA)
# and, for each clamp table alone, the same against its own clamp path's current (the split).
namespace eval ::newt::playback {
    variable seed 20261219   ;# fixed seed of the random unseen points
    variable nrandom 50      ;# random points per table, besides one per interval
    # Table keyword -> {frame, the driver state its own points are played in, B source name}.
    variable kinds {
        Pulldown      {gnd low  bpd}
        Pullup        {vcc high bpu}
        {GND Clamp}   {gnd off  bgc}
        {POWER Clamp} {vcc off  bpc}
    }
}

proc ::newt::playback::kind {keyword what} {
    variable kinds
    if {![dict exists $kinds $keyword]} { error "playback:0: no I-V table kind $keyword" }
    return [lindex [dict get $kinds $keyword] [lsearch {frame state bsrc} $what]]
}

# Tables summed in STATE: the clamps always; the driver table of that state.
proc ::newt::playback::in_state {keyword state} {
    set own [kind $keyword state]
    return [expr {$own eq "off" || $own eq $state}]
}

# 1 when V lies within an eighth of a fine step of a point of the fine grid of AX.
proc ::newt::playback::on_grid {v ax} {
    set dv [dict get $ax dv]
    set k [expr {round($v / $dv)}]
    return [expr {abs($v - $k * $dv) < $dv / 8.0}]
}

# Unseen points of one table in its own frame (design review R6): each interval's midpoint shifted
# by a quarter of the fine step, and NRANDOM points drawn from the fixed seed plus SALT, none on
# the fine grid, all strictly inside the table. Sorted, in volts.
proc ::newt::playback::points {tv ax salt} {
    variable seed; variable nrandom
    set dv [dict get $ax dv]
    set pts {}
    foreach a [lrange $tv 0 end-1] b [lrange $tv 1 end] {
        lappend pts [expr {($a + $b) / 2.0 + $dv / 4.0}]
    }
    set lo [lindex $tv 0]; set hi [lindex $tv end]
    expr {srand($seed + $salt)}
    set got 0; set tries 0
    while {$got < $nrandom} {
        if {[incr tries] > 100 * $nrandom} { error "playback:0: no room for $nrandom random points" }
        set v [expr {$lo + rand() * ($hi - $lo)}]
        if {$v <= $lo || $v >= $hi || [on_grid $v $ax]} continue
        lappend pts $v; incr got
    }
    foreach v $pts {
        if {[on_grid $v $ax]} { error "playback:0: point $v V lies on the fine grid" }
    }
    return [lsort -real $pts]
}

proc ::newt::playback::pwl_pairs {xs ys} {
    set pairs {}
    foreach x $xs y $ys { lappend pairs [format %.9e $x] [format %.9e $y] }
    # Eight pairs a line, as continuation lines.
    set lines {}
    for {set k 0} {$k < [llength $pairs]} {incr k 16} {
        lappend lines [join [lrange $pairs $k [expr {$k + 15}]] ", "]
    }
    return [join $lines ",\n+ "]
}

# The index source's pwl pairs: index k -> pad voltage k.
proc ::newt::playback::index_pairs {pads} {
    set idx {}
    for {set k 0} {$k < [llength $pads]} {incr k} { lappend idx $k }
    return [pwl_pairs $idx $pads]
}

# The B source of table T at corner CN (architecture part 6.5). A ground-relative table is
# pwl(V(pad)) from the pad to the ground return gret (a 0 V source to ground: ngspice would take a
# node named gnd for ground itself); a Vcc-relative one is pwl(V(vcc)-V(pad)) from the pad to vcc.
# So each table's current returns through its own rail as IBIS places it ([Pullup] and
# [POWER Clamp] on Vcc, [Pulldown] and [GND Clamp] on ground), and the deck can read each rail.
proc ::newt::playback::bsource {t cn} {
    set k [dict get $t keyword]
    if {[kind $k frame] eq "gnd"} { set ctl V(pad); set to gret } else { set ctl V(vcc)-V(pad); set to vcc }
    return "[kind $k bsrc] pad $to I = pwl($ctl, [pwl_pairs [dict get $t v] [dict get $t i $cn]])"
}

# Every table of MODEL spans at least -Vcc..2Vcc of the corner in its own frame (architecture part
# 6.1): rows cut short would leave part of the range to the end segment's extrapolation, and the
# unseen points are drawn only inside the rows, so no figure would see it. IBS names the file read,
# for the table's line in the message.
proc ::newt::playback::check_span {model vcc cn ibs} {
    set lo [expr {-double($vcc)}]; set hi [expr {2.0 * $vcc}]
    foreach t [dict get $model tables] {
        set v [dict get $t v]
        # 1 nV: far below the file's 6 digits, so only a row really short of the span fails.
        if {[lindex $v 0] > $lo + 1e-9 || [lindex $v end] < $hi - 1e-9} {
            set k [dict get $t keyword]
            error "$ibs:[::newt::ibis::table_line $ibs [dict get $model name] $k]: \[$k\] of model\
                [dict get $model name] spans [lindex $v 0]..[lindex $v end] V; at $cn (Vcc $vcc V)\
                it must span at least $lo..$hi V"
        }
    }
}

# The tables CELL's model must hold (those of its Model_type, architecture part 6.2) that MODEL
# lacks, or holds with NA in corner CN's column: a list of keywords, none when all are there.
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

# The transistor netlist of CELL in STATE, run fresh with the pad at each of PADS in the folder
# DIR/NAME; SAVES are the vectors kept beside the pad's. Returns the run's table.
proc ::newt::playback::netlist_points {cell state vcc pads saves header netlist dir} {
    return [run_points $dir \
        [::newt::deck::fill [file join [::newt::util::root] decks iv_points.sp] [dict create \
            HEADER "$header\n.param vsup_v=$vcc" NETLIST $netlist \
            INSTANCE [::newt::deck::instance $cell] SUPPLY {{vsup_v}} \
            STATE [::newt::sweep::state_lines $cell $state] PADS [index_pairs $pads] \
            LAST [expr {[llength $pads] - 1}] SAVES [join $saves] OUT out.raw]] \
        $pads $saves]
}

# The pad voltages a run reached, GOT, against those asked, WANT: each within 1 uV, else an error
# naming the run's table. wrdata keeps 9 digits: 1 uV is far below the eighth of a step that keeps
# points off the grid.
proc ::newt::playback::check_pads {got want path} {
    if {[llength $got] != [llength $want]} {
        error "[::newt::util::rel $path]:0: [llength $got] pad voltages where [llength $want] were asked"
    }
    foreach g $got w $want {
        if {abs($g - $w) > 1e-6} { error "[::newt::util::rel $path]:0: pad $g V where $w V was asked" }
    }
}

# Run one filled deck in DIR and read its table; N rows, the pad at each wanted voltage.
proc ::newt::playback::run_points {dir text pads names} {
    set t [::newt::ngspice::run_deck $dir $text [concat v(pad) i(vpad) $names] [llength $pads]]
    check_pads [dict get $t v(pad)] $pads $dir/out.raw
    file rename -force $dir/out.raw $dir/out.txt
    ::newt::util::write_atomic $dir/meta.tsv \
        "[join [lrange [file split $dir] end-2 end] /]\t[::newt::util::sha1file $dir/deck.sp]\t[::newt::ngspice::version]\n"
    return $t
}

# One cell at one corner. MODEL: the [Model] dict read back from the file. CELL: the cell dict.
# HEADER and NETLIST: deck text for the corner's kit and the cell (the flow's own, or signoff's).
# IBS: the file MODEL was read from, named in errors (a table short of its span fails first).
# Returns a list of result dicts, one per table present at this corner:
#   {cell C table K corner N points P worst R at V split S runs {...}}
proc ::newt::playback::cell_corner {cell model corner axes header netlist dir ibs} {
    set ax $axes
    set cn [dict get $corner name]
    set vcc [::newt::spec::supply $corner [dict get $cell header supply]]
    check_span $model $vcc $cn $ibs
    set tables {}
    set salt 0
    foreach t [dict get $model tables] {
        incr salt
        set col [dict get $t i $cn]
        if {"NA" in $col} continue
        dict set t salt $salt
        lappend tables $t
    }
    set results {}
    foreach state {off low high} {
        set own [lmap t $tables { expr {[kind [dict get $t keyword] state] eq $state ? $t : [continue]} }]
        if {![llength $own]} continue
        # The pad voltages of this state's tables; each keeps its table and frame voltage.
        set marks {}
        foreach t $own {
            set fr [kind [dict get $t keyword] frame]
            foreach v [points [dict get $t v] $ax [dict get $t salt]] {
                lappend marks [list [expr {$fr eq "gnd" ? $v : $vcc - $v}] [dict get $t keyword] $v]
            }
        }
        set marks [lsort -real -index 0 $marks]
        set pads [lmap m $marks {lindex $m 0}]
        set padpairs [index_pairs $pads]
        # The transistor netlist, fresh.
        set saves [::newt::sweep::saves $cell]
        set net [netlist_points $cell $state $vcc $pads $saves $header $netlist \
            $dir/[dict get $cell name]/$cn/iv_points_$state]
        # The model: every table summed in this state, each returning through its own rail.
        set srcs {}
        foreach t $tables {
            if {[in_state [dict get $t keyword] $state]} { lappend srcs [bsource $t $cn] }
        }
        set mod [run_points $dir/[dict get $cell name]/$cn/iv_playback_$state \
            [::newt::deck::fill [file join [::newt::util::root] decks iv_playback.sp] [dict create \
                SUPPLY $vcc PADS $padpairs LAST [expr {[llength $pads] - 1}] \
                SOURCES [join $srcs \n] OUT out.raw]] \
            $pads {i(vsup) i(vgnd)}]
        set inet [lmap x [dict get $net i(vpad)] {expr {-$x}}]
        set imod [lmap x [dict get $mod i(vpad)] {expr {-$x}}]
        foreach t $own {
            set k [dict get $t keyword]
            set w {}; set s {}
            set idx 0
            foreach m $marks {
                if {[lindex $m 1] eq $k} {
                    lappend w [list [::newt::sample::ratio [lindex $imod $idx] [lindex $inet $idx]] [lindex $m 2]]
                    # A clamp table alone against its own clamp path (review of the plan, case 1):
                    # in the off state only the clamps are summed, so the model's ground return
                    # (vgnd) carries [GND Clamp] alone and its supply (vsup) [POWER Clamp] alone,
                    # each as current into the buffer; a table on the wrong rail reads 0 there.
                    set path ""
                    switch -- $k {
                        {GND Clamp}   { set path gnd_clamp;   set rail i(vgnd) }
                        {POWER Clamp} { set path power_clamp; set rail i(vsup) }
                    }
                    if {$path ne ""} {
                        set ib [lindex [dict get $net "@r.xdut.[string tolower [dict get $cell header $path]]\[i\]"] $idx]
                        set it [lindex [dict get $mod $rail] $idx]
                        lappend s [list [::newt::sample::ratio $it $ib] [lindex $m 2]]
                    }
                }
                incr idx
            }
            set wr [::newt::sample::worst $w]
            set r [dict create cell [dict get $cell name] table $k corner $cn \
                rows [llength [dict get $t v]] points [llength $w] \
                worst [lindex $wr 0] at [lindex $wr 1] \
                column [dict get $t runs $cn] \
                runs [list [dict get $cell name]/$cn/iv_points_$state [dict get $cell name]/$cn/iv_playback_$state]]
            if {[llength $s]} {
                set sr [::newt::sample::worst $s]
                dict set r split [lindex $sr 0]; dict set r split_at [lindex $sr 1]
            }
            lappend results $r
        }
    }
    return $results
}
