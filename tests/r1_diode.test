package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]
source [file join [file dirname [info script]] cases inputs second_run.tcl]
cd $::newt::root

set spec signoff/newt_clamp.limits.toml
set typ [::newt::spec::corner $spec typ]
close [file tempfile tmp newt_r1]; file delete $tmp; file mkdir $tmp/decks
foreach f {spiceinit iv_sweep.sp} { file copy [file join $::newt::root decks $f] $tmp/decks/$f }

set cell [::newt::cells::read tests/cases/in_pad.sp]
set ax [::newt::sweep::axis $cell]

# Why: the product's own iv run of in_pad at typ runs through the pool, and both off-state sweeps
# read on the cell's axis.
test r1-1.0 {in_pad typ: the iv run's off-state sweeps run and read} -body {
    set ::env(NEWT_ROOT) $tmp
    ::newt::pool::run [list [::newt::sweep::run_spec $cell $typ [::newt::deck::header $typ] \
        ".include \"[file normalize tests/cases/in_pad.sp]\""]]
    unset ::env(NEWT_ROOT)
    foreach name {off_gnd off_vcc} {
        set ::r($name) [::newt::sweep::read_out $tmp/build/runs/in_pad/typ/iv/$name.txt $cell $typ $name $ax]
    }
    list [llength [dict get $::r(off_gnd) ipad]] [llength [dict get $::r(off_vcc) ipad]]
} -result {5851 5851}

# Why (R1): rs_int's tiny series resistance made the source's current differ from the devices';
# placed with rs_int=0 the pad current must equal gnd + power (1 % or 1 nA) at every point of
# both sweeps.
test r1-1.1 {in_pad typ: pad current = gnd clamp + power clamp at every point} -body {
    set out {}
    foreach name {off_gnd off_vcc} {
        set t $r($name)
        set bad {}
        foreach v [dict get $t v] ip [dict get $t ipad] g [dict get $t gnd] p [dict get $t power] {
            if {abs($ip - ($g + $p)) > max(0.01 * abs($ip), 1e-9)} { lappend bad [list $v $ip [expr {$g + $p}]] }
        }
        lappend out [llength [dict get $t v]] $bad
    }
    set out
} -result {5851 {} 5851 {}}

# Why: the sum check means something only where the clamps conduct: each path carries over 0.1 A
# at its own end of the axis (ground clamp at -1.95 V, power clamp at 3.9 V), into the pad's sign.
test r1-1.2 {in_pad typ: each clamp conducts at its end of the axis} -body {
    set t $r(off_gnd)
    list [expr {[lindex [dict get $t gnd] 0] < -0.1}] [expr {[lindex [dict get $t power] end] > 0.1}]
} -result {1 1}

# The diode equation by hand. The card: JS, JSW, N and TREF of model ndiode inside
# .subckt sky130_fd_pr__diode_pw2nd_05v5, read from the kit's file.
proc card {file subckt} {
    set in 0; set p {}
    foreach l [split [::newt::util::slurp $file] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$subckt\\s" $l]} { set in 1; continue }
        if {!$in} continue
        if {[regexp -nocase {^\.ends} $l]} break
        if {[regexp {^\+\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $l -> k v]} { dict set p [string tolower $k] $v }
    }
    foreach k {js jsw n tref} {
        if {![dict exists $p $k]} { error "$file:0: no $k in .subckt $subckt" }
    }
    return $p
}
set models [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_diodes.spice]
set c [card $models sky130_fd_pr__diode_pw2nd_05v5]

# One pw2nd diode, area=400 perim=80 rs_int=0, forward-biased at 0.45 V: about 0.7 uA, far below
# the high-injection knee (ik * area = 1.3e3 * 400 A) and far above gmin's 1e-12 S * 0.45 V.
# At .temp = TREF (30 C) the card is used unscaled for temperature.
set vd 0.45; set area 400; set perim 80
set dev @d.xd.dsky130_fd_pr__diode_pw2nd_05v5
# Why: our own one-diode deck runs at .temp = TREF and gives the current, area and pj.
test r1-2.0 {one kit diode at 0.45 V runs} -body {
    set ::d [::second::run_deck $tmp/diode [join [list \
        "newt-clamp R1 hand check: one kit pw2nd diode forward-biased by a voltage source" \
        [::newt::deck::header [dict replace $typ temp [dict get $c tref]]] \
        "vd a 0 $vd" \
        "xd a 0 sky130_fd_pr__diode_pw2nd_05v5 area=$area perim=$perim rs_int=0" \
        ".control" "set num_threads=1" "save i(vd) $dev\[area\] $dev\[pj\]" "op" \
        "set wr_singlescale" "set wr_vecnames" "wrdata out.raw i(vd) $dev\[area\] $dev\[pj\]" \
        "quit" ".endc" ".end"] \n]\n [list i(vd) $dev\[area\] $dev\[pj\]] 1]
    set ::isim [expr {-[dict get $::d i(vd)]}]
    expr {$::isim > 0}
} -result 1

# Units. The kit sets `.option scale=1.0u` (1 unit = 1 um), but ngspice 45 applies no scale to
# this diode: it reports area and pj as written (checked in r1-2.1; a level-3 card of our own
# with the same JS, JSW and N gave the same current with and without the option). JS and JSW
# multiply those numbers, so in the kit's units JS is per um^2 and JSW per um (the card's own
# `area = 1e12` is 1 m^2 in um^2): A = area um^2 = 400 um^2 (20 um x 20 um), P = perim um = 80 um,
#   I = (JS * A + JSW * P) * (exp(V / (N * Vt)) - 1),  Vt = k T / q at T = TREF = 303.15 K.
set k 1.380649e-23; set q 1.602176634e-19
set vt [expr {$k * (273.15 + [dict get $c tref]) / $q}]
set A [expr {double($area)}]; set P [expr {double($perim)}]
set ex [expr {exp($vd / ([dict get $c n] * $vt)) - 1}]
set ihand [expr {([dict get $c js] * $A + [dict get $c jsw] * $P) * $ex}]

# Why: the formula's A and P must be what ngspice applies (no scale factor on this card).
test r1-2.1 {ngspice applies area and pj unscaled} -body {
    list [expr {[dict get $d $dev\[area\]] == $A}] [expr {[dict get $d $dev\[pj\]] == $P}] [dict get $c tref]
} -result {1 1 30}

# Why (R1): the diode equation worked by hand at one bias agrees with the kit's device within 1 %.
test r1-2.2 {pw2nd at 0.45 V, 30 C: ngspice within 1 % of the hand diode equation} -body {
    puts "r1 hand check: pw2nd area=$area perim=$perim at $vd V, tt, [dict get $c tref] C:\
        ngspice [format %.6e $isim] A, hand [format %.6e $ihand] A,\
        ratio [format %.6f [expr {$isim / $ihand}]]"
    expr {abs($isim / $ihand - 1) < 0.01}
} -result 1

# Why: the 1 % check can fail: twice or half the hand value, or the sidewall term left out
# (4 % here), would each fail it.
test r1-2.3 {a factor of 2, a half, or no sidewall term fails the 1 % check} -body {
    set noside [expr {[dict get $c js] * $A * $ex}]
    lmap h [list [expr {2 * $ihand}] [expr {$ihand / 2}] $noside] { expr {abs($isim / $h - 1) < 0.01} }
} -result {0 0 0}

file delete -force $tmp
cleanupTests
