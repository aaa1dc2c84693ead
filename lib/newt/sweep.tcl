# sweep: the DC I-V runs of use case 1 (architecture part 6.1-6.3). One run is one cell in one
# driver state at one corner, swept on one table axis in that table's frame:
#   gnd frame ([Pulldown], [GND Clamp]):   pad = V
#   vcc frame ([Pullup], [POWER Clamp]):   pad = Vcc(corner) - V
# so every row of every column comes from a run at its own corner (design review R4).
namespace eval ::newt::sweep {
    # Fine step of the axis (V) and the least number of fine points (architecture part 6.1).
    variable min_points 2000
}

# The cell's table axis: -Vmax .. 2Vmax, Vmax the largest supply of the cell over the corners.
# Returns {vmax V dv V n N i0 I}: point i is at V = (i - i0) * dv.
proc ::newt::sweep::axis {cell corners} {
    variable min_points
    set param [dict get $cell header supply]
    set vmax 0.0
    foreach c $corners {
        set s [::newt::spec::supply $c $param]
        if {$s > $vmax} { set vmax $s }
    }
    # 1 mV up to Vmax = 2 V (5,851 points at 1.95 V), 2 mV above (5,401 at 3.6 V).
    set dv [expr {$vmax <= 2.0 ? 0.001 : 0.002}]
    set i0 [expr {round($vmax / $dv)}]
    if {abs($i0 * $dv - $vmax) > 1e-9} { error "[dict get $cell file]:0: Vmax $vmax V is not on the $dv V grid" }
    set n [expr {3 * $i0 + 1}]
    if {$n < $min_points} { error "[dict get $cell file]:0: $n fine points, fewer than $min_points" }
    return [dict create vmax $vmax dv $dv n $n i0 $i0]
}

proc ::newt::sweep::axis_v {ax} {
    set dv [dict get $ax dv]; set i0 [dict get $ax i0]
    set v {}
    for {set i 0} {$i < [dict get $ax n]} {incr i} { lappend v [expr {($i - $i0) * $dv}] }
    return $v
}

# The runs a cell needs: one per driver state and frame (part 6.2).
proc ::newt::sweep::analyses {cell} {
    switch -- [dict get $cell header Model_type] {
        Input  { return {iv_off_gnd iv_off_vcc} }
        Output { return {iv_low_gnd iv_high_vcc} }
        I/O    { return {iv_off_gnd iv_off_vcc iv_low_gnd iv_high_vcc} }
    }
    error "[dict get $cell file]:0: unknown Model_type [dict get $cell header Model_type]"
}

# Which runs and which current make each table: keyword -> {analysis column ?off?}.
#   ipad: the pad current, IBIS sign; gnd/power: the clamp path element's current.
#   off: a run of the same frame with the driver off, whose pad current is subtracted point by
#   point (architecture part 6.2): an I/O model's [Pulldown] is I_low - I_off and its [Pullup]
#   I_high - I_off, since its clamp tables carry I_off and a simulator sums all four. An Output
#   model has no clamp tables, so its driver tables hold the whole pad current.
proc ::newt::sweep::sources {cell} {
    switch -- [dict get $cell header Model_type] {
        Input  { return {{GND Clamp} {iv_off_gnd gnd} {POWER Clamp} {iv_off_vcc power}} }
        Output { return {Pulldown {iv_low_gnd ipad} Pullup {iv_high_vcc ipad}} }
        I/O    {
            return {Pulldown {iv_low_gnd ipad iv_off_gnd} Pullup {iv_high_vcc ipad iv_off_vcc}
                {GND Clamp} {iv_off_gnd gnd} {POWER Clamp} {iv_off_vcc power}}
        }
    }
    error "[dict get $cell file]:0: unknown Model_type [dict get $cell header Model_type]"
}

