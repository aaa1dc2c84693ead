package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]
source [file join [file dirname [info script]] cases bidir18_typ_rise.tcl]

# Ku and Kd of bidir18 typ rising, from the committed typ column of a built file, against a second
# computation here: its own interpolation (end slopes carried on) and Cramer's rule.
set vcc 1.80
proc lin {v i x} {
    set n [llength $v]
    set k 0
    while {$k < $n - 2 && $x > [lindex $v $k+1]} { incr k }
    set a [lindex $v $k]; set b [lindex $v $k+1]
    expr {[lindex $i $k] + ([lindex $i $k+1] - [lindex $i $k]) * ($x - $a) / ($b - $a)}
}
proc tab {kw x} {
    foreach t [dict get $::case tables] {
        if {[dict get $t keyword] eq $kw} { return [lin [dict get $t v] [dict get $t i typ] $x] }
    }
    return 0.0
}
# the waveform's value and slope at X inside a segment
proc wave {w x} {
    set t [dict get $w t]; set v [dict get $w v]
    set k [expr {[lsearch -sorted -real -bisect $t $x]}]
    set s [expr {([lindex $v $k+1] - [lindex $v $k]) / ([lindex $t $k+1] - [lindex $t $k])}]
    list [expr {[lindex $v $k] + $s * ($x - [lindex $t $k])}] $s
}
proc second {x} {
    set rows {}
    foreach w [dict get $::case waveforms] {
        lassign [wave $w $x] vp dv
        set r [dict get $w r_fixture]; set vf [dict get $w vf]
        lappend rows [list [tab Pullup [expr {$::vcc - $vp}]] [tab Pulldown $vp] \
            [expr {($vf - $vp) / $r - [tab {GND Clamp} $vp] - [tab {POWER Clamp} [expr {$::vcc - $vp}]] - [dict get $::case c_comp] * $dv}] \
            [expr {[dict get $::case c_comp] * $dv}] [expr {($vf - $vp) / $r}]]
    }
    lassign $rows r1 r2
    lassign $r1 a b e; lassign $r2 c d f
    set det [expr {$a * $d - $b * $c}]
    list [expr {($e * $d - $b * $f) / $det}] [expr {($a * $f - $e * $c) / $det}] $rows
}
proc first {x} {
    set model [dict create name bidir18 tables [dict get $::case tables]]
    lassign [dict get $::case waveforms] w1 w2
    set f1 [dict create r [dict get $w1 r_fixture] vf [dict get $w1 vf] t [dict get $w1 t] v [dict get $w1 v]]
    set f2 [dict create r [dict get $w2 r_fixture] vf [dict get $w2 vf] t [dict get $w2 t] v [dict get $w2 v]]
    set s [::newt::kukd::solve $model typ $::vcc [dict get $::case c_comp] $f1 $f2 [list $x]]
    list [lindex [dict get $s ku] 0] [lindex [dict get $s kd] 0]
}

# half-picosecond times lie inside a segment of both tables (their points are on the 1 ps grid)
foreach x {202.5e-12 210.5e-12} {
    test kukd_hand-1.[expr {int($x * 1e12)}] "Ku and Kd at [expr {$x * 1e12}] ps agree with the second computation within 1e-6" {
        lassign [first $x] u d
        lassign [second $x] u2 d2 rows
        puts [format "kukd hand check, bidir18 typ rising at %.1f ps: Ku %.7f / %.7f, Kd %.7f / %.7f; C_comp dV/dt %.3f mA against the fixture current %.3f mA (fixture to 0 V)" \
            [expr {$x * 1e12}] $u $u2 $d $d2 [expr {[lindex $rows 0 3] * 1e3}] [expr {[lindex $rows 0 4] * 1e3}]]
        list [expr {abs($u - $u2) <= 1e-6 * max(abs($u2), 1e-3)}] [expr {abs($d - $d2) <= 1e-6 * max(abs($d2), 1e-3)}]
    } {1 1}
}

test kukd_hand-2.1 {a Ku and Kd swapped (the fault ku_kd_swapped) differs from the second computation} {
    lassign [first 210e-12] u d
    lassign [second 210e-12] u2 d2
    expr {abs($d - $u2) > 0.1 * abs($u2)}
} 1

cleanupTests
