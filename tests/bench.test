# Tests of lib/newt/bench.tcl and the bench verb of bin/newt-clamp (architecture part 12, "What a
# bench itself must check"): the corner comes from signoff's variables and header and must agree
# with the spec copy and the file's [Voltage Range] / [Temperature Range]; the worst picks; and
# `bench iv` end to end on the fixture linear_out, whose figures are known by hand
# (tests/cases/inputs/linear_out_hand.tcl). The end-to-end cases run ngspice with the kit from
# $PDK_ROOT in a temporary project folder; nothing is read from the repository's build/.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]
source [file join $::newt::root tests cases inputs linear_out_hand.tcl]

set fixture [file join $::newt::root tests cases inputs cells linear_out.sp]
set spec [file join $::newt::root signoff newt_clamp.limits.toml]
close [file tempfile tmp newt_bench]; file delete $tmp; file mkdir $tmp

# The regexp a message must start with: FILE:LINE: (FILE as it was given, quoted).
proc at {f line} { return "^[regsub -all {\W} $f {\\&}]:$line: " }
proc put {f text} {
    file mkdir [file dirname $f]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}
# A header like signoff's for the typ corner, with the lines given in place of its defaults.
proc header {name args} {
    set d [dict create lib ".lib \"[file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt" \
        temp ".temp 25" vdd ".param vdd=1.80" vddio ".param vddio=3.30" seed ".option seed=1"]
    foreach {k v} $args { dict set d $k $v }
    return [put $::tmp/$name.sp "[join [lmap l [dict values $d] {expr {$l eq {} ? [continue] : $l}}] \n]\n"]
}
# signoff's variables at typ, with the values given in place of its defaults ("" leaves one out).
proc sigenv {hdr args} {
    set d [dict create SIGNOFF_CORNER typ SIGNOFF_VDD 1.80 SIGNOFF_TEMP 25 SIGNOFF_VDDIO 3.30 SIGNOFF_HEADER $hdr]
    foreach {k v} $args { if {$v eq ""} { dict unset d $k } else { dict set d $k $v } }
    return $d
}
# The message of a failing SCRIPT, or "no error".
proc msg {script} {
    if {[catch {uplevel 1 $script} m]} { return $m }
    return "no error"
}

set good [header good]

# ---------------------------------------------------------------------------------------------
# ::newt::bench::corner: signoff's variables, its header and the spec copy agree, or it fails.

# Why: the good case: signoff's values come back as the corner the bench runs.
test bench-1.1 {corner: variables, header and spec copy agree} -body {
    set c [::newt::bench::corner [sigenv $good] $spec]
    list [dict get $c name] [dict get $c process] [dict get $c vdd] [dict get $c temp] [dict get $c params]
} -result {typ tt 1.80 25 {vddio 3.30}}

# Why: signoff running typ at 1.00 V, header and variable agreeing, is still not the spec's typ
# (1.80 V): the bench must not play back the typ column against a 1.00 V netlist.
test bench-1.2 {corner: SIGNOFF_VDD 1.00 with the header at 1.00 disagrees with the spec copy} -body {
    msg { ::newt::bench::corner [sigenv [header vdd100 vdd ".param vdd=1.00"] SIGNOFF_VDD 1.00] $spec }
} -match regexp -result {^SIGNOFF_VDD:0: signoff runs corner typ at vdd = 1\.00; the spec copy .* has 1\.80?$}

# Why: the header is what the netlist runs at: a header at 1.00 V under SIGNOFF_VDD 1.80 fails
# naming the header's line (line 3, `.param vdd=1.00`).
test bench-1.3 {corner: the header at 1.00 V while SIGNOFF_VDD is 1.80 fails at the header's line} -body {
    set h [header hdr100 vdd ".param vdd=1.00"]
    list [regexp "[at $h 3]the header sets vdd = 1\\.00; signoff's SIGNOFF_VDD is 1\\.80\$" \
        [msg { ::newt::bench::corner [sigenv $h] $spec }]] [lindex [split [::newt::util::slurp $h] \n] 2]
} -result {1 {.param vdd=1.00}}

