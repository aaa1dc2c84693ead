namespace eval ::newt::waveform {
    variable r_fixture 50.0     ;# ohm: R_fixture of both fixtures, and [Ramp]'s R_load
    variable t_ramp 100e-12     ;# s: the input ramp, 0 to Vcc (decks/vt_fixture.sp states it)
    variable t_step 1e-12       ;# s: the fine output step, uniform (the deck linearises on it)
    variable t_stop 2e-9        ;# s: the window from the input edge; every fixture run settles in it
    # s: the deck holds the input still for t_lead before its ramp, and the read drops those rows
    # (checked flat) and counts time from the ramp's start, so t = 0 of every table is the input
    # edge. A ramp that starts at the transient's own t = 0 stalled ngspice 45 at femtosecond
    # steps from the operating point (out33_8ma falling, typ, over 90 s for 0.1 ps of time).
    variable t_lead 10e-12
    variable lead_flat 1e-4     ;# V: how far a node may move before the edge (the operating point holds it)
    variable edges {rise fall}
    variable fixtures {gnd vcc}
}

# The fixture runs of a driver, each edge into each fixture, as named in its vt run. An Input has
# none.
proc ::newt::waveform::analyses {cell} {
    variable edges; variable fixtures
    if {[dict get $cell header Model_type] eq "Input"} { return {} }
    set out {}
    foreach e $edges { foreach f $fixtures { lappend out ${e}_$f } }
    return $out
}

# EDGE and FIXTURE of a fixture run name EDGE_FIXTURE; anything else is an error.
proc ::newt::waveform::parse {name} {
    if {![regexp {^(rise|fall)_(gnd|vcc)$} $name -> e f]} { error "waveform:0: no V-t fixture run $name" }
    return [list $e $f]
}

# V_fixture (V) of FIXTURE at supply VCC.
proc ::newt::waveform::v_fixture {fixture vcc} {
    return [expr {$fixture eq "gnd" ? 0.0 : double($vcc)}]
}

# The fixture rule (doc/vt_method.rst, "Fixtures"): for every driver at every corner, R_fixture =
# r_fixture (50 ohm, [Ramp]'s R_load too) to V_fixture = 0 and to V_fixture = the corner's Vcc.
# Returns {gnd {r OHM vf V} vcc {r OHM vf V}} for CELL at CORNER; the file's tables follow it.
proc ::newt::waveform::fixtures {cell corner} {
    variable r_fixture
    set vcc [::newt::spec::supply $corner [dict get $cell header supply]]
    set out {}
    foreach f {gnd vcc} { dict set out $f [dict create r $r_fixture vf [v_fixture $f $vcc]] }
    return $out
}

# The ramp of EDGE at node NODE (by POLARITY, so the pad makes EDGE), held still for t_lead and
# then taking t_ramp.
proc ::newt::waveform::input_lines {cell edge polarity node} {
    variable t_ramp; variable t_lead
    set h [dict get $cell header]
    set f [dict get $cell file]
    if {![dict exists $h input]} { error "$f:0: [dict get $cell name] has no input to ramp" }
    if {$polarity eq "" && [dict exists $h polarity]} { set polarity [dict get $h polarity] }
    if {$polarity ni {Non-Inverting Inverting}} { error "$f:0: [dict get $cell name] has no Polarity" }
    set up [expr {($edge eq "rise") != ($polarity eq "Inverting")}]
    set t0 [format %.6g $t_lead]
    set t1 [format %.6g [expr {$t_lead + $t_ramp}]]
    set src "va_$node $node 0"
    return [expr {$up ? "$src pwl(0 0 $t0 0 $t1 {vsup_v})" : "$src pwl(0 {vsup_v} $t0 {vsup_v} $t1 0)"}]
}

# the enable held active, where the cell has one
proc ::newt::waveform::enable_lines {cell} {
    set h [dict get $cell header]
    if {![dict exists $h enable]} { return "" }
    set hi [expr {[dict get $h enable_sense] eq "Active-High"}]
    return "ven en 0 [expr {$hi ? {{vsup_v}} : 0}]"
}

