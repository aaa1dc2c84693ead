# Tests of lib/newt/ibis_write.tcl and lib/newt/ibis_read.tcl: the number format, IBIS numbers with
# scale letters, round trips both ways, the IBIS 3.2 limits just inside and just past (80 characters a
# line, 100 rows a table, 5- and 20-character names), and garbled files, each failing with its line
# number.
# Every fixture is made here, in a temporary folder that is removed at the end.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]

# A temporary folder of our own.
close [file tempfile tmp]
file delete $tmp
file mkdir $tmp

# Tables whose values all differ: table t (1..4), column c (1..3), row k; 8 significant digits, so
# the file's 6 are a real rounding.
proc column {t c n} {
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        lappend out [expr {(-1)**($k + $c) * ($t * 1.1234567e-3 + $c * 2.3456789e-5 + $k * 3.2109876e-4)}]
    }
    return $out
}
proc axis {t n} {
    set out {}
    for {set k 0} {$k < $n} {incr k} { lappend out [expr {-1.9512345 + $t * 0.0101 + $k * 5.8512345 / ($n - 1)}] }
    return $out
}
proc table {kw t n {runs {}}} {
    if {$runs eq ""} { set runs [list typ c$t/tt/iv min c$t/ss/iv max c$t/ff/iv] }
    dict create keyword $kw runs $runs v [axis $t $n] \
        i [dict create typ [column $t 1 $n] min [column $t 2 $n] max [column $t 3 $n]]
}

# The small component: two models, four tables, one NA in the middle row of a min column.
proc component {} {
    set pc [table {GND Clamp} 3 7]
    dict set pc i min [lreplace [dict get $pc i min] 3 3 NA]
    set io [dict create name io18 model_type I/O polarity Non-Inverting enable Active-High \
        vinl 0.7 vinh 1.0 temp_range {25 100 -40} voltage_range {1.80 1.60 1.95} \
        tables [list [table Pulldown 1 9] [table Pullup 2 8]]]
    set in [dict create name in_pad model_type Input polarity "" enable "" vinl 0.65432109 vinh 1.1 \
        temp_range {25 100 -40} voltage_range {1.80 1.60 1.95} \
        tables [list $pc [table {POWER Clamp} 4 6]]]
    set notes [list "Reference models of the newt-clamp cells." "Each table names the runs that made it."]
    dict create file_name newt_io.ibs file_rev 0.1 date "June 1, 2025" \
        source "newt-clamp, ngspice 45 DC sweeps" notes $notes component newt_io manufacturer newt-clamp \
        package_note {{No package parasitics are modelled: R_pkg, L_pkg and C_pkg are 0.}} \
        pins {{1 A io18} {2 PAD io18} {3 IN in_pad} {4 VSS GND} {5 VDD POWER}} models [list $io $in]
}

# The component as the file holds it: every number rounded by fmt, absent optional keys as "".
# Lists are rebuilt, so that the comparison with what the reader gives is by value.
proc rounded {c} {
    foreach k {notes package_note} { dict set c $k [lmap x [dict get $c $k] {set x}] }
    dict set c pins [lmap p [dict get $c pins] {list {*}$p}]
    set models {}
    foreach m [dict get $c models] {
        set r [dict create]
        foreach k {name model_type polarity enable} {
            dict set r $k [expr {[dict exists $m $k] ? [dict get $m $k] : ""}]
        }
        foreach k {vinl vinh} {
            dict set r $k [expr {[dict exists $m $k] && [dict get $m $k] ne "" ? [::newt::ibis::round [dict get $m $k]] : ""}]
        }
        foreach k {temp_range voltage_range} {
            dict set r $k [lmap x [dict get $m $k] {expr {$x eq "NA" ? "NA" : [::newt::ibis::round $x]}}]
        }
        set ts {}
        foreach t [dict get $m tables] {
            set i [dict create]
            foreach col {typ min max} {
                dict set i $col [lmap x [dict get $t i $col] {expr {$x eq "NA" ? "NA" : [::newt::ibis::round $x]}}]
            }
            lappend ts [dict create keyword [dict get $t keyword] runs [dict get $t runs] \
                v [lmap x [dict get $t v] {::newt::ibis::round $x}] i $i]
        }
        dict set r tables $ts
        lappend models $r
    }
    dict set c models $models
    return $c
}

