#!/usr/bin/env tclsh
# Figures of one S-parameter sweep (sp_figures.tcl FILE POINTS START_HZ STOP_HZ CENTRE_HZ ?REJECT_HZ?)
source [file join [file dirname [info script]] rf.tcl]

if {[llength $argv] ni {5 6}} {
    puts stderr "usage: sp_figures.tcl FILE POINTS START_HZ STOP_HZ CENTRE_HZ ?REJECT_HZ?"
    exit 2
}
lassign $argv path points start stop centre reject

if {[catch {
    foreach value [list $points $start $stop $centre {*}$reject] {
        rf::argument $value
    }
    if {![string is digit -strict $points] || $points < 2} {
        error "point count '$points' is not a whole number above 1"
    }
    # The file must hold exactly the deck's "sp lin" sweep.
    set rows [rf::read_sparams $path]
    rf::check_sweep $rows $points $start $stop
    set s21 [rf::db_at $rows 2 $centre]
    set lines [list \
        [format "s21_db = %.4f" $s21] \
        [format "s11_db = %.4f" [rf::db_at $rows 1 $centre]] \
        [format "s22_db = %.4f" [rf::db_at $rows 4 $centre]] \
        [format "mu_min = %.5f" [rf::mu_min $rows 0.1e9 10e9]] \
        [format "mu_low_freq = %.5f" [rf::mu_first $rows 0.1e9]]]
    if {$reject ne ""} {
        lappend lines [format "rejection_db = %.4f" [expr {$s21 - [rf::db_at $rows 2 $reject]}]]
    }
} message]} {
    puts stderr "sp_figures: $message"
    exit 1
}
puts [join $lines \n]
