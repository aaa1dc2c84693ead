namespace eval ::newt::report {}

proc ::newt::report::iv {results misses strength cells corners path} {
    set md "# I-V tables: playback at unseen points\n\n"
    append md "Made by `make` (bin/newt-clamp playback and report) from build/ibis/newt_io.ibs, read back\n"
    append md "through lib/newt/ibis_read.tcl. Each driver state's tables are summed as a simulator sums them\n"
    append md "and played back over the corner's unseen points, the fine grid shifted by half a step over\n"
    append md "-Vcc..2Vcc, against the same points of the netlist (run CELL/CORNER/iv, tables points_STATE).\n"
    append md "Ratio: |I_model - I_netlist| / max(5 % of |I_netlist|, 1 uA). A driver table's figure is its\n"
    append md "state's sum; a clamp table's is the off state's sum, and its split that table alone against\n"
    append md "its own clamp path. Bias is in the table's own frame (Vcc-relative tables: V = Vcc - V(pad)).\n\n"
    append md "| model | table | corner | rows | points | worst ratio | at V (V) | split ratio | column run | playback runs |\n"
    append md "|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $results {
        set split [expr {[dict exists $r split] ? [format %.3f [dict get $r split]] : "-"}]
        append md [format "| %s | \[%s\] | %s | %d | %d | %.3f | %.4f | %s | %s | %s |\n" \
            [dict get $r cell] [dict get $r table] [dict get $r corner] [dict get $r rows] \
            [dict get $r points] [dict get $r worst] [dict get $r at] $split \
            [dict get $r column] [join [dict get $r runs] ", "]]
    }

    # histograms
    set classes {}
    foreach r $results {
        set k [dict get $r table]
        switch -- $k {
            Pulldown - Pullup { dict lappend classes "\[$k\], its state summed" [dict get $r hist] }
            {GND Clamp} {
                dict lappend classes "\[GND Clamp\] + \[POWER Clamp\], off state summed" [dict get $r hist]
                dict lappend classes "\[GND Clamp\] alone, against its path" [dict get $r split_hist]
            }
            {POWER Clamp} { dict lappend classes "\[POWER Clamp\] alone, against its path" [dict get $r split_hist] }
        }
    }
    append md "\n## Error ratio over every point judged\n\n"
    append md [Histograms $classes "table class"]
    set rows {}
    foreach r $results {
        foreach m [dict get $r misses] { lappend rows [list [dict get $r cell] [dict get $r corner] "\[[dict get $r table]\]" {*}$m] }
        if {[dict exists $r split_misses]} {
            foreach m [dict get $r split_misses] { lappend rows [list [dict get $r cell] [dict get $r corner] "\[[dict get $r table]\] alone" {*}$m] }
        }
    }
    append md "\n## Points over their allowance\n\n"
    if {![llength $rows]} {
        append md "None.\n"
    } else {
        append md "| model | corner | table | at V (V) | ratio |\n|---|---|---|---|---|\n"
        foreach row $rows { append md [format "| %s | %s | %s | %.4f | %.3f |\n" {*}$row] }
    }

    append md "\n## Tables left out\n\n"
    if {![llength $misses]} {
        append md "None: every table met half its allowance at every fine point in 100 points or fewer.\n"
    } else {
        append md "| model | table | points tried | worst ratio on the fine sweep | at V (V) |\n|---|---|---|---|---|\n"
        foreach m $misses {
            append md [format "| %s | \[%s\] | %d | %.3f | %.4f |\n" [dict get $m cell] [dict get $m table] \
                [dict get $m points] [dict get $m worst] [dict get $m at]]
        }
    }
    append md "\n## Strength (pulldown current at 0.4 V, typ, from the fine sweep)\n\n"
    append md "| model | I at 0.4 V (mA) | nominal (mA) | share of nominal | run |\n|---|---|---|---|---|\n"
    foreach s $strength {
        append md [format "| %s | %.3f | %.3f | %.3f | %s |\n" [dict get $s cell] [expr {[dict get $s i] * 1e3}] \
            [expr {[dict get $s nominal] * 1e3}] [expr {[dict get $s i] / [dict get $s nominal]}] [dict get $s run]]
    }
    append md "\n## Extrapolation of the kit's models\n\n"
    append md [extrapolation $cells $corners]
    ::newt::util::write_atomic $path $md
}

