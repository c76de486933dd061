#!/usr/bin/env tclsh
# IIP3 of a transient two-tone run: two_tone_figures.tcl WAVE STOP_S TONE_DBM
source [file join [file dirname [info script]] model.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: two_tone_figures.tcl WAVE STOP_S TONE_DBM"
    exit 2
}
lassign $argv path stop tone_dbm

# Tones at 2.43 and 2.45 GHz and their products at 2.41 and 2.47 GHz, over the last 100 ns,
# which holds a whole number of cycles of each.
if {[catch {
    rf::argument $stop
    rf::argument $tone_dbm
    set samples [rf::read_wave $path $stop]
    set amplitudes [lmap frequency {2.43e9 2.45e9 2.41e9 2.47e9} {
        rf::tone_amplitude $samples $frequency [expr {round($frequency * 100e-9)}]
    }]
    set iip3 [model::two_tone_iip3_dbm $tone_dbm {*}$amplitudes]
} message]} {
    puts stderr "two_tone_figures: $message"
    exit 1
}
puts [format "iip3_dbm = %.3f" $iip3]
puts [format "gain_db = %.3f" [expr {20.0 * log10([lindex $amplitudes 0] / [model::amplitude $tone_dbm])}]]
