namespace eval ::newt::listed {
    # the row of signoff/pending that lists each kind of miss, and the names of its items
    variable rows {
        vt {newt_clamp:spec:vt_waveforms {{Rising Waveform} {Falling Waveform}}}
        iv {newt_clamp:spec:iv_left_out {Pulldown Pullup {GND Clamp} {POWER Clamp}}}
    }
    # how far above its listed figure a miss may measure before it counts as worse
    variable slack 0.01
}

# A listed figure: rounded up at the three decimals it is printed with, so an unchanged build
# never measures above it (design review R16: 1.490265 printed as 1.490 did).
proc ::newt::listed::figure {x} {
    if {![string is double -strict $x] || $x < 0} { error "listed:0: figure '$x' is not a number of 0 or more" }
    return [format %.3f [expr {max(0.0, ceil($x * 1000.0 - 1e-9)) / 1000.0}]]
}

# One listed item as the pending row writes it: CELL [KEYWORD] CORNER FIGURE.
proc ::newt::listed::item {cell keyword corner x} {
    return "$cell \[$keyword\] $corner [figure $x]"
}

# The items of KIND (vt, iv) in the pending list TEXT, each {cell C keyword K corner N figure F},
# read from its row alone; a row item that does not parse is an error naming the row's line.
proc ::newt::listed::read {kind text} {
    variable rows
    lassign [dict get $rows $kind] key keywords
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[lindex [regexp -inline {^\S+} $line] 0] ne $key} continue
        if {![regexp {Listed:(.*)$} $line -> list]} { error "signoff/pending:$n: the row $key holds no 'Listed:' part" }
        foreach entry [split $list ";"] {
            set entry [string trim $entry]
            if {$entry eq ""} continue
            if {![regexp {^(\S+) \[([^\]]+)\] (typ|min|max) ([0-9]+\.[0-9]{3})$} $entry -> cell kw cn f] || $kw ni $keywords} {
                error "signoff/pending:$n: '$entry' is not 'CELL \[KEYWORD\] CORNER FIGURE'"
            }
            lappend out [dict create cell $cell keyword $kw corner $cn figure $f]
        }
    }
    return $out
}

# The pending list TEXT with the 'Listed:' part of KIND's row set to ITEMS ({cell keyword corner
# figure} dicts), the row's own words kept; without items the row goes. A row that is not there
# yet is added with REASON.
proc ::newt::listed::rewrite {kind text items reason} {
    variable rows
    set key [lindex [dict get $rows $kind] 0]
    set list [join [lmap i $items {item [dict get $i cell] [dict get $i keyword] [dict get $i corner] [dict get $i figure]}] "; "]
    set out {}; set done 0
    foreach line [split [string trimright $text \n] \n] {
        if {[lindex [regexp -inline {^\S+} $line] 0] eq $key} {
            set done 1
            if {![llength $items]} continue
            regsub { Listed:.*$} $line {} line
            lappend out "$line Listed: $list"
            continue
        }
        lappend out $line
    }
    if {!$done && [llength $items]} {
        lappend out [format "%-34s%s Listed: %s" $key $reason $list]
    }
    return [join $out \n]\n
}

# Matching per corner (design review R17, V6): of LEFT ({cell keyword} left out or NA at corner CN),
# those no listed item of that corner names; of the LISTED items of CN, those whose table is
# present after all or, for those of OWN (the items whose deciding figure is this corner's: an
# edge left out at typ is decided at typ), measure at most 1 now (stale), and those MEASURED
# ({cell keyword} -> figure on the candidate) puts more than the slack above their listed figure
# (worse). Returns {unlisted {...} stale {...} worse {...}}.
proc ::newt::listed::match {cn left listed measured {own {}}} {
    variable slack
    set mine [lmap i $listed {expr {[dict get $i corner] eq $cn ? $i : [continue]}}]
    set names [lmap i $mine {list [dict get $i cell] [dict get $i keyword]}]
    set unlisted [lmap l $left {expr {$l in $names ? [continue] : $l}}]
    set stale {}; set worse {}
    foreach i $mine {
        set k [list [dict get $i cell] [dict get $i keyword]]
        if {$k ni $left} { lappend stale $i; continue }
        if {![dict exists $measured $k]} continue
        set x [dict get $measured $k]
        if {$k in $own && $x <= 1} {
            lappend stale [dict merge $i [dict create measured $x]]
        } elseif {$x > [dict get $i figure] + $slack} {
            lappend worse [dict merge $i [dict create measured $x]]
        }
    }
    return [dict create unlisted $unlisted stale $stale worse $worse]
}

