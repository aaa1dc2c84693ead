# tables: the IBIS [Model]s of the set, assembled from the runs: each table's columns from its
# runs, its points chosen by the sampler, Vinl/Vinh of receivers from the pad-to-Y transfer of the
# same runs. A table the sampler can't meet in 100 points is left out and reported with its error.
namespace eval ::newt::tables {
    # Logic levels read at a receiver output: within 10 % of a rail (as signoff's logic check
    # reads a settled output).
    variable rail_share 0.10
}

# One model: returns {model MODEL misses {{cell C table K points P worst R at V candidate TABLE} ...}},
# TABLE the missed table at the sampler's limit.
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
    set keywords {}; set tabs {}
    foreach k {Pulldown Pullup {GND Clamp} {POWER Clamp}} {
        if {![dict exists [::newt::sweep::sources $cell] $k]} continue
        lappend keywords $k
        lappend tabs [::newt::sweep::table $cell $k $spec]
    }
    # a driver's tables hold a row at each fixture's DC intersection (architecture part 7.5)
    set rows {}
    if {[dict get $h Model_type] ne "Input"} {
        set rows [fixture_rows $keywords $tabs $names $ax [dict get $m voltage_range]]
    }
    foreach k $keywords res [joint $tabs $names $ax [dict get $m voltage_range] $rows] {
        if {[lindex $res 0] ne "ok"} {
            lappend misses [dict create cell [dict get $cell name] table $k \
                points [lindex $res 1] worst [lindex $res 2] at [lindex $res 3] candidate [lindex $res 4]]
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
# TABLE as the writer takes it (and its worst as fit), or the sampler's {miss POINTS WORST V TABLE}.
proc ::newt::tables::sampled {t names ax} {
    set res [::newt::sample::greedy [dict get $t v] [lmap c $names {dict get $t i $c}] [list [dict get $ax i0]]]
    return [chosen $t $names $res]
}

# The tables TABS of one model sampled together, so that each driver state's sum of tables also
# meets the sampler's target at every corner (see sums). VCCS holds the supply of each corner of
# NAMES. One result a table, as sampled gives it.
proc ::newt::tables::joint {tabs names ax vccs {rows {}}} {
    if {![llength $tabs]} { return {} }
    if {![llength $rows]} { set rows [lrepeat [llength $tabs] {}] }
    set v [dict get [lindex $tabs 0] v]
    foreach t $tabs {
        if {[dict get $t v] ne $v} { error "tables:0: \[[dict get $t keyword]\] is not on the axis of the other tables" }
    }
    set tables [lmap t $tabs r $rows {list [lmap c $names {dict get $t i $c}] [lsort -integer -unique [concat [dict get $ax i0] $r]]}]
    set sums [sums [lmap t $tabs {dict get $t keyword}] $vccs $ax]
    set results [::newt::sample::joint $v $tables [dict values $sums]]
    return [lmap t $tabs res $results {chosen $t $names $res}]
}

# The fine points of each table of KEYWORDS (TABS as sweep::table gives them, corners NAMES with
# supplies VCCS) where a driver state meets a fixture's load line: R_fixture to 0 and to Vcc, low and
# high, at every corner, each table's nearest fine point in its own frame (at most 12 a table). The
# end points of the waveform tables sit there, so the I-V tables are read where the check of
# parsers reads them (design review R18). A state whose tables meet a load line other than once
# over -Vcc..2Vcc is an error naming it. Returns one list of indices a table.
proc ::newt::tables::fixture_rows {keywords tabs names ax vccs} {
    set r $::newt::waveform::r_fixture
    set dv [dict get $ax dv]; set i0 [dict get $ax i0]
    set rows [lrepeat [llength $tabs] {}]
    foreach cn $names vcc $vccs {
        set nv [expr {round($vcc / $dv)}]
        foreach state {low high} {
            set own [lmap k $keywords {expr {[::newt::playback::kind $k state] eq $state ? $k : [continue]}}]
            if {![llength $own]} continue
            foreach vf [list 0.0 $vcc] {
                # pad point q from -Vcc to 2 Vcc: ground frame index i0 - nv + q, Vcc frame i0 + 2 nv - q
                set prev ""; set roots {}
                for {set q 0} {$q <= 3 * $nv} {incr q} {
                    set p [expr {($q - $nv) * $dv}]
                    set i 0.0
                    foreach k $keywords t $tabs {
                        if {![::newt::playback::in_state $k $state]} continue
                        set x [expr {[::newt::playback::kind $k frame] eq "gnd" ? $i0 - $nv + $q : $i0 + 2 * $nv - $q}]
                        set i [expr {$i + [lindex [dict get $t i $cn] $x]}]
                    }
                    set f [expr {$i - ($vf - $p) / $r}]
                    if {$prev ne "" && (($prev < 0 && $f >= 0) || ($prev > 0 && $f <= 0))} {
                        lappend roots [expr {abs($f) < abs($prev) ? $q : $q - 1}]
                    }
                    set prev $f
                }
                if {[llength $roots] != 1} {
                    error "tables:0: the $state state at $cn meets the load line of [format %g $r] ohm to\
                        [format %g $vf] V [llength $roots] times over -Vcc..2Vcc"
                }
                set q [lindex $roots 0]
                set n -1
                foreach k $keywords {
                    incr n
                    set x [expr {[::newt::playback::kind $k frame] eq "gnd" ? $i0 - $nv + $q : $i0 + 2 * $nv - $q}]
                    lset rows $n [lsort -integer -unique [concat [lindex $rows $n] $x]]
                }
            }
        }
    }
    return $rows
}

# The sums each driver state plays back, for tables KEYWORDS on axis AX: a dict {STATE COLUMN} ->
# {COUNT TERMS} as ::newt::sample::sum_worst reads it, with pad point q at (q - Vcc/dv) * dv over
# -Vcc..2Vcc of the corner. A ground-relative table reads V = pad, a Vcc-relative one V = Vcc - pad.
proc ::newt::tables::sums {keywords vccs ax} {
    set dv [dict get $ax dv]; set i0 [dict get $ax i0]
    set out {}
    set c -1
    foreach vcc $vccs {
        incr c
        set nv [expr {round($vcc / $dv)}]
        # the two frames share fine points only when Vcc is a whole number of steps
        if {abs($nv * $dv - $vcc) > 1e-9} { error "tables:0: Vcc $vcc V is not on the $dv V grid" }
        if {$nv > $i0} { error "tables:0: Vcc $vcc V is past the axis' [dict get $ax vmax] V" }
        foreach state {off low high} {
            # a state is played back only when one of its own tables is there
            set own [lmap k $keywords {expr {[::newt::playback::kind $k state] eq $state ? $k : [continue]}}]
            if {![llength $own]} continue
            set terms {}
            set t -1
            foreach k $keywords {
                incr t
                if {![::newt::playback::in_state $k $state]} continue
                if {[::newt::playback::kind $k frame] eq "gnd"} {
                    lappend terms [list $t $c [expr {$i0 - $nv}] 1]
                } else {
                    lappend terms [list $t $c [expr {$i0 + 2 * $nv}] -1]
                }
            }
            dict set out [list $state $c] [list [expr {3 * $nv + 1}] $terms]
        }
    }
    return $out
}

# The writer's table from fine table T and the sampler's result RES.
proc ::newt::tables::chosen {t names res} {
    if {[lindex $res 0] ne "ok"} {
        # a miss keeps its table at the limit, for the candidate file (design review V5)
        lassign [chosen $t $names [list ok [lindex $res 4] [lindex $res 2]]] - table
        return [list {*}[lrange $res 0 3] $table]
    }
    set v [dict get $t v]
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
    set text "Vinl and Vinh of $name are its receiver's DC trip levels over the corners\
        (PAD swept up from 0 V, driver off, Y read). Vinl: the least, over typ, min and max, of\
        the pad voltage up to which Y stays within 10 % of VSS; Vinh: the greatest of the pad\
        voltage from which Y stays within 10 % of Vcc. Runs:"
    return [concat [wrap $text 63] $runs]
}

# TEXT in lines of at most WIDTH characters, broken at spaces; a word longer than WIDTH is an error.
proc ::newt::tables::wrap {text width} {
    set lines {}; set line ""
    foreach w [regexp -all -inline {\S+} $text] {
        if {[string length $w] > $width} { error "tables:0: the word '$w' is longer than $width characters" }
        if {$line eq ""} { set line $w; continue }
        if {[string length "$line $w"] > $width} { lappend lines $line; set line $w } else { append line " $w" }
    }
    if {$line ne ""} { lappend lines $line }
    return $lines
}
