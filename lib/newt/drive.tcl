# drive: the driver checks of a bench, each from a fresh run of the transistor netlist at the
# bench's corner. The settled pad level of each driving state with the pad open, the input driven
# as the file's Polarity says (a Polarity that disagrees with the netlist drives the wrong rail);
# and the drive strength, the pulldown current at 0.4 V over the cell's nominal (architecture
# part 2: strength is named by the pulldown current at 0.4 V, typ corner).
namespace eval ::newt::drive {
    # The pad voltage (V) at which strength is named.
    variable strength_v 0.4
}

# The settled pad level of CELL in the low and in the high state, its pad open, the input set by
# POLARITY (the file's); returns {low V_pad/Vcc high V_pad/Vcc}.
proc ::newt::drive::levels {cell polarity corner vcc header netlist dir} {
    set out {}
    foreach state {low high} {
        set rd $dir/[dict get $cell name]/[dict get $corner name]/iv_level_$state
        set t [::newt::ngspice::run_deck $rd [::newt::deck::fill \
            [file join [::newt::util::root] decks iv_level.sp] [dict create \
            HEADER "$header\n.param vsup_v=$vcc" NETLIST $netlist \
            INSTANCE [::newt::deck::instance $cell] SUPPLY {{vsup_v}} \
            STATE [::newt::sweep::state_lines $cell $state $polarity] OUT out.raw]] v(pad) 1]
        file rename -force $rd/out.raw $rd/out.txt
        dict set out $state [expr {[lindex [dict get $t v(pad)] 0] / $vcc}]
    }
    return $out
}

# The nominal strength of CELL from its header (`* ibis: strength_ma = 4`), in A.
proc ::newt::drive::nominal {cell} {
    set h [dict get $cell header]
    if {![dict exists $h strength_ma]} { error "[dict get $cell file]:0: [dict get $cell name] has no strength_ma" }
    return [expr {[dict get $h strength_ma] * 1e-3}]
}

# The pulldown current of CELL at 0.4 V in the low state (IBIS sign: into the pad), fresh, over
# its nominal: {ratio current_A}. It is the whole pad current of that state; for a cell with clamps
# it includes their current at 0.4 V, which [Pulldown] subtracts (architecture part 6.2).
proc ::newt::drive::strength {cell corner vcc header netlist dir} {
    variable strength_v
    set t [::newt::playback::netlist_points $cell low $vcc [list $strength_v $strength_v] {} \
        $header $netlist $dir/[dict get $cell name]/[dict get $corner name]/iv_strength]
    set i [expr {-[lindex [dict get $t i(vpad)] 0]}]
    return [list [expr {$i / [nominal $cell]}] $i]
}
