namespace eval ::newt::sweep {
    variable min_points 2000
    # s: time of one step of a ramped sweep
    variable tick [expr {2.0 ** -10}]
}

# The cell's table axis: -vmax..2vmax of its header, 1 mV up to 2 V, 2 mV above (5,851 points at
# 1.95 V, 5,401 at 3.6 V). Returns {vmax V dv V n N i0 I}: point i is at V = (i - i0) * dv.
proc ::newt::sweep::axis {cell} {
    variable min_points
    set vmax [dict get $cell header vmax]
    set dv [expr {$vmax <= 2.0 ? 0.001 : 0.002}]
    set i0 [expr {round($vmax / $dv)}]
    if {abs($i0 * $dv - $vmax) > 1e-9} { error "[dict get $cell file]:0: vmax $vmax V is not on the $dv V grid" }
    set n [expr {3 * $i0 + 1}]
    if {$n < $min_points} { error "[dict get $cell file]:0: $n fine points, fewer than $min_points" }
    return [dict create vmax [expr {double($vmax)}] dv $dv n $n i0 $i0]
}

proc ::newt::sweep::axis_v {ax} {
    set dv [dict get $ax dv]; set i0 [dict get $ax i0]
    set v {}
    for {set i 0} {$i < [dict get $ax n]} {incr i} { lappend v [expr {($i - $i0) * $dv}] }
    return $v
}

# The sweeps a cell needs, one a driver state and frame (part 6.2), as named in its iv run.
proc ::newt::sweep::analyses {cell} {
    switch -- [dict get $cell header Model_type] {
        Input  { return {off_gnd off_vcc} }
        Output { return {low_gnd high_vcc} }
        I/O    { return {off_gnd off_vcc low_gnd high_vcc} }
    }
    error "[dict get $cell file]:0: unknown Model_type [dict get $cell header Model_type]"
}

# Which sweeps and which current make each table: keyword -> {sweep column ?off?}.
#   ipad: the pad current, IBIS sign; gnd/power: the clamp path element's current.
#   off: a sweep of the same frame with the driver off, subtracted point by point: an I/O model's
#   [Pulldown] is I_low - I_off and its [Pullup] I_high - I_off, since its clamp tables carry
#   I_off and a simulator sums all four. An Output model has no clamp tables.
proc ::newt::sweep::sources {cell} {
    switch -- [dict get $cell header Model_type] {
        Input  { return {{GND Clamp} {off_gnd gnd} {POWER Clamp} {off_vcc power}} }
        Output { return {Pulldown {low_gnd ipad} Pullup {high_vcc ipad}} }
        I/O    {
            return {Pulldown {low_gnd ipad off_gnd} Pullup {high_vcc ipad off_vcc}
                {GND Clamp} {off_gnd gnd} {POWER Clamp} {off_vcc power}}
        }
    }
    error "[dict get $cell file]:0: unknown Model_type [dict get $cell header Model_type]"
}

# The input and enable levels (V) of STATE (off, low, high) at supply VCC: {va V ven V}, each only
# where the cell has that pin. POLARITY, when given, is the one to drive by (a bench gives the
# file's); else the header's. A cell with an input has a polarity: there is no default, so an
# inverting driver can't be driven into the wrong state unseen.
proc ::newt::sweep::levels {cell state vcc {polarity ""}} {
    set h [dict get $cell header]
    set f [dict get $cell file]
    if {$state ni {off low high}} { error "$f:0: no driver state '$state' (off, low, high)" }
    set out {}
    if {[dict exists $h input]} {
        if {$polarity eq "" && [dict exists $h polarity]} { set polarity [dict get $h polarity] }
        if {$polarity ni {Non-Inverting Inverting}} {
            error "$f:0: [dict get $cell name] has an input and no Polarity (Non-Inverting or Inverting)"
        }
        set inv [expr {$polarity eq "Inverting"}]
        switch -- $state {
            low  { set lvl [expr {$inv ? $vcc : 0}] }
            high { set lvl [expr {$inv ? 0 : $vcc}] }
            off  { set lvl 0 }
        }
        dict set out va $lvl
    } elseif {$state ne "off"} {
        error "$f:0: state $state needs an input port"
    }
    if {[dict exists $h enable]} {
        set hi [expr {[dict get $h enable_sense] eq "Active-High"}]
        set on [expr {$state ne "off"}]
        dict set out ven [expr {$on == $hi ? $vcc : 0}]
    }
    return $out
}

