#!/usr/bin/env tclsh
# Figures of one S-parameter sweep (sp_figures.tcl FILE POINTS START_HZ STOP_HZ CENTRE_HZ LOW_HZ HIGH_HZ ?REJECT_HZ?)
source [file join [file dirname [info script]] rf.tcl]

# Figure lines of read_sparams rows: at the centre, over the channel from low to high
# (both edges interpolated, and every point between them), and the rejection at reject
proc sp_figures {rows centre low high {reject ""}} {
    # The least mu from 0.1 GHz sits at 0.1 GHz, where the output capacitor holds it,
    # so the in-band margin is read from 0.5 GHz on.
    set inband_start 0.5e9
    set s21 [rf::db_at $rows 2 $centre]
    set lines [list \
        [format "s21_db = %.4f" $s21] \
        [format "s11_db = %.4f" [rf::db_at $rows 1 $centre]] \
        [format "s22_db = %.4f" [rf::db_at $rows 4 $centre]] \
        [format "mu_min = %.5f" [rf::mu_min $rows 0.1e9 10e9]] \
        [format "mu_low_freq = %.5f" [rf::mu_first $rows 0.1e9]] \
        [format "mu_inband_min = %.5f" [rf::mu_min $rows $inband_start 10e9]] \
        [format "s11_channel_max_db = %.4f" [rf::worst max [rf::db_over $rows 1 $low $high]]] \
        [format "s21_channel_min_db = %.4f" [rf::worst min [rf::db_over $rows 2 $low $high]]]]
    if {$reject ne ""} {
        lappend lines [format "rejection_db = %.4f" [expr {$s21 - [rf::db_at $rows 2 $reject]}]]
    }
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq "sp_figures.tcl"} {
    if {[llength $argv] ni {7 8}} {
        puts stderr "usage: sp_figures.tcl FILE POINTS START_HZ STOP_HZ CENTRE_HZ LOW_HZ HIGH_HZ ?REJECT_HZ?"
        exit 2
    }
    lassign $argv path points start stop centre low high reject

    if {[catch {
        foreach value [list $points $start $stop $centre $low $high {*}$reject] {
            rf::argument $value
        }
        if {![string is digit -strict $points] || $points < 2} {
            error "point count '$points' is not a whole number above 1"
        }
        # The file must hold exactly the deck's "sp lin" sweep.
        set rows [rf::read_sparams $path]
        rf::check_sweep $rows $points $start $stop
        set lines [sp_figures $rows $centre $low $high $reject]
    } message]} {
        puts stderr "sp_figures: $message"
        exit 1
    }
    puts [join $lines \n]
}