# The vt run of a driver at one corner (id CELL/CORNER/vt): each edge into each fixture, R_fixture
# to V_fixture, and each edge into every playback load, all in one transient of the load window.
# Returns the pool's run dict.
proc ::newt::waveform::run_spec {cell corner header netlist {id ""} {polarity ""}} {
    variable r_fixture; variable t_step; variable t_lead; variable edges
    set vcc [::newt::cells::check_supply $cell $corner]
    if {$id eq ""} { set id [dict get $cell name]/[dict get $corner name]/vt }
    set inputs {}; set inst {}; set loads {}; set saves {}; set write {}; set rewrite {}
    foreach e $edges { lappend inputs [input_lines $cell $e $polarity a_$e] }
    set en [enable_lines $cell]
    if {$en ne ""} { lappend inputs $en }
    set outputs {}
    foreach name [analyses $cell] {
        lassign [parse $name] e f
        set p [::newt::vtplay::node $e $f]
        lappend inst [::newt::vtplay::instance $cell $e $f]
        set fx [dict get [fixtures $cell $corner] $f]
        lappend loads "rfix_$name $p fix_$name [format %.6g [dict get $fx r]]" \
            "vfix_$name fix_$name 0 [format %.6g [dict get $fx vf]]"
        lappend saves v($p) i(vfix_$name)
        lappend write "wrdata $name.raw v($p) i(vfix_$name)"
        lappend rewrite "wrdata recheck_$name.raw v($p) i(vfix_$name)"
        dict set outputs $name tran
    }
    set probes {}
    foreach e $edges {
        foreach l $::newt::vtplay::loads {
            lappend inst [::newt::vtplay::instance $cell $e $l]
            lappend loads [::newt::vtplay::load_lines $l [::newt::vtplay::node $e $l] $vcc]
            lappend probes v([::newt::vtplay::probe $e $l])
        }
    }
    lappend saves {*}$probes
    lappend write "wrdata loads.raw [join $probes]"
    lappend rewrite "wrdata recheck_loads.raw [join $probes]"
    dict set outputs loads tran
    # the output pair's gates in every instance, for their spread over the fixtures and loads
    set gates [gate_probes $cell]
    if {[llength $gates]} {
        lappend saves {*}$gates
        lappend write "wrdata gates.raw [join $gates]"
        lappend rewrite "wrdata recheck_gates.raw [join $gates]"
        dict set outputs gates tran
    }
    set text [::newt::deck::fill [file join [::newt::util::root] decks vt_tran.sp] [dict create \
        HEADER "$header\n.param vsup_v=$vcc" NETLIST $netlist SUPPLY {{vsup_v}} \
        INPUTS [join $inputs \n] INSTANCES [join $inst \n] LOADS [join $loads \n] \
        TSTEP [format %.6g $t_step] TSTOP [format %.6g [expr {$::newt::vtplay::t_stop + $t_lead}]] \
        SAVES [join $saves] WRITE [join $write \n] REWRITE [join $rewrite \n]]]
    return [dict create id $id text $text outputs $outputs]
}

# The output pair's gates of CELL (header pullup_gate, pulldown_gate), each as {KEY NODE}; none
# when the header names none.
proc ::newt::waveform::gates {cell} {
    set out {}
    foreach k {pullup_gate pulldown_gate} {
        if {[dict exists $cell header $k]} { lappend out $k [string tolower [dict get $cell header $k]] }
    }
    return $out
}

# The probes of the gates in every instance of the vt deck: the fixtures' and the loads'.
proc ::newt::waveform::gate_probes {cell} {
    variable edges
    set out {}
    foreach {k g} [gates $cell] {
        foreach e $edges {
            foreach l [concat $::newt::waveform::fixtures $::newt::vtplay::loads] { lappend out v(x_${e}_$l.$g) }
        }
    }
    return $out
}

