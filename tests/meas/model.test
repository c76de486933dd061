# Tests of the model's fits and measurements
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas model.tcl]
set scratch [makeDirectory model_scratch]

proc write_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected +/- $tolerance"
}

# S-parameter rows of a bandpass biquad gain (w0/q) s / (s^2 + (w0/q) s + w0^2)
proc biquad_rows {gain f0 q} {
    set rows {}
    for {set i 0} {$i < 991} {incr i} {
        set f [expr {0.1e9 + $i * 10e6}]
        set x [expr {$q * ($f / $f0 - $f0 / $f)}]
        # H = gain / (1 + j x)
        set re [expr {$gain / (1.0 + $x * $x)}]
        set im [expr {-$gain * $x / (1.0 + $x * $x)}]
        lappend rows [list $f {0.1 0} [list $re $im] {0.01 0} {0.2 0}]
    }
    return $rows
}

# fit_biquad and biquad_db

test biquad-fit {a biquad of gain 4, 2.5 GHz and Q 5 is fitted back about 2.44 GHz} -body {
    set fit [model::fit_biquad [biquad_rows 4.0 2.5e9 5.0] 2.44e9 0.1]
    list [near [dict get $fit gain] 4.0 1e-6] [near [dict get $fit centre_hz] 2.5e9 1e3] [near [dict get $fit q] 5.0 1e-6]
} -result {ok ok ok}

test biquad-fit-low-q {Q 1.5 and 5.2 GHz, fitted 8% off its centre} -body {
    set fit [model::fit_biquad [biquad_rows 0.5 5.2e9 1.5] 4.8e9 0.1]
    list [near [dict get $fit gain] 0.5 1e-7] [near [dict get $fit centre_hz] 5.2e9 1e3] [near [dict get $fit q] 1.5 1e-6]
} -result {ok ok ok}

test biquad-db {20 log gain at the centre, 3.01 dB down where q (f/f0 - f0/f) = 1} -body {
    set fit [dict create gain 4.0 centre_hz 2.5e9 q 5.0]
    # f/f0 - f0/f = 0.2 at f/f0 = 1.1050
    set ratio [expr {(0.2 + sqrt(0.04 + 4.0)) / 2.0}]
    list [near [model::biquad_db $fit 2.5e9] 12.0412 1e-4] \
        [near [model::biquad_db $fit [expr {2.5e9 * $ratio}]] [expr {12.0412 - 3.0103}] 1e-4]
} -result {ok ok}

test biquad-fit-notch {a response that rises away from the centre has no resonance} -body {
    set rows {}
    for {set i 0} {$i < 101} {incr i} {
        set f [expr {2.0e9 + $i * 10e6}]
        set x [expr {$f / 2.44e9}]
        set magnitude [expr {1.0 / sqrt(2.0 - 0.5 * $x * $x - 0.5 / ($x * $x))}]
        lappend rows [list $f {0 0} [list $magnitude 0] {0 0} {0 0}]
    }
    model::fit_biquad $rows 2.44e9 0.1
} -returnCodes error -match glob -result {*has no resonance}

test biquad-fit-few-points {a window holding fewer than five points fails} -body {
    model::fit_biquad [biquad_rows 4.0 2.5e9 5.0] 2.44e9 0.001
} -returnCodes error -match glob -result {only 1 points*}

# read_transfer, zero_crossing, fit_cubic, cubic

proc transfer_text {a0 a1 a2 a3 bias} {
    set lines {}
    for {set i 0} {$i <= 300} {incr i} {
        set gate [expr {0.3 + $i * 0.002}]
        set x [expr {$gate - $bias}]
        set drain [expr {$a0 + $a1 * $x + $a2 * $x ** 2 + $a3 * $x ** 3}]
        set force [expr {-1e-5 * $x}]
        # the source sits 20 mV above vss, so the gate is swept 20 mV higher
        lappend lines [format "% .10e % .10e % .10e % .10e % .10e % .10e % .10e % .10e " \
            $gate [expr {$gate + 0.02}] $gate 0.02 $gate $drain $gate $force]
    }
    return [join $lines \n]\n$rf::end_marker\n
}