proc slurp {path} {
    set f [open $path rb]
    set s [read $f]
    close $f
    return $s
}
proc lines_of {path} { split [string trimright [slurp $path] \n] \n }
proc put_lines {path lines} {
    set f [open $path wb]
    puts -nonewline $f "[join $lines \n]\n"
    close $f
}
# Line number (1-based) of the first line equal to text, at or after line `from`.
proc line_no {lines text {from 1}} {
    set k [lsearch -exact -start [expr {$from - 1}] $lines $text]
    if {$k < 0} { error "no line '$text'" }
    return [expr {$k + 1}]
}

# The good file, and a garbled copy of it under the same name in a folder of its own.
set good [file join $tmp good newt_io.ibs]
file mkdir [file dirname $good]
::newt::ibis::write [component] $good
set G [lines_of $good]
set ng 0
proc garbled {lines} {
    global tmp ng
    set dir [file join $tmp garbled[incr ng]]
    file mkdir $dir
    put_lines [file join $dir newt_io.ibs] $lines
    return [file join $dir newt_io.ibs]
}
proc read_error {path} {
    if {![catch {::newt::ibis::read $path} msg]} { return "read without error" }
    return $msg
}
# The reader's error with the file's path written PATH.
proc read_msg {path} { string map [list $path PATH] [read_error $path] }
proc write_error {c path} {
    if {![catch {::newt::ibis::write $c $path} msg]} { return "written without error" }
    return $msg
}

# --- the one number format ---------------------------------------------------------------------
test fmt-1 {six significant digits, %.5e} {
    list [::newt::ibis::fmt -1.95] [::newt::ibis::fmt 1.2345678e-3] [::newt::ibis::fmt 25] \
        [::newt::ibis::fmt -0.0] [::newt::ibis::round 1.2345678e-3]
} {-1.95000e+00 1.23457e-03 2.50000e+01 0.00000e+00 0.00123457}
test fmt-2 {a value that is no finite number fails} {
    lmap x {abc Inf NaN "" NA} { catch {::newt::ibis::fmt $x} }
} {1 1 1 1 1}

# --- IBIS numbers: scale letters are case-sensitive, one unit letter may follow -----------------
test number-1 {scale suffixes and units} {
    lmap s {1.5m 2M 3.3V 10mA -4.2uA 1k 2G 1T 3n 4p 5f 0.5e3m 2.0V} { ::newt::ibis::number $s }
} {0.0015 2000000.0 3.3 0.01 -4.2e-6 1000.0 2000000000.0 1000000000000.0 3e-9 4e-12 5e-15 0.5 2.0}
test number-2 {exactly the double of the plain number} {
    list [expr {[::newt::ibis::number 1.5m] == 1.5e-3}] [expr {[::newt::ibis::number 2M] == 2e6}] \
        [expr {[::newt::ibis::number 10mA] == 0.01}] [expr {[::newt::ibis::number -4.2uA] == -4.2e-6}]
} {1 1 1 1}
test number-3 {M is mega and m milli, in both orders} {
    list [::newt::ibis::number 1M] [::newt::ibis::number 1m] [::newt::ibis::number 1mA] [::newt::ibis::number 1MA]
} {1000000.0 0.001 0.001 1000000.0}
test number-4 {what is no IBIS number fails} {
    lmap s {1.5x 1.5mm M "" - 1e999 1e-999 1.5 mA 1,5 0x10} {
        expr {[catch {::newt::ibis::number $s}] ? "fail" : "read"}
    }
} {fail fail fail fail fail fail fail read fail fail fail}

# --- round trips ---------------------------------------------------------------------------------
test trip-1 {read(write(c)) == c, every value rounded by fmt} {
    expr {[::newt::ibis::read $good] eq [rounded [component]]}
} 1
test trip-2 {the NA in the middle of a min column comes back as NA} {
    lindex [dict get [lindex [dict get [lindex [dict get [::newt::ibis::read $good] models] 1] tables] 0] i min] 3
} NA
test trip-3 {write(read(file)) == file, byte for byte} {
    set again [file join $tmp again newt_io.ibs]
    file mkdir [file dirname $again]
    ::newt::ibis::write [::newt::ibis::read $good] $again
    expr {[slurp $again] eq [slurp $good]}
} 1
test trip-4 {the file holds the comments and layout asked for} {
    set k [line_no $G {[GND Clamp]}]
    set row [lmap x [list [lindex [axis 3 7] 0] {*}[lmap c {1 2 3} {lindex [column 3 $c 7] 0}]] {::newt::ibis::fmt $x}]
    list [lindex $G 0] [lindex $G [expr {$k - 5}]] [lindex $G [expr {$k - 4}]] [lindex $G [expr {$k - 3}]] \
        [lindex $G [expr {$k - 2}]] [lindex $G $k] \
        [expr {[lindex $G [expr {$k + 1}]] eq [format "%12s %12s %12s %12s" {*}$row]}] [lindex $G end]
} [list {[IBIS Ver]       3.2} \
    {| run I(typ): c3/tt/iv} {| run I(min): c3/ss/iv} {| run I(max): c3/ff/iv} \
    {| units: voltage V; I(typ) A; I(min) A; I(max) A} \
    {| voltage          I(typ)       I(min)       I(max)} \
    1 {[End]}]
