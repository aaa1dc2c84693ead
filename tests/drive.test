package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]
source [file join [file dirname [info script]] cases inputs second_run.tcl]

close [file tempfile tmp newt_drive]; file delete $tmp; file mkdir $tmp/decks
foreach f {spiceinit iv_sweep.sp} { file copy [file join $::newt::root decks $f] $tmp/decks/$f }
set spec [file join $::newt::root signoff newt_clamp.limits.toml]
set typ [::newt::spec::corner $spec typ]
set vcc [::newt::spec::supply $typ vdd]
proc cellfile {name} { file join $::newt::root tests cases inputs cells $name.sp }
proc casefile {name} { file join $::newt::root tests cases $name.sp }

# the bench's dc run of CELL at typ through the pool under this test's root, and the tables of
# its low and high states for a file whose Polarity is POLARITY
proc dc {cell file name} {
    set ::env(NEWT_ROOT) $::tmp
    set id drive/$name
    ::newt::pool::run [list [::newt::bench::dc_spec $cell $::typ $::vcc [::newt::deck::header $::typ] \
        ".include \"$file\"" $id]]
    unset ::env(NEWT_ROOT)
    return $::tmp/build/runs/$id
}
proc tables {polarity} {
    dict create low [::newt::bench::table_of low $polarity] high [::newt::bench::table_of high $polarity]
}

# levels on inv_out: one inverter from A to PAD, its header Non-Inverting (the case "out18_4ma
# made inverting" of the review of the first landing), typ (tt, 25 C, 1.80 V)
set inv [::newt::cells::read [cellfile inv_out]]

# Why: driven by the file's Polarity (Non-Inverting) the inverter puts the pad at the wrong rail in
# each state: low near Vcc, high near 0 V, so the bench's rows iv_level_low (at most 0.1) and
# iv_level_high (at least 0.9) both fail. A wrong Polarity shows.
test levels-1.1 {inverting cell driven Non-Inverting: low near 1, high near 0} -body {
    set ::invdir [dc $inv [cellfile inv_out] inv]
    set l [::newt::drive::levels $inv $::invdir $vcc [tables Non-Inverting]]
    list [lsort [dict keys $l]] [expr {[dict get $l low] > 0.9}] [expr {[dict get $l high] < 0.1}]
} -result {{high low} 1 1}

# Why: read by the Polarity the netlist has (Inverting), the same run settles where it should: the
# file's Polarity picks the tables, never the run.
test levels-1.2 {inverting cell driven Inverting: low near 0, high near 1} -body {
    set ::inverting [::newt::drive::levels $inv $::invdir $vcc [tables Inverting]]
    list [expr {[dict get $::inverting low] < 0.1}] [expr {[dict get $::inverting high] > 0.9}]
} -result {1 1}

# Why: the level is where the pad current of the swept state crosses zero, so it must equal the
# pad of the same cell left open, an op of a deck of our own (a second simulation), within 1 mV.
test levels-1.3 {the zero crossing equals an open pad's op, both states, within 1 mV} -body {
    set out {}
    foreach state {low high} a [list $vcc 0] {
        set t [::second::run_deck $tmp/open_$state [join [list \
            "newt-clamp drive test: inv_out with its pad open, typ" [::newt::deck::header $typ] \
            ".include \"[cellfile inv_out]\"" "xdut a pad vcc 0 inv_out" "vsup vcc 0 $vcc" "va a 0 $a" \
            ".control" "set num_threads=1" "op" "set wr_singlescale" "set wr_vecnames" \
            "wrdata out.raw v(pad)" "quit" ".endc" ".end"] \n]\n v(pad) 1]
        set op [lindex [dict get $t v(pad)] 0]
        set mine [expr {[dict get $inverting $state] * $vcc}]
        puts "drive levels: inv_out typ $state, open pad $op V (op), [format %.6f $mine] V (zero crossing)"
        lappend out [expr {abs($mine - $op) < 1e-3}]
    }
    set out
} -result {1 1}

