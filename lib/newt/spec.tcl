# spec: reads the project's one spec file, signoff/newt_clamp.limits.toml.
# Only the TOML subset that file uses is read: comments, blank lines,
# `key = value` (basic strings, integers, floats, one-line arrays and inline tables of those),
# [table] and [[array-of-tables]] headers. Anything else is an error
# "FILE:LINE: ...": a value outside the subset must not be read as text.
namespace eval ::newt::spec {}

# Bare keys as TOML defines them; quoted and dotted keys are outside the subset.
set ::newt::spec::keyre {[A-Za-z0-9_-]+}

# Parses FILE into a dict {data D lines L types T}. D: top-level keys, tables
# as dicts, arrays of tables as lists of dicts. L and T are keyed by the path
# of a key as a list ({corner 0 vdd}); L gives its line (a table's or array
# element's path gives its header line), T its type: string, integer, float,
# inline, table or array. Numbers stay as the text written ("1.80").
proc ::newt::spec::Parse {file} {
    if {![file isfile $file]} { error "$file:0: no such file" }
    set fh [open $file r]
    fconfigure $fh -encoding utf-8
    set text [::read $fh]; # ::read: this namespace has a read of its own
    close $fh
    # A last newline ends the last line; it doesn't start another.
    if {[string index $text end] eq "\n"} { set text [string range $text 0 end-1] }
    set data [dict create]; set lines [dict create]; set types [dict create]
    set here {}; # path of the table that keys go into
    set arrays {}; # arrays of tables are dicts of index while parsing
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim [string trimright $line \r]]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {ParseLine $line} parsed]} { error "$file:$n: $parsed" }
        lassign $parsed kind name val type
        switch $kind {
            table - array {
                if {[dict exists $types $name]} {
                    set first [dict get $lines $name]
                    if {$kind eq "table" || [dict get $types $name] ne "array"} {
                        error "$file:$n: '$name' defined twice (first at line $first)"
                    }
                }
                if {$kind eq "table"} {
                    dict set data $name [dict create]
                    dict set lines $name $n
                    dict set types $name table
                    set here [list $name]
                } else {
                    if {![dict exists $data $name]} {
                        dict set data $name [dict create]
                        dict set lines $name $n
                        dict set types $name array
                        lappend arrays $name
                    }
                    set i [dict size [dict get $data $name]]
                    dict set data $name $i [dict create]
                    dict set lines [list $name $i] $n
                    set here [list $name $i]
                }
            }
            key {
                set path [concat $here [list $name]]
                if {[dict exists $lines $path]} {
                    error "$file:$n: key '$name' given twice in this table\
                        (first at line [dict get $lines $path])"
                }
                if {$type eq "inline"} {
                    dict set data {*}$path [dict create]
                    foreach {k v t} $val {
                        dict set data {*}$path $k $v
                        dict set lines [concat $path [list $k]] $n
                        dict set types [concat $path [list $k]] $t
                    }
                } else {
                    dict set data {*}$path $val
                }
                dict set lines $path $n
                dict set types $path $type
            }
        }
    }
    foreach name $arrays { dict set data $name [dict values [dict get $data $name]] }
    return [dict create data $data lines $lines types $types n $n]
}

