package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]

# a project root of its own in a temporary folder, so the pool's build/ is never the checkout's
close [file tempfile tmp newt_pool]; file delete $tmp; file mkdir $tmp/decks
file copy [file join $::newt::root decks spiceinit] $tmp/decks/spiceinit
set ::env(NEWT_ROOT) $tmp
proc put {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
    return $path
}
proc starts {} {
    set log $::tmp/build/pool.log
    if {![file exists $log]} { return 0 }
    return [llength [lsearch -all [split [::newt::util::slurp $log] \n] "* start *"]]
}

# a kit-free deck: a diode behind a resistor, swept, with its recheck; SCALE multiplies the recheck's
# current (a deck made to converge elsewhere at the tighter reltol)
proc deck {{scale 1} {r 1k}} {
    return "pool test deck
r1 a b $r
d1 b 0 dmod
.model dmod d is=1e-14
va a 0 0
.control
set wr_singlescale
set wr_vecnames
dc va 0 2 0.5
let cur = i(va)
wrdata sweep.raw cur
option reltol=1e-4
dc va 0 2 0.5
let cur = i(va) * $scale
wrdata recheck_sweep.raw cur
quit
.endc
.end
"
}
proc one {id text} { dict create id $id text $text outputs {sweep iv} }

# Why: the second run of an unchanged deck starts no ngspice and gives the same table.
test pool-1.1 {a second run of the same deck is served from the cache} -body {
    set a [::newt::pool::run_many [list [one t/a [deck]]]]
    set first [::newt::util::slurp $tmp/build/runs/t/a/sweep.txt]
    set n [starts]
    set b [::newt::pool::run_many [list [one t/a [deck]]]]
    list $a $b $n [starts] [expr {[::newt::util::slurp $tmp/build/runs/t/a/sweep.txt] eq $first}] \
        [lindex [split [string trim [::newt::util::slurp $tmp/build/runs/t/a/meta.tsv]] \t] 3]
} -result {{t/a {}} {t/a {}} 1 1 1 cached}

# Why: a different deck is a different key.
test pool-1.2 {another resistor is another key and another start} -body {
    set n [starts]
    ::newt::pool::run [list [one t/b [deck 1 2k]]]
    expr {[starts] - $n}
} -result 1

# Why (part 17): a deck whose tighter-reltol run differs by more than 0.5 % fails, naming the
# deck, and is never cached; 0.49 % passes.
test pool-2.1 {recheck: 0.51 % off fails and is not cached; 0.49 % passes} -body {
    set bad [dict get [::newt::pool::run_many [list [one t/c [deck 1.0051]]]] t/c]
    set n [starts]
    ::newt::pool::run_many [list [one t/c [deck 1.0051]]]
    set again [expr {[starts] - $n}]
    set good [dict get [::newt::pool::run_many [list [one t/d [deck 1.0049]]]] t/d]
    list [regexp {t/c/deck.sp:0: convergence recheck at reltol 1e-4 differs by 1.0\d* of its allowance at sweep.raw} $bad] \
        $again $good
} -result {1 1 {}}

# Why: the floor is the least value that counts: 1 uA of I-V current.
test pool-2.2 {recheck: a current under the floor differs freely; at 1.1 uA it counts} -body {
    put $tmp/r/a.raw " v-sweep i(va)\n 0 1.0e-7\n 1 -1.0e-3\n"
    put $tmp/r/b.raw " v-sweep i(va)\n 0 5.5e-7\n 1 -1.0e-3\n"
    put $tmp/r/c.raw " v-sweep i(va)\n 0 1.1e-6\n 1 -1.0e-3\n"
    put $tmp/r/d.raw " v-sweep i(va)\n 0 2.3e-6\n 1 -1.0e-3\n"
    list [format %.3f [lindex [::newt::pool::Recheck $tmp/r/a.raw $tmp/r/b.raw iv] 0]] \
        [expr {[lindex [::newt::pool::Recheck $tmp/r/c.raw $tmp/r/d.raw iv] 0] > 1}]
} -result {0.450 1}

# Why: the worst point is found whichever table holds the larger value.
test pool-2.3 {recheck: the worst of two rows, in both orders of the two tables} -body {
    put $tmp/r/e.raw " v-sweep i(va)\n 0 1.0e-3\n 1 2.0e-3\n"
    put $tmp/r/f.raw " v-sweep i(va)\n 0 1.003e-3\n 1 2.002e-3\n"
    list [::newt::pool::Recheck $tmp/r/e.raw $tmp/r/f.raw iv] [::newt::pool::Recheck $tmp/r/f.raw $tmp/r/e.raw iv]
} -match regexp -result {^\{0\.59\d* \{i\(va\) row 2 \(v-sweep 0\)\}\} \{0\.59\d* \{i\(va\) row 2 \(v-sweep 0\)\}\}$}