test trip-5 {the package note and [Package] with 0 in every column} {
    set k [line_no $G {[Package]}]
    lrange $G [expr {$k - 3}] [expr {$k + 4}]
} [list {[Manufacturer]   newt-clamp} \
    {| No package parasitics are modelled: R_pkg, L_pkg and C_pkg are 0.} \
    {[Package]} \
    {| variable                   typ          min          max} \
    {| R_pkg in ohm, L_pkg in H, C_pkg in F} \
    {R_pkg                0.00000e+00  0.00000e+00  0.00000e+00} \
    {L_pkg                0.00000e+00  0.00000e+00  0.00000e+00} \
    {C_pkg                0.00000e+00  0.00000e+00  0.00000e+00}]
test trip-6 {tables are written in IBIS order, whatever the dict's order} {
    set c [component]
    set m [lindex [dict get $c models] 0]
    dict set m tables [lreverse [dict get $m tables]]
    dict set c models [lreplace [dict get $c models] 0 0 $m]
    set p [file join $tmp order newt_io.ibs]
    file mkdir [file dirname $p]
    ::newt::ibis::write $c $p
    set L [lines_of $p]
    expr {[line_no $L {[Pulldown]}] < [line_no $L {[Pullup]}]}
} 1
test trip-7 {a min column that is NA all through (no data) is allowed both ways} {
    set c [component]
    set m [lindex [dict get $c models] 1]
    set t [lindex [dict get $m tables] 1]
    dict set t i min [lrepeat [llength [dict get $t v]] NA]
    dict set m tables [lreplace [dict get $m tables] 1 1 $t]
    dict set c models [lreplace [dict get $c models] 1 1 $m]
    set p [file join $tmp allna newt_io.ibs]
    file mkdir [file dirname $p]
    ::newt::ibis::write $c $p
    expr {[::newt::ibis::read $p] eq [rounded $c]}
} 1
test trip-8 {keywords match as IBIS matches them: any case, underscore for space} {
    set L [lreplace $G [line_no $G {[GND Clamp]}]-1 [line_no $G {[GND Clamp]}]-1 {[gnd_CLAMP]}]
    set t [lindex [dict get [lindex [dict get [::newt::ibis::read [garbled $L]] models] 1] tables] 0]
    dict get $t keyword
} {GND Clamp}

# --- 100 rows a table (IBIS 3.2) -------------------------------------------------------------------
proc with_rows {n} {
    set c [component]
    set m [lindex [dict get $c models] 0]
    dict set m tables [list [table Pulldown 1 $n]]
    dict set c models [lreplace [dict get $c models] 0 0 $m]
    return $c
}
set p100 [file join $tmp rows100 newt_io.ibs]
file mkdir [file dirname $p100]
test rows-1 {100 rows: written and read back} {
    ::newt::ibis::write [with_rows 100] $p100
    llength [dict get [lindex [dict get [lindex [dict get [::newt::ibis::read $p100] models] 0] tables] 0] v]
} 100
test rows-2 {101 rows: the writer fails at the line row 101 would take} {
    set L [lines_of $p100]
    set at [expr {[line_no $L {[Pulldown]}] + 102}]
    set msg [write_error [with_rows 101] [file join $tmp rows101 newt_io.ibs]]
    list [string match "*newt_io.ibs:$at: \\\[Pulldown\\\] of model io18 has 101 rows; IBIS 3.2 allows 100" $msg] \
        [file exists [file join $tmp rows101 newt_io.ibs]]
} {1 0}
test rows-3 {101 rows: the reader fails at row 101} {
    set L [lines_of $p100]
    set last [expr {[line_no $L {[Pulldown]}] + 101}]
    set L [linsert $L $last "  9.90000e+00  1.00000e-03  1.00000e-03  1.00000e-03"]
    set p [garbled $L]
    set msg [read_error $p]
    expr {$msg eq "$p:[expr {$last + 1}]: \[Pulldown\] has more than 100 rows; IBIS 3.2 allows 100"}
} 1