# The state sources as placed in a deck (held at 0 V until an analysis sets them).
proc ::newt::sweep::state_sources {cell} {
    set h [dict get $cell header]
    set lines {}
    if {[dict exists $h input]} { lappend lines "va a 0 0" }
    if {[dict exists $h enable]} { lappend lines "ven en 0 0" }
    return [join $lines \n]
}

# The control lines that set STATE before an analysis.
proc ::newt::sweep::set_state {cell state vcc {polarity ""}} {
    set out {}
    dict for {src v} [levels $cell $state $vcc $polarity] { lappend out "alter $src dc=[fmtv $v]" }
    return $out
}

proc ::newt::sweep::saves {cell} {
    set h [dict get $cell header]
    set s {}
    foreach k {gnd_clamp power_clamp} {
        if {[dict exists $h $k]} { lappend s "@r.xdut.[string tolower [dict get $h $k]]\[i\]" }
    }
    if {[dict exists $h receiver_out]} { lappend s v(y) }
    return $s
}

proc ::newt::sweep::fmtv {x} { return [format %.6g $x] }

# STATE and FRAME of a sweep name such as low_gnd; anything else is an error.
proc ::newt::sweep::parse {name} {
    if {![regexp {^(off|low|high)_(gnd|vcc)$} $name -> state frame]} {
        error "sweep:0: no I-V sweep $name"
    }
    return [list $state $frame]
}

proc ::newt::sweep::frame {name} { return [lindex [parse $name] 1] }

# The pad voltage of table voltage V in FRAME at supply VCC.
proc ::newt::sweep::pad {frame vcc v} {
    return [expr {$frame eq "gnd" ? $v : $vcc - $v}]
}

# The index source of a deck whose longest sweep has N points: one step every 2^-10 s, each a
# breakpoint, so the transient lands on every point. The times are binary fractions because
# breakpoints in decimal milliseconds (1850m) fell a rounding error off the transient's own
# time and cut its step to 1.25e-15 s at 1.85 s ("timestep too small", in_pad at typ).
proc ::newt::sweep::index_source {n} {
    variable tick
    set pairs {}
    for {set k 0} {$k < $n} {incr k} { lappend pairs "[expr {$k * $tick}] $k" }
    set lines {}
    for {set k 0} {$k < [llength $pairs]} {incr k 16} { lappend lines [join [lrange $pairs $k [expr {$k + 15}]]] }
    return "vidx idx 0 pwl([join $lines "\n+ "])"
}

# The control lines of one sweep: STATE set, the pad from START by STEP over N points, the table
# written as PREFIX NAME.raw with the pad voltage and current and SAVES, then an operating point at
# the sweep's first, middle and last point, each written as PREFIX NAME_opK.raw (check_ramps
# compares them). Under the kit's start-up setting hsa ngspice runs a whole operating point at
# every point of a `dc` sweep, and at max (ff, -40 C) those of a 1.8 V driver need gmin stepping:
# bidir18 low took 144 s a sweep, and 7.3 s with ngbehavior=a. So the pad is ramped instead, an
# index step every 2^-10 s (about 1 V/s), each point starting from its neighbour's solution; the
# transient lands on every point, a breakpoint (bidir18 low at max: 8.5 s, currents within 0.0022
# of the allowance of the `dc` sweep's).
proc ::newt::sweep::ramp_lines {cell state vcc start step n prefix name saves {polarity ""}} {
    variable tick
    set out [set_state $cell $state $vcc $polarity]
    lappend out "alter vps dc=[format %.10g $start]" "alter vst dc=[format %.10g $step]" \
        "tran $tick [expr {($n - 1) * $tick}] 0 $tick" "linearize v(pad) i(vpad) [join $saves]" \
        "wrdata $prefix$name.raw v(pad) i(vpad) [join $saves]"
    foreach k {0 1 2} i [list 0 [expr {$n / 2}] [expr {$n - 1}]] {
        lappend out {*}[point_lines $cell $state $vcc [expr {$start + $i * $step}] $prefix${name}_op$k.raw $saves $polarity]
    }
    return $out
}

# The tables one ramp writes, as the pool's outputs.
proc ::newt::sweep::ramp_outputs {name} {
    return [list $name iv ${name}_op0 iv ${name}_op1 iv ${name}_op2 iv]
}

