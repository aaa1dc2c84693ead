# Second simulations of the tests: a deck of the test's own, run once by ngspice -b in a folder of
# its own with the project's start-up settings, its log checked as the pool checks it. They are
# the tests' reference, so they do not go through the pool.
namespace eval ::second {}

proc ::second::run {dir deck} {
    file copy -force [file join $::newt::root decks spiceinit] [file join $dir .spiceinit]
    set rc [catch {exec sh -c {cd "$1" && SPICE_USERINIT_DIR="$1" exec ngspice -b "$2" > ngspice.log 2>&1} sh [file normalize $dir] $deck}]
    ::newt::ngspice::check_log [file join $dir ngspice.log] [file join $dir $deck] $rc
}

# A fresh folder DIR holding TEXT as deck.sp, run; returns its table out.raw (NAMES, ROWS rows).
proc ::second::run_deck {dir text names rows} {
    file delete -force $dir
    file mkdir $dir
    ::newt::util::write_atomic $dir/deck.sp $text
    run $dir deck.sp
    return [::newt::ngspice::read_table $dir/out.raw $names $rows]
}
