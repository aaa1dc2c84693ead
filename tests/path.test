package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]
source [file join $::newt::root tests cases inputs second_run.tcl]

close [file tempfile tmp newt_path]; file delete $tmp; file mkdir $tmp
proc put {f text} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $text; close $fh; return $f }

# the line table
test path-1.1 {the lines read: name, total R and C, sections} {
    ::newt::path::read_lines [file join $::newt::root decks path_lines.tsv]
} {{name driver r 50.0 c 2e-12 n 20} {name line r 500.0 c 2e-12 n 20}}

test path-1.2 {a line of three fields fails naming the file and line} -body {
    ::newt::path::read_lines [put $tmp/l1.tsv "# name R C sections\ndriver 50 2e-12\n"]
} -returnCodes error -match glob -result {*l1.tsv:2: not 'NAME R C SECTIONS': 'driver 50 2e-12'}

test path-1.3 {a line of 0 sections is refused} -body {
    ::newt::path::read_lines [put $tmp/l2.tsv "driver 50 2e-12 0\n"]
} -returnCodes error -match glob -result {*l2.tsv:1: line driver: '0' sections, not a count of 1 or more}

test path-1.4 {a negative resistance is refused} -body {
    ::newt::path::read_lines [put $tmp/l3.tsv "driver -50 2e-12 20\n"]
} -returnCodes error -match glob -result {*l3.tsv:1: line driver: resistance '-50' is not above 0}

test path-1.5 {a capacitance that is no number, a missing file and a file of no line fail} -body {
    list [catch {::newt::path::read_lines [put $tmp/l4.tsv "driver 50 2p 20\n"]} a] $a \
        [catch {::newt::path::read_lines $tmp/none.tsv} b] [string match *none.tsv:0:* $b] \
        [catch {::newt::path::read_lines [put $tmp/l5.tsv "# nothing\n"]} c] [string match *l5.tsv:0:* $c]
} -match glob -result {1 {*l4.tsv:1: line driver: capacitance '2p' is not above 0} 1 1 1 1}

test path-2.1 {20 sections of R/20 in series and C/20 to ground, from FROM to TO} {
    set l [::newt::path::line x 500 2e-12 20 here]
    set ls [::newt::path::line_lines $l d r l]
    set rs 0.0; set cs 0.0
    foreach e $ls { if {[string index $e 0] eq "r"} { set rs [expr {$rs + [lindex $e 3]}] } else { set cs [expr {$cs + [lindex $e 3]}] } }
    list [llength $ls] [lindex $ls 0] [lindex $ls end-1] [format %.1f $rs] [format %.3g $cs]
} {40 {rl_1 d l_1 25} {rl_20 l_19 r 25} 500.0 2e-12}

# hand check (architecture part 12): the line alone, driven by an ideal step through 50 ohm, its far
# end's 50 % delay against the distributed RC line's 0.69 Rs C + 0.38 R C (Bakoglu), the 0.38 taken
# up by (n + 1) / n for a ladder of n sections (its Elmore delay is (n + 1) / (2 n) R C against the
# distributed line's R C / 2): with 500 ohm, 2 pF and 20 sections, 69 ps + 399 ps = 468 ps. A factor
# of 2, or R and C swapped, is far off.
test path-3.1 {the line's 50 % delay from a step through 50 ohm: 468 ps by hand, within 3 %} -body {
    set l [::newt::path::line line 500 2e-12 20 here]
    set deck "* line alone: a step through 50 ohm into the RC line, its far end open
vs s 0 pwl(0 0 1e-13 1)
rs s d 50
[join [::newt::path::line_lines $l d r l] \n]
.control
tran 1e-13 4e-9
set wr_singlescale
set wr_vecnames
wrdata out.raw v(r)
.endc
.end
"
    set tab [::second::run_deck $tmp/hand $deck {time v(r)} ""]
    set t50 [::newt::vtm::cross [dict get $tab time] [dict get $tab v(r)] 0.5 rise hand]
    set hand [expr {0.69 * 50 * 2e-12 + 0.38 * 21.0 / 20.0 * 500 * 2e-12}]
    puts [format "path hand check: 50 %% delay %.1f ps simulated, %.1f ps by hand" [expr {$t50 * 1e12}] [expr {$hand * 1e12}]]
    expr {abs($t50 - $hand) <= 0.03 * $hand}
} -result 1