# Why: the same for the second supply: a header vddio of 3.60 V at typ fails at its line (4).
test bench-1.4 {corner: the header's vddio off fails at the header's line} -body {
    set h [header vddio360 vddio ".param vddio=3.60"]
    regexp "[at $h 4]the header sets vddio = 3\\.60; signoff's SIGNOFF_VDDIO is 3\\.30\$" \
        [msg { ::newt::bench::corner [sigenv $h] $spec }]
} -result 1

# Why: a header with no .temp leaves the netlist at ngspice's 27 C, not the corner's 25 C.
test bench-1.5 {corner: a header with no .temp fails} -body {
    set h [header notemp temp ""]
    regexp "[at $h 0]signoff's header for corner typ sets no \\.temp\$" [msg { ::newt::bench::corner [sigenv $h] $spec }]
} -result 1

# Why: SIGNOFF_TEMP off the spec copy's 25 C (27), header agreeing, fails naming the variable.
test bench-1.6 {corner: SIGNOFF_TEMP off the spec copy fails} -body {
    msg { ::newt::bench::corner [sigenv [header temp27 temp ".temp 27"] SIGNOFF_TEMP 27] $spec }
} -match regexp -result {^SIGNOFF_TEMP:0: signoff runs corner typ at temp = 27; the spec copy .* has 25$}

# Why: SIGNOFF_VDDIO off the spec copy's 3.30 V (3.00, min's), header agreeing, fails naming it.
test bench-1.7 {corner: SIGNOFF_VDDIO off the spec copy fails} -body {
    msg { ::newt::bench::corner [sigenv [header vddio300 vddio ".param vddio=3.00"] SIGNOFF_VDDIO 3.00] $spec }
} -match regexp -result {^SIGNOFF_VDDIO:0: signoff runs corner typ at vddio = 3\.00; the spec copy .* has 3\.30?$}

