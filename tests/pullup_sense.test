package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]
source [file join [file dirname [info script]] cases inputs second_run.tcl]

close [file tempfile tmp newt_pullup]; file delete $tmp; file mkdir $tmp/decks
foreach f {spiceinit iv_sweep.sp} { file copy [file join $::newt::root decks $f] $tmp/decks/$f }
set spec [file join $::newt::root signoff newt_clamp.limits.toml]
set typ [::newt::spec::corner $spec typ]
set casefile [file join $::newt::root tests cases out18_4ma.sp]
set cell [::newt::cells::read $casefile]
set vcc [::newt::spec::supply $typ [dict get $cell header supply]]
set ax [::newt::sweep::axis $cell]

# the table's point V = 0.4 V on the fine axis
set V 0.4
set k [expr {[dict get $ax i0] + round($V / [dict get $ax dv])}]

# Why: the product's own iv run of out18_4ma at typ runs through the pool, and its driver-high
# Vcc-relative table reads on the fine axis.
test pullup-1.0 {out18_4ma typ iv run: the high_vcc table runs and reads} -body {
    set ::env(NEWT_ROOT) $tmp
    try {
        ::newt::pool::run [list [::newt::sweep::run_spec $cell $typ [::newt::deck::header $typ] ".include \"$casefile\""]]
    } finally {
        unset ::env(NEWT_ROOT)
    }
    set ::r [::newt::sweep::read_out $tmp/build/runs/out18_4ma/typ/iv/high_vcc.txt $cell $typ high_vcc $ax]
    set ::itab [lindex [dict get $::r ipad] $k]
    llength [dict get $::r ipad]
} -result [dict get $ax n]

# Our own op deck (a second simulation): A high, the pad held by a source at Vcc - V (the table's
# point) and, beside it, a second copy with the pad at V (the reading a swapped sense would give).
# Why: it runs and gives both pad currents (IBIS sign: into the buffer, minus the branch current).
test pullup-1.1 {the hand-written op deck runs} -body {
    set o [::second::run_deck $tmp/op [join [list \
        "newt-clamp pullup hand check: out18_4ma driving high, the pad held at Vcc - V and at V" \
        [::newt::deck::header $typ] \
        ".include \"$casefile\"" \
        "vsup vcc 0 $vcc" "va a 0 $vcc" \
        "xvcc a padv vcc 0 out18_4ma" "vpadv padv 0 [expr {$vcc - $V}]" \
        "xgnd a padg vcc 0 out18_4ma" "vpadg padg 0 $V" \
        ".control" "set num_threads=1" "save i(vpadv) i(vpadg)" "op" \
        "set wr_singlescale" "set wr_vecnames" "wrdata out.raw i(vpadv) i(vpadg)" \
        "quit" ".endc" ".end"] \n]\n {i(vpadv) i(vpadg)} 1]
    set ::ivcc [expr {-[dict get $o i(vpadv)]}]
    set ::ignd [expr {-[dict get $o i(vpadg)]}]
    puts "pullup check: out18_4ma typ (tt, [dict get $typ temp] C, Vcc $vcc V), V = $V V:\
        table [format %.6e $::itab] A, netlist at pad [expr {$vcc - $V}] V [format %.6e $::ivcc] A,\
        ratio [format %.6f [expr {$::itab / $::ivcc}]]; at pad $V V [format %.6e $::ignd] A"
    expr {$::ivcc < 0 && $::ignd < 0}
} -result 1

# Why: the table's row at V = 0.4 V must be the run at pad = Vcc - V (the axis point is the one
# asked, and the current agrees within 0.5 %).
test pullup-1.2 {[Pullup] at V = 0.4 V equals the netlist at pad = Vcc - 0.4 V within 0.5 %} -body {
    list [expr {abs([lindex [dict get $r v] $k] - $V) < 1e-9}] [expr {$itab < 0}] \
        [expr {abs($itab / $ivcc - 1) < 0.005}]
} -result {1 1 1}

# Why: a swapped sense (pad = V) must be caught. At typ the pad-at-0.4-V current is 1.96x the
# table's (-10.19 mA against -5.21 mA, as pullup-1.1 prints them), so the test asks for over 1.5x,
# and for the playback's own figure to read it as over 10 allowances (it reads about 19).
test pullup-1.3 {the ground-relative reading (pad = 0.4 V) is off by over 1.5x and 10 allowances} -body {
    list [expr {$ignd / $itab > 1.5}] [expr {[::newt::sample::ratio $ignd $itab] > 10}]
} -result {1 1}

file delete -force $tmp
cleanupTests
