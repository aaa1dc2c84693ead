namespace eval ::newt::cardrun {
    variable forward {0.1 1.1 0.005}   ;# V: start, stop, step of the forward sweep
    variable reverse_step 0.01         ;# V
    variable limit 0.1                 ;# A: the fit reads the forward sweep up to this current
    variable cv_step 0.05              ;# V: the C-V list, -Vmax to cv_top
    variable cv_top 0.3                ;# V
    variable frequency 1e6             ;# Hz
    variable seed 20261220
    variable unseen {forward 8 reverse 4 cv 6}
}

# The kit diodes CELL places, each {model M geometry {area A perim P} element E}: X elements of a
# sky130_fd_pr__diode_ subckt; none is an error naming the cell.
proc ::newt::cardrun::diodes {cell} {
    set out {}
    dict for {e d} [dict get $cell elements] {
        set m [string tolower [dict get $d model]]
        if {![string match sky130_fd_pr__diode_* $m]} continue
        set g {}
        foreach k {area perim} {
            if {![dict exists $d params $k]} { error "[dict get $cell file]:[dict get $d line]: $e has no $k" }
            dict set g $k [dict get $d params $k]
        }
        if {![dict exists $d params rs_int] || [dict get $d params rs_int] != 0} {
            error "[dict get $cell file]:[dict get $d line]: $e is placed without rs_int=0 (architecture part 11)"
        }
        if {$m ni [lmap x $out {dict get $x model}]} { lappend out [dict create model $m geometry $g element $e] }
    }
    if {![llength $out]} { error "[dict get $cell file]:0: [dict get $cell name] places no kit diode" }
    return $out
}

# the instance parameters of geometry G, with rs_int=0
proc ::newt::cardrun::geometry {g} {
    return "area=[dict get $g area] perim=[dict get $g perim] rs_int=0"
}

# A diode model name the kit does not hold is an error naming it, before any run.
proc ::newt::cardrun::check_model {model} {
    set lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_pr spice]
    set files [glob -nocomplain -directory $lib "${model}__*.spice" "${model}.model.spice"]
    if {![llength $files]} { error "$model:0: no such diode in the sky130A kit ($lib)" }
}

# The DC run of DIODE (diodes' dict) at CORNER with supply VMAX (V) of the reverse sweep.
proc ::newt::cardrun::dc_spec {diode corner header vmax id} {
    variable forward; variable reverse_step
    lassign $forward a b s
    set text [::newt::deck::fill [file join [::newt::util::root] decks card_dc.sp] [dict create \
        HEADER $header DIODE [dict get $diode model] GEOMETRY [geometry [dict get $diode geometry]] \
        FORWARD [::newt::sweep::dc_range $a $b $s] \
        REVERSE [::newt::sweep::dc_range [expr {-$vmax}] 0 $reverse_step]]]
    return [dict create id $id text $text outputs {forward diode reverse diode}]
}

# the C-V list: -VMAX to cv_top in cv_step, on a grid of whole steps
proc ::newt::cardrun::cv_biases {vmax} {
    variable cv_step; variable cv_top
    set out {}
    for {set k [expr {-round($vmax / $cv_step)}]} {$k * $cv_step <= $cv_top + 1e-9} {incr k} {
        lappend out [format %.6g [expr {$k * $cv_step}]]
    }
    return $out
}

# The C-V run of DIODE at CORNER: one copy at each bias of BIASES, AC at one frequency.
proc ::newt::cardrun::cv_spec {diode corner header biases id} {
    variable frequency
    if {[llength $biases] < 3} { error "$id: a C-V list of [llength $biases] points; the fit needs 3 or more" }
    set copies {}; set lets {}; set cols {}
    set k 0
    foreach v $biases {
        lappend copies "vb_$k a_$k 0 dc [format %.6g $v] ac 1" "xd_$k a_$k 0 [dict get $diode model] [geometry [dict get $diode geometry]]"
        lappend lets "let b_${k}_im = imag(i(vb_$k))"
        lappend cols b_${k}_im
        incr k
    }
    set text [::newt::deck::fill [file join [::newt::util::root] decks card_cv.sp] [dict create \
        HEADER $header COPIES [join $copies \n] FREQUENCY [format %g $frequency] LETS [join $lets \n] \
        COLUMNS [join $cols]]]
    return [dict create id $id text $text outputs {cv ac}]
}