# Sources that hold the cell's input and enable for STATE (off, low, high). POLARITY, when given,
# is the Polarity to drive by (a bench gives the one the .ibs file holds); else the header's. A
# cell with an input has a polarity: there is no default, so an inverting driver can't be driven
# into the wrong state unseen.
proc ::newt::sweep::state_lines {cell state {polarity ""}} {
    set h [dict get $cell header]
    set f [dict get $cell file]
    if {$state ni {off low high}} { error "$f:0: no driver state '$state' (off, low, high)" }
    set lines {}
    if {[dict exists $h input]} {
        if {$polarity eq "" && [dict exists $h polarity]} { set polarity [dict get $h polarity] }
        if {$polarity ni {Non-Inverting Inverting}} {
            error "$f:0: [dict get $cell name] has an input and no Polarity (Non-Inverting or Inverting)"
        }
        set inv [expr {$polarity eq "Inverting"}]
        switch -- $state {
            low  { set lvl [expr {$inv ? "{vsup_v}" : 0}] }
            high { set lvl [expr {$inv ? 0 : "{vsup_v}"}] }
            off  { set lvl 0 }
        }
        lappend lines "va a 0 $lvl"
    } elseif {$state ne "off"} {
        error "$f:0: state $state needs an input port"
    }
    if {[dict exists $h enable]} {
        set hi [expr {[dict get $h enable_sense] eq "Active-High"}]
        set on [expr {$state ne "off"}]
        lappend lines "ven en 0 [expr {$on == $hi ? {{vsup_v}} : 0}]"
    }
    return [join $lines \n]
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

# The frame of a run, from its analysis name: gnd (pad = V) or vcc (pad = Vcc - V).
proc ::newt::sweep::frame {analysis} {
    if {![regexp {^iv_(off|low|high)_(gnd|vcc)$} $analysis -> state fr]} {
        error "sweep:0: no I-V analysis $analysis"
    }
    return $fr
}

# The pad voltage of table voltage V in FRAME at supply VCC.
proc ::newt::sweep::pad {frame vcc v} {
    return [expr {$frame eq "gnd" ? $v : $vcc - $v}]
}

# The filled deck of one run.
proc ::newt::sweep::deck {cell corner analysis ax header} {
    regexp {^iv_(off|low|high)_} $analysis -> state
    set frame [frame $analysis]
    set vcc [::newt::spec::supply $corner [dict get $cell header supply]]
    set vmax [dict get $ax vmax]; set dv [dict get $ax dv]
    # The sweep runs along the table axis -Vmax .. 2Vmax, so in the vcc frame it runs down.
    set start [pad $frame $vcc [expr {-$vmax}]]
    set stop [pad $frame $vcc [expr {2 * $vmax}]]
    set step [expr {$stop > $start ? $dv : -$dv}]
    set map [dict create \
        HEADER "$header.param vsup_v=$vcc" \
        NETLIST ".include \"[file normalize [dict get $cell file]]\"" \
        INSTANCE [::newt::deck::instance $cell] \
        SUPPLY {{vsup_v}} \
        STATE [state_lines $cell $state] \
        START [fmtv $start] STOP [fmtv $stop] STEP [fmtv $step] \
        SAVES [join [saves $cell]] OUT out.raw]
    return [::newt::deck::fill [file join [::newt::util::root] decks iv_sweep.sp] $map]
}

proc ::newt::sweep::rundir {id} { return [file join [::newt::util::root] build runs $id] }

# Run one sweep: ID is cell/corner/analysis. Writes deck.sp, ngspice.log, out.txt (only when the
# run is good) and meta.tsv (id, deck sha1, ngspice version) in build/runs/ID.
proc ::newt::sweep::run {id spec cellfile} {
    lassign [split $id /] cname cornername analysis
    set cell [::newt::cells::read $cellfile]
    set corners [::newt::spec::corners $spec]
    set corner [::newt::spec::corner $spec $cornername]
    ::newt::cells::check_supply $cell $corner
    set ax [axis $cell $corners]
    set dir [rundir $id]
    file delete -force $dir
    file mkdir $dir
    ::newt::util::write_atomic $dir/deck.sp [deck $cell $corner $analysis $ax [::newt::deck::header $corner]]
    ::newt::ngspice::run $dir deck.sp
    # Checked before it is kept: every row and column there, the sweep on the axis.
    read_out $dir/out.raw $cell $corner $analysis $ax
    file rename -force $dir/out.raw $dir/out.txt
    ::newt::util::write_atomic $dir/meta.tsv \
        "$id\t[::newt::util::sha1file $dir/deck.sp]\t[::newt::ngspice::version]\n"
}

# Read one run's table in its table frame: dict v (table axis, V), ipad (A, into the pad),
# gnd/power (A, clamp paths, when the cell has them), y (V, receiver output, when it has one).
proc ::newt::sweep::read_out {path cell corner analysis ax} {
    set frame [frame $analysis]
    set names [concat v-sweep i(vpad) [saves $cell]]
    set t [::newt::ngspice::read_table $path $names [dict get $ax n]]
    set vcc [::newt::spec::supply $corner [dict get $cell header supply]]
    set v [axis_v $ax]
    set dv [dict get $ax dv]
    set i 0
    foreach pad [dict get $t v-sweep] x $v {
        set want [pad $frame $vcc $x]
        if {abs($pad - $want) > $dv / 100.0} {
            error "[::newt::util::rel $path]:[expr {$i + 2}]: pad $pad V where the axis wants $want V"
        }
        incr i
    }
    set out [dict create v $v ipad [lmap x [dict get $t i(vpad)] {expr {-$x}}]]
    set h [dict get $cell header]
    foreach {k name} {gnd_clamp gnd power_clamp power} {
        if {[dict exists $h $k]} {
            dict set out $name [dict get $t "@r.xdut.[string tolower [dict get $h $k]]\[i\]"]
        }
    }
    if {[dict exists $h receiver_out]} { dict set out y [dict get $t v(y)] }
    return $out
}

# The columns of one table: dict v, runs {corner id ...}, i {corner {...}}. For clamp tables the
# split is checked against the pad current of the same run: the two clamp paths must carry the
# whole pad current (1 % or 1 nA), so a path left out or counted twice fails here. A driver table
# of an I/O model is its state's run minus the off run of the same frame and corner, so both rows
# of a point are at the same pad voltage and the same supply; its run id reads `A-B` (A minus B).
proc ::newt::sweep::table {cell keyword spec} {
    set corners [::newt::spec::corners $spec]
    set ax [axis $cell $corners]
    set src [dict get [sources $cell] $keyword]
    lassign $src analysis col off
    if {$off ne "" && [frame $off] ne [frame $analysis]} {
        error "sweep:0: \[$keyword\] would subtract $off from $analysis, runs of two frames"
    }
    set tab [dict create keyword $keyword v [axis_v $ax] runs {} i {}]
    foreach c $corners {
        set cn [dict get $c name]
        set id [dict get $cell name]/$cn/$analysis
        set dir [rundir $id]
        set r [read_out $dir/out.txt $cell $c $analysis $ax]
        if {$col ne "ipad"} { check_split $r $id }
        set i [dict get $r $col]
        if {$off ne ""} {
            set o [read_out [rundir [dict get $cell name]/$cn/$off]/out.txt $cell $c $off $ax]
            set i [lmap a $i b [dict get $o ipad] {expr {$a - $b}}]
            append id -$off
        }
        dict set tab runs $cn $id
        dict set tab i $cn $i
    }
    return $tab
}

proc ::newt::sweep::check_split {r id} {
    set where build/runs/$id/out.txt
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
            error "build/runs/$id/out.txt:0: clamp paths carry [expr {$g + $p}] A, the pad $ip A at V = $v V"
        }
    }
}
