# Tests of lib/newt/drive.tcl, the driver checks of bench iv (the review of the first landing, cases 6 and 8): the settled
# pad level of each state driven by a given Polarity (::newt::drive::levels) on an inverting cell
# whose header says Non-Inverting, the nominal strength from the header (::newt::drive::nominal),
# and the strength of out18_4ma at typ (::newt::drive::strength) against an op run of our own.
# Runs ngspice with the kit from $PDK_ROOT; every run folder is in a temporary folder.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]

close [file tempfile tmp newt_drive]; file delete $tmp; file mkdir $tmp
set spec [file join $::newt::root signoff newt_clamp.limits.toml]
set typ [::newt::spec::corner $spec typ]
set vcc [::newt::spec::supply $typ vdd]
proc cellfile {name} { file join $::newt::root tests cases inputs cells $name.sp }
proc casefile {name} { file join $::newt::root tests cases $name.sp }

# ---------------------------------------------------------------------------------------------
# ::newt::drive::levels on tests/cases/inputs/cells/inv_out.sp: one inverter from A to PAD, its header
# Non-Inverting (the case "out18_4ma made inverting" of the review of the first landing). Pad open, typ (tt, 25 C, 1.80 V).
set inv [::newt::cells::read [cellfile inv_out]]
proc levels {polarity name} {
    ::newt::drive::levels $::inv $polarity $::typ $::vcc [::newt::deck::header $::typ] \
        ".include \"[cellfile inv_out]\"" $::tmp/levels_$name
}

# Why: driven by the file's Polarity (Non-Inverting) the inverter puts the pad at the wrong rail in
# each state: low near Vcc, high near 0 V, so the bench's rows iv_level_low (at most 0.1) and
# iv_level_high (at least 0.9) both fail. A wrong Polarity shows.
test levels-1.1 {inverting cell driven Non-Inverting: low near 1, high near 0} -body {
    set l [levels Non-Inverting non]
    puts "drive levels: inv_out typ, Non-Inverting: low [format %.6f [dict get $l low]] Vcc,\
        high [format %.6f [dict get $l high]] Vcc (runs inv_out/typ/iv_level_low, iv_level_high)"
    list [lsort [dict keys $l]] [expr {[dict get $l low] > 0.9}] [expr {[dict get $l high] < 0.1}]
} -result {{high low} 1 1}

# Why: driven by the Polarity the netlist has (Inverting), the same cell settles where it should:
# low near 0 V, high near Vcc. So the argument, not the header, sets the input.
test levels-1.2 {inverting cell driven Inverting: low near 0, high near 1} -body {
    set l [levels Inverting inv]
    puts "drive levels: inv_out typ, Inverting: low [format %.6f [dict get $l low]] Vcc,\
        high [format %.6f [dict get $l high]] Vcc"
    list [expr {[dict get $l low] < 0.1}] [expr {[dict get $l high] > 0.9}]
} -result {1 1}

# Why: each state has a run folder of its own, holding its filled deck and table.
test levels-1.3 {each state leaves its deck and table in its own run folder} -body {
    lmap s {low high} {
        list [file isfile $tmp/levels_inv/inv_out/typ/iv_level_$s/deck.sp] \
             [file isfile $tmp/levels_inv/inv_out/typ/iv_level_$s/out.txt]
    }
} -result {{1 1} {1 1}}

# ---------------------------------------------------------------------------------------------
# ::newt::drive::nominal: the header's strength_ma, in A.

# Why: strength_ma is in mA and the figure divides currents in A by it: 4 mA is 0.004 A, 1 mA
# 0.001 A, 2.5 mA 0.0025 A.
test nominal-1.1 {strength_ma read in A} -body {
    set c [::newt::cells::read [cellfile good_output]]
    set r [list [::newt::drive::nominal $c] [::newt::drive::nominal $inv]]
    dict set c header strength_ma 2.5
    lappend r [::newt::drive::nominal $c]
} -result {0.004 0.001 0.0025}

# Why: a cell without strength_ma has no nominal; no default. (The reader refuses such an Output
# cell; this is a cell dict that did not come through it.)
test nominal-1.2 {a cell without strength_ma fails naming its file and name} -body {
    set c [::newt::cells::read [cellfile good_output]]
    dict unset c header strength_ma
    ::newt::drive::nominal $c
} -returnCodes error -match regexp \
    -result "^[regsub -all {\W} [cellfile good_output] {\\&}]:0: good_output has no strength_ma\$"

# ---------------------------------------------------------------------------------------------
# ::newt::drive::strength on out18_4ma at typ, against a second simulation: our own deck holds the
# pad at 0.4 V with a plain voltage source, A low, and runs op (the product sweeps an index source
# through a pwl B source, decks/iv_points.sp).
set out [::newt::cells::read [casefile out18_4ma]]

# Why: the product's figure runs: {I / nominal, I}, I into the pad (IBIS sign), positive when the
# driver pulls the pad low.
test strength-1.0 {out18_4ma typ: the product's strength runs} -body {
    set ::st [::newt::drive::strength $out $typ $vcc [::newt::deck::header $typ] \
        ".include \"[casefile out18_4ma]\"" $tmp/strength]
    list [llength $::st] [expr {[lindex $::st 1] > 0}]
} -result {2 1}

# Why: the op deck runs and gives the pad current at 0.4 V.
test strength-1.1 {the hand-written op deck runs} -body {
    file mkdir $tmp/op
    ::newt::util::write_atomic $tmp/op/deck.sp [join [list \
        "newt-clamp drive test: out18_4ma driving low, the pad held at 0.4 V, typ" \
        [::newt::deck::header $typ] \
        ".include \"[casefile out18_4ma]\"" \
        "xdut a pad vcc 0 out18_4ma" "vsup vcc 0 $vcc" "va a 0 0" "vpad pad 0 0.4" \
        ".control" "set num_threads=1" "save i(vpad)" "op" \
        "set wr_singlescale" "set wr_vecnames" "wrdata out.raw i(vpad)" \
        "quit" ".endc" ".end"] \n]\n
    ::newt::ngspice::run $tmp/op deck.sp
    set ::iop [expr {-[dict get [::newt::ngspice::read_table $tmp/op/out.raw i(vpad) 1] i(vpad)]}]
    puts "drive strength: out18_4ma typ (tt, 25 C, Vcc $vcc V), pad 0.4 V: product\
        [format %.6e [lindex $::st 1]] A (run out18_4ma/typ/iv_strength), op [format %.6e $::iop] A,\
        ratio to 4 mA [format %.4f [lindex $::st 0]]"
    expr {$::iop > 0}
} -result 1

# Why: the two simulations agree within 0.1 %, and the ratio is that current over 4 mA (the
# header's strength_ma), to 1e-12.
test strength-1.2 {the product's current equals the op deck's within 0.1 %; ratio = I / 4 mA} -body {
    lassign $::st ratio i
    list [expr {abs($i / $::iop - 1) < 1e-3}] [expr {abs($ratio - $i / 4e-3) < 1e-12}]
} -result {1 1}

file delete -force $tmp
cleanupTests
