namespace eval ::newt::drive {
    # pad voltage (V) at which strength is named (architecture part 2)
    variable strength_v 0.4
}

# The settled pad level of CELL in the low and in the high state with its pad open, from the
# tables TABLES names for those states in run folder DIR: where the pad current of that state's
# sweep crosses zero rising (a pad pulled above it draws current in and falls back). Returns
# {low V_pad/Vcc high V_pad/Vcc}.
proc ::newt::drive::levels {cell dir vcc {tables {low points_low high points_high}}} {
    set g [::newt::playback::grid $vcc [::newt::sweep::axis $cell]]
    set pads [::newt::playback::pads $g]
    set out {}
    foreach state {low high} {
        set path $dir/[dict get $tables $state].txt
        set t [::newt::playback::read_points $path $pads [::newt::sweep::saves $cell]]
        set i [lmap x [dict get $t i(vpad)] {expr {-$x}}]
        dict set out $state [expr {[open_level $pads $i $path] / $vcc}]
    }
    return $out
}

# The one pad voltage of V (rising) where the current into the pad I crosses zero from below,
# linear between points; none, or more than one, is an error naming PATH.
proc ::newt::drive::open_level {v i path} {
    set found {}
    for {set k 1} {$k < [llength $v]} {incr k} {
        set a [lindex $i [expr {$k - 1}]]; set b [lindex $i $k]
        if {$a < 0 && $b >= 0} {
            set va [lindex $v [expr {$k - 1}]]; set vb [lindex $v $k]
            lappend found [expr {$va + ($vb - $va) * (0 - $a) / ($b - $a)}]
        }
    }
    if {[llength $found] != 1} {
        error "[::newt::util::rel $path]:0: the pad current crosses zero rising [llength $found] times,\
            so the open pad has no one level"
    }
    return [lindex $found 0]
}

# The nominal strength of CELL from its header (`* ibis: strength_ma = 4`), in A.
proc ::newt::drive::nominal {cell} {
    set h [dict get $cell header]
    if {![dict exists $h strength_ma]} { error "[dict get $cell file]:0: [dict get $cell name] has no strength_ma" }
    return [expr {[dict get $h strength_ma] * 1e-3}]
}

# The pulldown current of CELL at 0.4 V in the low state (into the pad), table TABLE of the bench's
# dc run in DIR, over its nominal: {ratio current_A}. It is the whole pad current of that state; for
# a cell with clamps it includes their current at 0.4 V, which [Pulldown] subtracts.
proc ::newt::drive::strength {cell dir table} {
    variable strength_v
    set t [::newt::playback::read_points $dir/$table.txt [list $strength_v] {}]
    set i [expr {-[lindex [dict get $t i(vpad)] 0]}]
    return [list [expr {$i / [nominal $cell]}] $i]
}
