package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]

# a copy of the project whose only cell is clamp_pad (one kit diode behind a resistor)
set root $::newt::root
close [file tempfile prj newt_pool_flow]; file delete $prj; file mkdir $prj/tests/cases
foreach p {bin lib decks signoff Makefile} { file copy $root/$p $prj/$p }
file copy $root/tests/cases/inputs/cells/clamp_pad.sp $prj/tests/cases/clamp_pad.sp

proc make_in {args} {
    set here [pwd]; cd $::prj
    set rc [catch {exec make --no-print-directory {*}$args 2>@1} out]
    cd $here
    if {$rc} { error "make $args: $out" }
    return $out
}
# starts of the pool's log after line FROM: {id kit=1|kit=0 ...}
proc starts_after {from} {
    set log $::prj/build/pool.log
    if {![file exists $log]} { return {} }
    set out {}
    foreach l [lrange [split [string trim [::newt::util::slurp $log]] \n] $from end] {
        if {[lindex $l 1] eq "start"} { lappend out [lindex $l 2] [lindex $l 4] }
    }
    return $out
}
proc log_lines {} {
    set log $::prj/build/pool.log
    if {![file exists $log]} { return 0 }
    return [llength [split [string trim [::newt::util::slurp $log]] \n]]
}
# sha1 of every file under build/runs/clamp_pad, by path
proc flow_files {} {
    set out {}
    foreach f [lsort [::fileutil::findByPattern $::prj/build/runs/clamp_pad -glob *]] {
        if {[file isfile $f]} { dict set out [string range $f [string length $::prj] end] [::newt::util::sha1file $f] }
    }
    return $out
}

# Why: the first make simulates each corner's iv run, loading the kit, and the model side's decks,
# which load none.
test flow-1.1 {make: one kit start a corner, and B-source starts} -body {
    make_in build/report/iv.md
    set s [starts_after 0]
    list [lsort [dict keys [dict filter $s value kit=1]]] [expr {[llength [dict keys [dict filter $s value kit=0]]] > 0}]
} -result {{clamp_pad/max/iv clamp_pad/min/iv clamp_pad/typ/iv} 1}

# Why (part 17): a second make starts no ngspice, counted from the pool's log: even with every
# step forced to run again, each deck is served from the cache.
test flow-1.2 {a second make, every step forced, starts no ngspice} -body {
    set n [log_lines]
    make_in -B build/report/iv.md
    starts_after $n
} -result {}

# Why (part 17, R11): with the max corner's supply edited (within the cell's vmax), only max-corner
# decks that load the kit run again; the tables' shared rows can move the other corners' B-source
# decks, which load no kit: those are counted apart.
test flow-1.3 {the max supply edited: kit starts of max only; B-source starts counted apart} -body {
    set f $prj/signoff/newt_clamp.limits.toml
    set t [::newt::util::slurp $f]
    if {![regsub {(name = "max"\nprocess = "ff"\n)vdd = 1.95} $t {\1vdd = 1.90} t]} { error "no max vdd in the spec copy" }
    ::newt::util::write_atomic $f $t
    set n [log_lines]
    make_in build/report/iv.md
    set s [starts_after $n]
    set kit [lsort [dict keys [dict filter $s value kit=1]]]
    set other [lsort [dict keys [dict filter $s value kit=0]]]
    puts "pool flow: max vdd 1.95 V -> 1.90 V: kit starts $kit; B-source starts $other"
    list $kit [lsort -unique [lmap id $other {lindex [split $id /] 1}]]
} -match glob -result {clamp_pad/max/iv *max*}

# signoff's header and netlist as a bench sees them, under ROOT (its own copy of the cell)
proc bench_files {dir cellfile} {
    file mkdir $dir
    set c [::newt::spec::corner $::prj/signoff/newt_clamp.limits.toml typ]
    set h [open $dir/header.sp w]
    puts $h ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n.option seed=1\n.temp 25\n.param vdd=1.8\n.param vddio=3.3"
    close $h
    set n [open $dir/netlist.sp w]; puts $n ".include \"$cellfile\""; close $n
    return [list SIGNOFF_CORNER typ SIGNOFF_TEMP 25 SIGNOFF_VDD 1.8 SIGNOFF_VDDIO 3.3 \
        SIGNOFF_HEADER $dir/header.sp SIGNOFF_NETLIST $dir/netlist.sp SIGNOFF_DIR $dir/run]
}

# Why (R13): a bench's runs go under bench ids, so every flow run folder is left as it was.
test flow-2.1 {bench iv leaves every flow run folder unchanged} -body {
    set before [flow_files]
    set sigenv [bench_files $prj/build/sig [file join $prj tests cases clamp_pad.sp]]
    set saved [array get ::env SIGNOFF_*]
    foreach {k v} $sigenv { set ::env($k) $v }
    set here [pwd]; cd $prj
    set rc [catch {exec [info nameofexecutable] bin/newt-clamp bench iv clamp_pad 2>@1} out]
    cd $here
    foreach {k v} $sigenv { unset ::env($k) }
    array set ::env $saved
    list $rc [expr {[flow_files] eq $before}] [file isdirectory $prj/build/runs/bench/iv/clamp_pad/typ/dc] \
        [regexp -line {^worst_ratio = } $out]
} -result {0 1 1 1}

# Why (R10): the bench's deck under two root folders, each with its own copy of the cell, header
# and netlist, gives one key; with the cell patched, another.
test flow-2.2 {one bench deck under two roots: one key; a patched cell: another} -body {
    set cell [::newt::cells::read $prj/tests/cases/clamp_pad.sp]
    set typ [::newt::spec::corner $prj/signoff/newt_clamp.limits.toml typ]
    foreach r {a b} {
        file mkdir $prj/roots/$r
        file copy -force $prj/tests/cases/clamp_pad.sp $prj/roots/$r/clamp_pad.sp
        bench_files $prj/roots/$r $prj/roots/$r/clamp_pad.sp
        set text [dict get [::newt::bench::dc_spec $cell $typ 1.8 \
            ".include \"$prj/roots/$r/header.sp\"" ".include \"$prj/roots/$r/netlist.sp\"" bench/iv/clamp_pad/typ/dc] text]
        set deck($r) $text
        set key($r) [::newt::pool::key [::newt::pool::expand $text $prj/deck.sp]]
    }
    set t [::newt::util::slurp $prj/roots/b/clamp_pad.sp]
    ::newt::util::write_atomic $prj/roots/b/clamp_pad.sp [string map {l=120 l=121} $t]
    set patched [::newt::pool::key [::newt::pool::expand $deck(b) $prj/deck.sp]]
    list [expr {$deck(a) ne $deck(b)}] [expr {$key(a) eq $key(b)}] [expr {$patched ne $key(b)}]
} -result {1 1 1}

file delete -force $prj
cleanupTests
