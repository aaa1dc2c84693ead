package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]

# Fixtures go to a temporary folder, never into the checkout.
close [file tempfile tmp newt_ngspice]; file delete $tmp; file mkdir $tmp
proc put {name text} {
    set f [file join $::tmp $name]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}
# The regexp a message must start with: FILE:LINE: (FILE as the project names it, quoted).
proc at {f line} { return "^[regsub -all {\W} [::newt::util::rel $f] {\\&}]:$line: " }

# A wrdata table as ngspice writes it with wr_singlescale and wr_vecnames.
set good " v-sweep                 i(vpad)                 @r.xdut.rgnd\[i\]\n\
 -1.00000000e+00  1.20000000e-03 -1.10000000e-03\n\
  0.00000000e+00 -2.50000000e-12  1.00000000e-13\n\
  1.00000000e+00 -3.00000000e-02  2.00000000e-12\n"

# Why: a good table reads whole, by the names asked, in file order.
test ngspice-1.1 {read_table: a good file} -body {
    ::newt::ngspice::read_table [put good.txt $good] {v-sweep i(vpad) @r.xdut.rgnd[i]} 3
} -result {v-sweep {-1.0 0.0 1.0} i(vpad) {0.0012 -2.5e-12 -0.03} {@r.xdut.rgnd[i]} {-0.0011 1e-13 2e-12}}

# Why: a missing table fails at line 0 of its path.
test ngspice-1.2 {read_table: a missing file fails with PATH:0} -body {
    ::newt::ngspice::read_table [file join $tmp none.txt] {v-sweep} 3
} -returnCodes error -match regexp \
    -result "^[regsub -all {\W} [file join $tmp none.txt] {\\&}]:0: missing file"

# Why: a column asked for and not written fails at the header, line 1.
test ngspice-1.3 {read_table: a missing column fails at line 1} -body {
    set f [put nocol.txt [string map {i(vpad) i(vsup)} $good]]
    ::newt::ngspice::read_table $f {v-sweep i(vpad)} 3
} -returnCodes error -match regexp -result "[at [file join $tmp nocol.txt] 1]no column i\\(vpad\\)"

# Why: a short row (a number missing) fails at its own line.
test ngspice-1.4 {read_table: a row with a missing number fails with its line} -body {
    set f [put short.txt [string map {{-3.00000000e-02 } {}} $good]]
    ::newt::ngspice::read_table $f {v-sweep i(vpad)} 3
} -returnCodes error -match regexp -result "[at [file join $tmp short.txt] 4]2 columns, not 3"

# Why: ngspice writes nan for a failed point; neither it nor text may pass as a number.
test ngspice-1.5 {read_table: nan and abc fail with their line} -body {
    set r {}
    foreach bad {nan abc} {
        set f [put $bad.txt [string map [list 1.00000000e-13 $bad] $good]]
        catch {::newt::ngspice::read_table $f {v-sweep i(vpad)} 3} e
        lappend r [regexp "[at $f 3]not a number: $bad" $e]
    }
    set r
} -result {1 1}

# Why: a sweep that stopped early (or ran long) has the wrong row count and fails.
test ngspice-1.6 {read_table: a wrong row count fails} -body {
    ::newt::ngspice::read_table [put rows.txt $good] {v-sweep} 4
} -returnCodes error -match regexp -result "[at [file join $tmp rows.txt] 4]3 rows, not 4"

# Why: ngspice -b exits 0 after a failed analysis, so each of these log lines must void the run,
# naming the deck.
set deck [file join $tmp deck.sp]
set n 0
foreach line {
    {DC solution failed -}
    {Warning: spice3 gmin stepping failed}
    {Warning: singular matrix:  check node x}
    {Error: Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node "pad"}
    {Timestep too small}
    {Error: unknown subckt: xdut pad y vcc 0 in_pad}
} {
    test ngspice-2.[incr n] "check_log: '$line' fails naming the deck" -body {
        ::newt::ngspice::check_log [put bad$n.log "Circuit: t\n$line\nngspice-45 done\n"] $deck
    } -returnCodes error -match regexp -result "[at $deck 0]ngspice: .* \\(log line 2\\)"
}

# Why: the kit's model-card warnings are not failures: a run that prints them is good.
test ngspice-2.7 {check_log: kit model warnings alone pass} -body {
    ::newt::ngspice::check_log [put warn.log [join {
        {Warning: xdut.xdg:ndiode: IKR too small - model effect disabled!}
        {unrecognized parameter (tref) - ignored}
        {No. of Data Rows : 118}
        {ngspice-45 done}} \n]] $deck
} -result {}

