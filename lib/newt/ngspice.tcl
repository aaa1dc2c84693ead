namespace eval ::newt::ngspice {
    variable version ""
    # Log lines that void a run (matched case-insensitively). Model-card warnings such as
    # "IKR too small - model effect disabled" or "unrecognized parameter (tref)" do not.
    variable fatal {
        {\merror\M}
        {\mfail}
        {singular}
        {timestep too small}
        {no convergence}
        {not converge}
        {convergence problem}
        {iteration limit}
        {\maborted\M}
        {cannot}
        {unknown (subckt|model|parameter|device)}
    }
}

# The version line of the ngspice on PATH ("** ngspice-45 : Circuit level simulation program").
proc ::newt::ngspice::version {} {
    variable version
    if {$version ne ""} { return $version }
    if {[auto_execok ngspice] eq ""} { error "ngspice:0: ngspice is not on PATH" }
    catch {exec ngspice --version 2>@1} out
    foreach l [split $out \n] {
        if {[regexp {ngspice-(\d+)} $l -> major]} {
            set version [string trim [string trimleft $l *]]
            return $version
        }
    }
    error "ngspice:0: no version line from 'ngspice --version'"
}

# ngspice -b exits 0 even when an analysis failed, so its log is read: any error, failed solution
# or stepping method, singular matrix, time step too small or iteration limit fails the run.
proc ::newt::ngspice::check_log {log deck {rc 0}} {
    variable fatal
    set where [::newt::util::rel $deck]
    if {![file readable $log]} { error "$where:0: ngspice left no log" }
    set n 0
    foreach l [split [::newt::util::slurp $log] \n] {
        incr n
        foreach re $fatal {
            if {[regexp -nocase -- $re $l]} {
                error "$where:0: ngspice: [string trim $l] (log line $n)"
            }
        }
    }
    if {$rc != 0} { error "$where:0: ngspice exited with an error" }
}

# Read a wrdata file written with wr_singlescale and wr_vecnames: a header of names, then rows of
# numbers. Every name in NAMES must be there and every row complete; ROWS, when given, is the
# exact row count. Returns a dict name -> list of doubles (the scale under its own name).
proc ::newt::ngspice::read_table {path names {rows ""}} {
    set where [::newt::util::rel $path]
    set lines [split [string trim [::newt::util::slurp $path]] \n]
    if {[llength $lines] < 2} { error "$where:1: no rows" }
    set head [string tolower [lindex $lines 0]]
    set cols [llength $head]
    foreach nm $names {
        if {[lsearch -exact $head [string tolower $nm]] < 0} { error "$where:1: no column $nm" }
    }
    set data {}
    foreach h $head { dict set data $h {} }
    set n 1
    foreach l [lrange $lines 1 end] {
        incr n
        if {[llength $l] != $cols} { error "$where:$n: [llength $l] columns, not $cols" }
        foreach h $head x $l {
            if {![string is double -strict $x] || [string match -nocase *nan* $x] || [string match -nocase *inf* $x]} {
                error "$where:$n: not a number: $x"
            }
            dict lappend data $h [expr {double($x)}]
        }
    }
    if {$rows ne "" && $n - 1 != $rows} { error "$where:[expr {$n}]: [expr {$n - 1}] rows, not $rows" }
    set out {}
    foreach nm $names { dict set out $nm [dict get $data [string tolower $nm]] }
    return $out
}