# The runs' tables: {forward {v {...} i {...}} reverse {...}} with I into the diode (the source's
# branch current is the reverse), the forward sweep up to limit and the reverse one below 0 V; and
# {v {...} c {...}}.
proc ::newt::cardrun::read_dc {id} {
    variable limit
    set dir [::newt::pool::run_dir $id]
    set out {}
    foreach s {forward reverse} {
        set t [::newt::ngspice::read_table $dir/$s.txt {v-sweep i(va)}]
        set v {}; set i {}
        foreach x [dict get $t v-sweep] y [dict get $t i(va)] {
            if {$s eq "forward" && -$y > $limit} break
            # the reverse sweep ends at 0 V, a rounding off it: only reverse biases are read
            if {$s eq "reverse" && $x > -1e-6} continue
            lappend v $x; lappend i [expr {-$y}]
        }
        dict set out $s [dict create v $v i $i]
    }
    return $out
}
proc ::newt::cardrun::read_cv {id biases} {
    variable frequency
    set cols [lmap k [lsearch -all $biases *] {string cat b_ $k _im}]
    set t [::newt::ngspice::read_table [::newt::pool::run_dir $id]/cv.txt [concat frequency $cols] 1]
    set c [lmap nm $cols {expr {-[lindex [dict get $t $nm] 0] / (2 * acos(-1) * $frequency)}}]
    return [dict create v $biases c $c]
}

# The unseen biases at CORNER with supply VMAX: forward between the sweep's ends and reverse to
# -VMAX, off the fit's grids (a random offset of 0.1 to 0.9 of a step), and C-V biases off the
# C-V list; drawn from the fixed seed, so every run draws the same.
proc ::newt::cardrun::unseen {vmax} {
    variable seed; variable unseen; variable forward; variable reverse_step; variable cv_step; variable cv_top
    expr {srand($seed)}
    lassign $forward a b s
    set fw {}; set rv {}; set cv {}
    for {set k 0} {$k < [dict get $unseen forward]} {incr k} {
        set n [expr {int(rand() * (round((0.9 - 0.15) / $s)))}]
        lappend fw [format %.6g [expr {0.15 + ($n + 0.1 + 0.8 * rand()) * $s}]]
    }
    for {set k 0} {$k < [dict get $unseen reverse]} {incr k} {
        set n [expr {int(rand() * round($vmax / $reverse_step - 1))}]
        lappend rv [format %.6g [expr {-($n + 0.1 + 0.8 * rand()) * $reverse_step}]]
    }
    for {set k 0} {$k < [dict get $unseen cv]} {incr k} {
        set n [expr {int(rand() * round(($vmax + $cv_top) / $cv_step))}]
        lappend cv [format %.6g [expr {-$vmax + ($n + 0.1 + 0.8 * rand()) * $cv_step}]]
    }
    return [dict create forward $fw reverse $rv cv $cv]
}

