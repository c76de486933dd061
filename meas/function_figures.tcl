#!/usr/bin/env tclsh
# Figures of the function bench (function_figures.tcl DIR)
source [file join [file dirname [info script]] rf.tcl]
source [file join [file dirname [info script]] worst_of.tcl]

# whole cycles measured at the end of each run
set cycles 10

proc code_gain_db {folder code frequency stop cycles} {
    set emf [rf::tone_amplitude [rf::read_wave [file join $folder source_$code.txt] $stop] $frequency $cycles]
    set out [rf::tone_amplitude [rf::read_wave [file join $folder out_$code.txt] $stop] $frequency $cycles]
    if {$emf <= 0 || $out <= 0} {
        error "code $code: no tone found"
    }
    # transducer gain into the 50 ohm load from a 50 ohm source, as S21
    return [expr {20.0 * log10(2.0 * $out / $emf)}]
}

# The gain of each pin code at its band centre from source_CODE.txt and out_CODE.txt,
# the worst of the four, and the centre, stop time, headroom and device voltage lines
# of run.log, all in the run folder
proc function_figures {folder cycles} {
    set log [file join $folder run.log]
    set figures [dict merge [rf::log_figures $log centre_hz_*] [rf::log_figures $log stop_s_*]]
    set lines {}
    set gains {}
    foreach code {00 01 11 10} {
        foreach name [list centre_hz_$code stop_s_$code] {
            if {![dict exists $figures $name]} {
                error "$log has no $name"
            }
        }
        set gain [code_gain_db $folder $code [dict get $figures centre_hz_$code] [dict get $figures stop_s_$code] $cycles]
        lappend gains $gain
        lappend lines [format "gain_db_%s = %.4f" $code $gain]
    }
    lappend lines [format "gain_min_db = %.4f" [rf::worst min $gains]]
    lappend lines [format "sink_vds_min_v = %.4f" [worst_of_codes $log sink_vds_min min]]
    lappend lines [format "off_switch_v_max = %.4f" [worst_of_codes $log off_switch_v max]]
    lappend lines [format "device_v_max = %.4f" [worst_of_codes $log device_v max]]
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq "function_figures.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: function_figures.tcl DIR"
        exit 2
    }
    if {[catch {function_figures [lindex $argv 0] $cycles} lines]} {
        puts stderr "function_figures: $lines"
        exit 1
    }
    puts [join $lines \n]
}