# --- 80 characters a line (IBIS 3.2, Section 3) ----------------------------------------------------
test line-1 {writer: an 80-character line passes, an 81-character one fails with its line number} {
    set c [component]
    set p [file join $tmp long newt_io.ibs]
    file mkdir [file dirname $p]
    dict set c source [string repeat s 63]
    set ok [catch {::newt::ibis::write $c $p}]
    dict set c source [string repeat s 64]
    list $ok [expr {[write_error $c $p] eq "$p:5: line is 81 characters long; IBIS 3.2 allows 80"}]
} {0 1}
test line-2 {reader: an 80-character line passes, an 81-character one fails with its line number} {
    set k [line_no $G {[Pin]  signal_name          model_name}]
    set ok [catch {::newt::ibis::read [garbled [linsert $G $k "| [string repeat x 78]"]]}]
    set p [garbled [linsert $G $k "| [string repeat x 79]"]]
    list $ok [expr {[read_error $p] eq "$p:[expr {$k + 1}]: line is 81 characters long; IBIS 3.2 allows 80"}]
} {0 1}
test line-3 {a run comment past 80 characters fails in the writer} {
    set c [component]
    set m [lindex [dict get $c models] 0]
    # '| run I(typ): ' is 14 characters: an id of 66 makes the line exactly 80; one more makes 81.
    set ok [dict create typ [string repeat a 66] min b max c]
    set t [table Pulldown 1 9 $ok]
    dict set m tables [list $t]
    dict set c models [lreplace [dict get $c models] 0 0 $m]
    set p [file join $tmp runs newt_io.ibs]
    file mkdir [file dirname $p]
    set r1 [catch {::newt::ibis::write $c $p}]
    dict set t runs typ [string repeat a 67]
    dict set m tables [list $t]
    dict set c models [lreplace [dict get $c models] 0 0 $m]
    list $r1 [string map [list $p PATH] [write_error $c $p]]
} {0 {PATH:34: [Pulldown] of model io18: the run comment of I(typ) is 81 characters long; IBIS 3.2 allows 80}}

# --- names: 5 characters a pin name, 20 a signal, model or [Model] name, 20 a file base name ------
# IBIS Version 3.2, Section 3, General Syntax Rules and Guidelines (file names) and [Pin], [Model].
# Each limit just inside (the file is written, or read) and one character past (it fails, naming
# the line). n5/n20: names of exactly 5 and 20 characters; n6/n21 one past.
set n5 12345; set n6 123456
set n20 [string repeat s 20]; set n21 [string repeat s 21]
set m20 [string repeat m 20]; set m21 [string repeat m 21]
set f20 [string repeat f 20].ibs; set f21 [string repeat f 21].ibs
set kpin [expr {[line_no $G {[Pin]  signal_name          model_name}] + 1}]
set kin [line_no $G {[Model]          in_pad}]
set np [file join $tmp names newt_io.ibs]
file mkdir [file dirname $np]
# The component with pin 1 as {PIN SIG io18}.
proc pin1 {pin sig} {
    set c [component]
    dict set c pins [lreplace [dict get $c pins] 0 0 [list $pin $sig io18]]
    return $c
}
# The component with model io18 named NAME, in its [Model] and in the pins that name it.
proc io18_as {name} {
    set c [component]
    set ms [dict get $c models]
    dict set c models [lreplace $ms 0 0 [dict replace [lindex $ms 0] name $name]]
    dict set c pins [lmap p [dict get $c pins] { lreplace $p 2 2 [string map [list io18 $name] [lindex $p 2]] }]
    return $c
}
# The component with model in_pad named NAME, and its pin 3 on io18: no pin names it, so the
# [Model] line alone carries the name.
proc in_pad_as {name} {
    set c [component]
    set ms [dict get $c models]
    dict set c models [lreplace $ms 1 1 [dict replace [lindex $ms 1] name $name]]
    dict set c pins [lreplace [dict get $c pins] 2 2 {3 IN io18}]
    return $c
}
# The good file's lines with pin 1's row as {PIN SIG MODEL}, written as the writer writes it.
proc G_pin1 {pin sig model} {
    lreplace $::G $::kpin-1 $::kpin-1 [format "%-6s %-20s %s" $pin $sig $model]
}

# Why: a pin name of 5 characters is IBIS 3.2's longest; the writer must write it and refuse 6.
test names-1.1 {writer: pin name of 5 characters written, 6 fails at the pin's line} {
    set ok [catch {::newt::ibis::write [pin1 $n5 A] $np}]
    list $ok [string map [list $np PATH] [write_error [pin1 $n6 A] $np]]
} [list 0 "PATH:$kpin: pin name '$n6' has 6 characters; IBIS 3.2 allows 5"]

