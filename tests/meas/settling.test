# Tests of the settling measurement
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas settling.tcl]

# a 1 GHz tone whose amplitude is before_v up to the step at 10 ns, then after_v
# from 10 ns + delay on, sampled every 10 ps to 60 ns
proc stepped {before_v after_v delay} {
    set samples {}
    for {set i 0} {$i <= 6000} {incr i} {
        set t [expr {$i * 10e-12}]
        set amplitude [expr {$t < 10e-9 + $delay ? $before_v : $after_v}]
        lappend samples [list $t [expr {$amplitude * sin(2.0 * acos(-1.0) * 1e9 * $t)}]]
    }
    return $samples
}

test settling-step {a tone that steps 14 ns after the step settles at the end of the first clean 10 ns window, 30 ns} -body {
    lassign [settling [stepped 0.1 1.0 14e-9] 1e9 10e-9 60e-9] time amplitude
    list [format %.1f [expr {$time * 1e9}]] [format %.4f $amplitude]
} -result {30.0 1.0000}

test settling-falling {a falling tone settles the same way} -body {
    lassign [settling [stepped 1.0 0.1 24e-9] 1e9 10e-9 60e-9] time amplitude
    list [format %.1f [expr {$time * 1e9}]] [format %.4f $amplitude]
} -result {40.0 0.1000}

test settling-within {a change of under 1 dB counts as settled from the first window} -body {
    format %.1f [expr {[lindex [settling [stepped 1.0 0.95 14e-9] 1e9 10e-9 60e-9] 0] * 1e9}]
} -result 10.0

test settling-short {a run too short for two windows fails} -body {
    settling [stepped 1.0 1.0 0] 1e9 10e-9 25e-9
} -returnCodes error -match glob -result {fewer than two windows*}

test settling-silent {no tone at the end fails} -body {
    settling [stepped 1.0 0.0 0] 1e9 10e-9 60e-9
} -returnCodes error -result {no tone at the end of the run}

cleanupTests
