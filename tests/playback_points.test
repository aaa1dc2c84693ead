# Design review R6: the playback's unseen points (lib/newt/playback.tcl, architecture part 6.5)
# lie off every fine grid, in the table's own frame and in the pad's. No ngspice.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]

# The 1.8 V cells' axis: -1.95..3.9 V at 1 mV, V = (i - 1950) * 1 mV.
set ax {vmax 1.95 dv 0.001 n 5851 i0 1950}
set dv 0.001
# A table of 40 grid points with both ends: steps between them of both parities (an even step's
# plain midpoint is a grid point, R6's failing case) and a one-step interval.
set idx {0 1 3 7 12 20 40 77 150 300 500 640 900 1201 1500 1700 1850 1900 1925 1940
         1948 1950 1952 1960 1990 2050 2150 2300 2500 2750 3000 3400 3900 4400 4901 5200
         5500 5700 5849 5850}
set tv [lmap i $idx {expr {($i - 1950) * $dv}}]

# Distance of V to the nearest point of a grid with step dv through VREF, in steps; worked here,
# apart from the product's on_grid.
proc off_grid {v vref dv} {
    set s [expr {($v - $vref) / $dv}]
    return [expr {abs($s - round($s))}]
}

# Why: the points of this table come back at all (a point on the grid would stop points itself).
test points-1.0 {points returns for a 40-point table} -body {
    set ::pts [::newt::playback::points $tv $ax 3]
    llength $::pts
} -result 89

# Why (R6): an "unseen" point on the fine grid is one the sampler already fitted.
test points-1.1 {no point lies within dv/8 of the fine grid} -body {
    lmap p $pts { expr {[off_grid $p 0.0 $dv] < 0.125 ? $p : [continue]} }
} -result {}

# Why: ngspice's pwl carries its end segments on, so a point outside the table tests nothing.
test points-1.2 {every point lies strictly inside the table} -body {
    lmap p $pts { expr {$p > [lindex $tv 0] && $p < [lindex $tv end] ? [continue] : $p} }
} -result {}

# Why: one point per interval (39) plus the 50 random ones, and each interval gets its own.
test points-1.3 {one per interval plus 50} -body {
    set empty {}
    foreach a [lrange $tv 0 end-1] b [lrange $tv 1 end] {
        set in 0
        foreach p $pts { if {$p > $a && $p < $b} { incr in } }
        if {!$in} { lappend empty "$a..$b" }
    }
    list [llength $pts] $empty
} -result {89 {}}

# Why: a figure must be repeatable: the fixed seed gives the same points on a second call.
test points-1.4 {a second call gives the same list} -body {
    expr {[::newt::playback::points $tv $ax 3] eq $pts}
} -result 1

# Why: on_grid is the guard points uses; it must say 1 on a grid point and 0 a quarter step off.
test points-2.1 {on_grid: 1 on a grid point, 0 a quarter step off} -body {
    list [::newt::playback::on_grid 0.437 $ax] [::newt::playback::on_grid -1.95 $ax] \
        [::newt::playback::on_grid [expr {0.437 + $dv / 4}] $ax] \
        [::newt::playback::on_grid [expr {-1.95 - $dv / 4}] $ax]
} -result {1 1 0 0}

# Why: on_grid's margin is an eighth of a fine step (points-1.1 holds the points to it): 0.124 dv
# from a grid point is on the grid, 0.126 dv off it, above and below the point, on the 1 mV axis
# (grid point 0.437 V) and on the 2 mV axis of the 3.3 V cells (Vmax 3.60 V, grid point -1.202 V).
test points-2.3 {on_grid: dv/8 margin, 0.124 dv inside and 0.126 dv past, both sides} -body {
    set r {}
    foreach {a g} [list $ax 0.437 {vmax 3.60 dv 0.002 n 5401 i0 1800} -1.202] {
        set d [dict get $a dv]
        foreach f {0.124 0.126 -0.124 -0.126} {
            lappend r [::newt::playback::on_grid [expr {$g + $f * $d}] $a]
        }
    }
    set r
} -result {1 0 1 0 1 0 1 0}

# ::newt::playback::check_pads: the pad voltages a run reached against those asked, 1 uV each.
set want {-0.4375 0.5 1.2345}
set praw [file join $::newt::root build playback x typ iv_points_off out.raw]
# WANT with the point at index K moved by D volts.
proc moved {k d} { set w $::want; lset w $k [expr {[lindex $w $k] + $d}]; return $w }

# Why: a run whose pad reached each asked voltage within 1 uV passes: 0.99 uV off, either sign,
# at any point.
test pads-1.1 {check_pads: 0.99 uV off passes, both signs} -body {
    list [::newt::playback::check_pads [moved 1 0.99e-6] $want $praw] \
         [::newt::playback::check_pads [moved 0 -0.99e-6] $want $praw] \
         [::newt::playback::check_pads [moved 2 0.99e-6] $want $praw]
} -result {{} {} {}}

# Why: 1.01 uV off is past the limit: the run is not at the voltage asked, and the message names
# the run's table, the pad reached and the one asked; both signs.
test pads-1.2 {check_pads: 1.01 uV off fails naming the path, above} -body {
    ::newt::playback::check_pads [moved 1 1.01e-6] $want $praw
} -returnCodes error -result "build/playback/x/typ/iv_points_off/out.raw:0: pad [expr {0.5 + 1.01e-6}] V where 0.5 V was asked"

test pads-1.3 {check_pads: 1.01 uV off fails naming the path, below} -body {
    ::newt::playback::check_pads [moved 0 -1.01e-6] $want $praw
} -returnCodes error -result "build/playback/x/typ/iv_points_off/out.raw:0: pad [expr {-0.4375 - 1.01e-6}] V where -0.4375 V was asked"

# Why: a run with a row fewer or more than asked can't be matched point by point: it fails
# naming both counts.
test pads-1.4 {check_pads: one pad voltage fewer, or one more, fails} -body {
    list [catch {::newt::playback::check_pads [lrange $want 0 1] $want $praw} e1] $e1 \
         [catch {::newt::playback::check_pads [concat $want 2.0] $want $praw} e2] $e2
} -result [list 1 "build/playback/x/typ/iv_points_off/out.raw:0: 2 pad voltages where 3 were asked" \
                1 "build/playback/x/typ/iv_points_off/out.raw:0: 4 pad voltages where 3 were asked"]

# Why: a Vcc-relative table's points are played at pad = Vcc - V; at min (Vcc 1.60 V) the pad
# voltages must be off the pad-frame sweep's grid too (the grid through Vcc + Vmax, step dv).
test points-2.2 {Vcc-relative: at Vcc 1.60 V the pad voltages are off the pad-frame grid} -body {
    set vcc 1.60
    lmap p $pts {
        set pad [expr {$vcc - $p}]
        set near [expr {[off_grid $pad [expr {$vcc + 1.95}] $dv] < 0.125}]
        expr {$near || [::newt::playback::on_grid $pad $ax] ? $p : [continue]}
    }
} -result {}

cleanupTests