# The spread of each gate's 50 % crossing of Vcc (s) over the fixtures and loads of run ID at
# supply VCC: {KEY {rise S fall S} ...}, KEY pullup_gate or pulldown_gate, for the input's edge.
# A gate that never crosses Vcc/2 on some instance is an error naming it.
proc ::newt::waveform::gate_spread {cell id vcc} {
    variable edges; variable t_stop
    set path [::newt::pool::run_dir $id]/gates.txt
    set probes [gate_probes $cell]
    set tab [from_edge $path $probes $::newt::vtplay::t_stop]
    set t [dict get $tab t]
    set out {}
    foreach {k g} [gates $cell] {
        foreach e $edges {
            set times {}
            foreach l [concat $::newt::waveform::fixtures $::newt::vtplay::loads] {
                set v [dict get $tab v(x_${e}_$l.$g)]
                set sense [expr {[lindex $v end] > [lindex $v 0] ? "rise" : "fall"}]
                lappend times [::newt::vtm::cross $t $v [expr {$vcc / 2.0}] $sense "[::newt::util::rel $path]: $g of x_${e}_$l"]
            }
            dict set out $k $e [expr {[::tcl::mathfunc::max {*}$times] - [::tcl::mathfunc::min {*}$times]}]
        }
    }
    return $out
}

# The fine time axis from the input edge to STOP (default: the fixture window), every t_step.
proc ::newt::waveform::grid {{stop ""}} {
    variable t_step; variable t_stop
    if {$stop eq ""} { set stop $t_stop }
    set n [expr {round($stop / $t_step)}]
    set t {}
    for {set k 0} {$k <= $n} {incr k} { lappend t [expr {$k * $t_step}] }
    return $t
}

# The columns NAMES of a transistor run's table at PATH, from the input edge on: the run's time
# must lie on the uniform grid from 0 to t_lead + STOP (rows past it are not read: the fixture
# runs share the load runs' longer window), and every column must stay within
# lead_flat of its first value over the lead-in (the input is still there, so the circuit is at its
# operating point). Returns {t {s ...} NAME {V ...} ...}, t from 0 (the edge) to STOP (default:
# the fixture window t_stop).
proc ::newt::waveform::from_edge {path names {stop ""}} {
    variable t_step; variable t_stop; variable t_lead; variable lead_flat
    if {$stop eq ""} { set stop $t_stop }
    set nl [expr {round($t_lead / $t_step)}]
    set n [expr {round(($stop + $t_lead) / $t_step) + 1}]
    set tab [::newt::ngspice::read_table $path [concat time $names]]
    set where [::newt::util::rel $path]
    set got [llength [dict get $tab time]]
    if {$got < $n} { error "$where:[expr {$got + 1}]: $got rows, the window needs $n" }
    set k 0
    foreach a [lrange [dict get $tab time] 0 $n-1] {
        if {abs($a - $k * $t_step) > $t_step / 100.0} { error "$where:[expr {$k + 2}]: time $a s where the grid has [expr {$k * $t_step}] s" }
        incr k
    }
    set out [dict create t [grid $stop]]
    foreach nm $names {
        set col [dict get $tab $nm]
        set v0 [lindex $col 0]
        for {set k 1} {$k <= $nl} {incr k} {
            if {abs([lindex $col $k] - $v0) > $lead_flat} {
                error "$where:[expr {$k + 2}]: $nm moves [format %.3g [expr {[lindex $col $k] - $v0}]] V before the input edge"
            }
        }
        dict set out $nm [lrange $col $nl $n-1]
    }
    return $out
}

# One fixture run's table, checked: every row of the uniform grid there, flat before the edge, the
# pad settled in the window, and the edge going the way it should. Returns {t {s ...} v {V ...}},
# t = 0 at the input edge. PATH names the table.
proc ::newt::waveform::read_out {path name vcc} {
    lassign [parse $name] edge fixture
    set where [::newt::util::rel $path]
    set p v([::newt::vtplay::node $edge $fixture])
    set tab [from_edge $path $p]
    set g [dict get $tab t]
    set v [dict get $tab $p]
    set end [::newt::vtm::settled $g $v "$where ($name)"]
    set start [lindex $v 0]
    if {($edge eq "rise" && !($end > $start)) || ($edge eq "fall" && !($end < $start))} {
        error "$where:0: a $edge edge from [format %.4f $start] V to [format %.4f $end] V"
    }
    return [dict create t $g v $v]
}

