# rx: the receiver checks of a bench. The file's Vinl and Vinh are the receiver's DC trip levels
# over the corners (lib/newt/tables.tcl): the least Vinl and the greatest Vinh. At one corner a
# bench checks them both ways against the transistor netlist run fresh: Y reads low at Vinl and
# high at Vinh (the read), and neither lies further from this corner's own trip level than 5 % of
# Vcc (the gap), so a Vinl set far too low or a Vinh far too high fails as well.
namespace eval ::newt::rx {
    # A logic level read at Y: within 10 % of a rail (as signoff's logic check reads a settled output).
    variable share 0.10
    # The fresh DC transfer: pad 0..Vcc in steps of 1 mV.
    variable step 0.001
}

# The receiver at the written Vinl and Vinh (the review of the plan, case 3): the netlist run fresh
# with the pad at each; returns {Y/Vcc at Vinl, Y/Vcc at Vinh}.
proc ::newt::rx::read_check {cell model corner vcc header netlist dir} {
    foreach k {vinl vinh} {
        if {![dict exists $model $k] || [dict get $model $k] eq ""} {
            error "ibis:0: \[Model\] [dict get $model name] has no [string totitle $k]"
        }
    }
    set pads [list [dict get $model vinl] [dict get $model vinh]]
    set t [::newt::playback::netlist_points $cell off $vcc $pads v(y) $header $netlist \
        $dir/[dict get $cell name]/[dict get $corner name]/rx_levels]
    return [lmap y [dict get $t v(y)] {expr {$y / $vcc}}]
}

# The receiver's DC transfer at this corner, fresh: the pad swept 0..Vcc with the driver off
# (decks/iv_sweep.sp). Returns {v {V ...} y {V ...}}.
proc ::newt::rx::transfer {cell corner vcc header netlist dir} {
    variable step
    set rd $dir/[dict get $cell name]/[dict get $corner name]/rx_transfer
    set n [expr {int(round($vcc / $step)) + 1}]
    set t [::newt::ngspice::run_deck $rd [::newt::deck::fill \
        [file join [::newt::util::root] decks iv_sweep.sp] [dict create \
        HEADER "$header\n.param vsup_v=$vcc" NETLIST $netlist \
        INSTANCE [::newt::deck::instance $cell] SUPPLY {{vsup_v}} \
        STATE [::newt::sweep::state_lines $cell off] \
        START 0 STOP [::newt::sweep::fmtv [expr {($n - 1) * $step}]] STEP $step \
        SAVES v(y) OUT out.raw]] {v-sweep v(y)} $n]
    file rename -force $rd/out.raw $rd/out.txt
    return [dict create v [dict get $t v-sweep] y [dict get $t v(y)]]
}

# Trip levels of a DC transfer V -> Y (V rising, Y a buffer of V), linear between points: LO where
# Y first rises past SHARE of Vcc, HI where Y last rises past (1 - SHARE) of Vcc (from there on it
# stays high). Y must start low and end high; else the error names WHERE.
proc ::newt::rx::trips {v y vcc share where} {
    set n [llength $v]
    if {$n < 2 || [llength $y] != $n} { error "$where:0: a transfer of [llength $v] and [llength $y] points" }
    set ylo [expr {$share * $vcc}]; set yhi [expr {(1.0 - $share) * $vcc}]
    if {[lindex $y 0] > $ylo || [lindex $y end] < $yhi} {
        error "$where:0: Y is not low at [lindex $v 0] V and high at [lindex $v end] V"
    }
    set lo ""
    for {set k 1} {$k < $n} {incr k} {
        if {[lindex $y $k] > $ylo} { set lo [Cross $v $y [expr {$k - 1}] $k $ylo]; break }
    }
    set hi ""
    for {set k [expr {$n - 2}]} {$k >= 0} {incr k -1} {
        if {[lindex $y $k] < $yhi} { set hi [Cross $v $y $k [expr {$k + 1}] $yhi]; break }
    }
    return [list $lo $hi]
}

# V where the segment from point A to point B crosses level L.
proc ::newt::rx::Cross {v y a b l} {
    set va [lindex $v $a]; set vb [lindex $v $b]; set ya [lindex $y $a]; set yb [lindex $y $b]
    return [expr {$va + ($vb - $va) * ($l - $ya) / ($yb - $ya)}]
}

# How far the written Vinl lies below this corner's low trip and Vinh above its high trip, as
# shares of Vcc: {gap_vinl gap_vinh}. A threshold on the wrong side of its trip gives a negative
# gap (and fails the read as well).
proc ::newt::rx::gaps {vinl vinh lo hi vcc} {
    return [list [expr {($lo - $vinl) / $vcc}] [expr {($vinh - $hi) / $vcc}]]
}
