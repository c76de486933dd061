#!/usr/bin/env tclsh
# Settling of the bias currents after a band change and back (bias_settle.tcl CURRENTS CHANGE_S BACK_S)
source [file join [file dirname [info script]] rf.tcl]

namespace eval bias_settle {
    # steady state: the mean over this window after each change (seconds)
    variable window_start 3.0e-6
    variable window_end 3.5e-6
    # settled: within this fraction of the steady state from then on
    variable tolerance 0.02
}

# {t input follower} rows from wrdata of the input stage's and the follower's currents
proc bias_settle::read_currents {path} {
    set rows {}
    set previous -1e300
    foreach row [rf::read_table $path 4] {
        lassign $row t input other follower
        if {$other != $t} {
            error "$path: time columns disagree at $t s"
        }
        if {$t <= $previous} {
            error "$path: time not rising at $t s"
        }
        set previous $t
        lappend rows [list $t $input $follower]
    }
    return $rows
}

# mean of {t v} samples from start to stop, by trapezoids, both ends interpolated
proc bias_settle::mean {samples start stop} {
    set points [list [list $start [rf::value_at $samples $start]]]
    foreach sample $samples {
        set t [lindex $sample 0]
        if {$t > $start && $t < $stop} {
            lappend points $sample
        }
    }
    lappend points [list $stop [rf::value_at $samples $stop]]
    set area 0.0
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] t0 v0
        lassign [lindex $points $i] t1 v1
        set area [expr {$area + 0.5 * ($t1 - $t0) * ($v0 + $v1)}]
    }
    return [expr {$area / ($stop - $start)}]
}

# Time after the change from which the current stays within the tolerance of its
# steady state, up to the end of the steady-state window, and that steady state.
# The last sample outside the band and the next one are interpolated onto the band's edge.
proc bias_settle::settling {samples change} {
    variable window_start
    variable window_end
    variable tolerance
    set start [expr {$change + $window_start}]
    set stop [expr {$change + $window_end}]
    set last [lindex $samples end 0]
    if {$last < $stop * (1.0 - $rf::slack)} {
        error "the waveform ends at $last s, short of the steady-state window from $start to $stop s"
    }
    if {[lindex $samples 0 0] > $change} {
        error "the waveform starts after the change at $change s"
    }
    set steady [mean $samples $start $stop]
    if {$steady == 0.0} {
        error "the steady state after $change s is zero"
    }
    set band [expr {$tolerance * abs($steady)}]
    set time 0.0
    set outside {}
    foreach sample $samples {
        lassign $sample t v
        if {$t < $change} {
            continue
        }
        if {$t > $stop} {
            break
        }
        if {abs($v - $steady) > $band} {
            set outside $sample
            set time [expr {$t - $change}]
        } elseif {$outside ne ""} {
            lassign $outside t0 v0
            set edge [expr {$v0 > $steady ? $steady + $band : $steady - $band}]
            set time [expr {$t0 + ($t - $t0) * ($edge - $v0) / ($v - $v0) - $change}]
            set outside {}
        }
    }
    return [list $time $steady]
}

# Figure lines: each current's settling time after the change and after the change
# back, the worst of the four, and the steady currents
proc bias_settle::figures {rows change back} {
    variable window_end
    if {$back - $change < $window_end * (1.0 - $rf::slack)} {
        error "the change back at $back s falls inside the steady-state window of the change at $change s"
    }
    set lines {}
    set times {}
    foreach {name column} {input 1 follower 2} {
        set samples [lmap row $rows {list [lindex $row 0] [lindex $row $column]}]
        foreach {step at} [list change $change back $back] {
            lassign [settling $samples $at] time steady
            lappend times $time
            lappend lines [format "%s_settle_%s_us = %.4f" $name $step [expr {$time * 1e6}]] \
                [format "%s_steady_%s_ma = %.4f" $name $step [expr {$steady * 1e3}]]
        }
    }
    lappend lines [format "bias_settle_us = %.4f" [expr {[rf::worst max $times] * 1e6}]]
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq "bias_settle.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: bias_settle.tcl CURRENTS CHANGE_S BACK_S"
        exit 2
    }
    lassign $argv path change back
    if {[catch {
        rf::argument $change
        rf::argument $back
        set lines [bias_settle::figures [bias_settle::read_currents $path] $change $back]
    } message]} {
        puts stderr "bias_settle: $message"
        exit 1
    }
    puts [join $lines \n]
}