# Why: a signal name of 20 characters is IBIS 3.2's longest; 21 fails.
test names-1.2 {writer: signal name of 20 characters written, 21 fails at the pin's line} {
    set ok [catch {::newt::ibis::write [pin1 1 $n20] $np}]
    list $ok [string map [list $np PATH] [write_error [pin1 1 $n21] $np]]
} [list 0 "PATH:$kpin: signal name of pin 1 '$n21' has 21 characters; IBIS 3.2 allows 20"]

# Why: a [Pin] row's model name is held to 20 too; pin 1's row is the first to hold 21, so it is named.
test names-1.3 {writer: model name of 20 characters in [Pin] written, 21 fails at pin 1's line} {
    set ok [catch {::newt::ibis::write [io18_as $m20] $np}]
    list $ok [string map [list $np PATH] [write_error [io18_as $m21] $np]]
} [list 0 "PATH:$kpin: model name of pin 1 '$m21' has 21 characters; IBIS 3.2 allows 20"]

# Why: a [Model] name of 20 characters is the longest; 21 fails at [Model], no pin naming it.
test names-1.4 {writer: [Model] name of 20 characters written, 21 fails at its [Model] line} {
    set ok [catch {::newt::ibis::write [in_pad_as $m20] $np}]
    list $ok [string map [list $np PATH] [write_error [in_pad_as $m21] $np]]
} [list 0 "PATH:$kin: \[Model\] name '$m21' has 21 characters; IBIS 3.2 allows 20"]

# Why: a file base name of 20 characters and .ibs is the longest (BIRD 46.1); 21 fails at line 2.
test names-1.5 {writer: file base name of 20 characters written, 21 fails at line 2} {
    set c [component]
    dict set c file_name $f20
    set p20 [file join $tmp names20 $f20]
    file mkdir [file dirname $p20]
    set ok [catch {::newt::ibis::write $c $p20}]
    dict set c file_name $f21
    set p21 [file join $tmp names21 $f21]
    file mkdir [file dirname $p21]
    list $ok [write_error $c $p21] [file exists $p21]
} [list 0 "[file join $tmp names21 $f21]:2: \[File Name\] '$f21' is not a lower-case name of at most\
    20 characters and .ibs" 0]

# Why: the reader holds a file to the same limit: a pin name of 5 characters reads, 6 fails.
test names-2.1 {reader: pin name of 5 characters read, 6 fails at the pin's line} {
    set r [::newt::ibis::read [garbled [G_pin1 $n5 A io18]]]
    list [lindex [dict get $r pins] 0] [read_msg [garbled [G_pin1 $n6 A io18]]]
} [list [list $n5 A io18] "PATH:$kpin: pin name '$n6' has 6 characters; IBIS 3.2 allows 5"]

# Why: a signal name of 20 characters reads, 21 fails.
test names-2.2 {reader: signal name of 20 characters read, 21 fails at the pin's line} {
    set r [::newt::ibis::read [garbled [G_pin1 1 $n20 io18]]]
    list [lindex [dict get $r pins] 0] [read_msg [garbled [G_pin1 1 $n21 io18]]]
} [list [list 1 $n20 io18] "PATH:$kpin: signal name '$n21' has 21 characters; IBIS 3.2 allows 20"]

# Why: a [Pin] row's model name of 20 characters reads (io18 renamed all through), 21 fails there.
test names-2.3 {reader: model name of 20 characters in [Pin] read, 21 fails at pin 1's line} {
    set r [::newt::ibis::read [garbled [lmap l $G { string map [list io18 $m20] $l }]]]
    list [lindex [dict get $r pins] 0] [dict get [lindex [dict get $r models] 0] name] \
        [read_msg [garbled [lmap l $G { string map [list io18 $m21] $l }]]]
} [list [list 1 A $m20] $m20 "PATH:$kpin: model name '$m21' has 21 characters; IBIS 3.2 allows 20"]