# Why: a recheck that sweeps other points, or is garbled, is an error, never a pass.
test pool-2.4 {recheck: another scale, a missing row or a word fails} -body {
    put $tmp/r/g.raw " v-sweep i(va)\n 0 1.0e-3\n 2 2.0e-3\n"
    put $tmp/r/h.raw " v-sweep i(va)\n 0 1.0e-3\n"
    put $tmp/r/i.raw " v-sweep i(va)\n 0 1.0e-3\n 1 nan\n"
    lmap f {g h i} { list [catch {::newt::pool::Recheck $tmp/r/e.raw $tmp/r/$f.raw iv} m] [regsub {^\S+:\d+: } $m {}] }
} -result {{1 {the scale v-sweep is 2, not 1}} {1 {1 rows, e.raw has 2}} {1 {not a number: nan}}}

# a waveform table: time 0..STOP every ps, V(t) = 1.8 V ramp of RISE s starting at T0 + SHIFT
proc wave {path t0 rise shift stop} {
    set fh [open $path w]
    puts $fh " time v(p)"
    for {set k 0} {$k <= round($stop / 1e-12)} {incr k} {
        set x [expr {$k * 1e-12}]
        set f [expr {min(max(($x - $t0 - $shift) / $rise, 0.0), 1.0)}]
        puts $fh " [format %.12e $x] [format %.12e [expr {1.8 * $f}]]"
    }
    close $fh
    return $path
}

# Why (part 17): a crossing may move 2 ps: a fast edge (1.8 V in 20 ps) moved 1.9 ps passes, 2.1 ps
# fails; a slow edge (2 ns) moved 8 ps, over 0.5 % of its crossing times, fails though no point
# moves more than 0.5 % of the swing.
test pool-2.5 {recheck of a waveform: 2 ps at a fast edge, 0.5 % of the time at a slow one} -body {
    set f [wave $tmp/r/fast.raw 500e-12 20e-12 0 1e-9]
    set a [lindex [::newt::pool::Recheck $f [wave $tmp/r/fast19.raw 500e-12 20e-12 1.9e-12 1e-9] tran] 0]
    set b [lindex [::newt::pool::Recheck $f [wave $tmp/r/fast21.raw 500e-12 20e-12 2.1e-12 1e-9] tran] 0]
    set s [wave $tmp/r/slow.raw 500e-12 2e-9 0 4e-9]
    set c [::newt::pool::Recheck $s [wave $tmp/r/slow8.raw 500e-12 2e-9 8e-12 4e-9] tran]
    list [expr {$a <= 1}] [expr {$b > 1}] [expr {[lindex $c 0] > 1}] [string match "v(p) crossing *" [lindex $c 1]]
} -result {1 1 1 1}

# Why: reltol holds for every later analysis of a start, so the recheck rests on the deck's shape:
# one `option reltol=1e-4`, every table before it and its recheck after it.
test pool-2.6 {lint: no reltol line, two of them, or a table written after it fails} -body {
    set good [deck]
    set none [string map {"option reltol=1e-4\n" ""} $good]
    set two [string map {"option reltol=1e-4\n" "option reltol=1e-4\noption reltol=1e-4\n"} $good]
    set late [string map {"wrdata sweep.raw cur\noption reltol=1e-4" "option reltol=1e-4\nwrdata sweep.raw cur"} $good]
    list [::newt::pool::Lint t/g $good sweep] \
        [catch {::newt::pool::Lint t/n $none sweep} m1] [string match "*must set `option reltol=1e-4` once*" $m1] \
        [catch {::newt::pool::Lint t/w $two sweep}] \
        [catch {::newt::pool::Lint t/l $late sweep} m3] [string match "*must write sweep.raw before*" $m3]
} -result {{} 1 1 1 1 1}

# Why (part 17): a truncated result or a missing log in the cache is a miss that re-runs.
test pool-3.1 {a garbled cache entry re-runs and gives the fresh table} -body {
    set fresh [::newt::util::slurp $tmp/build/runs/t/a/sweep.txt]
    set key [lindex [split [::newt::util::slurp $tmp/build/runs/t/a/meta.tsv] \t] 1]
    set entry $tmp/build/cache/$key
    put $entry/sweep.txt [string range [::newt::util::slurp $entry/sweep.txt] 0 40]
    set n [starts]
    ::newt::pool::run [list [one t/a [deck]]]
    set a [list [expr {[starts] - $n}] [expr {[::newt::util::slurp $tmp/build/runs/t/a/sweep.txt] eq $fresh}]]
    file delete $entry/ngspice.log
    set n [starts]
    ::newt::pool::run [list [one t/a [deck]]]
    lappend a [expr {[starts] - $n}] [expr {[::newt::util::slurp $tmp/build/runs/t/a/sweep.txt] eq $fresh}] \
        [llength [lsearch -all [split [::newt::util::slurp $tmp/build/pool.log] \n] "* garbled t/a *"]]
} -result {1 1 1 1 2}