# A markdown table of histograms: CLASSES is a dict label -> list of histograms (counts in the bins
# of ::newt::playback::histogram), summed a label.
proc ::newt::report::Histograms {classes what} {
    set bins $::newt::playback::bins
    set head "| $what |"
    for {set k 0} {$k < $bins - 1} {incr k} { append head [format " %.1f-%.1f |" [expr {$k / 10.0}] [expr {($k + 1) / 10.0}]] }
    append head " over 1 | points |\n|---|[string repeat ---| $bins]---|\n"
    set md $head
    dict for {label hs} $classes {
        set sum [lrepeat $bins 0]
        foreach h $hs {
            if {[llength $h] != $bins} { error "report:0: a histogram of [llength $h] bins, not $bins" }
            set sum [lmap a $sum b $h {expr {$a + $b}}]
        }
        append md "| $label | [join $sum { | }] | [tcl::mathop::+ {*}$sum] |\n"
    }
    return $md
}

# The rating of a kit device by its name (SKY130 PDK, sky130_fd_pr device models: the name carries
# the voltage class): {what V ...}, or {} for a device whose name gives none.
proc ::newt::report::rating {model} {
    set m [string tolower $model]
    if {[regexp {_g(\d+)v(\d+)d(\d+)v(\d+)} $m -> g1 g2 d1 d2]} {
        return [list gate [expr {$g1 + $g2 / 10.0}] drain [expr {$d1 + $d2 / 10.0}]]
    }
    if {[regexp {__(?:n|p)fet_(\d+)v(\d+)} $m -> a b]} { return [list device [expr {$a + $b / 10.0}]] }
    if {[regexp {__diode_\w+?_(\d+)v(\d+)} $m -> a b]} { return [list junction [expr {$a + $b / 10.0}]] }
    return {}
}

# The statement of which sweeps and temperatures lie outside what the kit's models were made for:
# the pad sweep puts up to 2 vmax between the pad and a rail (pad at 2 vmax against VSS, or at
# -vmax against a supply at vmax), against the least rating of the cell's kit devices; and every
# corner's temperature against -40..125 C.
proc ::newt::report::extrapolation {cells corners} {
    set md "The I-V sweeps put up to 2 vmax between the pad and a rail. Where that is beyond a\n"
    append md "device's rated voltage, which the SKY130 PDK's sky130_fd_pr device models carry in each\n"
    append md "device's name (01v8: 1.8 V; g5v0d10v5: gate 5.0 V, drain 10.5 V; 05v5: 5.5 V), the table\n"
    append md "there is extrapolation of the kit's models, as is any temperature outside -40 to 125 C.\n\n"
    append md "| model | vmax (V) | pad to rail (V) | device | rating | beyond it |\n|---|---|---|---|---|---|\n"
    foreach cell $cells {
        set vmax [dict get $cell header vmax]
        set span [expr {2.0 * $vmax}]
        set seen {}
        dict for {e d} [dict get $cell elements] {
            set model [dict get $d model]
            if {$model in $seen} continue
            lappend seen $model
            set r [rating $model]
            if {![llength $r]} continue
            set words {}; set beyond {}
            foreach {what v} $r {
                lappend words "$what [format %.1f $v] V"
                # the drain rating bounds the pad against either rail; the gate's too, with the gate at a rail
                if {$span > $v} { lappend beyond $what }
            }
            append md [format "| %s | %.2f | %.2f | %s | %s | %s |\n" [dict get $cell name] $vmax $span $model \
                [join $words ", "] [expr {[llength $beyond] ? "yes ([join $beyond {, }])" : "no"}]]
        }
    }
    set out {}
    foreach c $corners {
        if {[dict get $c temp] < -40 || [dict get $c temp] > 125} { lappend out "[dict get $c name] ([dict get $c temp] C)" }
    }
    append md "\n"
    if {[llength $out]} {
        append md "Corners outside -40 to 125 C, extrapolation of the kit's models: [join $out {, }].\n"
    } else {
        append md "Every corner's temperature ([join [lmap c $corners {string cat [dict get $c name] { } [dict get $c temp] { C}}] {, }])\n"
        append md "lies within -40 to 125 C.\n"
    }
    return $md
}