test transfer-cubic {id = 1 mA + 50 mS x - 10 mA/V^2 x^2 - 3 mA/V^3 x^3 about 0.64 V is fitted back} -body {
    set rows [model::read_transfer [write_file transfer.txt [transfer_text 1e-3 0.05 -0.01 -0.003 0.64]]]
    set bias [model::zero_crossing [lmap row $rows {list [lindex $row 0] [lindex $row 2]}]]
    set fit [model::fit_cubic $rows $bias 0.06]
    list [near $bias 0.64 1e-9] [near [dict get $fit a1] 0.05 1e-8] [near [dict get $fit a2] -0.01 1e-7] \
        [near [dict get $fit a3] -0.003 1e-6]
} -result {ok ok ok ok}

test transfer-cubic-positive {an expansive cubic keeps its sign} -body {
    set rows [model::read_transfer [write_file transfer.txt [transfer_text 2e-3 0.04 0.02 0.013 0.6]]]
    near [dict get [model::fit_cubic $rows 0.6 0.06] a3] 0.013 1e-6
} -result ok

test transfer-garbled {a garbled number fails} -body {
    set text [transfer_text 1e-3 0.05 -0.01 -0.003 0.64]
    model::read_transfer [write_file garbled.txt [string map {"e-03 " "e-0x "} $text]]
} -returnCodes error -match glob -result {*is not a number}

test transfer-columns {sweep columns that disagree fail} -body {
    model::read_transfer [write_file columns.txt " 3.0000000000e-01  3.0000000000e-01  3.1000000000e-01  0.0000000000e+00  3.0000000000e-01  1.0000000000e-03  3.0000000000e-01  1.0000000000e-06 \n$rf::end_marker\n"]
} -returnCodes error -match glob -result {*sweep columns disagree*}

test transfer-missing {a missing file fails} -body {
    model::read_transfer [file join $scratch none.txt]
} -returnCodes error -match glob -result {no data file*}

test cubic-window {a sweep that does not cover the window fails} -body {
    set rows [model::read_transfer [write_file transfer.txt [transfer_text 1e-3 0.05 -0.01 -0.003 0.64]]]
    model::fit_cubic $rows 0.88 0.06
} -returnCodes error -match glob -result {*does not cover*}

test cubic-falling {a gate voltage that does not rise fails} -body {
    model::fit_cubic {{0.6 1e-3} {0.6 1e-3}} 0.6 0.06
} -returnCodes error -match glob -result {gate voltage not rising*}

test zero-crossing-orders {the crossing is found from either sign} -body {
    list [model::zero_crossing {{0.3 2e-6} {0.5 1e-6} {0.7 -1e-6}}] \
        [model::zero_crossing {{0.3 -3e-6} {0.5 -1e-6} {0.7 3e-6}}]
} -result {0.6 0.55}

test zero-crossing-none {a current that never crosses zero fails} -body {
    model::zero_crossing {{0.3 2e-6} {0.5 1e-6}}
} -returnCodes error -result {the current never crosses zero}

test cubic-scaled {with no feedback, a3/a1 times the gate gain squared} -body {
    near [model::cubic {a1 0.05 a2 0.1 a3 -0.005} 2.0 {0 0} {0 0}] -0.4 1e-12
} -result ok

test cubic-interaction {a2 = 0.1 A/V^2 and 1 ohm at the difference frequency: e = -0.01333 A/V^3} -body {
    near [model::cubic {a1 0.05 a2 0.1 a3 0.0} 1.0 {1.0 0.0} {0 0}] [expr {-0.04 / 3.0 / 0.05}] 1e-12
} -result ok

test cubic-interaction-complex {the magnitude of e, with the sign of its real part} -body {
    # e = 0.002 - (2 0.01 / 3) (3 + 4j) = -0.018 - 0.02667j
    list [near [model::cubic {a1 0.05 a2 0.1 a3 0.002} 1.0 {0 0} {3.0 4.0}] [expr {-hypot(0.018, 0.08 / 3.0) / 0.05}] 1e-12] \
        [near [model::cubic {a1 0.05 a2 0.0 a3 0.002} 1.0 {0 0} {3.0 4.0}] 0.04 1e-12]
} -result {ok ok}

test cubic-gain {a gate gain that is not positive fails} -body {
    model::cubic {a1 0.05 a2 0 a3 -0.005} 0 {0 0} {0 0}
} -returnCodes error -result {gate gain must be positive}

