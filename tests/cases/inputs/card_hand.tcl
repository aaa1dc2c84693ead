namespace eval ::cardhand {}

proc ::cardhand::vt {tempC} {
    return [expr {8.617333262e-5 * ($tempC + 273.15)}]
}

# ngspice's level-1 current at junction voltage vd (recombination with its generation
# factor, then the knee), written out apart from the code under test
proc ::cardhand::junction {p vd tempC} {
    set vt [vt $tempC]
    set cd [expr {[dict get $p IS] * (exp($vd / ([dict get $p N] * $vt)) - 1)}]
    if {[dict exists $p ISR]} {
        set vj [expr {[dict exists $p VJ] ? [dict get $p VJ] : 1.0}]
        set m [expr {[dict exists $p M] ? [dict get $p M] : 0.5}]
        set gen [expr {((1 - $vd / $vj) ** 2 + 0.005) ** ($m / 2.0)}]
        set cd [expr {$cd + [dict get $p ISR] * (exp($vd / ([dict get $p NR] * $vt)) - 1) * $gen}]
    }
    if {[dict exists $p IKF] && $cd > 1e-18} { set cd [expr {$cd / (1 + sqrt($cd / [dict get $p IKF]))}] }
    return $cd
}

# terminal current at v, the junction voltage found by bisection
proc ::cardhand::current {p v tempC} {
    set rs [expr {[dict exists $p RS] ? [dict get $p RS] : 0.0}]
    set lo [expr {min(0.0, $v)}]
    set hi [expr {max(0.0, $v)}]
    for {set k 0} {$k < 100} {incr k} {
        set mid [expr {($lo + $hi) / 2}]
        if {$mid + $rs * [junction $p $mid $tempC] > $v} { set hi $mid } else { set lo $mid }
    }
    return [junction $p [expr {($lo + $hi) / 2}] $tempC]
}

proc ::cardhand::sweep {p tempC vs} {
    return [dict create v $vs i [lmap v $vs {current $p $v $tempC}]]
}

proc ::cardhand::grid {start stop step} {
    set out {}
    set count [expr {int(round(($stop - $start) / $step))}]
    for {set k 0} {$k <= $count} {incr k} { lappend out [expr {$start + $k * $step}] }
    return $out
}

# N_eff of the card itself, from its current 10 uV either side
proc ::cardhand::neff {p v tempC} {
    set h 1e-5
    set a [current $p [expr {$v - $h}] $tempC]
    set b [current $p [expr {$v + $h}] $tempC]
    return [expr {2 * $h / (log($b) - log($a)) / [vt $tempC]}]
}

# decks

proc ::cardhand::dc_deck {title models tempC start stop step} {
    return [join [list $title {*}$models ".temp $tempC" "vd a 0 0" "d1 a 0 dut" \
        ".control" "dc vd $start $stop $step" "let id = -i(vd)" \
        "set wr_singlescale" "set wr_vecnames" "wrdata out.raw v(a) id" ".endc" ".end"] \n]\n
}

# one diode a bias, each with its own source, so one AC point gives every Cj
proc ::cardhand::cv_deck {title models tempC biases freq} {
    set lines [list $title {*}$models ".temp $tempC"]
    set k 0
    foreach b $biases {
        incr k
        lappend lines "vc$k c$k 0 dc $b ac 1" "dc$k c$k 0 dut"
    }
    lappend lines ".control" "ac lin 1 $freq $freq"
    set names {}
    for {set j 1} {$j <= $k} {incr j} {
        lappend lines "let cj$j = -imag(i(vc$j)) / (2 * pi * $freq)"
        lappend names cj$j
    }
    lappend lines "set wr_singlescale" "set wr_vecnames" "wrdata out.raw $names" ".endc" ".end"
    return [list [join $lines \n]\n $names]
}

# both cards side by side: dc currents at the sweep's points, then Cj at the biases
proc ::cardhand::pair_deck {title ref fit tempC start stop step biases freq} {
    set lines [list $title {*}$ref {*}$fit ".temp $tempC" \
        "vs a 0 0" "vr a r 0" "dr r 0 ref" "vf a f 0" "df f 0 fit"]
    set k 0
    foreach b $biases {
        incr k
        lappend lines "vcr$k cr$k 0 dc $b ac 1" "dcr$k cr$k 0 ref" "vcf$k cf$k 0 dc $b ac 1" "dcf$k cf$k 0 fit"
    }
    lappend lines ".control" "dc vs $start $stop $step" "let iref = i(vr)" "let ifit = i(vf)" \
        "set wr_singlescale" "set wr_vecnames" "wrdata out.raw v(a) iref ifit"
    set names {}
    if {$k} {
        lappend lines "ac lin 1 $freq $freq"
        for {set j 1} {$j <= $k} {incr j} {
            lappend lines "let cr$j = -imag(i(vcr$j)) / (2 * pi * $freq)" "let cf$j = -imag(i(vcf$j)) / (2 * pi * $freq)"
            lappend names cr$j cf$j
        }
        lappend lines "wrdata cv.raw $names"
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n]\n $names]
}
