# Tests of lib/newt/spec.tcl: the spec file reader (TOML subset) and its corners.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib newt newt.tcl]

set real [file join $::newt::root signoff newt_clamp.limits.toml]

# A fixture: TEXT written to a temporary file, removed at the end.
set made {}
proc fixture {text} {
    close [file tempfile f newt_spec.toml]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    lappend ::made $f
    return $f
}
# The regexp a message must start with: FILE:LINE: (FILE quoted for regexp).
proc at {f line} { return "^[regsub -all {\W} $f {\\&}]:$line: " }

# A good small spec: one corner; `variant N TEXT` puts TEXT on line N.
set base [list \
    {# spec fixture} \
    {kind = "models"} \
    {} \
    {[[corner]]} \
    {name = "typ"} \
    {process = "tt"} \
    {vdd = 1.80} \
    {temp = 25} \
    {params = {vddio = 3.30}} \
    {} \
    {[[corner]]} \
    {name = "min"} \
    {process = "ss"} \
    {vdd = 1.60} \
    {temp = 100}]
proc variant {n text} { fixture [join [lreplace $::base $n-1 $n-1 $text] \n]\n }

test spec-1.1 {the real file: corners in file order} -body {
    lmap c [::newt::spec::corners $real] {
        list [dict get $c name] [dict get $c process] [dict get $c vdd] [dict get $c temp] \
            [::newt::spec::supply $c vddio]
    }
} -result {{typ tt 1.80 25 3.30} {min ss 1.60 100 3.00} {max ff 1.95 -40 3.60}}

test spec-1.2 {a corner dict is exactly name process vdd temp params} -body {
    ::newt::spec::corner $real typ
} -result {name typ process tt vdd 1.80 temp 25 params {vddio 3.30}}

test spec-1.3 {corner picks by name, not by position (max is last)} -body {
    list [dict get [::newt::spec::corner $real max] vdd] [dict get [::newt::spec::corner $real min] vdd]
} -result {1.95 1.60}

test spec-1.4 {corner order follows the file (max before typ)} -body {
    set f [fixture "\[\[corner\]\]\nname = \"max\"\nprocess = \"ff\"\nvdd = 1.95\ntemp = -40\n\
\[\[corner\]\]\nname = \"typ\"\nprocess = \"tt\"\nvdd = 1.80\ntemp = 25\n"]
    lmap c [::newt::spec::corners $f] { dict get $c name }
} -result {max typ}

test spec-1.5 {read: the whole file (thirty-four locked rows); numbers stay as written; tables and arrays} -body {
    set d [::newt::spec::read $real]
    list [dict get $d kind] [dict get [lindex [dict get $d corner] 1] vdd] \
        [llength [dict get $d spec]] [dict get [lindex [dict get $d spec] 0] max] \
        [string range [dict get $d models no_liberty] 0 9]
} -result {models 1.60 34 1 {the models}}

test spec-1.6 {a corner with no params gets params {}} -body {
    dict get [::newt::spec::corner [variant 1 {# no change}] min] params
} -result {}

test spec-1.7 {string escapes and comments after values} -body {
    set f [fixture "a = \"x\\\"y\\\\z\\u0041\" # c\nb = 1.5e-3#c\n"]
    set d [::newt::spec::read $f]
    list [dict get $d a] [dict get $d b]
} -result [list {x"y\zA} 1.5e-3]

test spec-2.1 {supply: vdd and a params entry} -body {
    set c [::newt::spec::corner $real min]
    list [::newt::spec::supply $c vdd] [::newt::spec::supply $c vddio]
} -result {1.60 3.00}

test spec-2.2 {supply: a corner without the parameter fails naming both} -body {
    ::newt::spec::supply [::newt::spec::corner [variant 1 {#}] min] vddio
} -returnCodes error -result {corner min has no supply parameter 'vddio'}

test spec-2.3 {corner: an absent name fails} -body {
    ::newt::spec::corner $real nom
} -returnCodes error -match regexp -result {:0: no corner named 'nom'$}

test spec-3.1 {a missing file fails} -body {
    ::newt::spec::corners [file join $::newt::root signoff no_such.limits.toml]
} -returnCodes error -match glob -result {*no_such.limits.toml:0: no such file}

# Garbled files: each fails naming the line that is wrong.
foreach {id n text what} {
    3.2  6 {process = "tt}          {unterminated string}
    3.3  6 {process = tt}           {value outside the subset}
    3.4  7 {vdd = [1.80, 1.60}      {a multi-line array}
    3.5  13 {name = "x"}            {key 'name' given twice}
    3.6  7 {corner.vdd = 1.80}      {dotted keys}
    3.7  6 {process = """tt"""}     {multi-line strings}
    3.8  8 {temp = 1979-05-27}      {dates and times}
    3.9  9 {params = {vddio = 3.30,}} {trailing comma}
    3.10 9 {params = {vddio = 3.30, vddio = 3.0}} {given twice}
    3.11 3 {[kind]}                 {defined twice}
    3.12 7 {vdd = 01.80}            {value outside the subset}
    3.13 7 {vdd = 1.80 V}           {text after the value}
    3.14 6 {process = 'tt'}         {literal strings}
    3.15 10 {[corner.x]}            {table header outside}
    3.16 7 {vdd = true}             {value outside the subset}
    3.18 7 {vdd = [1.80, [1.60]]}   {nested arrays}
    3.19 7 {vdd = [1.80, 1.60,]}    {trailing comma}
} {
    set f [variant $n $text]
    test spec-$id "garbled: $what, line $n" -body {
        ::newt::spec::read $f
    } -returnCodes error -match regexp -result "[at $f $n].*$what"
}

test spec-3.17 {a key twice in one table fails at the second} -body {
    ::newt::spec::read [variant 8 {vdd = 1.81}]
} -returnCodes error -match regexp -result {:8: key 'vdd' given twice in this table \(first at line 7\)}

# Corners that are wrong.
set f [variant 14 {# no vdd}]
test spec-4.1 {a corner without vdd fails with the line of its [[corner]] header} -body {
    ::newt::spec::corners $f
} -returnCodes error -match regexp -result "[at $f 11]\\\[\\\[corner\\\]\\\] has no 'vdd'"

set f [variant 8 {# no temp}]
test spec-4.2 {a corner without temp fails with the line of its [[corner]] header} -body {
    ::newt::spec::corners $f
} -returnCodes error -match regexp -result "[at $f 4]\\\[\\\[corner\\\]\\\] has no 'temp'"

set f [variant 10 {corner_note = "x"}]
test spec-4.3 {an unknown key in a corner fails with its own line} -body {
    ::newt::spec::corners $f
} -returnCodes error -match regexp -result "[at $f 10]unknown key 'corner_note'"

set f [variant 7 {vdd = "1.80"}]
test spec-4.4 {vdd given as a string fails with its line} -body {
    ::newt::spec::corners $f
} -returnCodes error -match regexp -result "[at $f 7]corner 'vdd' must be a number"

set f [variant 9 {params = {vddio = "3.30"}}]
test spec-4.6 {vdd given as an array fails with its line} -body {
    ::newt::spec::corners [variant 7 {vdd = [1.80]}]
} -returnCodes error -match regexp -result {:7: corner 'vdd' must be a number}

test spec-4.7 {a one-line array of strings reads as a list} -body {
    dict get [lindex [dict get [::newt::spec::read [variant 15 {temp = 100
extra = ["typ", "min"]}]] corner] 1] extra
} -result {typ min}

test spec-4.5 {a params entry that is not a number fails with its line} -body {
    ::newt::spec::corners $f
} -returnCodes error -match regexp -result "[at $f 9]params 'vddio' must be a number"

set f [variant 12 {name = "typ"}]
test spec-4.6 {two corners of one name fail at the second header} -body {
    ::newt::spec::corners $f
} -returnCodes error -match regexp -result "[at $f 11]corner 'typ' given twice"

set f [fixture "kind = \"models\"\n\[models\]\nno_liberty = \"x\"\n"]
test spec-4.7 {no corners at all fails} -body {
    ::newt::spec::corners $f
} -returnCodes error -match regexp -result "[at $f 3]end of file and no \\\[\\\[corner\\\]\\\] table"

set f [fixture "\[corner\]\nname = \"typ\"\n"]
test spec-4.8 {a [corner] table instead of [[corner]] fails} -body {
    ::newt::spec::corners $f
} -returnCodes error -match regexp -result "[at $f 1]'corner' must be"

set f [variant 9 {params = {vdd = 3.30}}]
test spec-4.9 {params may not hold vdd (it would shadow the corner's own)} -body {
    ::newt::spec::corners $f
} -returnCodes error -match regexp -result "[at $f 9]params may not hold 'vdd'"

foreach f $made { file delete $f }
cleanupTests
