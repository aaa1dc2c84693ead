package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]

# a pending list with both rows and a row of another key
set text "newt_clamp:spec:vt_waveforms      coverage: edges left out. Listed: out18_4ma \[Falling Waveform\] typ 1.491; out18_4ma \[Falling Waveform\] min 2.334
unbuilt:card:diode_cards          not built
newt_clamp:spec:iv_left_out       coverage: tables left out. Listed: bidir18 \[Pullup\] min 0.730
"

proc item {cell kw cn f} { dict create cell $cell keyword $kw corner $cn figure $f }

test listed-1.1 {a figure is rounded up at three decimals} {
    list [::newt::listed::figure 1.490265] [::newt::listed::figure 1.490] [::newt::listed::figure 0.0001] [::newt::listed::figure 0]
} {1.491 1.490 0.001 0.000}

test listed-1.2 {a figure that is not a number of 0 or more fails} -body {
    ::newt::listed::figure -0.5
} -returnCodes error -match glob -result {*not a number of 0 or more}

test listed-2.1 {the items of each row are read from that row alone} {
    list [llength [::newt::listed::read vt $text]] [dict get [lindex [::newt::listed::read vt $text] 1] figure] \
        [dict get [lindex [::newt::listed::read iv $text] 0] keyword]
} {2 2.334 Pullup}

