namespace eval ::newt::vtplay {
    # The loads: none is a fixture (50 ohm to 0 or to Vcc). 10 pF, 100 ohm to Vcc/2, the short
    # line, 200 ohm to Vcc/2, 1 kohm in parallel with 1 pF to ground, 50 ohm to Vcc/2, 150 ohm to
    # ground, and a matched 50 ohm line of 300 ps ending in 50 ohm to Vcc/2.
    variable loads {c10p r100 tline r200 r1k r50 r150g line300}
    # the lines: impedance (ohm), delay (s), LC sections, end capacitance (F), end resistance to
    # Vcc/2 (ohm, 0 for none)
    variable line {z0 50.0 td 50e-12 sections 20 cend 10e-12 rend 0}
    variable line300 {z0 50.0 td 300e-12 sections 150 cend 0 rend 50.0}
    # The least swing of a load as a share of Vcc, checked on every run (design review R8). The
    # loads of 50 ohm to Vcc/2 get none, because the requirement names them and a 4 mA driver
    # swings 30 to 38 % of Vcc there; their crossings are held by the conditioning check alone.
    variable swing_share {c10p 0.4 r100 0.4 tline 0.4 r200 0.4 r1k 0.4 r50 0 r150g 0.4 line300 0}
    variable t_step 1e-12     ;# s: output step of both sides, uniform (linearised)
    variable t_stop 10e-9     ;# s: the window; 10 pF behind the weakest driver settles inside it
}

# The SPICE lines of LOAD on node NODE at supply VCC (V). The resistors to Vcc/2 end on their own
# Vcc/2 source. The lines are built of LC sections, because ngspice's lossless line cut the step to
# 1e-24 s in bidir18's runs (at 50 ps at typ and max, at 300 ps at typ). The short line has 20
# sections (each 0.125 nH and 0.05 pF, a cutoff near 127 GHz), the 300 ps line 150 (each 0.1 nH and
# 0.04 pF, near 159 GHz): at 60 sections its far end rang 15 % past the settled level on
# out18_8ma's 10 ps edges, at 150 sections 7 %.
proc ::newt::vtplay::load_lines {load node vcc} {
    set half [format %.6g [expr {$vcc / 2.0}]]
    switch -- $load {
        c10p    { return "cl_$node $node 0 10p" }
        r100    { return "rl_$node $node h_$node 100\nvh_$node h_$node 0 $half" }
        r200    { return "rl_$node $node h_$node 200\nvh_$node h_$node 0 $half" }
        r50     { return "rl_$node $node h_$node 50\nvh_$node h_$node 0 $half" }
        r1k     { return "rl_$node $node 0 1k\ncl_$node $node 0 1p" }
        r150g   { return "rl_$node $node 0 150" }
        tline   { return [Line $::newt::vtplay::line $node $half] }
        line300 { return [Line $::newt::vtplay::line300 $node $half] }
    }
    error "vt_playback:0: no load $load ([join $::newt::vtplay::loads {, }])"
}

# The LC sections of line LINE (a dict as the namespace's line) from NODE to its far end f_NODE,
# ended there by its capacitance to ground and its resistance to HALF (V).
proc ::newt::vtplay::Line {line node half} {
    dict with line {}
    set l [expr {$z0 * $td / $sections}]; set c [expr {$td / $z0 / $sections}]
    set out {}; set a $node
    for {set k 1} {$k <= $sections} {incr k} {
        set b [expr {$k == $sections ? "f_$node" : "s${k}_$node"}]
        lappend out "ls${k}_$node $a $b [format %.6g $l]" "cs${k}_$node $b 0 [format %.6g $c]"
        set a $b
    }
    if {$cend > 0} { lappend out "cf_$node f_$node 0 [format %.6g $cend]" }
    if {$rend > 0} { lappend out "rf_$node f_$node hf_$node [format %.6g $rend]" "vhf_$node hf_$node 0 $half" }
    return [join $out \n]
}

