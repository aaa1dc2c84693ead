package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]
source [file join [file dirname [info script]] cases inputs second_run.tcl]

close [file tempfile tmp newt_ramp]; file delete $tmp; file mkdir $tmp/decks
foreach f {spiceinit iv_sweep.sp} { file copy [file join $::newt::root decks $f] $tmp/decks/$f }
set spec [file join $::newt::root signoff newt_clamp.limits.toml]
set typ [::newt::spec::corner $spec typ]
set cellfile [file join $::newt::root tests cases inputs cells clamp_pad.sp]
set cell [::newt::cells::read $cellfile]
proc put {path text} { file mkdir [file dirname $path]; set fh [open $path w]; puts -nonewline $fh $text; close $fh; return $path }

# Why (design review of the pool, fault 4): an operating point taken after a ramp in the same start
# reads what a fresh start reads: the ground clamp's reverse current at pad 1 V within 1 % of 1 nA
# (a one-point dc read a stale displacement current there, nA where pA is right).
test ramp-1.1 {op after a ramp equals a fresh op within 1e-11 A, the diode reverse-biased} -body {
    set saves [::newt::sweep::saves $cell]
    set lines {}
    foreach prefix {"" recheck_} {
        set b [::newt::sweep::ramp_lines $cell off 1.8 -1.8 0.001 2000 $prefix sweep $saves]
        lappend b {*}[::newt::sweep::point_lines $cell off 1.8 1.0 ${prefix}at1.raw $saves]
        lappend lines [join $b \n]
    }
    set text [::newt::sweep::deck $cell 1.8 [::newt::deck::header $typ] ".include \"$cellfile\"" 2000 {*}$lines]
    set ::env(NEWT_ROOT) $tmp
    ::newt::pool::run [list [dict create id ramp/op text $text outputs [concat [::newt::sweep::ramp_outputs sweep] at1 iv] \
        accept [list ::newt::sweep::check_ramps sweep]]]
    unset ::env(NEWT_ROOT)
    set after [lindex [dict get [::newt::ngspice::read_table $tmp/build/runs/ramp/op/at1.txt {@r.xdut.rgnd[i]} 1] @r.xdut.rgnd\[i\]] 0]
    set fresh [::second::run_deck $tmp/fresh [join [list "newt-clamp ramp test: clamp_pad at pad 1 V, a fresh op" \
        [::newt::deck::header $typ] ".include \"$cellfile\"" "xdut pad y vcc 0 clamp_pad" "vsup vcc 0 1.8" "vpad pad 0 1.0" \
        ".control" "set num_threads=1" "save @r.xdut.rgnd\[i\]" "op" "set wr_singlescale" "set wr_vecnames" \
        "wrdata out.raw @r.xdut.rgnd\[i\]" ".endc" ".end"] \n]\n {@r.xdut.rgnd[i]} 1]
    set f [lindex [dict get $fresh @r.xdut.rgnd\[i\]] 0]
    puts "ramp: clamp_pad typ, ground clamp at pad 1 V: [format %.4e $after] A after the ramp, [format %.4e $f] A fresh"
    expr {abs($after - $f) < 1e-11}
} -result 1

# ramp and operating-point tables made here for check_ramps
proc tables {dir delta} {
    put $dir/s.txt " time v(pad) i(vpad) @r.xdut.rgnd\[i\]\n 0 -1.0 2.0e-3 -1.0e-3\n 1 0.0 0.0 0.0\n 2 1.0 -4.0e-3 1.0e-6\n"
    put $dir/s_op0.txt " v(pad) v(pad) i(vpad) @r.xdut.rgnd\[i\]\n -1.0 -1.0 2.0e-3 -1.0e-3\n"
    put $dir/s_op1.txt " v(pad) v(pad) i(vpad) @r.xdut.rgnd\[i\]\n 0.0 0.0 0.0 0.0\n"
    put $dir/s_op2.txt " v(pad) v(pad) i(vpad) @r.xdut.rgnd\[i\]\n 1.0 1.0 [expr {-4.0e-3 * (1 + $delta)}] 1.0e-6\n"
}

# Why (fault 5): a ramp is a DC sweep only where it meets the operating points; a tenth of the
# allowance (5 % of 4 mA) is the bound: 0.49 % off passes, 0.51 % fails naming the point.
test ramp-2.1 {check_ramps: 0.0049 off passes, 0.0051 off fails} -body {
    tables $tmp/c1 0.0049
    tables $tmp/c2 0.0051
    list [::newt::sweep::check_ramps s $tmp/c1] [catch {::newt::sweep::check_ramps s $tmp/c2} m] \
        [string match "*the ramp reads i(vpad) = -4.0e-3 A at pad 1.0 V, the operating point there*" $m]
} -result {{} 1 1}

# Why: an operating point at a pad voltage the ramp never visits is an error, never a pass.
test ramp-2.2 {check_ramps: an op off the ramp's points fails} -body {
    tables $tmp/c3 0
    put $tmp/c3/s_op1.txt " v(pad) v(pad) i(vpad) @r.xdut.rgnd\[i\]\n 0.5 0.5 0.0 0.0\n"
    list [catch {::newt::sweep::check_ramps s $tmp/c3} m] [string match "*no point at pad 0.5 V, where s_op1 is" $m]
} -result {1 1}

# Why (fault 3): the bench's transistor run holds nothing of the file judged, so two files that
# differ in Vinl, Vinh, Polarity and C_comp give the same decks and keys.
test ramp-3.1 {bench decks of two files differing in their [Model] parameters have one key} -body {
    set real [::newt::cells::read [file join $::newt::root tests cases bidir18.sp]]
    set m [dict create name bidir18 polarity Non-Inverting vinl 0.68 vinh 0.73 c_comp {6e-13 7e-13 5e-13} \
        voltage_range {1.80 1.60 1.95} temp_range {25 100 -40}]
    set m2 [dict merge $m {polarity Inverting vinl 0.34 vinh 1.46 c_comp {1.2e-12 1.4e-12 1e-12}}]
    set keys {}
    foreach model [list $m $m2] {
        set r [lindex [dict get [::newt::bench::dc_specs iv [list $real] $typ [dict create models [list $model]] x.ibs \
            "* header" "* netlist"] runs] 0]
        lappend keys [::newt::pool::key [dict get $r text]]
    }
    expr {[lindex $keys 0] eq [lindex $keys 1]}
} -result 1

# Why: the bench maps the file's Polarity onto the input levels: an Inverting driver is low with its
# input high.
test ramp-3.2 {table_of: both polarities, off, and a wrong state} -body {
    list [::newt::bench::table_of low Non-Inverting] [::newt::bench::table_of high Non-Inverting] \
        [::newt::bench::table_of low Inverting] [::newt::bench::table_of high Inverting] \
        [::newt::bench::table_of off Inverting] [catch {::newt::bench::table_of mid Inverting}]
} -result {points_in0 points_in1 points_in1 points_in0 points_off 1}

file delete -force $tmp
cleanupTests