# build/report/vt.md: the V-t playback figures per driver, corner, edge and load, with the runs,
# and each driver's C_comp and [Ramp] as the file holds them.
proc ::newt::report::vt {results misses ends spread comp path} {
    set md "# V-t tables: playback on loads that were never fixtures\n\n"
    append md "Made by `make` (bin/newt-clamp vtplay and vtreport) from build/ibis/newt_io.ibs, read back\n"
    append md "through lib/newt/ibis_read.tcl: Ku(t) and Kd(t) solved from the two waveform tables of each\n"
    append md "edge, the I-V tables and C_comp, played back in decks/vt_playback.sp; the transistor netlist\n"
    append md "on the same loads in decks/vt_tran.sp (run CELL/CORNER/vt, table loads). Loads: c10p (10 pF to ground),\n"
    append md "r100 (100 ohm to Vcc/2), tline (a 50 ohm line of 50 ps, 20 LC sections, into 10 pF, read at its\n"
    append md "far end), r200 (200 ohm to Vcc/2), r1k (1 kohm in parallel with 1 pF to ground), r50 (50 ohm to\n"
    append md "Vcc/2), r150g (150 ohm to ground), line300 (a matched 50 ohm line of 300 ps, 150 LC sections,\n"
    append md "ending in 50 ohm to Vcc/2, read at its far end). Delay: 50 %\n"
    append md "crossing from the input's 50 % time; slew: 20-80 %; each crossing the last in the edge's\n"
    append md "direction, at thresholds from the transistor waveform's settled levels on that load, for both\n"
    append md "sides. Ratio: |IBIS - transistor| / max(5 % of transistor, 2 ps).\n"
    append md "Conditioning of each load on the transistor side (design review R15 and V1): each threshold\n"
    append md "moved 1 % of the swing up and down; move is the larger shift of the delay or slew as a share of\n"
    append md "its allowance, apart the difference of the two shifts' sizes as a share of half the allowance;\n"
    append md "a load is well conditioned when both are at most 1 (spec vt_conditioning).\n\n"
    append md "The line is not the plan's 500 ps into 2 pF: that line, and every line of 100 ps or more tried\n"
    append md "(open, or ending in 100 ohm to Vcc/2 with 0 to 10 pF), met a threshold on a reflection step or\n"
    append md "a slow top at one corner or more (reports/line_probe.md, made by bin/line-probe). 50 ps into\n"
    append md "10 pF holds, but acts nearly as a lumped 11 pF; a line whose round trip is at least the\n"
    append md "drivers' own 20-80 % time into 50 ohm stands in signoff/pending (design review V2).\n\n"
    append md "| model | corner | edge | load | swing (share of Vcc) | delay net (ps) | delay IBIS (ps) | delay ratio | slew net (ps) | slew IBIS (ps) | slew ratio | move (ratio) | apart (ratio) |\n"
    append md "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $results {
        append md [format "| %s | %s | %s | %s | %.3f | %.2f | %s | %.3f | %.2f | %s | %.3f | %.3f | %.3f |\n" \
            [dict get $r cell] [dict get $r corner] [dict get $r edge] [dict get $r load] [dict get $r swing] \
            [expr {[dict get $r delay_net] * 1e12}] [Ps [dict get $r delay_ibis]] [dict get $r delay_ratio] \
            [expr {[dict get $r slew_net] * 1e12}] [Ps [dict get $r slew_ibis]] [dict get $r slew_ratio] \
            [dict get $r move] [dict get $r apart]]
    }
    append md "\n## End points against the I-V tables\n\n"
    append md "Each waveform table's first and last value against the pad voltage where the I-V tables of that\n"
    append md "state (with the clamps) meet the load line of its fixture, as IBIS parsers check it; limit 1 %\n"
    append md "of Vcc (spec vt_end_points).\n"
    append md "Nearest row: the largest distance, over the tables of each end's state, from the load-line\n"
    append md "point to the table's nearest row in its own frame (every table holds a row at each fixture's\n"
    append md "DC intersection of the transistor's fine sweep, design review R18).\n\n"
    append md "| model | corner | table | V_fixture (V) | start (V) | start, I-V tables (V) | end (V) | end, I-V tables (V) | worst (share of Vcc) | nearest row (mV) |\n"
    append md "|---|---|---|---|---|---|---|---|---|---|\n"
    foreach e $ends {
        append md [format "| %s | %s | \[%s\] | %.2f | %.4f | %.4f | %.4f | %.4f | %.4f | %.3f |\n" {*}$e]
    }
    set classes {}; set over {}
    foreach r $results {
        foreach k {delay slew} {
            set x [dict get $r ${k}_ratio]
            dict lappend classes "$k, [dict get $r load]" [::newt::playback::histogram [list $x]]
            if {$x > 1} { lappend over [list [dict get $r cell] [dict get $r corner] [dict get $r edge] [dict get $r load] $k $x] }
        }
    }
    append md "\n## Gate spread\n\n"
    append md "The spread of each output gate's crossing of Vcc/2 over the two fixtures and the eight loads,\n"
    append md "for the pad's rising and falling edge: how far the pad's load reaches back into the pre-driver,\n"
    append md "which the two-fixture method assumes it does not.\n\n"
    append md "| model | corner | gate | node | rising edge (ps) | falling edge (ps) | run |\n|---|---|---|---|---|---|---|\n"
    foreach g $spread { append md [format "| %s | %s | %s | %s | %.1f | %.1f | %s |\n" {*}$g] }
    append md "\n## Error ratio over every edge judged\n\n"
    append md [Histograms [dict create {*}[lsort -stride 2 -index 0 $classes]] "figure, load"]
    append md "\n## Edges over their allowance\n\n"
    if {![llength $over]} {
        append md "None.\n"
    } else {
        append md "| model | corner | edge | load | figure | ratio |\n|---|---|---|---|---|---|\n"
        foreach o $over { append md [format "| %s | %s | %s | %s | %s | %.3f |\n" {*}$o] }
    }
    append md "\n## Edges left out\n\n"
    if {![llength $misses]} {
        append md "None: every edge of every driver met its allowance on every load at every corner.\n"
    } else {
        append md "An edge that misses at typ is left out of the file (both its tables); at min or max its\n"
        append md "column is NA. Figures of the candidate file's playback (build/ibis/vt_judge.txt).\n\n"
        append md "| model | edge | corner | worst delay ratio | worst slew ratio | worst load |\n|---|---|---|---|---|---|\n"
        foreach m $misses {
            append md [format "| %s | %s | %s | %s | %s | %s |\n" [dict get $m cell] [dict get $m edge] \
                [dict get $m corner] [Ratio [dict get $m delay]] [Ratio [dict get $m slew]] [dict get $m at]]
        }
    }
    append md "\n## C_comp and \[Ramp\] as written\n\n"
    append md "| model | C_comp typ/min/max (fF) | dV/dt_r typ (V/ns) | dV/dt_f typ (V/ns) | C_comp run (typ) |\n|---|---|---|---|---|\n"
    foreach m [dict get $comp models] {
        if {![dict exists $m c_comp]} continue
        set cc [join [lmap x [dict get $m c_comp] {format %.2f [expr {$x * 1e15}]}] " / "]
        set rr -; set rf -
        if {[dict exists $m ramp]} {
            set r [dict get $m ramp]
            set rr [format %.3f [expr {[lindex [dict get $r dv_r] 0] / [lindex [dict get $r dt_r] 0] * 1e-9}]]
            set rf [format %.3f [expr {[lindex [dict get $r dv_f] 0] / [lindex [dict get $r dt_f] 0] * 1e-9}]]
        }
        append md "| [dict get $m name] | $cc | $rr | $rf | [dict get $m c_comp_runs typ] |\n"
    }
    ::newt::util::write_atomic $path $md
}

