package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]

# the 1.8 V cells' axis: -1.95..3.9 V at 1 mV, V = (i - 1950) * 1 mV
set ax {vmax 1.95 dv 0.001 n 5851 i0 1950}
set dv 0.001
# a table of 40 grid points with both ends, steps between them of both parities
set idx {0 1 3 7 12 20 40 77 150 300 500 640 900 1201 1500 1700 1850 1900 1925 1940
         1948 1950 1952 1960 1990 2050 2150 2300 2500 2750 3000 3400 3900 4400 4901 5200
         5500 5700 5849 5850}
set tv [lmap i $idx {expr {($i - 1950) * $dv}}]

# distance of V to the nearest point of a grid with step dv through VREF, in steps; worked here,
# apart from the product's on_grid
proc off_grid {v vref dv} {
    set s [expr {($v - $vref) / $dv}]
    return [expr {abs($s - round($s))}]
}
set corners {typ 1.80 min 1.60 max 1.95}

# Why (R11): the points are the corner's fine grid shifted by half a step over -Vcc..2Vcc.
test points-1.0 {grid: 3 Vcc / dv points from -Vcc + dv/2 to 2 Vcc - dv/2 at every corner} -body {
    lmap {cn vcc} $corners {
        set g [::newt::playback::grid $vcc $ax]
        set p [::newt::playback::pads $g]
        list $cn [llength $p] [format %.4f [lindex $p 0]] [format %.4f [lindex $p end]]
    }
} -result {{typ 5400 -1.7995 3.5995} {min 4800 -1.5995 3.1995} {max 5850 -1.9495 3.8995}}

# Why (R6): an "unseen" point on the fine grid is one the sampler already fitted: no point lies
# within dv/8 of the grid, in the ground frame (pad = V) or the Vcc-relative one (V = Vcc - pad).
test points-1.1 {no point within dv/8 of the fine grid in either frame, every corner} -body {
    set bad {}
    foreach {cn vcc} $corners {
        foreach p [::newt::playback::pads [::newt::playback::grid $vcc $ax]] {
            if {[off_grid $p 0.0 $dv] < 0.125 || [off_grid [expr {$vcc - $p}] 0.0 $dv] < 0.125} { lappend bad "$cn $p" }
        }
    }
    set bad
} -result {}

# Why (part 6.5): every interval of a table has a point within half a step of its midpoint, in
# the table's own frame, wherever the interval lies in -Vcc..2Vcc.
test points-1.2 {every interval's midpoint has a point within half a step, both frames} -body {
    set bad {}
    foreach {cn vcc} $corners {
        set pads [::newt::playback::pads [::newt::playback::grid $vcc $ax]]
        foreach frame {gnd vcc} {
            set vs [lsort -real [lmap p $pads {expr {$frame eq "gnd" ? $p : $vcc - $p}}]]
            foreach a [lrange $tv 0 end-1] b [lrange $tv 1 end] {
                set m [expr {($a + $b) / 2.0}]
                if {$m < -$vcc || $m > 2 * $vcc} continue
                set k [expr {int(floor(($m - [lindex $vs 0]) / $dv))}]
                set near 1e9
                foreach j [list [expr {$k - 1}] $k [expr {$k + 1}]] {
                    if {$j < 0 || $j >= [llength $vs]} continue
                    set near [expr {min($near, abs([lindex $vs $j] - $m))}]
                }
                if {$near > $dv / 2 + 1e-12} { lappend bad "$cn $frame $a..$b" }
            }
        }
    }
    set bad
} -result {}

# Why (R11): the points depend on the corner alone, so the transistor side is the same deck
# whatever file is judged; a supply off the grid would put Vcc-relative points on it, and fails.
test points-1.3 {the same grid on a second call; a supply off the grid fails} -body {
    list [expr {[::newt::playback::grid 1.80 $ax] eq [::newt::playback::grid 1.80 $ax]}] \
        [catch {::newt::playback::grid 1.8005 $ax} m] $m
} -result {1 1 {playback:0: Vcc 1.8005 V is not a whole number of 0.001 V steps}}

# Why: on_grid is the guard of the points; it must say 1 on a grid point and 0 a quarter step off.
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

cleanupTests