# A ramp is a DC sweep only if its points are the operating points there: each current of each
# ramp NAMES in run folder DIR equals, at the ramp's first, middle and last point, the current of
# the operating point taken there, within a tenth of its allowance max(5 %, 1 uA).
proc ::newt::sweep::check_ramps {names dir} {
    foreach name $names {
        set path $dir/$name.txt
        set ramp [::newt::pool::Table $path]
        set cols [dict get $ramp names]
        set pc [lsearch -exact $cols v(pad)]
        foreach k {0 1 2} {
            set op [::newt::pool::Table $dir/${name}_op$k.txt]
            set ocols [dict get $op names]
            set orow [lindex [dict get $op rows] 0]
            set pad [lindex $orow [lsearch -exact $ocols v(pad)]]
            set row ""
            foreach r [dict get $ramp rows] { if {abs([lindex $r $pc] - $pad) < 1e-6} { set row $r; break } }
            if {$row eq ""} { error "[::newt::util::rel $path]:0: no point at pad $pad V, where ${name}_op$k is" }
            foreach c $cols {
                if {![string match i(* $c] && ![string match *\[i\] $c]} continue
                if {[lsearch -exact $ocols $c] < 0} { error "[::newt::util::rel $dir/${name}_op$k.txt]:1: no column $c" }
                set a [lindex $row [lsearch -exact $cols $c]]
                set b [lindex $orow [lsearch -exact $ocols $c]]
                if {abs($a - $b) > 0.1 * [::newt::sample::allow $b]} {
                    error "[::newt::util::rel $path]:0: the ramp reads $c = $a A at pad $pad V, the operating\
                        point there $b A, more than a tenth of the allowance apart"
                }
            }
        }
    }
}

# The arguments of `dc` from START to STOP by STEP. ngspice counts the points in floating point and
# can drop the last one (0.9373125 V to 1.0873125 V by 37.5 mV gave 4 of 5), so the stop is put a
# quarter step past the last point.
proc ::newt::sweep::dc_range {start stop step} {
    return [format "%.10g %.10g %.10g" $start [expr {$stop + $step / 4.0}] $step]
}

# The control lines of one operating point of STATE with the pad at V, written as FILE.
# After a transient in the same start, a one-point `dc` read a stale displacement current (a kit
# diode at -1 V: -5.7e-9 A where a fresh one reads -1.2e-12 A), so single points are `op`s.
proc ::newt::sweep::point_lines {cell state vcc v file saves {polarity ""}} {
    set out [set_state $cell $state $vcc $polarity]
    lappend out "alter vst dc=0" "alter vps dc=[format %.10g $v]" "op" "wrdata $file v(pad) i(vpad) [join $saves]"
    return $out
}

# The control lines of the sweeps NAMES on axis AX, each written as PREFIX NAME.raw. In the vcc
# frame the sweep runs down the pad, so its rows follow the table axis -vmax..2vmax.
proc ::newt::sweep::sweep_lines {cell vcc ax names prefix} {
    set vmax [dict get $ax vmax]; set dv [dict get $ax dv]
    set out {}
    foreach name $names {
        lassign [parse $name] state frame
        set start [pad $frame $vcc [expr {-$vmax}]]
        set step [expr {$frame eq "gnd" ? $dv : -$dv}]
        lappend out {*}[ramp_lines $cell $state $vcc $start $step [dict get $ax n] $prefix $name [saves $cell]]
    }
    return $out
}

# The flow's iv run of CELL at CORNER (id CELL/CORNER/iv), in one start: every sweep the cell's
# tables need, the unseen points of its playback in each driver state (the fine grid shifted by
# half a step) and its C_comp states. Returns the pool's run dict.
proc ::newt::sweep::run_spec {cell corner header netlist {id ""}} {
    set ax [axis $cell]
    set vcc [::newt::cells::check_supply $cell $corner]
    if {$id eq ""} { set id [dict get $cell name]/[dict get $corner name]/iv }
    set names [analyses $cell]
    set states [::newt::playback::states $cell]
    set g [::newt::playback::grid $vcc $ax]
    set lines {}; set again {}
    foreach prefix {"" recheck_} {
        set block [sweep_lines $cell $vcc $ax $names $prefix]
        lappend block {*}[::newt::playback::points_lines $cell $vcc $g $states $prefix]
        foreach s [::newt::ccomp::states $cell] {
            lappend block {*}[::newt::ccomp::ac_lines $cell $s $vcc $prefix]
        }
        if {$prefix eq ""} { set lines $block } else { set again $block }
    }
    set outputs {}
    foreach n [concat $names [lmap s $states {string cat points_ $s}]] { lappend outputs {*}[ramp_outputs $n] }
    foreach s [::newt::ccomp::states $cell] { dict set outputs ccomp_$s ac }
    return [dict create id $id outputs $outputs accept [list ::newt::sweep::check_ramps [concat $names [lmap s $states {string cat points_ $s}]]] \
        text [deck $cell $vcc $header $netlist \
        [expr {max([dict get $ax n], [dict get $g n])}] [join $lines \n] [join $again \n]]]
}

# decks/iv_sweep.sp filled: CELL at supply VCC, an index of N steps, the control lines of its
# analyses and of their recheck
proc ::newt::sweep::deck {cell vcc header netlist n analyses recheck} {
    return [::newt::deck::fill [file join [::newt::util::root] decks iv_sweep.sp] [dict create \
        HEADER "$header\n.param vsup_v=$vcc" NETLIST $netlist \
        INSTANCE [::newt::deck::instance $cell] SUPPLY {{vsup_v}} STATE [state_sources $cell] \
        INDEX [index_source $n] SAVES [join [saves $cell]] ANALYSES $analyses RECHECK $recheck]]
}

proc ::newt::sweep::rundir {id} { return [::newt::pool::run_dir $id] }

# A column's source: sweep NAME of run ID, as the file names it (ID:NAME).
proc ::newt::sweep::output {id name} { return [file join [rundir $id] $name.txt] }

# One sweep's table in its table frame: dict v (table axis, V), ipad (A, into the pad),
# gnd/power (A, clamp paths, when the cell has them), y (V, receiver output, when it has one).
proc ::newt::sweep::read_out {path cell corner name ax} {
    set frame [frame $name]
    set names [concat v(pad) i(vpad) [saves $cell]]
    set t [::newt::ngspice::read_table $path $names [dict get $ax n]]
    set vcc [::newt::spec::supply $corner [dict get $cell header supply]]
    set v [axis_v $ax]
    set dv [dict get $ax dv]
    set i 0
    foreach pad [dict get $t v(pad)] x $v {
        set want [pad $frame $vcc $x]
        if {abs($pad - $want) > $dv / 100.0} {
            error "[::newt::util::rel $path]:[expr {$i + 2}]: pad $pad V where the axis wants $want V"
        }
        incr i
    }
    set out [dict create v $v ipad [lmap x [dict get $t i(vpad)] {expr {-$x}}]]
    set h [dict get $cell header]
    foreach {k col} {gnd_clamp gnd power_clamp power} {
        if {[dict exists $h $k]} {
            dict set out $col [dict get $t "@r.xdut.[string tolower [dict get $h $k]]\[i\]"]
        }
    }
    if {[dict exists $h receiver_out]} { dict set out y [dict get $t v(y)] }
    return $out
}

# The columns of one table: dict v, runs {corner id ...}, i {corner {...}}. For clamp tables the
# split is checked against the pad current of the same sweep: the two clamp paths must carry the
# whole pad current (1 % or 1 nA), so a path left out or counted twice fails here. A driver table
# of an I/O model is its state's sweep minus the off sweep of the same frame and corner, so both
# rows of a point are at the same pad voltage and supply; its column reads RUN:A-B.
proc ::newt::sweep::table {cell keyword spec} {
    set corners [::newt::spec::corners $spec]
    set ax [axis $cell]
    set src [dict get [sources $cell] $keyword]
    lassign $src name col off
    if {$off ne "" && [frame $off] ne [frame $name]} {
        error "sweep:0: \[$keyword\] would subtract $off from $name, sweeps of two frames"
    }
    set tab [dict create keyword $keyword v [axis_v $ax] runs {} i {}]
    foreach c $corners {
        set cn [dict get $c name]
        set id [dict get $cell name]/$cn/iv
        set r [read_out [output $id $name] $cell $c $name $ax]
        if {$col ne "ipad"} { check_split $r $id:$name }
        set i [dict get $r $col]
        set column $id:$name
        if {$off ne ""} {
            set o [read_out [output $id $off] $cell $c $off $ax]
            set i [lmap a $i b [dict get $o ipad] {expr {$a - $b}}]
            append column -$off
        }
        dict set tab runs $cn $column
        dict set tab i $cn $i
    }
    return $tab
}

proc ::newt::sweep::check_split {r column} {
    lassign [split $column :] id name
    set where build/runs/$id/$name.txt
    foreach k {v ipad gnd power} {
        if {![dict exists $r $k]} { error "$where:0: no $k column: the clamp split can't be checked" }
    }
    set n [llength [dict get $r v]]
    foreach k {ipad gnd power} {
        if {[llength [dict get $r $k]] != $n} {
            error "$where:0: the $k column has [llength [dict get $r $k]] points, the axis $n"
        }
    }
    foreach v [dict get $r v] ip [dict get $r ipad] g [dict get $r gnd] p [dict get $r power] {
        set d [expr {abs($ip - ($g + $p))}]
        if {$d > max(0.01 * abs($ip), 1e-9)} {
            error "$where:0: clamp paths carry [expr {$g + $p}] A, the pad $ip A at V = $v V"
        }
    }
}