# Why: no log means no evidence of a run; it fails.
test ngspice-2.8 {check_log: a missing log fails} -body {
    ::newt::ngspice::check_log [file join $tmp none.log] $deck
} -returnCodes error -match regexp -result "[at $deck 0]ngspice left no log"

# Why: a non-zero exit with a clean log still fails.
test ngspice-2.9 {check_log: a non-zero exit fails} -body {
    ::newt::ngspice::check_log [put clean.log "ngspice-45 done\n"] $deck 1
} -returnCodes error -match regexp -result "[at $deck 0]ngspice exited with an error"

# a project root of its own for the pool's runs
file mkdir $tmp/root/decks
file copy [file join $::newt::root decks spiceinit] $tmp/root/decks/spiceinit
proc pooled {script} {
    set ::env(NEWT_ROOT) $::tmp/root
    catch {uplevel 1 $script} out opts
    unset ::env(NEWT_ROOT)
    return -options $opts $out
}

# Why: a deck with no operating point must fail, naming the deck, within its own count bounds
# (itl1, gmin and source steps, the transient-op fallback off): the run returning at all is the
# check, so no timeout is set. The log shows each bounded method gave up.
test ngspice-3.1 {pool: a deck that can't converge fails naming the deck and finishes} -body {
    # the pool runs only decks shaped for the recheck
    set text [string map {"op\nquit" "op\noption reltol=1e-4\nquit"} \
        [::newt::util::slurp [file join $::newt::root tests cases inputs nonconverging.sp]]]
    set e [pooled { dict get [::newt::pool::run_many [list [dict create id nc text $text outputs {}]]] nc }]
    set log [::newt::util::slurp $tmp/root/build/runs/nc/ngspice.log]
    list [regexp {^build/runs/nc/deck\.sp:0: ngspice: } $e] \
        [regexp {source stepping failed} $log] [regexp {DC solution failed} $log]
} -result {1 1 1}

# kit-free decks for the pool: one op written with its recheck, and one ngspice refuses
proc good {tag} {
    return "pool runs, good deck $tag\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nset wr_singlescale\nset wr_vecnames\nwrdata out.raw v(a)\noption reltol=1e-4\nop\nwrdata recheck_out.raw v(a)\nquit\n.endc\n.end\n"
}
proc bad {tag} {
    return "pool runs, bad deck $tag\nv1 a 0 1\nr1 a 0 nokit_model\n.control\nop\nwrdata out.raw v(a)\noption reltol=1e-4\nop\nwrdata recheck_out.raw v(a)\nquit\n.endc\n.end\n"
}
proc runs {prefix tag} {
    lmap name {a b c} text [list [good $tag] [bad $tag] [good $tag]] {
        dict create id $prefix/$name text $text outputs {out iv}
    }
}

# Why: runs side by side still each keep their own folder and table, and the first failed run is
# the error, naming its own deck, whatever order the runs finish in (one worker, and two). Each
# worker count gets decks of its own, so none is served from the cache.
test ngspice-5.1 {pool::run: good runs keep their tables; a failing one fails naming its deck} -body {
    set saved [expr {[info exists ::env(NEWT_JOBS)] ? $::env(NEWT_JOBS) : ""}]
    set out {}
    foreach jobs {1 2} {
        set ::env(NEWT_JOBS) $jobs
        pooled { ::newt::pool::run [lrange [runs m$jobs $jobs] 0 0] }
        lappend out [dict get [::newt::ngspice::read_table $tmp/root/build/runs/m$jobs/a/out.txt {v(a)} 1] v(a)]
        lappend out [catch {pooled { ::newt::pool::run [runs n$jobs $jobs] }} m]
        lappend out [string match "build/runs/n$jobs/b/deck.sp:0: *" $m] \
            [file exists $tmp/root/build/runs/n$jobs/a/out.txt] [file exists $tmp/root/build/runs/n$jobs/c/out.txt]
    }
    if {$saved ne ""} { set ::env(NEWT_JOBS) $saved } else { unset ::env(NEWT_JOBS) }
    set out
} -result {1.0 1 1 1 1 1.0 1 1 1 1}

# Why: the status form keeps going past a failed run: each run's id maps to "" or its own error,
# so one bad deck never hides the others' results.
test ngspice-5.2 {pool::run_many: "" for good runs, the error naming its deck for a bad one} -body {
    set st [pooled { ::newt::pool::run_many [runs s status] }]
    list [dict get $st s/a] [string match "build/runs/s/b/deck.sp:0: *" [dict get $st s/b]] \
        [dict get $st s/c] [dict size $st]
} -result {{} 1 {} 3}

file delete -force $tmp
cleanupTests
