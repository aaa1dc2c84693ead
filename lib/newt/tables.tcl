# tables: the IBIS [Model]s of the set, assembled from the runs: each table's columns from its
# runs, its points chosen by the sampler, Vinl/Vinh of receivers from the pad-to-Y transfer of the
# same runs. A table the sampler can't meet in 100 points is left out and reported with its error.
namespace eval ::newt::tables {
    # Logic levels read at a receiver output: within 10 % of a rail (as signoff's logic check
    # reads a settled output).
    variable rail_share 0.10
}

# One model: returns {model MODEL misses {{cell C table K points P worst R at V} ...}}.
proc ::newt::tables::model {cell spec} {
    set corners [::newt::spec::corners $spec]
    set h [dict get $cell header]
    set param [dict get $h supply]
    set names [lmap c $corners {dict get $c name}]
    if {$names ne {typ min max}} { error "$spec:0: corners are $names; IBIS columns need typ, min, max in that order" }
    set m [dict create name [dict get $cell name] model_type [dict get $h Model_type] \
        polarity [expr {[dict exists $h polarity] ? [dict get $h polarity] : ""}] \
        enable [expr {[dict exists $h enable_sense] ? [dict get $h enable_sense] : ""}] \
        temp_range [lmap c $corners {dict get $c temp}] \
        voltage_range [lmap c $corners {::newt::spec::supply $c $param}] tables {}]
    set misses {}
    set ax [::newt::sweep::axis $cell]
    foreach k {Pulldown Pullup {GND Clamp} {POWER Clamp}} {
        if {![dict exists [::newt::sweep::sources $cell] $k]} continue
        set res [sampled [::newt::sweep::table $cell $k $spec] $names $ax]
        if {[lindex $res 0] ne "ok"} {
            lappend misses [dict create cell [dict get $cell name] table $k \
                points [lindex $res 1] worst [lindex $res 2] at [lindex $res 3]]
            continue
        }
        dict lappend m tables [lindex $res 1]
    }
    if {[dict exists $h receiver_out]} {
        lassign [thresholds $cell $spec] vinl vinh runs
        dict set m vinl $vinl; dict set m vinh $vinh; dict set m vin_runs $runs
    }
    return [dict create model $m misses $misses]
}

# The table T of fine columns (sweep::table: keyword, runs, v, i {corner {...}}) at the points the
# sampler chooses over the columns of corners NAMES, 0 V of axis AX always kept: {ok TABLE} with
# TABLE as the writer takes it (and its worst as fit), or the sampler's {miss POINTS WORST V}.
proc ::newt::tables::sampled {t names ax} {
    set v [dict get $t v]
    set res [::newt::sample::greedy $v [lmap c $names {dict get $t i $c}] [list [dict get $ax i0]]]
    if {[lindex $res 0] ne "ok"} { return $res }
    set idx [lindex $res 1]
    set out [dict create keyword [dict get $t keyword] runs [dict get $t runs] \
        v [lmap i $idx {lindex $v $i}] i {} fit [lindex $res 2]]
    foreach c $names { dict set out i $c [lmap i $idx {lindex [dict get $t i $c] $i}] }
    return [list ok $out]
}

# Vinl and Vinh from the receiver's transfer PAD -> Y in the off-state ground-relative runs (the
# review of the plan, case 3): at each corner the highest pad voltage below which Y stays within
# 10 % of VSS, and the lowest above which it stays within 10 % of Vcc; the file takes the least
# Vinl and the greatest Vinh over the corners, so both hold at every corner.
proc ::newt::tables::thresholds {cell spec} {
    variable rail_share
    set corners [::newt::spec::corners $spec]
    set ax [::newt::sweep::axis $cell]
    set vinl ""; set vinh ""; set runs {}
    foreach c $corners {
        set id [dict get $cell name]/[dict get $c name]/iv
        set r [::newt::sweep::read_out [::newt::sweep::output $id off_gnd] $cell $c off_gnd $ax]
        set vcc [::newt::spec::supply $c [dict get $cell header supply]]
        lassign [levels [dict get $r v] [dict get $r y] $vcc $rail_share $id] lo hi
        if {$vinl eq "" || $lo < $vinl} { set vinl $lo }
        if {$vinh eq "" || $hi > $vinh} { set vinh $hi }
        dict set runs [dict get $c name] $id:off_gnd
    }
    return [list $vinl $vinh $runs]
}

# On 0..Vcc: LO is the last pad voltage of the run of points from 0 V whose Y is within SHARE of
# VSS; HI the first pad voltage from which Y stays within SHARE of Vcc up to Vcc. Y must be low at
# 0 V and high at Vcc, else the receiver is not a buffer of the pad and the run is named.
proc ::newt::tables::levels {v y vcc share id} {
    set lo ""; set hi ""
    set inlow 1
    foreach x $v yy $y {
        if {$x < -1e-12 || $x > $vcc + 1e-12} continue
        if {$inlow && $yy <= $share * $vcc} { set lo $x; continue }
        set inlow 0
        if {$yy >= (1 - $share) * $vcc} {
            if {$hi eq ""} { set hi $x }
        } else {
            set hi ""
        }
    }
    if {$lo eq "" || $hi eq ""} { error "build/runs/$id/off_gnd.txt:0: Y is not low at 0 V and high at Vcc" }
    return [list $lo $hi]
}

# [Notes] lines (at most 63 characters, to fit the keyword's indent in 80) that say in plain words
# what Vinl and Vinh of receiver model NAME are, and the runs they come from.
proc ::newt::tables::vin_notes {name runs} {
    return [list \
        "Vinl and Vinh of $name are its receiver's DC trip levels over" \
        "the corners (PAD swept up from 0 V, driver off, Y read). Vinl:" \
        "the least, over typ, min and max, of the pad voltage up to" \
        "which Y stays within 10 % of VSS; Vinh: the greatest of the" \
        "pad voltage from which Y stays within 10 % of Vcc. Runs:" {*}$runs]
}
