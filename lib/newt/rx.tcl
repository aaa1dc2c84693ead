namespace eval ::newt::rx {
    # A logic level read at Y: within 10 % of a rail (as signoff's logic check reads a settled output).
    variable share 0.10
}

# The receiver at the written Vinl and Vinh (the review of the plan, case 3): {Y/Vcc at Vinl, Y/Vcc
# at Vinh} on the fresh transfer T over -Vcc..2Vcc, linear between its points 1 mV apart. The
# bench's run holds no point at the file's values, so that its deck stays the same whatever file
# is judged.
proc ::newt::rx::read_check {t model vcc} {
    set out {}
    foreach k {vinl vinh} {
        if {![dict exists $model $k] || [dict get $model $k] eq ""} {
            error "ibis:0: \[Model\] [dict get $model name] has no [string totitle $k]"
        }
        set x [dict get $model $k]
        set v [dict get $t v]
        if {$x < [lindex $v 0] || $x > [lindex $v end]} {
            error "ibis:0: \[Model\] [dict get $model name] has [string totitle $k] $x V, outside the transfer's\
                [lindex $v 0]..[lindex $v end] V"
        }
        lappend out [expr {[::newt::vtm::at $v [dict get $t y] $x] / $vcc}]
    }
    return $out
}

# The receiver's DC transfer at this corner from the off state's unseen points of the bench's dc
# run in DIR (1 mV apart, over -Vcc..2Vcc), or with WHOLE 0 over 0..Vcc alone, where its trips lie.
# Returns {v {V ...} y {V ...}}.
proc ::newt::rx::transfer {cell dir vcc {whole 0}} {
    set g [::newt::playback::grid $vcc [::newt::sweep::axis $cell]]
    set pads [::newt::playback::pads $g]
    set t [::newt::playback::read_points $dir/points_off.txt $pads v(y)]
    set v {}; set y {}
    foreach p $pads x [dict get $t v(y)] {
        if {$whole || ($p >= 0 && $p <= $vcc)} { lappend v $p; lappend y $x }
    }
    return [dict create v $v y $y]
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