# The settled level of LOAD held by a linear driver, a resistance RON (ohm) to the level LEVEL (V),
# for the levels a test works by hand (R8): a resistor R to Vcc/2 settles at
# Vcc/2 + (LEVEL - Vcc/2) * R / (R + RON), the matched line at its end resistor's level, a resistor
# R to ground at LEVEL * R / (R + RON); the capacitor and the short line's far end at LEVEL.
proc ::newt::vtplay::level {load vcc level ron} {
    set half [expr {$vcc / 2.0}]
    switch -- $load {
        r50 - line300 { return [expr {$half + ($level - $half) * 50.0 / (50.0 + $ron)}] }
        r100  { return [expr {$half + ($level - $half) * 100.0 / (100.0 + $ron)}] }
        r200  { return [expr {$half + ($level - $half) * 200.0 / (200.0 + $ron)}] }
        r150g { return [expr {$level * 150.0 / (150.0 + $ron)}] }
        r1k   { return [expr {$level * 1000.0 / (1000.0 + $ron)}] }
        c10p - tline { return [expr {double($level)}] }
    }
    error "vt_playback:0: no load $load ([join $::newt::vtplay::loads {, }])"
}

# The node of edge E and load L (the pad), and the node its figures are read at: the pad, but for
# the line its far end, where a receiver sits (the pad of a line's near end steps to a plateau
# for a round trip, and its 50 % crossing would time the plateau, not the driver).
proc ::newt::vtplay::node {e l} { return p_${e}_$l }
proc ::newt::vtplay::probe {e l} { return [expr {$l in {tline line300} ? "f_p_${e}_$l" : "p_${e}_$l"}] }

# The instance of CELL for edge E driving load L: deck::instance's line with its input on a_E,
# its pad on the load's node, its receiver (if any) on its own node.
proc ::newt::vtplay::instance {cell e l} {
    set line [::newt::deck::instance $cell]
    set out {}
    foreach tok [lrange $line 1 end-1] {
        switch -- $tok {
            pad { lappend out [node $e $l] }
            a   { lappend out a_$e }
            y   { lappend out y_${e}_$l }
            default { lappend out $tok }
        }
    }
    return "x_${e}_$l [join $out] [lindex $line end]"
}

# The transistor side of the loads: the loads table of vt run ID (the flow's CELL/CORNER/vt, or a
# bench's own).
proc ::newt::vtplay::read_transistor {id} {
    return [Read [::newt::pool::run_dir $id]/loads.txt 1]
}

# The table of a run at PATH as {rise {LOAD {t v}} ...}, t = 0 at the input edge. A transistor run
# (LEAD 1) holds its input still before the edge (waveform::from_edge drops those rows, checked
# flat); the IBIS side starts at the edge.
proc ::newt::vtplay::Read {path lead {edges {rise fall}}} {
    variable loads; variable t_step; variable t_stop
    set saves {}
    foreach e $edges { foreach l $loads { lappend saves v([probe $e $l]) } }
    if {$lead} {
        set tab [::newt::waveform::from_edge $path $saves $t_stop]
    } else {
        set n [expr {round($t_stop / $t_step) + 1}]
        set tab [::newt::ngspice::read_table $path [concat time $saves] $n]
        set k 0
        foreach a [dict get $tab time] {
            if {abs($a - $k * $t_step) > $t_step / 100.0} {
                error "[::newt::util::rel $path]:[expr {$k + 2}]: time $a s off the uniform grid"
            }
            incr k
        }
        dict set tab t [dict get $tab time]
    }
    set out {}
    foreach e $edges {
        foreach l $loads { dict set out $e $l [dict create t [dict get $tab t] v [dict get $tab v([probe $e $l])]] }
    }
    return $out
}

