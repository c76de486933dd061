#!/usr/bin/env tclsh
# Settling of a tone's amplitude after a step: settling.tcl WAVE FREQUENCY_HZ STEP_S STOP_S
source [file join [file dirname [info script]] rf.tcl]

# Bias nodes behind tens of kohm and a few pF move for microseconds, so the steady
# state is the mean amplitude of the windows that start 3 us or more after the step.
set steady_after 3e-6

# The tone's amplitude over consecutive windows of 10 cycles from the step to the stop.
# The settling time runs from the step to the end of the first window from which every
# window stays within 1 dB of the steady state.
proc settling {samples frequency step stop} {
    set window [expr {10.0 / $frequency}]
    set count [expr {int(floor(($stop - $step) / $window + 1e-9))}]
    set first_steady [expr {int(ceil(($::steady_after / $window) - 1e-9))}]
    if {$count < $first_steady + 1} {
        error "no whole window of 10 cycles between [expr {$::steady_after * 1e6}] us after the step and the stop"
    }
    if {[lindex $samples 0 0] > $step} {
        error "the waveform starts after the step at $step s"
    }

    # Each window ends at the last sample at or before its end, and its samples start at
    # the last one at or before 10 cycles earlier.
    set amplitudes {}
    set total [llength $samples]
    set first 0
    set last 0
    for {set i 1} {$i <= $count} {incr i} {
        set end [expr {$step + $i * $window}]
        while {$last + 1 < $total && [lindex $samples [expr {$last + 1}] 0] <= $end * (1.0 + 1e-12)} {
            incr last
        }
        set start [expr {[lindex $samples $last 0] - $window}]
        while {$first + 1 < $total && [lindex $samples [expr {$first + 1}] 0] <= $start} {
            incr first
        }
        lappend amplitudes [rf::tone_amplitude [lrange $samples $first $last] $frequency 10]
    }

    set steady 0.0
    foreach amplitude [lrange $amplitudes $first_steady end] {
        set steady [expr {$steady + $amplitude}]
    }
    set steady [expr {$steady / ($count - $first_steady)}]
    if {$steady <= 0} {
        error "no tone in the steady state"
    }
    set settled $count
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $amplitudes $i] <= 0 || abs(20.0 * log10([lindex $amplitudes $i] / $steady)) > 1.0} {
            break
        }
        set settled $i
    }
    if {$settled == $count} {
        error "the last window is more than 1 dB from the steady state"
    }
    return [list [expr {($settled + 1) * $window}] $steady]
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
    puts [format "steady_amplitude_v = %.5f" $amplitude]
}