# The good file's lines with [Model] in_pad named NAME, and pin 3 moved to io18 so that no pin row
# holds the name.
proc G_in_pad {name} {
    set L [lreplace $::G $::kin-1 $::kin-1 [format "%-16s %s" {[Model]} $name]]
    set k3 [line_no $L {3      IN                   in_pad}]
    lreplace $L $k3-1 $k3-1 [format "%-6s %-20s %s" 3 IN io18]
}
# Why: a [Model] name of 20 characters reads, 21 fails at the [Model] line.
test names-2.4 {reader: [Model] name of 20 characters read, 21 fails at its [Model] line} {
    set r [::newt::ibis::read [garbled [G_in_pad $m20]]]
    list [dict get [lindex [dict get $r models] 1] name] [read_msg [garbled [G_in_pad $m21]]]
} [list $m20 "PATH:$kin: \[Model\] name '$m21' has 21 characters; IBIS 3.2 allows 20"]

# The good file with [File Name] NAME, written under that same name in a folder of its own, so
# that the length alone can refuse it.
proc named {name} {
    set L [lreplace $::G 1 1 [format "%-16s %s" {[File Name]} $name]]
    set p [file join $::tmp named[incr ::ng] $name]
    file mkdir [file dirname $p]
    put_lines $p $L
    return $p
}
# Why: a file base name of 20 characters and .ibs reads; 21 fails at [File Name].
test names-2.5 {reader: file base name of 20 characters read, 21 fails at line 2} {
    set r [::newt::ibis::read [named $f20]]
    set p [named $f21]
    list [dict get $r file_name] [string map [list $p PATH] [read_error $p]]
} [list $f20 "PATH:2: \[File Name\] '$f21' is not a lower-case name of at most 20 characters and .ibs"]

# --- garbled files: each fails with the right line number ----------------------------------------
test garbled-1 {unknown keyword} {
    set k [line_no $G {[Source]         newt-clamp, ngspice 45 DC sweeps}]
    set p [garbled [linsert $G $k {[Disclaimer]     none}]]
    expr {[read_error $p] eq "$p:[expr {$k + 1}]: unknown keyword \[Disclaimer\]"}
} 1
test garbled-2 {a row of 3 columns} {
    set k [expr {[line_no $G {[Pullup]}] + 2}]
    set row [lrange [regexp -all -inline {\S+} [lindex $G $k-1]] 0 2]
    set p [garbled [lreplace $G $k-1 $k-1 [join $row "  "]]]
    expr {[read_error $p] eq "$p:$k: a row of \[Pullup\] has 3 columns; 4 expected (voltage, I(typ), I(min), I(max))"}
} 1
test garbled-3 {a number that can't be read} {
    set k [expr {[line_no $G {[Pullup]}] + 3}]
    set row [lreplace [regexp -all -inline {\S+} [lindex $G $k-1]] 2 2 1.5x]
    set p [garbled [lreplace $G $k-1 $k-1 [join $row "  "]]]
    expr {[read_error $p] eq "$p:$k: I(min) of \[Pullup\]: cannot read '1.5x' as a number"}
} 1
test garbled-4 {a table without the run comment of its typ column fails at that line} {
    set k [line_no $G {[Pullup]}]
    set p [garbled [lreplace $G $k-5 $k-5]]
    read_msg $p
} "PATH:[expr {[line_no $G {[Pullup]}] - 5}]: no run comment\
    ('| run I(typ): ID') 4 lines above \[Pullup\]"
test garbled-5 {a table without its units comment fails at its keyword} {
    set k [line_no $G {[Pullup]}]
    set p [garbled [lreplace $G $k-2 $k-2]]
    read_msg $p
} "PATH:[expr {[line_no $G {[Pullup]}] - 1}]: no units comment\
    ('| units: voltage V; I(typ) A; I(min) A; I(max) A') on the line above \[Pullup\]"
