# report: build/report/iv.md, the playback figures per table and corner with their runs.
namespace eval ::newt::report {}

proc ::newt::report::iv {results misses strength path} {
    set md "# I-V tables: playback at unseen points\n\n"
    append md "Made by `make` (bin/newt-clamp playback and report) from build/ibis/newt_io.ibs, read back\n"
    append md "through lib/newt/ibis_read.tcl. Figure: worst |I_model - I_netlist| / max(5 % of |I_netlist|, 1 uA)\n"
    append md "over the unseen points of each table (one per interval, a quarter step off its midpoint,\n"
    append md "and 50 from a fixed seed). Split: each clamp table alone against its own clamp path.\n"
    append md "Bias is in the table's own frame (Vcc-relative tables: V = Vcc - V(pad)).\n\n"
    append md "| model | table | corner | rows | points | worst ratio | at V (V) | split ratio | column run | playback runs |\n"
    append md "|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $results {
        set split [expr {[dict exists $r split] ? [format %.3f [dict get $r split]] : "-"}]
        append md [format "| %s | \[%s\] | %s | %d | %d | %.3f | %.4f | %s | %s | %s |\n" \
            [dict get $r cell] [dict get $r table] [dict get $r corner] [dict get $r rows] \
            [dict get $r points] [dict get $r worst] [dict get $r at] $split \
            [dict get $r column] [join [dict get $r runs] ", "]]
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
    ::newt::util::write_atomic $path $md
}

# The misses (tables the sampler left out) that no row of the pending list PENDING (its text) names:
# a row keyed newt_clamp:spec:iv_left_out whose reason holds "CELL [TABLE]".
proc ::newt::report::unlisted {misses pending} {
    set rows {}
    foreach l [split $pending \n] {
        if {[regexp {^\s*(#|$)} $l]} continue
        if {[lindex [regexp -inline {^\S+} $l] 0] eq "newt_clamp:spec:iv_left_out"} { lappend rows $l }
    }
    set out {}
    foreach m $misses {
        set name "[dict get $m cell] \[[dict get $m table]\]"
        set found 0
        foreach r $rows { if {[Names $r $name]} { set found 1; break } }
        if {!$found} { lappend out $m }
    }
    return $out
}

# 1 when TEXT names NAME as a whole: NAME starts TEXT or follows a space, comma, semicolon or
# parenthesis (so "xin_pad [GND Clamp]" does not name "in_pad [GND Clamp]").
proc ::newt::report::Names {text name} {
    set from 0
    while {[set k [string first $name $text $from]] >= 0} {
        if {$k == 0 || [string index $text [expr {$k - 1}]] in {" " "\t" , ; (}} { return 1 }
        set from [expr {$k + 1}]
    }
    return 0
}
