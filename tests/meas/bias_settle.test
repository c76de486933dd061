# Tests of the bias settling measurement
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas bias_settle.tcl]
set scratch [makeDirectory bias_settle_scratch]

proc write_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc run {args} {
    set status [catch {exec tclsh [file join $::root meas bias_settle.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected +/- $tolerance"
}

# A current that starts at from and recovers exponentially towards to with time
# constant tau after the step at at
proc recovery {t at from to tau} {
    if {$t < $at} {
        return $from
    }
    return [expr {$to + ($from - $to) * exp(-($t - $at) / $tau)}]
}

# The deck's currents file, 1 ns steps to stop: the input stage's current steps from
# 5.1 mA up to 6.4 mA at 0.2 us and back at 4.2 us, and the follower's from 3.5 mA
# down to 3.2 mA and back, each with its own time constant (seconds) per change.
proc currents_text {input_change input_back follower_change follower_back {stop 7.7e-6}} {
    set lines {}
    set count [expr {round($stop / 1e-9)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * 1e-9}]
        if {$t < 4.2e-6} {
            set input [recovery $t 0.2e-6 5.1e-3 6.4e-3 $input_change]
            set follower [recovery $t 0.2e-6 3.5e-3 3.2e-3 $follower_change]
        } else {
            set input [recovery $t 4.2e-6 [recovery 4.2e-6 0.2e-6 5.1e-3 6.4e-3 $input_change] 5.1e-3 $input_back]
            set follower [recovery $t 4.2e-6 [recovery 4.2e-6 0.2e-6 3.5e-3 3.2e-3 $follower_change] 3.5e-3 $follower_back]
        }
        lappend lines [format "% .10e % .10e % .10e % .10e " $t $input $t $follower]
    }
    return [join $lines \n]\n$rf::end_marker\n
}

# the figure lines as a dict
proc figures {output} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Within 2% of the final value: |step| exp(-t / tau) = 0.02 final, so
# t = tau ln(|step| / (0.02 final)).

test settle-up {the input current's rise of 1.3 mA to 6.4 mA with tau 0.3 us settles in 0.3 ln(1.3 / 0.128) = 0.695 us} -body {
    lassign [run [write_file up.txt [currents_text 0.3e-6 0.05e-6 0.05e-6 0.05e-6]] 0.2e-6 4.2e-6] status output
    set values [figures $output]
    list $status [near [dict get $values input_settle_change_us] 0.6955 0.005] \
        [near [dict get $values input_steady_change_ma] 6.4 1e-4] [near [dict get $values bias_settle_us] 0.6955 0.005]
} -result {0 ok ok ok}

test settle-down {the follower's fall of 0.3 mA to 3.2 mA with tau 0.4 us settles in 0.4 ln(0.3 / 0.064) = 0.618 us} -body {
    lassign [run [write_file down.txt [currents_text 0.05e-6 0.05e-6 0.4e-6 0.05e-6]] 0.2e-6 4.2e-6] status output
    set values [figures $output]
    list $status [near [dict get $values follower_settle_change_us] 0.6180 0.005] \
        [near [dict get $values follower_steady_change_ma] 3.2 1e-4] [near [dict get $values bias_settle_us] 0.6180 0.005]
} -result {0 ok ok ok}

test settle-steady-window {with tau 0.8 us the steady state is the mean from 3.0 to 3.5 us, 3.2052 mA, not the final 3.2 mA} -body {
    # steady = 3.2 + 0.3 (0.8 / 0.5) (exp(-3.75) - exp(-4.375)) mA, and the current reaches
    # steady + 2% when 0.3 exp(-t / 0.8 us) = 0.0694 mA, at 0.8 ln(4.3253) = 1.1716 us
    lassign [run [write_file slow.txt [currents_text 0.05e-6 0.05e-6 0.8e-6 0.05e-6]] 0.2e-6 4.2e-6] status output
    set values [figures $output]
    list $status [near [dict get $values follower_steady_change_ma] 3.2052 1e-4] \
        [near [dict get $values follower_settle_change_us] 1.1716 0.002]
} -result {0 ok ok}

test settle-back {the change back: the input's fall to 5.1 mA with tau 0.4 us, 0.4 ln(1.3 / 0.102) = 1.018 us} -body {
    lassign [run [write_file back.txt [currents_text 0.05e-6 0.4e-6 0.05e-6 0.05e-6]] 0.2e-6 4.2e-6] status output
    set values [figures $output]
    list $status [near [dict get $values input_settle_back_us] 1.0180 0.005] \
        [near [dict get $values input_steady_back_ma] 5.1 5e-4] [near [dict get $values bias_settle_us] 1.0180 0.005]
} -result {0 ok ok ok}

test settle-worst-orders {the worst of the four is picked whether it is the first or the last} -body {
    set first [figures [lindex [run [write_file first.txt [currents_text 0.3e-6 0.05e-6 0.05e-6 0.05e-6]] 0.2e-6 4.2e-6] 1]]
    set last [figures [lindex [run [write_file last.txt [currents_text 0.05e-6 0.05e-6 0.05e-6 0.35e-6]] 0.2e-6 4.2e-6] 1]]
    # 0.3 ln(1.3 / 0.128) first, 0.35 ln(0.3 / 0.07) last, the others 0.05 ln(1.3 / 0.128)
    list [near [dict get $first bias_settle_us] 0.6954 0.005] [near [dict get $last bias_settle_us] 0.5094 0.005] \
        [near [dict get $last follower_settle_back_us] 0.5094 0.005] [near [dict get $last input_settle_change_us] 0.1159 0.005]
} -result {ok ok ok ok}

test settle-within {a current that moves by less than 2% has settled at once} -body {
    set samples {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend samples [list $t [recovery $t 0.2e-6 5.0e-3 5.05e-3 0.2e-6]]
    }
    lassign [bias_settle::settling $samples 0.2e-6] time steady
    list [format %.3f $time] [near $steady 5.05e-3 1e-10]
} -result {0.000 ok}

test settle-ringing {a ringing current settles when its last swing leaves the band, not its first} -body {
    set samples {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-9}]
        set v [expr {$t < 0.2e-6 ? 1e-3 : 1e-3 * (1.0 + 0.2 * exp(-($t - 0.2e-6) / 0.5e-6) * cos(2.0 * acos(-1.0) * ($t - 0.2e-6) / 0.4e-6))}]
        lappend samples [list $t $v]
    }
    # the envelope 0.2 exp(-t / 0.5 us) falls to 0.02 at 1.15 us; the last swing out lies before it
    set time [lindex [bias_settle::settling $samples 0.2e-6] 0]
    expr {$time > 0.8e-6 && $time < 1.15e-6}
} -result 1