test garbled-6 {NA in the first row of a min column} {
    set k [expr {[line_no $G {[Pulldown]}] + 2}]
    set row [lreplace [regexp -all -inline {\S+} [lindex $G $k-1]] 2 2 NA]
    set p [garbled [lreplace $G $k-1 $k-1 [join $row "  "]]]
    expr {[read_error $p] eq "$p:$k: I(min) of \[Pulldown\] is NA in the first row of a column that has data"}
} 1
test garbled-7 {NA in the last row of a max column} {
    set k [expr {[line_no $G {[Pulldown]}] + 10}]
    set row [lreplace [regexp -all -inline {\S+} [lindex $G $k-1]] 3 3 NA]
    set p [garbled [lreplace $G $k-1 $k-1 [join $row "  "]]]
    list [lindex $G $k] [expr {[read_error $p] eq "$p:$k: I(max) of \[Pulldown\] is NA in the last row of a column that has data"}]
} {{| run I(typ): c2/tt/iv} 1}
test garbled-8 {NA in a typ column} {
    set k [expr {[line_no $G {[Pulldown]}] + 5}]
    set row [lreplace [regexp -all -inline {\S+} [lindex $G $k-1]] 1 1 NA]
    set p [garbled [lreplace $G $k-1 $k-1 [join $row "  "]]]
    expr {[read_error $p] eq "$p:$k: I(typ) of \[Pulldown\] is NA, which is allowed only in min and max"}
} 1
test garbled-9 {a missing file} {
    set p [file join $tmp nowhere newt_io.ibs]
    expr {[read_error $p] eq "$p:0: no such file"}
} 1
test garbled-10 {[File Name] that is not the file's name} {
    set p [file join $tmp other other.ibs]
    file mkdir [file dirname $p]
    put_lines $p $G
    expr {[read_error $p] eq "$p:2: \[File Name\] 'newt_io.ibs' is not the file's name (other.ibs)"}
} 1
test garbled-11 {voltages that do not rise} {
    set k [expr {[line_no $G {[Pulldown]}] + 4}]
    set p [garbled [lreplace $G $k-1 $k-1 [lindex $G $k-3]]]
    expr {[read_error $p] eq "$p:$k: voltage [lindex [regexp -all -inline {\S+} [lindex $G $k-3]] 0] is not above the row before"}
} 1
test garbled-12 {package parasitics that are not 0} {
    set k [line_no $G {R_pkg                0.00000e+00  0.00000e+00  0.00000e+00}]
    set p [garbled [lreplace $G $k-1 $k-1 {R_pkg                0.00000e+00  0.00000e+00  200m}]]
    expr {[read_error $p] eq "$p:$k: R_pkg max is 200m: newt models no package parasitics and reads only 0"}
} 1
test garbled-13 {a runs and units comment with no table under it} {
    set k [line_no $G {[Pin]  signal_name          model_name}]
    set p [garbled [linsert $G $k-1 [lindex $G [line_no $G {[Pullup]}]-3] [lindex $G [line_no $G {[Pullup]}]-2]]]
    expr {[read_error $p] eq "$p:$k: runs or units comment that is not directly above a table"}
} 1
test garbled-14 {no [End]} {
    set p [garbled [lrange $G 0 end-1]]
    expr {[read_error $p] eq "$p:[expr {[llength $G] - 1}]: the file ends without \[End\]"}
} 1
test garbled-15 {a line of a model that can't be read} {
    set k [line_no $G {Model_type       I/O}]
    set p [garbled [linsert $G $k {C_comp           1.0pF 0.9pF 1.1pF}]]
    expr {[read_error $p] eq "$p:[expr {$k + 1}]: cannot read this line of model io18"}
} 1
test garbled-16 {a character that is not printable ASCII} {
    set k [line_no $G {[Component]      newt_io}]
    set p [garbled [lreplace $G $k-1 $k-1 "\[Component\]      newt_io\u00b5"]]
    expr {[read_error $p] eq "$p:$k: character 0xB5 is not printable ASCII"}
} 1
test garbled-17 {no package note above [Package]} {
    set k [line_no $G {[Package]}]
    set p [garbled [lreplace $G $k-2 $k-2]]
    expr {[read_error $p] eq "$p:[expr {$k - 1}]: no comment above \[Package\] says that no package parasitics are modelled"}
} 1
test garbled-18 {a pin that names a model the file does not have} {
    set k [line_no $G {3      IN                   in_pad}]
    set p [garbled [lreplace $G $k-1 $k-1 {3      IN                   in_pod}]]
    expr {[read_error $p] eq "$p:$k: pin 3 names model 'in_pod', which the file does not have"}
} 1

# --- the writer refuses what it can't write right --------------------------------------------------
proc with_table {mi ti script} {
    set c [component]
    set m [lindex [dict get $c models] $mi]
    set t [lindex [dict get $m tables] $ti]
    apply [list t $script] $t
}
proc put_table {mi ti t} {
    set c [component]
    set m [lindex [dict get $c models] $mi]
    dict set m tables [lreplace [dict get $m tables] $ti $ti $t]
    dict set c models [lreplace [dict get $c models] $mi $mi $m]
    return $c
}
set wp [file join $tmp w newt_io.ibs]
file mkdir [file dirname $wp]
set kpd [line_no $G {[Pulldown]}]
test write-1 {unequal column lengths fail, shorter or longer} {
    set t [lindex [dict get [lindex [dict get [component] models] 0] tables] 0]
    set short $t; dict set short i min [lrange [dict get $t i min] 0 end-1]
    set long $t; dict set long i typ [concat [dict get $t i typ] 1e-3]
    list [write_error [put_table 0 0 $short] $wp] [write_error [put_table 0 0 $long] $wp]
} [list "$wp:$kpd: \[Pulldown\] of model io18: I(min) has 8 values, voltage has 9" \
    "$wp:$kpd: \[Pulldown\] of model io18: I(typ) has 10 values, voltage has 9"]