# The column index of corner CN in the file.
proc ::newt::vtplay::col {cn} {
    set k [lsearch -exact {typ min max} $cn]
    if {$k < 0} { error "vt_playback:0: no IBIS column for corner $cn (typ, min, max)" }
    return $k
}

# C_comp of MODEL at corner CN as a simulator pairs the columns: the slow-weak corner (min) takes
# the greatest capacitance, which IBIS puts in the max column, and the fast-strong corner the least.
proc ::newt::vtplay::ccomp {model cn} {
    col $cn
    set k [dict get {typ 0 min 2 max 1} $cn]
    set c [lindex [dict get $model c_comp] $k]
    if {$c eq "NA"} { error "vt_playback:0: C_comp of model [dict get $model name] is NA in the column corner $cn takes" }
    return $c
}

# The waveform table of MODEL for EDGE (rise, fall) whose V_fixture at corner CN is VF (0 or Vcc),
# as {r OHM vf V t {...} v {...}} at that column; IBS names the file in errors.
proc ::newt::vtplay::fixture {model edge cn vf ibs} {
    set kw [expr {$edge eq "rise" ? "Rising Waveform" : "Falling Waveform"}]
    set key [lindex {v_fixture v_fixture_min v_fixture_max} [col $cn]]
    set found {}
    if {[dict exists $model waveforms]} {
        foreach w [dict get $model waveforms] {
            if {[dict get $w keyword] eq $kw && [::newt::bench::same [dict get $w $key] $vf]} { lappend found $w }
        }
    }
    if {[llength $found] != 1} {
        error "$ibs:[::newt::ibis::table_line $ibs [dict get $model name] Model]: model [dict get $model name]\
            has [llength $found] \[$kw\] tables with $key = $vf V; the playback needs one"
    }
    set w [lindex $found 0]
    set v [dict get $w v $cn]
    if {"NA" in $v} {
        error "$ibs:[::newt::ibis::table_line $ibs [dict get $model name] $kw]: \[$kw\] ($key = $vf V) of model\
            [dict get $model name] has NA in its $cn column"
    }
    return [dict create r [dict get $w r_fixture] vf $vf t [dict get $w t] v $v]
}

# Ku(t), Kd(t) of EDGE at corner CN from the file: the two fixtures' tables, solved at every time
# point of either table (kukd.tcl). Returns {t ku kd}.
proc ::newt::vtplay::coefficients {model edge cn vcc ibs} {
    set f1 [fixture $model $edge $cn 0.0 $ibs]
    set f2 [fixture $model $edge $cn $vcc $ibs]
    set times [lsort -real -unique [concat [dict get $f1 t] [dict get $f2 t]]]
    set cc [ccomp $model $cn]
    return [::newt::kukd::solve $model $cn $vcc $cc $f1 $f2 $times]
}

# The .subckt of the IBIS driver of EDGE: ports pad vcc gret.
proc ::newt::vtplay::driver {model edge cn vcc k} {
    set name ibis_$edge
    set L [list ".subckt $name pad vcc gret"]
    lappend L "vku ku 0 pwl([::newt::playback::pwl_pairs [dict get $k t] [dict get $k ku]])"
    lappend L "vkd kd 0 pwl([::newt::playback::pwl_pairs [dict get $k t] [dict get $k kd]])"
    foreach t [dict get $model tables] {
        set kw [dict get $t keyword]
        set pairs [::newt::playback::pwl_pairs [dict get $t v] [dict get $t i $cn]]
        switch -- $kw {
            Pullup        { lappend L "bpu pad vcc I = V(ku) * pwl(V(vcc)-V(pad), $pairs)" }
            Pulldown      { lappend L "bpd pad gret I = V(kd) * pwl(V(pad), $pairs)" }
            {GND Clamp}   { lappend L "bgc pad gret I = pwl(V(pad), $pairs)" }
            {POWER Clamp} { lappend L "bpc pad vcc I = pwl(V(vcc)-V(pad), $pairs)" }
        }
    }
    lappend L "cc pad gret [format %.9e [ccomp $model $cn]]" ".ends $name"
    return [join $L \n]
}