# The fine waveform of fixture run NAME of the flow's vt run.
proc ::newt::waveform::fine {cell corner name} {
    set id [dict get $cell name]/[dict get $corner name]/vt
    return [read_out [::newt::pool::run_dir $id]/$name.txt $name [::newt::spec::supply $corner [dict get $cell header supply]]]
}

# One waveform table: keyword KW, the fixture's V_fixture at each corner VFS {typ min max}, the
# fine columns COLS (one a corner, NAMES) on the common fine axis T, and the run of each column RUNS.
# Its points are placed greedily by crossing-time error over all columns (vt_points.tcl), within
# LIMIT rows (default: the IBIS 3.2 limit). Returns {ok TABLE} with TABLE as the writer takes it,
# or the greedy's {miss POINTS WORST T_AT_WORST}: a table over the limit is not written.
proc ::newt::waveform::table {kw vfs t cols names runs {limit ""}} {
    variable r_fixture
    set res [::newt::vtp::greedy $t $cols "" "" $limit]
    if {[lindex $res 0] ne "ok"} { return $res }
    set idx [lindex $res 1]
    set tab [dict create keyword $kw r_fixture $r_fixture \
        v_fixture [lindex $vfs 0] v_fixture_min [lindex $vfs 1] v_fixture_max [lindex $vfs 2] \
        runs $runs t [lmap i $idx {lindex $t $i}] v {}]
    foreach n $names col $cols { dict set tab v $n [lmap i $idx {lindex $col $i}] }
    return [list ok $tab]
}

# The waveform tables and [Ramp] of a driver, from its kept runs. Returns {waveforms {TABLE ...}
# ramp RAMP misses {{cell C table K points P worst R at T} ...}}; a table the greedy placement
# can't meet within the IBIS 3.2 row limit is not written and stands among the misses.
proc ::newt::waveform::model {cell spec} {
    set corners [::newt::spec::corners $spec]
    set names [lmap c $corners {dict get $c name}]
    set param [dict get $cell header supply]
    set out {}; set misses {}
    foreach edge {rise fall} kw {{Rising Waveform} {Falling Waveform}} {
        foreach fixture {gnd vcc} {
            set a ${edge}_$fixture
            set cols {}; set runs {}
            foreach c $corners {
                set w [fine $cell $c $a]
                set t [dict get $w t]
                lappend cols [dict get $w v]
                dict set runs [dict get $c name] [dict get $cell name]/[dict get $c name]/vt:$a
            }
            set vfs [lmap c $corners {dict get [fixtures $cell $c] $fixture vf}]
            set res [table $kw $vfs $t $cols $names $runs]
            if {[lindex $res 0] ne "ok"} {
                lappend misses [dict create cell [dict get $cell name] table "$kw $fixture" \
                    points [lindex $res 1] worst [lindex $res 2] at [lindex $res 3]]
                continue
            }
            lappend out [lindex $res 1]
        }
    }
    return [dict create waveforms $out ramp [ramp $cell $spec] misses $misses]
}

# [Ramp] of a driver (architecture part 7.4): dV is 60 % of the settled swing (20 % to 80 %) and
# dt the 20-80 % time, the rising edge into R_load to ground and the falling edge into R_load to
# Vcc (each edge pulls away from its load's rail, as IBIS's [Ramp] load is placed), from the same
# fine runs as the waveform tables.
proc ::newt::waveform::ramp {cell spec} {
    variable r_fixture; variable t_ramp
    set r [dict create r_load $r_fixture runs {r {} f {}}]
    foreach edge {rise fall} fixture {gnd vcc} k {r f} {
        set dv {}; set dt {}
        foreach c [::newt::spec::corners $spec] {
            set id [dict get $cell name]/[dict get $c name]/vt:${edge}_$fixture
            set w [fine $cell $c ${edge}_$fixture]
            set e [::newt::vtm::edge [dict get $w t] [dict get $w v] $edge [expr {$t_ramp / 2}] $id]
            lappend dv [expr {0.6 * [dict get $e swing]}]
            lappend dt [dict get $e slew]
            dict set r runs $k [dict get $c name] $id
        }
        dict set r dv_$k $dv
        dict set r dt_$k $dt
    }
    return $r
}