# Why: a failed run fails with its deck and is never cached.
test pool-3.2 {a deck ngspice refuses fails naming it, and runs again next time} -body {
    set text [string map {{r1 a b 1k} {r1 a b nokit_model}} [deck]]
    set m [dict get [::newt::pool::run_many [list [one t/e $text]]] t/e]
    set n [starts]
    ::newt::pool::run_many [list [one t/e $text]]
    list [string match "*t/e/deck.sp:0: ngspice*" $m] [expr {[starts] - $n}]
} -result {1 1}

# Why (R10): every include outside $PDK_ROOT is written into the deck before hashing, so the same
# deck under two roots has one key, and a patched cell another.
test pool-4.1 {one deck under two root folders gives one key; a patched cell another} -body {
    foreach root {one two} {
        put $tmp/$root/cell.sp ".subckt c a b\nr1 a b 1k\n.ends c\n"
        put $tmp/$root/header.sp ".include \"cell.sp\"\n.temp 25\n"
        set deckof($root) ".include \"$tmp/$root/header.sp\"\nx1 n 0 c\n.end\n"
        set k($root) [::newt::pool::key [::newt::pool::expand $deckof($root) $tmp/$root/deck.sp]]
    }
    put $tmp/two/cell.sp ".subckt c a b\nr1 a b 2k\n.ends c\n"
    set patched [::newt::pool::key [::newt::pool::expand $deckof(two) $tmp/two/deck.sp]]
    list [expr {$k(one) eq $k(two)}] [expr {$patched ne $k(one)}]
} -result {1 1}

# Why: the kit stays a path; a file outside it that can't be read is an error naming the line.
test pool-4.2 {expand: the kit's .lib is kept as written; a missing include fails at its line} -body {
    set kit ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt"
    list [expr {[::newt::pool::expand "* t\n$kit\n"] eq "* t\n$kit\n"}] \
        [catch {::newt::pool::expand "* t\n.include \"$tmp/none.sp\"\n" $tmp/deck.sp} m] $m
} -result [list 1 1 "$tmp/deck.sp:2: '$tmp/none.sp' can't be read"]

# Why: a .lib of a file of ours takes its section only.
test pool-4.3 {expand: .lib FILE SECTION writes in that section; a missing section fails} -body {
    put $tmp/lib.sp "* lib\n.lib a\nr1 x 0 1\n.endl\n.lib b\nr2 x 0 2\n.endl\n"
    list [::newt::pool::expand ".lib \"$tmp/lib.sp\" b" $tmp/deck.sp] \
        [catch {::newt::pool::expand ".lib \"$tmp/lib.sp\" c" $tmp/deck.sp} m] $m
} -result [list "* newt-clamp pool: lib.sp written in\nr2 x 0 2" 1 "$tmp/lib.sp:0: no section c"]

# Why: the worker count is a count.
test pool-5.1 {jobs: NEWT_JOBS, default 2; 0 or a word fails} -body {
    set saved [expr {[info exists ::env(NEWT_JOBS)] ? $::env(NEWT_JOBS) : ""}]
    unset -nocomplain ::env(NEWT_JOBS)
    set out [::newt::pool::jobs]
    foreach v {3 0 two} {
        set ::env(NEWT_JOBS) $v
        lappend out [catch {::newt::pool::jobs} m]
    }
    if {$saved ne ""} { set ::env(NEWT_JOBS) $saved } else { unset ::env(NEWT_JOBS) }
    set out
} -result {2 0 1 1}

# Why (part 17): the manifest holds every run with its key, version, how it was got, its seconds
# and its worst recheck.
test pool-6.1 {manifest: one row a run, seven columns} -body {
    ::newt::pool::manifest
    set rows [lrange [split [string trim [::newt::util::slurp $tmp/build/runs/manifest.tsv]] \n] 1 end]
    list [llength $rows] [lsort -unique [lmap r $rows {llength [split $r \t]}]] \
        [lindex [split [lindex $rows 0] \t] 0]
} -result {3 7 t/a}

unset ::env(NEWT_ROOT)
file delete -force $tmp
cleanupTests