# The IBIS side's deck at corner CN: EDGES into every load, the driver built from MODEL (read
# from the file IBS). Fails where the model can't give its coefficients (kukd.tcl).
proc ::newt::vtplay::ibis_deck {model cn vcc ibs edges} {
    variable loads; variable t_step; variable t_stop
    if {![llength $edges]} { error "vt_playback:0: model [dict get $model name]: no edge to play at $cn" }
    set drv {}; set inst {}; set lds {}; set saves {}
    foreach e $edges {
        lappend drv [driver $model $e $cn $vcc [coefficients $model $e $cn $vcc $ibs]]
        foreach l $loads {
            lappend inst "x_${e}_$l [node $e $l] vcc gret ibis_$e"
            lappend lds [load_lines $l [node $e $l] $vcc]
            lappend saves v([probe $e $l])
        }
    }
    return [::newt::deck::fill [file join [::newt::util::root] decks vt_playback.sp] [dict create \
        SUPPLY [format %.6g $vcc] DRIVERS [join $drv \n] INSTANCES [join $inst \n] LOADS [join $lds \n] \
        TSTEP [format %.6g $t_step] TSTOP [format %.6g $t_stop] SAVES [join $saves]]]
}

# The IBIS sides of several models through the pool: ITEMS is a list of {KEY MODEL CN VCC EDGES},
# each run under the id PREFIX/MODEL/CN/NAME. Returns a dict KEY -> the side's table as Read gives
# it, or {error MESSAGE} where the file's model can't be played (its coefficients near-singular,
# its tables missing, or its deck failing in ngspice). That is the model failing its figures, not
# the bench: compare puts the message into every result's note and fails them. The message names
# the deck and its log line, not ngspice's words, because signoff voids a bench whose output
# quotes an ngspice error, and this one is the model's.
proc ::newt::vtplay::ibis_batch {items prefix name ibs} {
    set out {}; set runs {}; set todo {}
    foreach it $items {
        lassign $it key model cn vcc edges
        set id [join [concat $prefix [list [dict get $model name] $cn $name]] /]
        if {[catch {ibis_deck $model $cn $vcc $ibs $edges} text]} {
            dict set out $key [dict create error $text]
            continue
        }
        lappend runs [dict create id $id text $text outputs {loads tran}]
        lappend todo [list $key $id $edges]
    }
    set st [::newt::pool::run_many $runs]
    foreach t $todo {
        lassign $t key id edges
        set err [dict get $st $id]
        if {$err eq "" && [catch {Read [::newt::pool::run_dir $id]/loads.txt 0 $edges} res]} { set err $res }
        if {$err ne ""} {
            regsub {ngspice: .*\(log line (\d+)\)$} $err {ngspice stopped the run (its log line \1)} err
            dict set out $key [dict create error $err]
        } else {
            dict set out $key $res
        }
    }
    return $out
}

