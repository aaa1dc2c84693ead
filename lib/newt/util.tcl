# util: small shared helpers (files written whole, sha1, the project root).
package require sha1
package require fileutil
namespace eval ::newt::util {}

# Write TEXT to PATH whole: a temporary file in the same folder, then a rename, so a reader
# never sees a half-written file and a failed step leaves no output behind.
proc ::newt::util::write_atomic {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set fh [open $tmp w]
    fconfigure $fh -translation lf
    if {[catch {puts -nonewline $fh $text; close $fh} err]} {
        catch {close $fh}; file delete -force $tmp
        error "$path:0: could not write: $err"
    }
    file rename -force $tmp $path
}

proc ::newt::util::slurp {path} {
    if {![file readable $path]} { error "$path:0: missing file" }
    set fh [open $path]; set t [read $fh]; close $fh
    return $t
}

# sha1sum, since tcllib's sha1 runs in pure Tcl here (2.6 s for a 1.3 MB table)
proc ::newt::util::sha1file {path} {
    if {![file isfile $path]} { error "$path:0: missing file" }
    if {[auto_execok sha1sum] eq ""} { error "sha1sum:0: sha1sum is not on PATH" }
    return [lindex [exec sha1sum $path] 0]
}

proc ::newt::util::sha1text {text} {
    if {[auto_execok sha1sum] eq ""} { error "sha1sum:0: sha1sum is not on PATH" }
    return [lindex [exec sha1sum << $text] 0]
}

# The project's root (lib/newt/../..), or NEWT_ROOT when a copy runs elsewhere.
proc ::newt::util::root {} {
    if {[info exists ::env(NEWT_ROOT)]} { return [file normalize $::env(NEWT_ROOT)] }
    return $::newt::root
}

# Relative path of P from the root, for reports and errors (no machine paths in files).
proc ::newt::util::rel {p} {
    set r [root]/
    set p [file normalize $p]
    if {[string first $r $p] == 0} { return [string range $p [string length $r] end] }
    return $p
}