# the figures: a made-up transistor side (a 1 ps grid, an RC rise to 1.8 V) and IBIS sides
set t {}; set up {}
for {set k 0} {$k <= 10000} {incr k} {
    set x [expr {$k * 1e-12}]
    lappend t $x
    lappend up [expr {$x < 100e-12 ? 0.0 : 1.8 * (1.0 - exp(-($x - 100e-12) / 200e-12))}]
}
set down [lmap v $up {expr {1.8 - $v}}]
set yup [lmap v $up {expr {$v > 0.9 ? 1.8 : 0.0}}]
set tran [dict create t $t v(r_rise) $up v(r_fall) $down v(y_rise) $yup v(y_fall) [lmap v $yup {expr {1.8 - $v}}]]

test path-4.1 {a side against itself: every ratio 0; delay by hand 100 ps + 200 ps ln 2 less the input's 50 ps} {
    set rs [::newt::path::figures line typ 1.8 $tran [dict remove $tran v(y_rise) v(y_fall)]]
    list [llength $rs] [lsort -unique [lmap r $rs {format %.3f [dict get $r delay_ratio]}]] \
        [format %.1f [expr {[dict get [lindex $rs 0] delay_net] * 1e12}]]
} [list 2 0.000 [format %.1f [expr {100 + 200 * log(2.0) - 50}]]]

test path-4.2 {an IBIS side 10 ps late: delay ratio 10 ps over 10 % of the delay} {
    set late [concat [lrepeat 10 0.0] [lrange $up 0 end-10]]
    set r [lindex [::newt::path::figures line typ 1.8 $tran [dict create t $t v(r_rise) $late v(r_fall) $down]] 0]
    expr {abs([dict get $r delay_ratio] - 10e-12 / (0.1 * [dict get $r delay_net])) < 1e-6}
} 1

test path-4.3 {an IBIS pad that never crosses fails naming the line and edge} -body {
    ::newt::path::figures driver min 1.8 $tran [dict create t $t v(r_rise) [lrepeat [llength $t] 0.0] v(r_fall) $down]
} -returnCodes error -match glob -result {path driver min rise (IBIS, receiver pad)*never crosses*}

test path-4.4 {the crossing off the grid and in the last interval} {
    # a ramp 0 -> 1 V from 0 to 10 ps on a grid of 4 ps: 50 % at 5 ps (between points), 80 % at 8 ps (the last interval)
    set e [::newt::vtm::times {0 4e-12 8e-12 12e-12} {0 0.4 0.8 1.0} rise 0.0 0.0 1.0 ramp]
    list [format %.2f [expr {[dict get $e t50] * 1e12}]] [format %.2f [expr {[dict get $e t80] * 1e12}]]
} {5.00 8.00}

test path-4.5 {the worst over lines and edges, unequal values in both orders} {
    list [::newt::bench::worsts "bench path" typ {delay_ratio {{0.3 driver rise} {0.7 line fall}}}] \
        [::newt::bench::worsts "bench path" typ {delay_ratio {{0.7 line fall} {0.3 driver rise}}}]
} {{{delay_ratio 0.7}} {{delay_ratio 0.7}}}

# the receiver as IBIS has it
test path-5.1 {a receiver model with a driver table, or NA in its column, is refused} -body {
    set rx [dict create name in_pad c_comp {6e-13 6e-13 6e-13} tables [list [dict create keyword {GND Clamp} v {-1 0 1} i {typ {-1e-3 0 0} min {NA NA NA}}]]]
    list [catch {::newt::path::receiver $rx min} a] $a \
        [catch {::newt::path::receiver [dict set rx tables [list [dict create keyword Pulldown v {0 1} i {typ {0 1e-3}}]]] typ} b] $b
} -result {1 {path:0: [GND Clamp] of model in_pad holds NA in its min column} 1 {path:0: model in_pad is a receiver with a [Pulldown] table}}

test path-5.2 {a receiver model missing from the file fails naming the file} -body {
    set drv [::newt::cells::read [file join $::newt::root tests cases out18_8ma.sp]]
    set rx [::newt::cells::read [file join $::newt::root tests cases in_pad.sp]]
    set c [::newt::spec::corner [file join $::newt::root signoff newt_clamp.limits.toml] typ]
    ::newt::path::run $drv $rx $c [dict create models [list [dict create name out18_8ma]]] x.ibs "" "" {} probe
} -returnCodes error -result {x.ibs:0: no [Model] in_pad}

file delete -force $tmp
cleanupTests