test write-2 {NA in typ, or in the first or last row of a column with data, fails} {
    set t [lindex [dict get [lindex [dict get [component] models] 0] tables] 0]
    set a $t; dict set a i typ [lreplace [dict get $t i typ] 4 4 NA]
    set b $t; dict set b i min [lreplace [dict get $t i min] 0 0 NA]
    set d $t; dict set d i max [lreplace [dict get $t i max] end end NA]
    list [write_error [put_table 0 0 $a] $wp] [write_error [put_table 0 0 $b] $wp] [write_error [put_table 0 0 $d] $wp]
} [list "$wp:[expr {$kpd + 6}]: \[Pulldown\] of model io18: I(typ) is NA, which is allowed only in min and max" \
    "$wp:[expr {$kpd + 2}]: \[Pulldown\] of model io18: I(min) is NA in the first row of a column that has data" \
    "$wp:[expr {$kpd + 10}]: \[Pulldown\] of model io18: I(max) is NA in the last row of a column that has data"]
test write-3 {voltages that do not rise after rounding fail} {
    set t [lindex [dict get [lindex [dict get [component] models] 0] tables] 0]
    set v [dict get $t v]
    dict set t v [lreplace $v 2 2 [expr {[lindex $v 1] + 1e-9}]]
    set v1 [::newt::ibis::fmt [lindex $v 1]]
    expr {[write_error [put_table 0 0 $t] $wp] eq "$wp:[expr {$kpd + 4}]: \[Pulldown\] of model io18:\
        voltage $v1 is not above the row before ($v1)"}
} 1
test write-4 {[File Name] must be the file's own name, in lower case} {
    set c [component]
    set a [write_error $c [file join $tmp w other.ibs]]
    dict set c file_name Newt_io.ibs
    set b [write_error $c [file join $tmp w Newt_io.ibs]]
    list $a $b
} [list "[file join $tmp w other.ibs]:2: \[File Name\] 'newt_io.ibs' is not the name of the file written (other.ibs)" \
    "[file join $tmp w Newt_io.ibs]:2: \[File Name\] 'Newt_io.ibs' is not a lower-case name of at most 20 characters and .ibs"]
test write-5 {a key the writer would drop fails} {
    set c [component]
    set m [lindex [dict get $c models] 0]
    dict set m c_comp {1e-12 0.9e-12 1.1e-12}
    dict set c models [lreplace [dict get $c models] 0 0 $m]
    write_error $c $wp
} "$wp:[line_no $G {[Model]          io18}]: a model has 'c_comp', which this writer does not write"
test write-6 {a pin that names a missing model fails} {
    set c [component]
    dict set c pins {{1 A io19}}
    write_error $c $wp
} "$wp:[expr {[line_no $G {[Pin]  signal_name          model_name}] + 1}]: pin 1 names model 'io19', which the component does not have"
test write-7 {a failed write leaves the file before it whole and no temporary file} {
    ::newt::ibis::write [component] $wp
    set before [slurp $wp]
    set c [component]
    dict set c source [string repeat s 64]
    catch {::newt::ibis::write $c $wp}
    list [expr {[slurp $wp] eq $before}] [glob -nocomplain -tails -directory [file dirname $wp] *tmp*]
} {1 {}}
test write-8 {the package note is required} {
    set c [component]
    dict set c package_note {}
    write_error $c $wp
} "$wp:10: package_note is empty: the file must say that no package parasitics are modelled"

# Why: IBIS reads a missing Polarity as Non-Inverting, so an inverting driver written without one
# would be taken the wrong way round; the writer has no default (an Input model needs none).
test write-polarity-1 {an I/O or Output model without Polarity fails; an Input model needs none} {
    set c [component]
    set io [lindex [dict get $c models] 0]
    set r {}
    foreach mt {I/O Output} {
        dict set io model_type $mt
        dict set io polarity ""
        set m [lreplace [dict get $c models] 0 0 $io]
        lappend r [regexp {:[0-9]+: model io18: Model_type (I/O|Output) and no Polarity$} \
            [write_error [dict replace $c models $m] $wp]]
    }
    lappend r [write_error $c $wp]
} {1 1 {written without error}}

file delete -force $tmp
cleanupTests