# cubic_iip3_dbm and amplitude

test cubic-iip3 {x - (4/3) x^3 meets its product at 1 V, 10 dBm on 50 ohm; 4 times the cubic is 6 dB lower} -body {
    list [near [model::cubic_iip3_dbm [expr {-4.0 / 3.0}]] 10.0 1e-9] \
        [near [model::cubic_iip3_dbm [expr {16.0 / 3.0}]] 3.9794 1e-4]
} -result {ok ok}

test cubic-iip3-zero {a zero cubic fails} -body {
    model::cubic_iip3_dbm 0.0
} -returnCodes error -result {a zero cubic has no intercept}

test output-cubic {b3 / b1^3: a follower of gain 0.5 and b3 -0.2 V/V^3 gives -1.6 per V^2} -body {
    near [model::output_cubic {a1 0.5 a2 0.17 a3 -0.2}] -1.6 1e-12
} -result ok

test output-iip3 {an output intercept of 10 dBm behind 12 dB of gain is -2 dBm at the input} -body {
    near [model::output_iip3_dbm [expr {-4.0 / 3.0}] 12.0] -2.0 1e-9
} -result ok

test cascade-iip3 {two equal intercepts give 3.01 dB less, and the lower one dominates in both orders} -body {
    list [near [model::cascade_iip3_dbm 0.0 0.0] -3.0103 1e-4] \
        [near [model::cascade_iip3_dbm -10.0 10.0] -10.0432 1e-4] \
        [near [model::cascade_iip3_dbm 10.0 -10.0] -10.0432 1e-4]
} -result {ok ok ok}

test amplitude {10 dBm is 1 V on 50 ohm, -20 dBm is 31.6 mV} -body {
    list [near [model::amplitude 10] 1.0 1e-12] [near [model::amplitude -20] 0.0316228 1e-7]
} -result {ok ok}

# read_samples, bin_amplitude, two_tone_iip3_dbm

proc tones {count rate args} {
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        foreach {amplitude frequency} $args {
            set value [expr {$value + $amplitude * sin(2.0 * acos(-1.0) * $frequency * $n / $rate)}]
        }
        lappend samples $value
    }
    return $samples
}

test bin-amplitude {0.3 V at 2.44 GHz beside 0.1 V at 2.45 GHz, each read alone} -body {
    set samples [tones 10000 100e9 0.3 2.44e9 0.1 2.45e9]
    list [near [model::bin_amplitude $samples 100e9 2.44e9] 0.3 1e-9] \
        [near [model::bin_amplitude $samples 100e9 2.45e9] 0.1 1e-9] \
        [near [model::bin_amplitude $samples 100e9 2.46e9] 0.0 1e-9]
} -result {ok ok ok}

test bin-amplitude-fraction {a record with no whole number of cycles fails} -body {
    model::bin_amplitude [tones 1000 100e9 0.3 2.44e9] 100e9 2.445e9
} -returnCodes error -match glob -result {*not a whole number}

test bin-amplitude-empty {no samples fails} -body {
    model::bin_amplitude {} 100e9 2.44e9
} -returnCodes error -match glob -result {need two or more samples*}

test samples-read {samples are read one a line, as Icarus writes them, up to the end marker} -body {
    model::read_samples [write_file samples.txt "1.0000000000e-03\n-2.5000000000e-03\nend of data\n"]
} -result {1.0000000000e-03 -2.5000000000e-03}

test samples-no-marker {samples without the end marker fail} -body {
    model::read_samples [write_file samples.txt "1.0000000000e-03\n-2.5000000000e-03\n"]
} -returnCodes error -match glob -result {*has no end marker*}

test samples-garbled {a garbled sample fails} -body {
    model::read_samples [write_file samples.txt " 1.0000000000e-03\nnan\n"]
} -returnCodes error -match glob -result {*'nan' is not a number}

test samples-empty {a file of the end marker alone fails} -body {
    model::read_samples [write_file samples.txt "end of data\n"]
} -returnCodes error -match glob -result {*holds no data}

test two-tone {products 40 dB below the tones at -30 dBm: IIP3 -10 dBm} -body {
    near [model::two_tone_iip3_dbm -30 1.0 1.0 0.01 0.01] -10.0 1e-9
} -result ok