test listed-2.6 {a comment, another key and a key that only starts like the row's are not read} {
    llength [::newt::listed::read iv "# newt_clamp:spec:iv_left_out Listed: x \[Pullup\] typ 1.000
newt_clamp:spec:iv_left_out_x   Listed: y \[Pullup\] typ 1.000
newt_clamp:spec:iv_tables       Listed: z \[Pullup\] typ 1.000
"]
} 0

test listed-2.2 {a garbled item fails naming the row's line} -body {
    ::newt::listed::read vt [string map {{typ 1.491} {typical 1.491}} $text]
} -returnCodes error -match glob -result {signoff/pending:1: *is not 'CELL \[KEYWORD\] CORNER FIGURE'}

test listed-2.3 {a figure printed with other than three decimals fails} -body {
    ::newt::listed::read vt [string map {{typ 1.491} {typ 1.49}} $text]
} -returnCodes error -match glob -result {*is not 'CELL*}

test listed-2.4 {a row without its Listed part fails} -body {
    ::newt::listed::read iv [string map {{Listed: bidir18 [Pullup] min 0.730} {}} $text]
} -returnCodes error -match glob -result {signoff/pending:3: the row newt_clamp:spec:iv_left_out holds no 'Listed:' part}

test listed-2.5 {an I-V keyword under the V-t row fails} -body {
    ::newt::listed::read vt [string map {{[Falling Waveform] typ} {[Pullup] typ}} $text]
} -returnCodes error -match glob -result {*is not 'CELL*}

test listed-3.1 {rewrite keeps the row's words and the other rows, and reads back what it wrote} {
    set new [::newt::listed::rewrite vt $text [list [item out33_8ma {Rising Waveform} max 1.0052]] "new"]
    list [llength [split [string trim $new] \n]] [string match "*coverage: edges left out. Listed: out33_8ma \\\[Rising Waveform\\\] max 1.006\n*" $new] \
        [dict get [lindex [::newt::listed::read vt $new] 0] figure] [llength [::newt::listed::read iv $new]]
} {3 1 1.006 1}

test listed-3.2 {a row left with no items goes} {
    set new [::newt::listed::rewrite iv $text {} "unused"]
    list [llength [split [string trim $new] \n]] [string match *iv_left_out* $new]
} {2 0}

test listed-3.3 {a row not there yet is added with its reason} {
    set new [::newt::listed::rewrite iv "unbuilt:card:diode_cards          not built\n" [list [item in_pad {GND Clamp} typ 1.2]] "coverage: why."]
    ::newt::listed::read iv $new
} {{cell in_pad keyword {GND Clamp} corner typ figure 1.200}}

# matching, design review R16 and R17
set listed [list [item a {Falling Waveform} typ 1.491] [item a {Falling Waveform} min 2.334] [item b {Rising Waveform} min 1.033]]

test listed-4.1 {an unchanged build counts nothing, its figure rounded up by the writer} {
    set lm [::newt::listed::match typ [list {a {Falling Waveform}}] $listed [dict create {a {Falling Waveform}} 1.490265]]
    list [llength [dict get $lm unlisted]] [llength [dict get $lm stale]] [llength [dict get $lm worse]]
} {0 0 0}

test listed-4.2 {just past the 0.01 slack counts worse, just under does not} {
    set a [::newt::listed::match typ [list {a {Falling Waveform}}] $listed [dict create {a {Falling Waveform}} 1.5015]]
    set b [::newt::listed::match typ [list {a {Falling Waveform}}] $listed [dict create {a {Falling Waveform}} 1.5005]]
    list [llength [dict get $a worse]] [llength [dict get $b worse]]
} {1 0}

test listed-4.3 {one 0.02 worse counts 1} {
    llength [dict get [::newt::listed::match min [list {a {Falling Waveform}} {b {Rising Waveform}}] $listed \
        [dict create {a {Falling Waveform}} 2.354 {b {Rising Waveform}} 1.0]] worse]
} 1

test listed-4.4 {matching is per corner: an NA at max of an edge listed at min only is unlisted} {
    dict get [::newt::listed::match max [list {b {Rising Waveform}}] $listed {}] unlisted
} {{b {Rising Waveform}}}

test listed-4.5 {a listed edge the file holds is stale} {
    set lm [::newt::listed::match min [list {a {Falling Waveform}}] $listed {}]
    list [lmap s [dict get $lm stale] {dict get $s cell}] [dict get $lm unlisted]
} {b {}}

test listed-4.6 {a cell of another name is not matched by a prefix} {
    dict get [::newt::listed::match typ [list {xa {Falling Waveform}}] $listed {}] unlisted
} {{xa {Falling Waveform}}}

test listed-4.7 {an edge decided at typ that now passes there counts stale; at max it stays listed} {
    set l [list [item a {Falling Waveform} typ 1.491] [item a {Falling Waveform} max 0.361]]
    set t [::newt::listed::match typ [list {a {Falling Waveform}}] $l [dict create {a {Falling Waveform}} 0.98] [list {a {Falling Waveform}}]]
    set m [::newt::listed::match max [list {a {Falling Waveform}}] $l [dict create {a {Falling Waveform}} 0.361] {}]
    list [lmap x [dict get $t stale] {dict get $x measured}] [llength [dict get $m stale]] [llength [dict get $m worse]]
} {0.98 0 0}

test listed-4.8 {a figure of 1 is passing, one just past is not} {
    set l [list [item a {Falling Waveform} typ 1.200]]
    list [llength [dict get [::newt::listed::match typ [list {a {Falling Waveform}}] $l [dict create {a {Falling Waveform}} 1.0] [list {a {Falling Waveform}}]] stale]] \
        [llength [dict get [::newt::listed::match typ [list {a {Falling Waveform}}] $l [dict create {a {Falling Waveform}} 1.0001] [list {a {Falling Waveform}}]] stale]]
} {1 0}

# the build's files
close [file tempfile dir newt_listed]; file delete $dir; file mkdir $dir

test listed-5.1 {the I-V misses are read, and each is listed at every corner} {
    set f [file join $dir misses.tsv]
    ::newt::util::write_atomic $f "cell\ttable\tpoints\tworst_ratio\tat_V\nbidir18\tPullup\t100\t1.2302\t0.5\n"
    lmap i [::newt::listed::iv_items [::newt::listed::iv_misses $f] {typ min max}] {dict get $i corner}
} {typ min max}

test listed-5.2 {a missing misses file fails} -body {
    ::newt::listed::iv_misses [file join $dir none.tsv]
} -returnCodes error -match glob -result {*none.tsv:0: missing file}

test listed-5.3 {a garbled misses line fails naming it} -body {
    set f [file join $dir bad.tsv]
    ::newt::util::write_atomic $f "cell\ttable\tpoints\tworst_ratio\tat_V\nbidir18\tPullup\t100\n"
    ::newt::listed::iv_misses $f
} -returnCodes error -match glob -result {*bad.tsv:2: not an I-V miss*}

test listed-5.4 {a judged file with a line that is no load fails} -body {
    set f [file join $dir judge.txt]
    ::newt::util::write_atomic $f "cell a corner typ edge rise load c10p delay_ratio 0.1 slew_ratio 0.2\nnot a load\n"
    ::newt::listed::vt_judge $f
} -returnCodes error -match glob -result {*judge.txt:2: not a judged load*}

test listed-6.1 {check names what is unlisted, stale and worse at each corner} {
    set text "newt_clamp:spec:vt_waveforms  x Listed: a \[Falling Waveform\] typ 1.000; a \[Rising Waveform\] min 0.500\n"
    set left [dict create typ [list {a {Falling Waveform}} {c {Rising Waveform}}]]
    set figures [dict create typ [dict create {a {Falling Waveform}} 1.2]]
    lsort [::newt::listed::check vt $text {typ min max} $left $figures]
} {{a [Falling Waveform] typ: listed under newt_clamp:spec:vt_waveforms at 1.000, measures 1.200} {a [Rising Waveform] min: listed under newt_clamp:spec:vt_waveforms at 0.500, but the file holds it} {c [Rising Waveform] typ: left out of the file and not listed under newt_clamp:spec:vt_waveforms}}

file delete -force $dir
cleanupTests