test settle-short {a waveform that stops before the steady-state window ends fails} -body {
    run [write_file short.txt [currents_text 0.3e-6 0.3e-6 0.3e-6 0.3e-6 7.5e-6]] 0.2e-6 4.2e-6
} -match glob -result {1 {bias_settle: the waveform ends at 7.5000000000e-06 s, short of the steady-state window from * s*}}

test settle-back-early {a change back inside the first change's window fails} -body {
    run [write_file early.txt [currents_text 0.3e-6 0.3e-6 0.3e-6 0.3e-6]] 0.2e-6 3.5e-6
} -match glob -result {1 {bias_settle: the change back at 3.5e-6 s falls inside the steady-state window*}}

test settle-missing {a missing file fails} -body {
    run [file join $scratch none.txt] 0.2e-6 4.2e-6
} -match glob -result {1 {bias_settle: no data file*}}

test settle-garbled {a garbled current fails} -body {
    set text [currents_text 0.3e-6 0.3e-6 0.3e-6 0.3e-6]
    run [write_file garbled.txt [string map {"e-03 " "e-0x "} $text]] 0.2e-6 4.2e-6
} -match glob -result {1 {bias_settle: *garbled.txt line 1: *is not a number*}}

test settle-no-marker {a file cut at a line boundary, without its end marker, fails} -body {
    set lines [split [string trimright [currents_text 0.3e-6 0.3e-6 0.3e-6 0.3e-6] \n] \n]
    run [write_file cut.txt [join [lrange $lines 0 end-1] \n]\n] 0.2e-6 4.2e-6
} -match glob -result {1 {bias_settle: *cut.txt has no end marker*}}

test settle-columns {time columns that disagree fail} -body {
    run [write_file columns.txt " 0.0000000000e+00  1.0000000000e-03  1.0000000000e-09  1.0000000000e-03 \n$rf::end_marker\n"] 0.2e-6 4.2e-6
} -match glob -result {1 {bias_settle: *time columns disagree*}}

test settle-usage {a hex time and a missing argument fail} -body {
    set path [write_file usage.txt [currents_text 0.3e-6 0.3e-6 0.3e-6 0.3e-6]]
    list [run $path 0x1 4.2e-6] [run $path 0.2e-6]
} -match glob -result {{1 {bias_settle: '0x1' is not a number*}} {1 {usage: bias_settle.tcl*}}}

cleanupTests