# The figures of one driver at one corner: for each edge and load, the transistor's and the
# model's delay and slew and their ratios. The transistor side is the reference: a load it never
# takes across its thresholds, or that keeps a swing under its swing_share of Vcc, is an error naming
# the load. The IBIS side is what is judged: an edge it never makes within the window (never
# crossing its own 50 % level, or ending on the wrong side of its start) has a delay longer than
# the window, so its ratios are set to the least error that implies, (window - t_in - delay_net) /
# allowance and the same from the last slew crossing, at least 2 (a shorter window is an error),
# and its note says so; never a delay of 0. Each load's conditioning (vtm::conditioned) is kept.
# The same holds for every edge when IBIS is {error MESSAGE}: the model could not be played.
# Returns a list of dicts {cell corner edge load delay_net delay_ibis slew_net slew_ibis
# delay_ratio slew_ratio swing note}, the IBIS figures "" where the edge was never made.
proc ::newt::vtplay::compare {name cn vcc net ibis t_in {edges {rise fall}}} {
    variable loads; variable swing_share; variable t_stop
    set out {}
    foreach e $edges {
        foreach l $loads {
            set what "$name $cn $e into $l"
            set a [dict get $net $e $l]
            set en [::newt::vtm::edge [dict get $a t] [dict get $a v] $e $t_in "$what (transistor)"]
            set floor [dict get $swing_share $l]
            if {$floor > 0} { ::newt::vtm::check_swing [dict get $en lo] [dict get $en hi] $vcc $floor "$what (transistor)" }
            set cond [::newt::vtm::conditioned [dict get $a t] [dict get $a v] $e $t_in $en "$what (transistor)"]
            # a miss reads at least 2 (design review V3): the window reaches two allowances past
            # each transistor crossing
            set bound [expr {($t_stop - $t_in - [dict get $en delay]) / [::newt::vtm::allow [dict get $en delay]]}]
            set sbound [expr {($t_stop - [dict get $en t80]) / [::newt::vtm::allow [dict get $en slew]]}]
            if {$e eq "fall"} { set sbound [expr {($t_stop - [dict get $en t20]) / [::newt::vtm::allow [dict get $en slew]]}] }
            if {min($bound, $sbound) < 2} {
                error "$what (transistor): the window ends [format %.3g [expr {min($bound, $sbound)}]] allowances past its\
                    last crossing, fewer than 2"
            }
            set r [dict create cell $name corner $cn edge $e load $l \
                move [dict get $cond move] apart [dict get $cond apart] conditioning [dict get $cond conditioning] \
                delay_net [dict get $en delay] slew_net [dict get $en slew] \
                swing [expr {abs([dict get $en hi] - [dict get $en lo]) / $vcc}] note ""]
            # IBIS is {error MESSAGE} when the model could not be played at all (its coefficients
            # near-singular, or its deck failing in ngspice): every edge is then never made.
            if {[dict exists $ibis error]} {
                set em "[dict get $ibis error]"; set failed 1
            } else {
                # the transistor side's levels time both sides (architecture part 7.5): an IBIS edge
                # that settles elsewhere shows in its crossing times
                set b [dict get $ibis $e $l]
                set failed [catch {::newt::vtm::times [dict get $b t] [dict get $b v] $e $t_in \
                    [dict get $en lo] [dict get $en hi] "$what (IBIS)"} em]
            }
            if {$failed} {
                dict set r delay_ibis ""; dict set r slew_ibis ""
                dict set r delay_ratio $bound; dict set r slew_ratio $sbound
                dict set r note "never crosses the transistor side's levels within the window: $em"
            } else {
                dict set r delay_ibis [dict get $em delay]; dict set r slew_ibis [dict get $em slew]
                dict set r delay_ratio [::newt::vtm::ratio [dict get $em delay] [dict get $en delay]]
                dict set r slew_ratio [::newt::vtm::ratio [dict get $em slew] [dict get $en slew]]
            }
            lappend out $r
        }
    }
    return $out
}

# The edges of MODEL whose two waveform tables (one a fixture) the file holds with data in corner
# CN's column: the edges the playback can build at that corner.
proc ::newt::vtplay::edges_present {model cn} {
    set out {}
    foreach e {rise fall} kw {{Rising Waveform} {Falling Waveform}} {
        set n 0
        if {[dict exists $model waveforms]} {
            foreach w [dict get $model waveforms] {
                if {[dict get $w keyword] eq $kw && "NA" ni [dict get $w v $cn]} { incr n }
            }
        }
        if {$n == 2} { lappend out $e }
    }
    return $out
}