# A ratio with three decimals, or as written where there is none ("-" for an edge not judged).
proc ::newt::report::Ratio {x} {
    if {[string is double -strict $x]} { return [format %.3f $x] }
    return $x
}

# A time in ps with two decimals, or "never" for an edge the model never made in the window.
proc ::newt::report::Ps {x} {
    if {$x eq ""} { return never }
    return [format %.2f [expr {$x * 1e12}]]
}

# build/report/path.md: the two-buffer path's figures per corner, line and edge (RESULTS as
# path::figures gives them), the lines LINES as read.
proc ::newt::report::path {results lines path} {
    set md "# Two-buffer path: out18_8ma through an RC line into in_pad\n\n"
    append md "Made by `make` (bin/newt-clamp path): each line of decks/path_lines.tsv ("
    append md [join [lmap l $lines {format "%s: %g ohm and %g pF in %d sections" [dict get $l name] [dict get $l r] [expr {[dict get $l c] * 1e12}] [dict get $l n]}] "; "]
    append md ") between\nout18_8ma and in_pad, once as transistors (run path/LINE/CORNER/tran) and once as the\n"
    append md "models of build/ibis/newt_io.ibs (run path/LINE/CORNER/ibis), decks/path.sp. At the receiver's pad:\n"
    append md "50 % delay from the input's 50 % time and 20-80 % slew, both sides timed by the transistor side's\n"
    append md "settled levels; ratio: |IBIS - transistor| / (10 % of transistor). Receiver output: the transistor\n"
    append md "side's Y crossing Vcc/2 after its pad's 50 % crossing, which the IBIS path leaves out.\n\n"
    append md "| corner | line | edge | delay net (ps) | delay IBIS (ps) | delay ratio | slew net (ps) | slew IBIS (ps) | slew ratio | conditioning (ratio) | receiver output after pad (ps) |\n"
    append md "|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $results {
        append md [format "| %s | %s | %s | %.2f | %.2f | %.3f | %.2f | %.2f | %.3f | %.3f | %.2f |\n" \
            [dict get $r corner] [dict get $r line] [dict get $r edge] [expr {[dict get $r delay_net] * 1e12}] \
            [expr {[dict get $r delay_ibis] * 1e12}] [dict get $r delay_ratio] [expr {[dict get $r slew_net] * 1e12}] \
            [expr {[dict get $r slew_ibis] * 1e12}] [dict get $r slew_ratio] [dict get $r conditioning] [expr {[dict get $r y_after] * 1e12}]]
    }
    ::newt::util::write_atomic $path $md
}

