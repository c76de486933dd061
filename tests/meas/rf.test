# Tests of the RF measurement procedures
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. meas rf.tcl]

set scratch [makeDirectory rf_scratch]

proc write_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# one wrdata row of S_1_1 S_2_1 S_1_2 S_2_2
proc sp_row {f s11 s21 s12 s22} {
    set row {}
    foreach s [list $s11 $s21 $s12 $s22] {
        lappend row $f {*}$s
    }
    return [join $row " "]
}

# stability factor

test mu-attenuator {a matched 6 dB attenuator has mu = 4} -body {
    format %.6f [rf::mu {0 0} {0.5 0} {0.5 0} {0 0}]
} -result 4.000000

test mu-unilateral {a unilateral stage with S11 = S22 = 0.5 has mu = 2} -body {
    format %.6f [rf::mu {0.5 0} {3 0} {0 0} {0.5 0}]
} -result 2.000000

test mu-feedback-sign {the determinant's sign matters: 2/3 here, 1.2 with it swapped} -body {
    format %.6f [rf::mu {0.5 0} {1 0} {0.5 0} {0.5 0}]
} -result 0.666667

test mu-conjugate {S11 enters conjugated: 1.1847 here, 0.6733 without the conjugate} -body {
    format %.4f [rf::mu {0 0.5} {0.5 0.5} {0.5 0} {0 0.5}]
} -result 1.1847

test mu-undefined {mu of an all-zero two-port is an error} -body {
    rf::mu {0 0} {0 0} {0 0} {0 0}
} -returnCodes error -match glob -result {mu undefined*}

# interpolation in dB

test db-at-point {a point on the grid reads exactly} -body {
    set rows [list [list 1e9 {0 0} {0.1 0} {0 0} {0 0}] [list 2e9 {0 0} {1 0} {0 0} {0 0}]]
    format %.4f [rf::db_at $rows 2 1e9]
} -result -20.0000

test db-at-between {halfway between -20 dB and 0 dB reads -10 dB} -body {
    set rows [list [list 1e9 {0 0} {0.1 0} {0 0} {0 0}] [list 2e9 {0 0} {1 0} {0 0} {0 0}]]
    format %.4f [rf::db_at $rows 2 1.5e9]
} -result -10.0000

test db-at-outside {a frequency outside the sweep is an error} -body {
    set rows [list [list 1e9 {0 0} {0.1 0} {0 0} {0 0}] [list 2e9 {0 0} {1 0} {0 0} {0 0}]]
    rf::db_at $rows 2 5e9
} -returnCodes error -match glob -result {*outside the sweep}

test db-zero {a zero magnitude is an error, not minus infinity} -body {
    rf::db {0 0}
} -returnCodes error -match glob -result {zero magnitude*}

# worst of several values, both orders

test worst-min-order-1 {min picks the lower of two, first} -body {
    rf::worst min {9.5 12.25}
} -result 9.5

test worst-min-order-2 {min picks the lower of two, second} -body {
    rf::worst min {12.25 9.5}
} -result 9.5

test worst-max-order-1 {max picks the higher of two, first} -body {
    rf::worst max {13.1 11.0}
} -result 13.1

test worst-max-order-2 {max picks the higher of two, second} -body {
    rf::worst max {11.0 13.1}
} -result 13.1

test worst-negative {min of negative values keeps the sign} -body {
    rf::worst min {-3 -7 2}
} -result -7

test worst-empty {no values is an error} -body {
    rf::worst min {}
} -returnCodes error -result {no values to choose from}

test worst-garbled {a word that is no number is an error} -body {
    rf::worst max {1.0 abc}
} -returnCodes error -match glob -result {*not a number}

test worst-sense {an unknown sense is an error} -body {
    rf::worst median {1 2}
} -returnCodes error -match glob -result {sense must be*}

# tone amplitude over whole cycles