# The flow's judge of the V-t tables before the file is written (architecture parts 7.5 and 9):
# each driver of DRIVERS, a list of {CELL MODEL} with MODEL as read back from a candidate file IBS,
# played back at every corner against the kept transistor runs on the loads
# (build/runs/CELL/CORNER/vt_load); the IBIS sides run side by side. An edge whose worst delay or
# slew ratio at a corner is over 1 misses there. Returns {results {...} misses {{cell C edge E
# corner N delay R slew R at LOAD} ...}}.
proc ::newt::vtplay::judge {drivers corners ibs} {
    set items {}; set plan {}
    foreach d $drivers {
        lassign $d cell model
        foreach c $corners {
            set cn [dict get $c name]
            set edges [edges_present $model $cn]
            if {![llength $edges]} continue
            set vcc [::newt::spec::supply $c [dict get $cell header supply]]
            lappend items [list [dict get $cell name]/$cn $model $cn $vcc $edges]
            lappend plan [list [dict get $cell name] $cn $vcc $edges]
        }
    }
    set sides [ibis_batch $items {} vt_judge $ibs]
    set results {}; set misses {}
    foreach p $plan {
        lassign $p name cn vcc edges
        set net [read_transistor $name/$cn/vt]
        set rs [compare $name $cn $vcc $net [dict get $sides $name/$cn] [expr {$::newt::waveform::t_ramp / 2.0}] $edges]
        lappend results {*}$rs
        foreach e $edges {
            set mine [lmap r $rs {expr {[dict get $r edge] eq $e ? $r : [continue]}}]
            set d [worst $mine delay_ratio]; set s [worst $mine slew_ratio]
            if {[lindex $d 0] > 1 || [lindex $s 0] > 1} {
                set at [expr {[lindex $d 0] > [lindex $s 0] ? [lindex $d 4] : [lindex $s 4]}]
                lappend misses [dict create cell $name edge $e corner $cn delay [lindex $d 0] slew [lindex $s 0] at $at]
            }
        }
    }
    return [dict create results $results misses $misses]
}

# MODEL without what MISSES (judge's) name: an edge that misses at typ loses both its tables; one
# that misses only at min or max keeps them with that column NA (IBIS allows NA there).
proc ::newt::vtplay::drop {model misses} {
    if {![dict exists $model waveforms]} { return $model }
    set ws [dict get $model waveforms]
    foreach m $misses {
        if {[dict get $m cell] ne [dict get $model name]} continue
        set kw [expr {[dict get $m edge] eq "rise" ? "Rising Waveform" : "Falling Waveform"}]
        set cn [dict get $m corner]
        set out {}
        foreach w $ws {
            if {[dict get $w keyword] ne $kw} { lappend out $w; continue }
            if {$cn eq "typ"} continue
            dict set w v $cn [lrepeat [llength [dict get $w t]] NA]
            lappend out $w
        }
        set ws $out
    }
    if {[llength $ws]} { dict set model waveforms $ws } else { dict unset model waveforms }
    return $model
}

# The worst of RESULTS (compare's dicts) by KEY (delay_ratio or slew_ratio): {ratio cell corner edge
# load}, the first of equal ones; no results is an error (vt_measure's one worst pick).
proc ::newt::vtplay::worst {results key} {
    return [::newt::vtm::worst [lmap r $results {
        list [dict get $r $key] [dict get $r cell] [dict get $r corner] [dict get $r edge] [dict get $r load]
    }]]
}