# Why: a variable signoff did not set (or set empty) fails naming it, never a default; each of
# the five in turn.
test bench-1.8 {corner: each missing or empty variable fails naming it} -body {
    set out {}
    foreach k {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_VDDIO} {
        set e [sigenv $good]; dict unset e $k
        lappend out [regexp "^$k:0: not set" [msg { ::newt::bench::corner $e $spec }]]
        dict set e $k ""
        lappend out [regexp "^$k:0: not set" [msg { ::newt::bench::corner $e $spec }]]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1}

# ---------------------------------------------------------------------------------------------
# ::newt::bench::ranges: the file's [Voltage Range] and [Temperature Range] of the corner's column.
set cell [::newt::cells::read $fixture]
set corners [::newt::spec::corners $spec]
set rows [::linear::rows 1.95]
# The hand model with its range KEY's column COL set to X, written and read back; {model path}.
proc ranged {name key col x} {
    set m [::linear::model $::rows $::corners]
    dict set m $key [lreplace [dict get $m $key] $col $col $x]
    set f [::linear::write $m $::tmp/$name/linear_fix.ibs]
    return [list [::newt::bench::model_of [::newt::ibis::read $f] linear_out $f] $f]
}
# The line of the file F that opens with KEYWORD, counted here.
proc kwline {f kw} {
    expr {[lsearch -glob [split [::newt::util::slurp $f] \n] "\\\[$kw\\\]*"] + 1}
}

# Why: the good case returns the cell's supply at the corner (vdd) at each of the three corners.
test bench-2.1 {ranges: the file's ranges agree, Vcc of each corner comes back} -body {
    lassign [ranged good voltage_range 0 1.80] m f
    lmap cn {typ min max} { ::newt::bench::ranges $m $cell [::newt::spec::corner $spec $cn] $f }
} -result {1.80 1.60 1.95}

# Why: a [Voltage Range] of 3.30 V in the typ column (the vddio value) for a cell on vdd (1.80 V)
# would play the table back at the wrong Vcc; it fails naming the file's line of [Voltage Range].
test bench-2.2 {ranges: [Voltage Range] typ 3.30 for a vdd cell fails at its line} -body {
    lassign [ranged vr330 voltage_range 0 3.30] m f
    set ln [kwline $f {Voltage Range}]
    list [expr {$ln > 1}] [regexp "[at $f $ln]\\\[Voltage Range\\\] of model linear_out reads 3\\.3 in its typ column; the corner has 1\\.80\$" \
        [msg { ::newt::bench::ranges $m $cell [::newt::spec::corner $spec typ] $f }]]
} -result {1 1}

# Why: the min column of [Temperature Range] (27 C) off min's 100 C fails at its line.
test bench-2.3 {ranges: [Temperature Range] min off fails at its line} -body {
    lassign [ranged tr27 temp_range 1 27] m f
    set ln [kwline $f {Temperature Range}]
    list [expr {$ln > 1}] [regexp "[at $f $ln]\\\[Temperature Range\\\] of model linear_out reads 27\\.0 in its min column; the corner has 100\$" \
        [msg { ::newt::bench::ranges $m $cell [::newt::spec::corner $spec min] $f }]]
} -result {1 1}

# ---------------------------------------------------------------------------------------------
# ::newt::bench::header_values and ::newt::bench::same.

# Why: the header's values and lines are read as signoff wrote them.
test bench-3.1 {header_values: .temp and each .param, with their lines} -body {
    ::newt::bench::header_values $good
} -result {values {temp 25 vdd 1.80 vddio 3.30} lines {temp 2 vdd 3 vddio 4}}

# Why: a value given twice leaves the netlist's value to ngspice's choice; it fails at the second.
test bench-3.2 {header_values: a value given twice fails at its second line} -body {
    set h [put $tmp/twice.sp ".temp 25\n.param vdd=1.80\n.param vddio=3.30\n.param VDD = 1.80\n"]
    msg { ::newt::bench::header_values $h }
} -match regexp -result "[at $tmp/twice.sp 4]vdd given twice \\(first at line 2\\)\$"

# Why: values compare as the file writes them (6 significant digits): 1.8 and 1.80000 are equal,
# one unit of the 6th digit apart is not, a 7th digit that rounds away is; text is never equal.
test bench-3.3 {same: equal in 6 digits, unequal one digit past} -body {
    list [::newt::bench::same 1.8 1.80000] [::newt::bench::same 1.8 1.80001] \
        [::newt::bench::same 1.8 1.800004] [::newt::bench::same 25 25.0] [::newt::bench::same 1.8 vdd]
} -result {1 0 1 1 0}

# ---------------------------------------------------------------------------------------------
# ::newt::sample::pick: the worst of unequal values in both orders; the first of equal ones.

# Why: the greatest is found first, last and in the middle.
test bench-4.1 {pick max: the worst first, in the middle and last} -body {
    list [::newt::sample::pick max {{0.9 a} {0.2 b} {0.5 c}}] \
         [::newt::sample::pick max {{0.2 a} {0.9 b} {0.5 c}}] \
         [::newt::sample::pick max {{0.2 a} {0.5 b} {0.9 c}}]
} -result {{0.9 a} {0.9 b} {0.9 c}}

# Why: the least likewise (levels high and strength are judged by their least).
test bench-4.2 {pick min: the worst first, in the middle and last} -body {
    list [::newt::sample::pick min {{0.1 a} {0.8 b} {0.5 c}}] \
         [::newt::sample::pick min {{0.8 a} {0.1 b} {0.5 c}}] \
         [::newt::sample::pick min {{0.8 a} {0.5 b} {0.1 c}}]
} -result {{0.1 a} {0.1 b} {0.1 c}}

# Why: of equal figures the first is kept (the note names the first cell), in both senses; a
# figure 1e-9 worse later is still picked.
test bench-4.3 {pick: equal values keep the first, a slightly worse later one wins} -body {
    list [::newt::sample::pick max {{0.5 a} {0.5 b}}] [::newt::sample::pick min {{0.5 a} {0.5 b}}] \
         [::newt::sample::pick max {{0.5 a} {0.500000001 b}}] [::newt::sample::pick min {{0.5 a} {0.499999999 b}}]
} -result {{0.5 a} {0.5 a} {0.500000001 b} {0.499999999 b}}

# Why: a bench with nothing to judge must fail, never print a figure.
test bench-4.4 {pick: an empty list fails} -body {
    list [msg { ::newt::sample::pick max {} }] [msg { ::newt::sample::pick min {} }]
} -result {{sample:0: nothing to pick the max of} {sample:0: nothing to pick the min of}}

# ---------------------------------------------------------------------------------------------
# `bin/newt-clamp bench iv linear_out` end to end, at typ, in a temporary project folder holding
# the spec copy, the fixture as tests/cases/linear_out.sp and the hand tables as
# build/ibis/newt_io.ibs; signoff's variables and header as signoff sets them.
set prj $tmp/project
file mkdir $prj/signoff $prj/tests/cases
file copy [file join $::newt::root decks] $prj/decks
file copy $spec $prj/signoff/newt_clamp.limits.toml
file copy $fixture $prj/tests/cases/linear_out.sp
::linear::write [::linear::model $rows $corners] $prj/build/ibis/newt_io.ibs
# the build left nothing out, and the pending list lists nothing
put $prj/build/ibis/misses.tsv "cell\ttable\tpoints\tworst_ratio\tat_V\n"
file mkdir $prj/build/ibis/candidate
file copy $prj/build/ibis/newt_io.ibs $prj/build/ibis/candidate/newt_io.ibs
put $prj/signoff/pending "unbuilt:card:diode_cards  not built\n"
set netfile [put $tmp/netlist.sp ".include \"$prj/tests/cases/linear_out.sp\"\n"]

# Run the bench verb in the project folder with signoff's variables ENV (a dict); returns
# {exit-code stdout stderr}.
proc bench {env args} {
    set saved {}
    foreach k [array names ::env SIGNOFF_*] { dict set saved $k $::env($k); unset ::env($k) }
    dict for {k v} $env { set ::env($k) $v }
    set ::env(NEWT_ROOT) $::prj
    set here [pwd]; cd $::prj
    set rc [catch {exec [info nameofexecutable] [file join $::newt::root bin newt-clamp] {*}$args \
        2> $::tmp/bench.err} out]
    cd $here
    foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
    unset ::env(NEWT_ROOT)
    dict for {k v} $saved { set ::env($k) $v }
    set err [::newt::util::slurp $::tmp/bench.err]
    if {$rc && [string match "*child process exited abnormally*" $out]} { set out "" }
    return [list $rc $out $err]
}
# rd and ru at typ (25 C), Vcc 1.80 V: the hand figures.
set rd [::linear::rd 25]; set ru [::linear::ru 25]

# Why: the verb runs at typ and prints only `name = number` lines (signoff reads no other), the
# figures of an Output cell set: no split_ratio, as Output cells carry no clamp table.
test bench-5.0 {bench iv linear_out runs at typ and prints name = number lines} -body {
    lassign [bench [sigenv $good SIGNOFF_NETLIST $netfile SIGNOFF_DIR $tmp/run] bench iv linear_out] rc out err
    puts "bench iv linear_out typ: exit $rc\n$out\n$err"
    set ::figs {}
    foreach l [split [string trim $out] \n] {
        if {![regexp {^([a-z_]+) = (\S+)$} $l -> k v] || ![string is double -strict $v]} { error "not name = number: $l" }
        dict set ::figs $k $v
    }
    list $rc [dict keys $::figs]
} -result {0 {worst_ratio tables left_out unlisted worse stale level_low level_high strength}}

# Why: straight tables play back exactly: the worst ratio is the file's 6-digit rounding, below
# 0.1 (tests/playback_linear.test gives the bound); both tables played, none left out.
test bench-5.1 {bench iv: worst_ratio near 0, tables 2, left_out 0, nothing unlisted, worse or stale} -body {
    list [expr {[dict get $figs worst_ratio] < 0.1}] [dict get $figs tables] [dict get $figs left_out] \
        [dict get $figs unlisted] [dict get $figs worse] [dict get $figs stale]
} -result {1 2 0 0 0 0}

# Why (hand calculation, settled level): with the pad open a linear cell sits at the divider in
# both driver states, Vpad/Vcc = rd/(rd + ru) = 0.6667 by hand; within 1e-5 (the 6 digits printed).
test bench-5.2 {hand calculation: level_low and level_high equal rd/(rd+ru)} -body {
    set h [expr {$rd / ($rd + $ru)}]
    list [format %.4f $h] [expr {abs([dict get $figs level_low] - $h) < 1e-5}] \
        [expr {abs([dict get $figs level_high] - $h) < 1e-5}]
} -result {0.6667 1 1}

# Why (hand calculation, strength): the pad current at 0.4 V in the low state over 1 mA is
# 0.4/rd + (0.4 - 1.8)/ru = -2.33987 mA / 1 mA: negative, as ru pulls the pad up. It must equal
# the hand value to 0.1 % whatever its sign.
test bench-5.3 {hand calculation: strength equals 0.4/rd + (0.4 - 1.8)/ru over 1 mA} -body {
    set h [expr {(0.4 / $rd + (0.4 - 1.8) / $ru) / 1e-3}]
    list [format %.5f $h] [expr {abs([dict get $figs strength] - $h) <= 1e-3 * abs($h)}]
} -result {-2.33987 1}

# Why: signoff's header at 1.00 V under SIGNOFF_VDD 1.80 stops the verb before any run, exit
# non-zero, the message naming the header's line; no figure is printed.
test bench-5.4 {bench iv with the header at .param vdd=1.00 exits non-zero naming the header's line} -body {
    set h [header e2e100 vdd ".param vdd=1.00"]
    lassign [bench [sigenv $h SIGNOFF_NETLIST $netfile SIGNOFF_DIR $tmp/run100] bench iv linear_out] rc out err
    list $rc $out [regexp "^newt-clamp bench: [string range [at $h 3] 1 end]the header sets vdd = 1\\.00" $err] \
        [file exists $tmp/run100]
} -result {1 {} 1 0}

# Why: the file is checked against the corner for every cell before any run, so a bad model of
# the second cell stops the bench with nothing run for the first (nothing half-done): a project
# of two cells, linear_out and its copy linear_two, whose [Voltage Range] typ reads 3.30 V.
test bench-5.5 {a bad [Voltage Range] of the second cell stops the bench before any run} -body {
    set p2 $tmp/project2
    file mkdir $p2/signoff $p2/tests/cases $p2/build/ibis
    file copy $spec $p2/signoff/newt_clamp.limits.toml
    file copy $fixture $p2/tests/cases/linear_out.sp
    put $p2/tests/cases/linear_two.sp [string map {linear_out linear_two} [::newt::util::slurp $fixture]]
    set m1 [::linear::model $rows $corners]
    set m2 [dict replace $m1 name linear_two voltage_range [lreplace [dict get $m1 voltage_range] 0 0 3.30]]
    ::newt::ibis::write [dict create file_name newt_io.ibs file_rev 0.1 date 2026-01-01 \
        source "hand tables, tests/cases/inputs/linear_out_hand.tcl" \
        notes [list "A test fixture: two kit resistors, tables worked by hand."] \
        component linear_fixture manufacturer newt-clamp \
        package_note [list "No package parasitics are modelled: R_pkg, L_pkg and C_pkg are 0."] \
        pins [list {1 LINEAR_OUT_PAD linear_out} {2 LINEAR_TWO_PAD linear_two} {3 VDD POWER} {4 VSS GND}] \
        models [list $m1 $m2]] $p2/build/ibis/newt_io.ibs
    set n2 [put $tmp/netlist2.sp ".include \"$p2/tests/cases/linear_out.sp\"\n.include \"$p2/tests/cases/linear_two.sp\"\n"]
    set keep $::prj; set ::prj $p2
    set r [bench [sigenv $good SIGNOFF_NETLIST $n2 SIGNOFF_DIR $tmp/run2] bench iv linear_out linear_two]
    set ::prj $keep
    lassign $r rc out err
    list $rc $out [regexp {build/ibis/newt_io\.ibs:[0-9]+: \[Voltage Range\] of model linear_two reads 3\.3 in its typ column} $err] \
        [file exists $tmp/run2]
} -result {1 {} 1 0}

# the list of what is left out (architecture part 9): the same project with its pending list changed
proc listed_figures {pending} {
    put $::prj/signoff/pending $pending
    lassign [bench [sigenv $::good SIGNOFF_NETLIST $::netfile SIGNOFF_DIR $::tmp/run3] bench iv linear_out] rc out err
    put $::prj/signoff/pending "unbuilt:card:diode_cards  not built\n"
    if {$rc} { return [list $rc $err] }
    set f {}
    foreach l [split [string trim $out] \n] { if {[regexp {^([a-z_]+) = (\S+)$} $l -> k v]} { dict set f $k $v } }
    return [list $rc [dict get $f unlisted] [dict get $f worse] [dict get $f stale]]
}

test bench-5.6 {a table listed at typ that the file holds counts stale} -body {
    listed_figures "newt_clamp:spec:iv_left_out  x Listed: linear_out \[Pullup\] typ 1.200\n"
} -result {0 0 0 1}

test bench-5.7 {a table listed at min only is not stale at typ} -body {
    listed_figures "newt_clamp:spec:iv_left_out  x Listed: linear_out \[Pullup\] min 1.200\n"
} -result {0 0 0 0}

test bench-5.8 {a garbled listed item fails the bench naming the row} -body {
    lassign [listed_figures "newt_clamp:spec:iv_left_out  x Listed: linear_out Pullup typ 1.2\n"] rc err
    list $rc [string match "*signoff/pending:1: *is not 'CELL*" $err]
} -result {1 1}

test bench-5.9 {without the build's candidate file the bench fails} -body {
    file rename $prj/build/ibis/candidate $prj/build/ibis/candidate.keep
    lassign [bench [sigenv $good SIGNOFF_NETLIST $netfile SIGNOFF_DIR $tmp/run4] bench iv linear_out] rc out err
    file rename $prj/build/ibis/candidate.keep $prj/build/ibis/candidate
    list $rc [string match "*candidate/newt_io.ibs*" $err]
} -result {1 1}

test bench-5.10 {a [Pullup] left out of the file: unlisted 1, and 0 once listed at typ} -body {
    set keep [::newt::util::slurp $prj/build/ibis/newt_io.ibs]
    set m [::linear::model $rows $corners]
    ::linear::write [dict replace $m tables [lmap t [dict get $m tables] {expr {[dict get $t keyword] eq "Pullup" ? [continue] : $t}}]] $prj/build/ibis/newt_io.ibs
    set a [listed_figures "unbuilt:card:diode_cards  not built\n"]
    set b [listed_figures "newt_clamp:spec:iv_left_out  x Listed: linear_out \[Pullup\] typ 0.500\n"]
    put $prj/build/ibis/newt_io.ibs $keep
    list $a $b
} -result {{0 1 0 0} {0 0 0 0}}

# Why (second review of the plan, case 4): the [Ramp] check must catch a dV written as the whole
# swing (0.9 V where 60 % of a 1.5 V swing is), and an edge's entry in the other's place: rising
# 0.9 V in 30 ps, falling 0.9 V in 40 ps (fresh), written the other way round; just inside and
# just past 5 % in both dV and dt.
test bench-6.1 {ramp_ratio: factor 1.67, swapped edges, 5 % just inside and just past} -body {
    list [expr {[::newt::bench::ramp_ratio 1.5 30e-12 0.9 30e-12] > 1}] \
        [expr {[::newt::bench::ramp_ratio 0.9 40e-12 0.9 30e-12] > 1}] \
        [expr {[::newt::bench::ramp_ratio 0.9 30e-12 0.9 40e-12] > 1}] \
        [expr {[::newt::bench::ramp_ratio 0.9449 30e-12 0.9 30e-12] <= 1}] \
        [expr {[::newt::bench::ramp_ratio 0.9459 30e-12 0.9 30e-12] > 1}] \
        [expr {[::newt::bench::ramp_ratio 0.9 31.49e-12 0.9 30e-12] <= 1}] \
        [expr {[::newt::bench::ramp_ratio 0.9 31.53e-12 0.9 30e-12] > 1}] \
        [catch {::newt::bench::ramp_ratio NA 30e-12 0.9 30e-12}] [catch {::newt::bench::ramp_ratio 0.9 0 0.9 30e-12}]
} -result {1 1 1 1 1 1 1 1 1}

file delete -force $tmp
cleanupTests