test two-tone-worst {the lower side is returned, in both orders} -body {
    list [near [model::two_tone_iip3_dbm -30 1.0 1.0 0.01 0.02] -13.0103 1e-4] \
        [near [model::two_tone_iip3_dbm -30 1.0 1.0 0.02 0.01] -13.0103 1e-4]
} -result {ok ok}

test two-tone-zero {a zero product fails} -body {
    model::two_tone_iip3_dbm -30 1.0 1.0 0.0 0.01
} -returnCodes error -result {tone and product amplitudes must be positive}

# the scripts

proc run {script args} {
    set status [catch {exec tclsh [file join $::root meas $script] {*}$args 2>@1} output]
    return [list $status $output]
}

test two-tone-figures {a transient wave with products 40 dB below tones of -25 dBm and a gain of 2} -body {
    set lines {}
    set amplitude [model::amplitude -25]
    for {set i 0} {$i <= 30000} {incr i} {
        set t [expr {$i * 4e-12}]
        set v 0.0
        foreach {a f} [list 2.0 2.43e9 2.0 2.45e9 0.02 2.41e9 0.02 2.47e9] {
            set v [expr {$v + $a * $amplitude * sin(2.0 * acos(-1.0) * $f * $t)}]
        }
        lappend lines [format "% .10e % .10e " $t $v]
    }
    run two_tone_figures.tcl [write_file wave.txt [join $lines \n]\n$rf::end_marker\n] 120e-9 -25
} -result {0 {iip3_dbm = -5.000
gain_db = 6.021}}

test two-tone-figures-short {a wave short of its stop time fails} -body {
    run two_tone_figures.tcl [write_file wave.txt " 0.0000000000e+00  1.0000000000e-03 \n 1.0000000000e-09  1.0000000000e-03 \n$rf::end_marker\n"] 120e-9 -25
} -match glob -result {1 {two_tone_figures: *short of the stop*}}

test model-bench-outside {the model bench outside signoff fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set result [run model_bench.tcl]
    array set ::env $saved
    set result
} -match glob -result {1 *SIGNOFF_DIR is not set*}

# the model and its two-tone sweep, on a known cubic

proc compile_model {folder cubic} {
    file mkdir $folder
    set lines [list "localparam real SAMPLE_HZ = 100e9;" "localparam int unsigned SEED = 1;"]
    foreach mode {2G4 3G5 5G2 5G2_ALT} {
        lappend lines "localparam real GAIN_$mode = 4.0;" "localparam real CENTRE_${mode}_HZ = 2.44e9;" \
            "localparam real Q_$mode = 5.0;" "localparam real NF_${mode}_DB = 0.0;" "localparam real CUBIC_$mode = $cubic;"
    }
    lappend lines "localparam real CUBIC_OUT = 0.0;"
    set handle [open [file join $folder chotune_fit.svh] w]
    puts $handle [join $lines \n]
    close $handle
    exec iverilog -g2012 -I $folder -o [file join $folder noiseless.vvp] \
        [file join $::root model chotune.sv] [file join $::root model chotune_measure.sv]
}

test iip3-sweep {a noiseless model with cubic -4/3 reads IIP3 10 dBm at each level, gain 12.04 dB} -body {
    set folder [file join $scratch known_model]
    compile_model $folder [expr {-4.0 / 3.0}]
    lassign [run iip3_sweep.tcl $folder -30 -20 10] status output
    set lines [lrange [split $output \n] 1 end]
    set checks [list $status [llength $lines]]
    foreach line $lines {
        lassign $line tone fundamental im3 iip3
        lappend checks [near $iip3 10.0 0.05] [near [expr {$fundamental - $tone}] 12.04 0.05]
    }
    set checks
} -result {0 2 ok ok ok ok}

test iip3-sweep-missing {a folder with no compiled model fails} -body {
    run iip3_sweep.tcl [file join $scratch none] -30 -20 10
} -match glob -result {1 {iip3_sweep: no noiseless build*}}

test iip3-sweep-step {a sweep that does not rise fails} -body {
    run iip3_sweep.tcl [file join $scratch none] -20 -30 10
} -match glob -result {1 {iip3_sweep: the sweep must rise*}}

removeDirectory model_scratch
cleanupTests