# The pad voltage (V) where MODEL's tables of driver STATE (low: [Pulldown], high: [Pullup], with
# the clamps), column CN at supply VCC, meet the load line of R_fixture R (ohm) to V_fixture VF (V):
# the current into the buffer equals (VF - V) / R. The tables are linear between rows, in the pad
# frame too, so the root is found exactly on the segment where the difference changes sign, over
# -Vcc..2Vcc; none, or more than one, is an error naming WHAT.
proc ::newt::vtplay::load_point {model state cn vcc r vf what} {
    set driver [expr {$state eq "low" ? "Pulldown" : "Pullup"}]
    set kinds [list $driver {GND Clamp} {POWER Clamp}]
    set pads [list [expr {-$vcc}] [expr {2.0 * $vcc}]]
    foreach k $kinds {
        set col [::newt::kukd::column $model $k $cn]
        if {![llength $col]} continue
        foreach x [lindex $col 0] {
            lappend pads [expr {$k in {Pulldown {GND Clamp}} ? $x : $vcc - $x}]
        }
    }
    set pads [lsort -real -unique [lmap p $pads {expr {$p >= -$vcc && $p <= 2.0 * $vcc ? $p : [continue]}}]]
    set f [lmap p $pads {
        set i 0.0
        foreach k $kinds {
            set x [expr {$k in {Pulldown {GND Clamp}} ? $p : $vcc - $p}]
            set i [expr {$i + [::newt::kukd::iv $model $k $cn $x]}]
        }
        expr {$i - ($vf - $p) / $r}
    }]
    set roots {}
    foreach a [lrange $pads 0 end-1] b [lrange $pads 1 end] fa [lrange $f 0 end-1] fb [lrange $f 1 end] {
        if {$fa == 0} { lappend roots $a; continue }
        if {($fa < 0 && $fb > 0) || ($fa > 0 && $fb < 0)} { lappend roots [expr {$a + ($b - $a) * $fa / ($fa - $fb)}] }
    }
    if {[lindex $f end] == 0} { lappend roots [lindex $pads end] }
    if {[llength $roots] != 1} {
        error "$what: the $state state's tables meet the load line of [format %g $r] ohm to [format %g $vf] V\
            [llength $roots] times over -Vcc..2Vcc"
    }
    return [lindex $roots 0]
}

# How far the settled ends of MODEL's waveform table W (as the reader gives it) lie from the I-V
# tables' load line into W's fixture at corner CN (architecture part 7.5): a rising edge starts at
# the low state's point and ends at the high state's, a falling edge the other way. Returns the
# larger distance as a share of Vcc, and the two ends: {share start_V start_table_V end_V end_table_V}.
proc ::newt::vtplay::end_points {model w cn vcc} {
    set key [lindex {v_fixture v_fixture_min v_fixture_max} [col $cn]]
    set r [dict get $w r_fixture]; set vf [dict get $w $key]
    set v [dict get $w v $cn]
    set rise [expr {[dict get $w keyword] eq "Rising Waveform"}]
    set what "model [dict get $model name] \[[dict get $w keyword]\] into [format %g $r] ohm to [format %g $vf] V at $cn"
    set a [load_point $model [expr {$rise ? "low" : "high"}] $cn $vcc $r $vf $what]
    set b [load_point $model [expr {$rise ? "high" : "low"}] $cn $vcc $r $vf $what]
    set share [expr {max(abs([lindex $v 0] - $a), abs([lindex $v end] - $b)) / $vcc}]
    return [list $share [lindex $v 0] $a [lindex $v end] $b]
}

# How far (V) the nearest row of each I-V table of driver STATE of MODEL (the driver table and the
# clamps) lies from pad voltage P, in the table's own frame at supply VCC, column CN: the largest
# over the tables, so the end-point check reads rows, not the sampler's interpolation (design
# review R18).
proc ::newt::vtplay::row_gap {model state cn vcc p} {
    set driver [expr {$state eq "low" ? "Pulldown" : "Pullup"}]
    set gap 0.0
    foreach k [list $driver {GND Clamp} {POWER Clamp}] {
        set col [::newt::kukd::column $model $k $cn]
        if {![llength $col]} continue
        set x [expr {$k in {Pulldown {GND Clamp}} ? $p : $vcc - $p}]
        set near [::tcl::mathfunc::min {*}[lmap r [lindex $col 0] {expr {abs($r - $x)}}]]
        set gap [expr {max($gap, $near)}]
    }
    return $gap
}