# The V-t items to list: each driver's edge that file COMP (read from IBS) lacks at a corner of
# CORNERS (names), with the worst of its delay and slew ratios at that corner over the loads in
# JUDGE (the judge's results, one dict a load), and the corner that decides it (decided: typ for an
# edge with no table in the file, else its own). An edge left out with no judged figure is an error.
proc ::newt::listed::vt_items {comp ibs drivers corners judge} {
    set out {}
    foreach name $drivers {
        set m [::newt::bench::model_of $comp $name $ibs]
        foreach cn $corners {
            set present [::newt::vtplay::edges_present $m $cn]
            foreach e {rise fall} kw {{Rising Waveform} {Falling Waveform}} {
                if {$e in $present} continue
                set x ""
                foreach r $judge {
                    if {[dict get $r cell] ne $name || [dict get $r corner] ne $cn || [dict get $r edge] ne $e} continue
                    set y [expr {max([dict get $r delay_ratio], [dict get $r slew_ratio])}]
                    if {$x eq "" || $y > $x} { set x $y }
                }
                if {$x eq ""} { error "listed:0: $name \[$kw\] $cn is left out and the judge has no figure of it" }
                # an edge with no table at all was left out at typ, and is decided there
                set whole [expr {![llength [lmap w [expr {[dict exists $m waveforms] ? [dict get $m waveforms] : {}}] {expr {[dict get $w keyword] eq $kw ? 1 : [continue]}}]]}]
                lappend out [dict create cell $name keyword $kw corner $cn figure [figure $x] \
                    decided [expr {$whole ? "typ" : $cn}]]
            }
        }
    }
    return $out
}

# The I-V items to list: each table of MISSES (the build's, {cell table points worst at}) at every
# corner of CORNERS, with the sampler's worst ratio; the sampler chooses a table's rows for the
# three corners together, so its figure is the same at each.
proc ::newt::listed::iv_items {misses corners} {
    variable rows
    set out {}
    foreach m $misses {
        # a waveform table over the row limit leaves its edge out: the V-t row lists it
        if {[dict get $m table] ni [lindex [dict get $rows iv] 1]} continue
        foreach cn $corners {
            lappend out [dict create cell [dict get $m cell] keyword [dict get $m table] corner $cn figure [figure [dict get $m worst]]]
        }
    }
    return $out
}

# The measured figures of ITEMS as match takes them: {cell keyword} -> figure, at corner CN.
proc ::newt::listed::measured {items cn} {
    set out {}
    foreach i $items {
        if {[dict get $i corner] eq $cn} { dict set out [list [dict get $i cell] [dict get $i keyword]] [dict get $i figure] }
    }
    return $out
}

# The lines that say what MATCH (match's result) found at corner CN, for KIND's row.
proc ::newt::listed::lines {kind cn lm} {
    variable rows
    set key [lindex [dict get $rows $kind] 0]
    set out {}
    foreach u [dict get $lm unlisted] { lappend out "[lindex $u 0] \[[lindex $u 1]\] $cn: left out of the file and not listed under $key" }
    foreach s [dict get $lm stale] {
        if {[dict exists $s measured]} {
            lappend out [format "%s \[%s\] %s: listed under %s at %s, but passes now (%.3f)" [dict get $s cell] [dict get $s keyword] $cn $key [dict get $s figure] [dict get $s measured]]
        } else {
            lappend out "[dict get $s cell] \[[dict get $s keyword]\] $cn: listed under $key at [dict get $s figure], but the file holds it"
        }
    }
    foreach w [dict get $lm worse] {
        lappend out [format "%s \[%s\] %s: listed under %s at %s, measures %.3f" [dict get $w cell] [dict get $w keyword] $cn $key [dict get $w figure] [dict get $w measured]]
    }
    return $out
}

# The I-V tables the build left out, from its misses.tsv at PATH: {cell table points worst at} dicts.
proc ::newt::listed::iv_misses {path} {
    if {![file isfile $path]} { error "$path:0: missing file" }
    set lines [split [string trimright [::newt::util::slurp $path] \n] \n]
    if {[lindex $lines 0] ne "cell\ttable\tpoints\tworst_ratio\tat_V"} { error "$path:1: not the header of the I-V misses" }
    set out {}
    set n 1
    foreach l [lrange $lines 1 end] {
        incr n
        set f [split $l \t]
        if {[llength $f] != 5 || ![string is double -strict [lindex $f 3]]} { error "$path:$n: not an I-V miss: '$l'" }
        lassign $f c t p w a
        lappend out [dict create cell $c table $t points $p worst $w at $a]
    }
    return $out
}

# The judge's results from its vt_judge.txt at PATH, one dict a load.
proc ::newt::listed::vt_judge {path} {
    if {![file isfile $path]} { error "$path:0: missing file" }
    set out {}
    set n 0
    foreach l [split [::newt::util::slurp $path] \n] {
        incr n
        if {$l eq ""} continue
        if {[catch {dict size $l}]} { error "$path:$n: not a judged load" }
        foreach k {cell corner edge load delay_ratio slew_ratio} {
            if {![dict exists $l $k]} { error "$path:$n: not a judged load: no $k" }
        }
        lappend out $l
    }
    return $out
}

# The list of KIND in pending TEXT against what the build left out: LEFT, FIGURES and OWN, each a
# dict corner -> {{cell keyword} ...}, corner -> measured (as measured gives it) and corner -> the
# keys match judges passing there, over CORNERS.
# Returns the lines of what is unlisted, stale or worse; none when the list holds.
proc ::newt::listed::check {kind text corners left figures {own {}}} {
    set listed [read $kind $text]
    set out {}
    foreach cn $corners {
        set l [expr {[dict exists $left $cn] ? [dict get $left $cn] : {}}]
        set f [expr {[dict exists $figures $cn] ? [dict get $figures $cn] : {}}]
        set o [expr {[dict exists $own $cn] ? [dict get $own $cn] : {}}]
        lappend out {*}[lines $kind $cn [match $cn $l $listed $f $o]]
    }
    return $out
}