test tone-sine {a 0.7 V sine at 1 GHz on uneven steps reads 0.7 V} -body {
    set samples {}
    set t 0.0
    set i 0
    while {$t < 30e-9} {
        lappend samples [list $t [expr {0.7 * sin(2 * acos(-1) * 1e9 * $t + 0.3)}]]
        set t [expr {$t + (($i % 3) == 0 ? 7e-12 : 13e-12)}]
        incr i
    }
    expr {abs([rf::tone_amplitude $samples 1e9 20] - 0.7) < 1e-3}
} -result 1

test tone-offset-harmonic {DC and a second harmonic do not move the fundamental} -body {
    set samples {}
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {$i * 10e-12}]
        lappend samples [list $t [expr {0.6 + 0.25 * cos(2 * acos(-1) * 2e9 * $t) + 0.1 * sin(4 * acos(-1) * 2e9 * $t)}]]
    }
    format %.4f [rf::tone_amplitude $samples 2e9 20]
} -result 0.2500

test tone-short {a waveform shorter than the cycles asked is an error} -body {
    rf::tone_amplitude {{0 0} {1e-9 1} {2e-9 0}} 1e9 20
} -returnCodes error -match glob -result {waveform shorter*}

test tone-backwards {time that runs backwards is an error} -body {
    rf::tone_amplitude {{0 0} {2e-9 1} {1e-9 0} {3e-9 1}} 1e9 1
} -returnCodes error -match glob -result {time not rising*}

# reading files

test read-sparams {a wrdata file of four S-parameters reads back} -body {
    set path [write_file good.txt "[sp_row 1e9 {0.1 0.2} {3 -4} {0.01 0} {0.5 0.5}]\n[sp_row 2e9 {0 0} {1 0} {0 0} {0 0}]\n"]
    set rows [rf::read_sparams $path]
    list [llength $rows] [lindex $rows 0 2] [format %.4f [rf::db [lindex $rows 0 2]]]
} -result {2 {3 -4} 13.9794}

test read-sparams-missing {a missing file is an error} -body {
    rf::read_sparams [file join $scratch none.txt]
} -returnCodes error -match glob -result {no data file*}

test read-sparams-empty {an empty file is an error} -body {
    rf::read_sparams [write_file empty.txt ""]
} -returnCodes error -match glob -result {*holds no data}

test read-sparams-garbled {a garbled number is an error} -body {
    set line [sp_row 1e9 {0.1 0.2} {3 -4} {0.01 0} {0.5 0.5}]
    rf::read_sparams [write_file garbled.txt "[string map {3 x} $line]\n"]
} -returnCodes error -match glob -result {*is not a number}

test read-sparams-short {a cut line is an error} -body {
    rf::read_sparams [write_file short.txt "1e9 0.1 0.2 1e9 3\n"]
} -returnCodes error -match glob -result {*expected 12 numbers}

test read-sparams-nan {nan is no number} -body {
    rf::read_sparams [write_file nan.txt "[sp_row 1e9 {nan 0} {1 0} {0 0} {0 0}]\n"]
} -returnCodes error -match glob -result {*is not a number}

test read-sparams-columns {frequency columns that disagree are an error} -body {
    rf::read_sparams [write_file columns.txt "1e9 0 0 1e9 1 0 2e9 0 0 1e9 0 0\n"]
} -returnCodes error -match glob -result {*frequency columns disagree*}

test log-figures {name = value lines are read by pattern} -body {
    set path [write_file log.txt "noise\nnf_db = 3.25\nother = 2\n  nf_extra = -1e-3\n"]
    rf::log_figures $path nf_*
} -result {nf_db 3.25 nf_extra -1e-3}

test log-figures-garbled {a named value that is no number is an error} -body {
    rf::log_figures [write_file badlog.txt "nf_db = oops\n"] nf_*
} -returnCodes error -match glob -result {*is not a number}

test log-figures-missing {a missing log is an error} -body {
    rf::log_figures [file join $scratch nolog.txt] *
} -returnCodes error -match glob -result {no log*}

cleanupTests
