# Tests of the settling measurement
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas settling.tcl]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected +/- $tolerance"
}

# A 100 MHz tone (windows of 100 ns) stepped at 0.1 us, sampled every 0.5 ns to stop,
# its amplitude given by envelope {t} for t from the step on and before_v before it
proc tone {before_v envelope {stop 3.3e-6}} {
    set samples {}
    set count [expr {round($stop / 0.5e-9)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * 0.5e-9}]
        set amplitude [expr {$t < 0.1e-6 ? $before_v : [apply $envelope [expr {$t - 0.1e-6}]]}]
        lappend samples [list $t [expr {$amplitude * sin(2.0 * acos(-1.0) * 100e6 * $t)}]]
    }
    return $samples
}

test settling-step {a tone that steps 0.45 us after the step settles at the end of the first clean window, 0.6 us} -body {
    lassign [settling [tone 0.1 {{t} {expr {$t < 0.45e-6 ? 0.1 : 1.0}}}] 100e6 0.1e-6 3.3e-6] time amplitude
    list [format %.2f [expr {$time * 1e6}]] [format %.4f $amplitude]
} -result {0.60 1.0000}

test settling-falling {a falling tone settles the same way} -body {
    lassign [settling [tone 1.0 {{t} {expr {$t < 0.75e-6 ? 1.0 : 0.1}}}] 100e6 0.1e-6 3.3e-6] time amplitude
    list [format %.2f [expr {$time * 1e6}]] [format %.4f $amplitude]
} -result {0.90 0.1000}

test settling-slow {an amplitude 1 - 0.9 exp(-t / 0.5 us) is within 1 dB of its steady 1.0 from 1.06 us, so the first window that holds is the one ending at 1.2 us} -body {
    # 0.9 exp(-t / 0.5 us) = 0.109 at t = 0.5 ln(8.26) = 1.056 us; the window from 1.0 to
    # 1.1 us averages a little under 0.891
    lassign [settling [tone 0.1 {{t} {expr {1.0 - 0.9 * exp(-$t / 0.5e-6)}}}] 100e6 0.1e-6 3.3e-6] time amplitude
    # the steady windows, 3.0 to 3.2 us, average 1 - 0.9 exp(-6.2) or so
    list [format %.2f [expr {$time * 1e6}]] [near $amplitude 0.9982 1e-4]
} -result {1.20 ok}

test settling-against-steady {a tone still rising 2 dB between 0.1 us and 3 us is held to its 3 us steady state, not to an early window} -body {
    # 0.5 V up to 2.5 us after the step, then 0.63 V (2 dB up): the early windows are 2 dB off
    lassign [settling [tone 0.1 {{t} {expr {$t < 2.5e-6 ? 0.5 : 0.63}}}] 100e6 0.1e-6 3.3e-6] time amplitude
    list [format %.2f [expr {$time * 1e6}]] [format %.4f $amplitude]
} -result {2.60 0.6300}

test settling-within {a change of under 1 dB counts as settled from the first window} -body {
    format %.2f [expr {[lindex [settling [tone 1.0 {{t} {expr {0.95}}}] 100e6 0.1e-6 3.3e-6] 0] * 1e6}]
} -result 0.10

test settling-uneven {uneven steps, as ngspice takes them, give the same time} -body {
    set samples {}
    set t 0.0
    set i 0
    while {$t <= 3.3e-6} {
        set amplitude [expr {$t < 0.55e-6 ? 0.1 : 1.0}]
        lappend samples [list $t [expr {$amplitude * sin(2.0 * acos(-1.0) * 100e6 * $t)}]]
        set t [expr {$t + (($i % 3) == 0 ? 0.3e-9 : 0.7e-9)}]
        incr i
    }
    lappend samples [list 3.3e-6 [expr {sin(2.0 * acos(-1.0) * 100e6 * 3.3e-6)}]]
    format %.2f [expr {[lindex [settling $samples 100e6 0.1e-6 3.3e-6] 0] * 1e6}]
} -result 0.60

test settling-short {a run that ends before a window 3 us after the step fails} -body {
    settling [tone 1.0 {{t} {expr {1.0}}} 3.15e-6] 100e6 0.1e-6 3.15e-6
} -returnCodes error -match glob -result {no whole window of 10 cycles between 3.0 us after the step and the stop}

test settling-silent {no tone in the steady state fails} -body {
    settling [tone 1.0 {{t} {expr {0.0}}}] 100e6 0.1e-6 3.3e-6
} -returnCodes error -result {no tone in the steady state}

test settling-late-start {a waveform that starts after the step fails} -body {
    settling [lrange [tone 1.0 {{t} {expr {1.0}}}] 400 end] 100e6 0.1e-6 3.3e-6
} -returnCodes error -match glob -result {the waveform starts after the step*}

cleanupTests