# The check run: DIODE (kit) and the card in CARDFILE (model NAME) at the unseen biases POINTS; the
# cell's NETLIST is included as the bench's (its subckts unused), so the diode is the one it places.
proc ::newt::cardrun::check_spec {diode corner header netlist cardfile name points id} {
    variable frequency
    set copies {}; set dcc {}; set acc {}; set lets {}
    set k 0
    foreach v [concat [dict get $points forward] [dict get $points reverse] [dict get $points cv]] {
        set g [geometry [dict get $diode geometry]]
        lappend copies "vk_$k ak_$k 0 dc $v ac 1" "xk_$k ak_$k 0 [dict get $diode model] $g" \
            "vc_$k ac_$k 0 dc $v ac 1" "dc_$k ac_$k 0 $name"
        lappend dcc i(vk_$k) i(vc_$k)
        lappend lets "let kb_${k}_im = imag(i(vk_$k))" "let cb_${k}_im = imag(i(vc_$k))"
        lappend acc kb_${k}_im cb_${k}_im
        incr k
    }
    set text [::newt::deck::fill [file join [::newt::util::root] decks card_check.sp] [dict create \
        HEADER $header NETLIST $netlist CARD [file normalize $cardfile] COPIES [join $copies \n] FREQUENCY [format %g $frequency] \
        LETS [join $lets \n] DCCOLUMNS [join $dcc] ACCOLUMNS [join $acc]]]
    return [dict create id $id text $text outputs {dc diode ac ac}]
}

# The check's figures: each DC bias's current ratio (allowance max(5 %, 1 nA)) and each C-V bias's
# Cj ratio (allowance 5 %), kit against card, with their biases. Returns {current {{R V} ...} cj
# {{R V} ...}}.
proc ::newt::cardrun::read_check {id points} {
    variable frequency
    set dir [::newt::pool::run_dir $id]
    set all [concat [dict get $points forward] [dict get $points reverse] [dict get $points cv]]
    set n [llength $all]
    set ndc [expr {[llength [dict get $points forward]] + [llength [dict get $points reverse]]}]
    set dcn {}; set acn {}
    for {set k 0} {$k < $n} {incr k} { lappend dcn i(vk_$k) i(vc_$k); lappend acn kb_${k}_im cb_${k}_im }
    set d [::newt::ngspice::read_table $dir/dc.txt [concat v-sweep $dcn]]
    set a [::newt::ngspice::read_table $dir/ac.txt [concat frequency $acn] 1]
    set cur {}; set cj {}
    for {set k 0} {$k < $n} {incr k} {
        set v [lindex $all $k]
        if {$k < $ndc} {
            set ik [expr {-[lindex [dict get $d i(vk_$k)] 0]}]; set ic [expr {-[lindex [dict get $d i(vc_$k)] 0]}]
            lappend cur [list [::newt::card::ratio $ic $ik] $v $ik $ic]
        } else {
            set w [expr {2 * acos(-1) * $frequency}]
            set ck [expr {-[lindex [dict get $a kb_${k}_im] 0] / $w}]; set cc [expr {-[lindex [dict get $a cb_${k}_im] 0] / $w}]
            lappend cj [list [::newt::card::cj_ratio $cc $ck] $v $ck $cc]
        }
    }
    return [dict create current $cur cj $cj]
}

# The card's model name for kit diode MODEL at corner CN: newt_ and the kit's name past its prefix.
proc ::newt::cardrun::card_name {model cn} {
    regsub {^sky130_fd_pr__diode_} $model {} short
    return newt_${short}_$cn
}

# CJO, VJ and M of the C-V list V, C (rising V; card::fit_cv) from the biases below FC * VJ alone:
# SPICE carries Cj on linearly past FC * VJ, so a point there is no point of the depletion formula.
# The highest bias is dropped while the fit finds one at or above FC * VJ (at least 3 points stay,
# else the error naming WHAT stands); a note says which biases were left out.
proc ::newt::cardrun::fit_cv {v c what} {
    set n [llength $v]
    while 1 {
        if {![catch {::newt::card::fit_cv $v $c $what} q]} break
        if {![string match "*past the depletion formula*" $q] || [llength $v] <= 3} { error $q }
        set v [lrange $v 0 end-1]; set c [lrange $c 0 end-1]
    }
    if {[llength $v] < $n} {
        dict set q notes [list [format "C-V points above %.4g V lie at or above FC * VJ = %.4g V, where SPICE's Cj is linear, and were left out of the fit of CJO, VJ and M." \
            [lindex $v end] [expr {[dict get $q FC] * [dict get $q VJ]}]]]
    }
    return $q
}