# open_level on currents made here: one rising crossing, linear between the two points around it
proc grid {} { list -0.1 0.0 0.1 0.2 0.3 }
test levels-2.1 {open_level: one rising crossing, interpolated; at a point exactly} -body {
    list [::newt::drive::open_level [grid] {-2e-3 -1e-3 1e-3 2e-3 3e-3} t] \
        [::newt::drive::open_level [grid] {-2e-3 -1e-3 0.0 2e-3 3e-3} t]
} -result {0.05 0.1}

# Why: a pad current that never crosses zero, or crosses rising twice, has no one open level.
test levels-2.2 {open_level: no crossing, two rising crossings, falling only: each fails} -body {
    lmap i {{1e-3 2e-3 3e-3 4e-3 5e-3} {-1e-3 1e-3 -1e-3 1e-3 2e-3} {3e-3 1e-3 -1e-3 -2e-3 -3e-3}} {
        list [catch {::newt::drive::open_level [grid] $i build/runs/x/points_low.txt} m] [regsub {^.*crosses} $m crosses]
    }
} -result {{1 {crosses zero rising 0 times, so the open pad has no one level}} {1 {crosses zero rising 2 times, so the open pad has no one level}} {1 {crosses zero rising 0 times, so the open pad has no one level}}}

# nominal: the header's strength_ma, in A

# Why: strength_ma is in mA and the figure divides currents in A by it.
test nominal-1.1 {strength_ma read in A} -body {
    set c [::newt::cells::read [cellfile good_output]]
    set r [list [::newt::drive::nominal $c] [::newt::drive::nominal $inv]]
    dict set c header strength_ma 2.5
    lappend r [::newt::drive::nominal $c]
} -result {0.004 0.001 0.0025}

# Why: a cell without strength_ma has no nominal; no default.
test nominal-1.2 {a cell without strength_ma fails naming its file and name} -body {
    set c [::newt::cells::read [cellfile good_output]]
    dict unset c header strength_ma
    ::newt::drive::nominal $c
} -returnCodes error -match regexp \
    -result "^[regsub -all {\W} [cellfile good_output] {\\&}]:0: good_output has no strength_ma\$"

# strength of out18_4ma at typ against a second simulation: our own deck holds the pad at 0.4 V
# with a plain voltage source, A low, and runs op
set out [::newt::cells::read [casefile out18_4ma]]

test strength-1.0 {out18_4ma typ: the product's strength runs} -body {
    set ::st [::newt::drive::strength $out [dc $out [casefile out18_4ma] out18] strength_in0]
    list [llength $::st] [expr {[lindex $::st 1] > 0}]
} -result {2 1}

test strength-1.1 {the op deck runs} -body {
    set t [::second::run_deck $tmp/op [join [list \
        "newt-clamp drive test: out18_4ma driving low, the pad held at 0.4 V, typ" \
        [::newt::deck::header $typ] ".include \"[casefile out18_4ma]\"" \
        "xdut a pad vcc 0 out18_4ma" "vsup vcc 0 $vcc" "va a 0 0" "vpad pad 0 0.4" \
        ".control" "set num_threads=1" "save i(vpad)" "op" \
        "set wr_singlescale" "set wr_vecnames" "wrdata out.raw i(vpad)" \
        "quit" ".endc" ".end"] \n]\n i(vpad) 1]
    set ::iop [expr {-[dict get $t i(vpad)]}]
    puts "drive strength: out18_4ma typ (tt, 25 C, Vcc $vcc V), pad 0.4 V: product\
        [format %.6e [lindex $::st 1]] A (run drive/out18, table strength_in0), op [format %.6e $::iop] A,\
        ratio to 4 mA [format %.4f [lindex $::st 0]]"
    expr {$::iop > 0}
} -result 1

# Why: the two simulations agree within 0.1 %, and the ratio is that current over 4 mA.
test strength-1.2 {the product's current equals the op deck's within 0.1 %; ratio = I / 4 mA} -body {
    lassign $::st ratio i
    list [expr {abs($i / $::iop - 1) < 1e-3}] [expr {abs($ratio - $i / 4e-3) < 1e-12}]
} -result {1 1}

file delete -force $tmp
cleanupTests