# build/report/cards.md: each diode card at each corner, its parameters, its notes and its check.
proc ::newt::report::cards {rows path} {
    set md "# Diode cards\n\n"
    append md "Made by `make` (bin/newt-clamp cards): a `.model D` card for each kit diode that in_pad places,\n"
    append md "at each corner, fitted from the diode's own DC run (forward and reverse sweeps, run\n"
    append md "card/DIODE/CORNER/dc) and C-V run (card/DIODE/CORNER/cv) by the local-exponential method, one\n"
    append md "term at a time (architecture part 8), then checked against the kit diode at biases never used\n"
    append md "in the fit (run card/DIODE/CORNER/check): current within max(5 %, 1 nA), Cj within 5 %. A card\n"
    append md "that misses is not written.\n\n"
    append md "| diode | corner | IS (A) | N | RS (ohm) | ISR (A) | NR | IKF (A) | CJO (F) | VJ (V) | M | worst current (ratio) | at (V) | worst Cj (ratio) | at (V) | written |\n"
    append md "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $rows {
        set p [dict get $r params]
        set cells {}
        foreach k {IS N RS ISR NR IKF CJO VJ M} { lappend cells [expr {[dict exists $p $k] ? [format %.4g [dict get $p $k]] : "-"}] }
        append md "| [dict get $r diode] | [dict get $r corner] | [join $cells { | }] | [format %.3f [lindex [dict get $r current] 0]] | [lindex [dict get $r current] 1] | [format %.3f [lindex [dict get $r cj] 0]] | [lindex [dict get $r cj] 1] | [expr {[dict get $r written] ? "yes" : "no"}] |\n"
    }
    append md "\nTerms left out, and why:\n\n"
    foreach r $rows {
        foreach n [dict get $r notes] { append md "- [dict get $r diode] [dict get $r corner]: $n\n" }
    }
    ::newt::util::write_atomic $path $md
}
