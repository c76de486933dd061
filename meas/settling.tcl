#!/usr/bin/env tclsh
# Settling of a tone's amplitude after a step: settling.tcl WAVE FREQUENCY_HZ STEP_S STOP_S
source [file join [file dirname [info script]] rf.tcl]

# The tone's amplitude over consecutive windows of 10 cycles from the step to the stop.
# The settling time runs from the step to the end of the first window from which every
# window stays within 1 dB of the last one.
proc settling {samples frequency step stop} {
    set window [expr {10.0 / $frequency}]
    set count [expr {int(floor(($stop - $step) / $window + 1e-9))}]
    if {$count < 2} {
        error "fewer than two windows of 10 cycles between the step and the stop"
    }
    set amplitudes {}
    set index 0
    set total [llength $samples]
    for {set i 1} {$i <= $count} {incr i} {
        set end [expr {$step + $i * $window}]
        while {$index < $total && [lindex $samples $index 0] <= $end * (1.0 + 1e-12)} {
            incr index
        }
        lappend amplitudes [rf::tone_amplitude [lrange $samples 0 [expr {$index - 1}]] $frequency 10]
    }
    set final [lindex $amplitudes end]
    if {$final <= 0} {
        error "no tone at the end of the run"
    }
    set settled $count
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        if {abs(20.0 * log10([lindex $amplitudes $i] / $final)) > 1.0} {
            break
        }
        set settled $i
    }
    return [list [expr {($settled + 1) * $window}] $final]
}

if {[info exists argv0] && [file tail $argv0] eq "settling.tcl"} {
    if {[llength $argv] != 4} {
        puts stderr "usage: settling.tcl WAVE FREQUENCY_HZ STEP_S STOP_S"
        exit 2
    }
    lassign $argv path frequency step stop
    if {[catch {
        foreach value [list $frequency $step $stop] {
            rf::argument $value
        }
        lassign [settling [rf::read_wave $path $stop] $frequency $step $stop] time amplitude
    } message]} {
        puts stderr "settling: $message"
        exit 1
    }
    puts [format "settling_ns = %.2f" [expr {$time * 1e9}]]
    puts [format "final_amplitude_v = %.5f" $amplitude]
}