# One non-blank, non-comment line -> {table NAME} | {array NAME} | {key K VALUE TYPE}.
# For an inline table VALUE is a flat list {key value type ...}. Errors carry no
# FILE:LINE: Parse adds them.
proc ::newt::spec::ParseLine {line} {
    variable keyre
    if {[regexp "^\\\[\\\[\\s*($keyre)\\s*\\\]\\\]\\s*(#.*)?\$" $line -> name]} {
        return [list array $name]
    }
    if {[regexp "^\\\[\\s*($keyre)\\s*\\\]\\s*(#.*)?\$" $line -> name]} {
        return [list table $name]
    }
    if {[string index $line 0] eq "\["} {
        error "table header outside the subset (only \[name\] and \[\[name\]\] with a bare name)"
    }
    if {![regexp "^($keyre)\\s*=\\s*(.*)\$" $line -> key rest]} {
        if {[regexp {^[^=\s]*\.[^=]*=} $line]} { error "dotted keys are outside the subset" }
        if {[string index $line 0] in {\" '}} { error "quoted keys are outside the subset" }
        error "not 'key = value'"
    }
    if {[string index $rest 0] eq "\{"} {
        lassign [Inline $rest] val rest
        set type inline
    } elseif {[string index $rest 0] eq "\["} {
        lassign [Array $rest] val rest
        set type array
    } else {
        lassign [Scalar $rest] type val rest
    }
    set rest [string trim $rest]
    if {$rest ne "" && [string index $rest 0] ne "#"} {
        error "text after the value of '$key': '$rest'"
    }
    return [list key $key $val $type]
}

# An inline table "{k = v, ...}" of strings and numbers at the start of TEXT ->
# {{k v type ...} rest}. No nesting, no trailing comma, no key twice.
proc ::newt::spec::Inline {text} {
    variable keyre
    set text [string trimleft [string range $text 1 end]]
    set out {}; set seen {}
    if {[string index $text 0] eq "\}"} { return [list {} [string range $text 1 end]] }
    while 1 {
        if {![regexp "^($keyre)\\s*=\\s*(.*)\$" $text -> k text]} {
            error "inline table: expected 'key = value' at '$text'"
        }
        if {$k in $seen} { error "inline table: key '$k' given twice" }
        lappend seen $k
        if {[string index $text 0] eq "\{"} { error "inline table: nested inline tables are outside the subset" }
        lassign [Scalar $text] type v text
        lappend out $k $v $type
        set text [string trimleft $text]
        switch -- [string index $text 0] {
            , { set text [string trimleft [string range $text 1 end]] }
            \} { return [list $out [string range $text 1 end]] }
            default { error "inline table: expected ',' or '\}' at '$text'" }
        }
        if {[string index $text 0] eq "\}"} { error "inline table: trailing comma" }
    }
}

# A one-line array "[v, ...]" of strings and numbers at the start of TEXT -> {values rest}.
proc ::newt::spec::Array {text} {
    set text [string trimleft [string range $text 1 end]]
    set out {}
    if {[string index $text 0] eq "\]"} { return [list {} [string range $text 1 end]] }
    while 1 {
        if {[string index $text 0] in {\[ \{}} { error "array: nested arrays and tables are outside the subset" }
        lassign [Scalar $text] type v text
        lappend out $v
        set text [string trimleft $text]
        switch -- [string index $text 0] {
            , { set text [string trimleft [string range $text 1 end]] }
            \] { return [list $out [string range $text 1 end]] }
            "" { error "array: a multi-line array is outside the subset" }
            default { error "array: expected ',' or '\]' at '$text'" }
        }
        if {[string index $text 0] eq "\]"} { error "array: trailing comma" }
    }
}

# A basic string, integer or float at the start of TEXT -> {type value rest}.
proc ::newt::spec::Scalar {text} {
    if {[string range $text 0 2] eq "\"\"\""} { error "multi-line strings are outside the subset" }
    if {[string index $text 0] eq "\""} { return [String $text] }
    switch -- [string index $text 0] {
        ' { error "literal strings ('...') are outside the subset" }
        \[ { error "arrays hold strings and numbers only" }
    }
    if {[regexp {^\d{4}-\d{2}-\d{2}} $text] || [regexp {^\d{2}:\d{2}} $text]} {
        error "dates and times are outside the subset"
    }
    # TOML numbers without underscores, hex, inf or nan; no leading zeros.
    set num {^([+-]?(?:0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?)(?=[\s,\}\]#]|$)}
    if {[regexp $num $text -> v frac exp]} {
        set type [expr {$frac eq "" && $exp eq "" ? "integer" : "float"}]
        return [list $type $v [string range $text [string length $v] end]]
    }
    error "value outside the subset (a string in double quotes, an integer, a float\
        or an inline table): '[string trim $text]'"
}

# A basic string "..." with TOML's escapes -> {string value rest}.
proc ::newt::spec::String {text} {
    set out ""
    set i 1
    set len [string length $text]
    while {$i < $len} {
        set c [string index $text $i]
        if {$c eq "\""} { return [list string $out [string range $text [incr i] end]] }
        if {$c eq "\\"} {
            set e [string index $text [incr i]]
            switch -- $e {
                b { append out \b } t { append out \t } n { append out \n }
                f { append out \f } r { append out \r } \" { append out \" }
                \\ { append out \\ }
                u - U {
                    set w [expr {$e eq "u" ? 4 : 8}]
                    set hex [string range $text [expr {$i + 1}] [expr {$i + $w}]]
                    if {![regexp "^\[0-9A-Fa-f\]{$w}\$" $hex]} { error "bad \\$e escape in string" }
                    append out [format %c 0x$hex]
                    incr i $w
                }
                default { error "unknown escape '\\$e' in string" }
            }
        } else {
            append out $c
        }
        incr i
    }
    error "unterminated string"
}

# FILE -> dict of the whole file (see Parse).
proc ::newt::spec::read {file} {
    return [dict get [Parse $file] data]
}

# FILE -> list of corner dicts in file order, each
# {name typ process tt vdd 1.80 temp 25 params {vddio 3.30}} (params {} if absent).
proc ::newt::spec::corners {file} {
    set p [Parse $file]
    dict with p {}
    if {![dict exists $types corner]} { error "$file:$n: end of file and no \[\[corner\]\] table" }
    if {[dict get $types corner] ne "array"} {
        error "$file:[dict get $lines corner]: 'corner' must be \[\[corner\]\] tables"
    }
    set out {}; set names {}
    set i 0
    foreach c [dict get $data corner] {
        set hl [dict get $lines [list corner $i]]
        dict for {k v} $c {
            set kl [dict get $lines [list corner $i $k]]
            set t [dict get $types [list corner $i $k]]
            switch -- $k {
                name - process {
                    if {$t ne "string"} { error "$file:$kl: corner '$k' must be a string" }
                }
                vdd - temp {
                    if {$t ni {integer float}} { error "$file:$kl: corner '$k' must be a number" }
                }
                params {
                    if {$t ne "inline"} { error "$file:$kl: corner 'params' must be an inline table" }
                    dict for {pk pv} $v {
                        if {$pk in {name process vdd temp}} {
                            error "$file:$kl: params may not hold '$pk' (a corner key of its own)"
                        }
                        if {[dict get $types [list corner $i params $pk]] ni {integer float}} {
                            error "$file:$kl: params '$pk' must be a number"
                        }
                    }
                }
                default { error "$file:$kl: unknown key '$k' in \[\[corner\]\]" }
            }
        }
        foreach k {name process vdd temp} {
            if {![dict exists $c $k]} { error "$file:$hl: \[\[corner\]\] has no '$k'" }
        }
        set name [dict get $c name]
        if {$name in $names} { error "$file:$hl: corner '$name' given twice" }
        lappend names $name
        set params [expr {[dict exists $c params] ? [dict get $c params] : {}}]
        lappend out [dict create name $name process [dict get $c process] \
            vdd [dict get $c vdd] temp [dict get $c temp] params $params]
        incr i
    }
    return $out
}

# FILE NAME -> the corner dict named NAME.
proc ::newt::spec::corner {file name} {
    foreach c [corners $file] {
        if {[dict get $c name] eq $name} { return $c }
    }
    error "$file:0: no corner named '$name'"
}

# CORNER PARAM -> the corner's value of vdd or of a params entry (e.g. vddio).
proc ::newt::spec::supply {corner param} {
    if {$param eq "vdd"} { return [dict get $corner vdd] }
    if {[dict exists $corner params $param]} { return [dict get $corner params $param] }
    error "corner [dict get $corner name] has no supply parameter '$param'"
}
