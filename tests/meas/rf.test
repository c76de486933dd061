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

# the line that ends every file a deck writes for a measurement
set end "$rf::end_marker\n"

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# One line as wrdata writes it. A word that is no number goes in as it is.
proc wrdata_line {args} {
    set line ""
    foreach value $args {
        if {[catch {format "% .10e " $value} field]} {
            set field "$value "
        }
        append line $field
    }
    return $line
}

# one wrdata row of S_1_1 S_2_1 S_1_2 S_2_2
proc sp_row {f s11 s21 s12 s22} {
    set row {}
    foreach s [list $s11 $s21 $s12 $s22] {
        lappend row $f {*}$s
    }
    return [wrdata_line {*}$row]
}

# rows of a linear sweep as read_sparams returns them
proc sweep_rows {points start stop} {
    set rows {}
    for {set i 0} {$i < $points} {incr i} {
        set f [expr {$start + $i * ($stop - $start) / ($points - 1)}]
        lappend rows [list $f {0 0} {1 0} {0 0} {0 0}]
    }
    return $rows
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

test db-over {a channel holds both interpolated edges and the points between, not those outside} -body {
    set rows [list [list 1e9 {0 0} {0.1 0} {0 0} {0 0}] [list 2e9 {0 0} {1 0} {0 0} {0 0}] \
        [list 3e9 {0 0} {0.1 0} {0 0} {0 0}] [list 4e9 {0 0} {0.01 0} {0 0} {0 0}]]
    lmap value [rf::db_over $rows 2 1.5e9 2.75e9] {format %.2f $value}
} -result {-10.00 -15.00 0.00}

test db-over-outside {a channel edge outside the sweep, or edges that do not rise, are errors} -body {
    set rows [list [list 1e9 {0 0} {0.1 0} {0 0} {0 0}] [list 2e9 {0 0} {1 0} {0 0} {0 0}]]
    list [catch {rf::db_over $rows 2 1.5e9 2.5e9} first] $first [catch {rf::db_over $rows 2 1.8e9 1.2e9} second] $second
} -result {1 {2.5e9 Hz lies outside the sweep} 1 {channel edges 1.8e9 and 1.2e9 Hz do not rise}}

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

test worst-overflow-max {1e999 is Inf, not the highest value, first or last} -body {
    list [catch {rf::worst max {1e999 2.5}} first] $first [catch {rf::worst max {2.5 1e999}} last] $last
} -result {1 {'1e999' is not finite} 1 {'1e999' is not finite}}

test worst-overflow-min {-1e999 is not the lowest value, and 1e999 is not dropped from a min} -body {
    list [catch {rf::worst min {-1e999 2.5}}] [catch {rf::worst min {2.5 1e999}}]
} -result {1 1}

test worst-nan {NaN is an error in either place} -body {
    list [catch {rf::worst min {NaN 3.5}} first] $first [catch {rf::worst max {3.5 nan}} last] $last
} -result {1 {'NaN' is not finite} 1 {'nan' is not finite}}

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
    set path [write_file good.txt "[sp_row 1e9 {0.1 0.2} {3 -4} {0.01 0} {0.5 0.5}]\n[sp_row 2e9 {0 0} {1 0} {0 0} {0 0}]\n$end"]
    set rows [rf::read_sparams $path]
    list [llength $rows] [lindex $rows 0 2] [format %.4f [rf::db [lindex $rows 0 2]]]
} -result {2 {3.0000000000e+00 -4.0000000000e+00} 13.9794}

test read-sparams-missing {a missing file is an error} -body {
    rf::read_sparams [file join $scratch none.txt]
} -returnCodes error -match glob -result {no data file*}

test read-sparams-empty {a file of the end marker alone is an error, and an empty one too} -body {
    list [catch {rf::read_sparams [write_file empty.txt $end]} first] $first \
        [catch {rf::read_sparams [write_file empty2.txt ""]} second] $second
} -match glob -result {1 {*holds no data} 1 {*has no end marker*}}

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
    rf::read_sparams [write_file columns.txt "[wrdata_line 1e9 0 0 1e9 1 0 2e9 0 0 1e9 0 0]\n$end"]
} -returnCodes error -match glob -result {*frequency columns disagree*}

test log-figures {name = value lines are read by pattern} -body {
    set path [write_file log.txt "noise\nnf_db = 3.25\nother = 2\n  nf_extra = -1.5E-05\n${end}Note: done\n"]
    rf::log_figures $path nf_*
} -result {nf_db 3.25 nf_extra -1.5E-05}

test log-figures-garbled {a named value that is no number is an error} -body {
    rf::log_figures [write_file badlog.txt "nf_db = oops\n"] nf_*
} -returnCodes error -match glob -result {*is not a number}

test log-figures-missing {a missing log is an error} -body {
    rf::log_figures [file join $scratch nolog.txt] *
} -returnCodes error -match glob -result {no log*}

# number formats of wrdata

test read-sparams-real {a line as ngspice writes it, negative values and a three-digit exponent included} -body {
    set line " 2.4400000000e+09  1.0000000000e-01 -2.0000000000e-01  2.4400000000e+09 -5.0000000000e+00  0.0000000000e+00  2.4400000000e+09  1.0000000000e-300  0.0000000000e+00  2.4400000000e+09  5.0000000000e-01  5.0000000000e-01 "
    set rows [rf::read_sparams [write_file real.txt $line\n$end]]
    list [lindex $rows 0 2] [format %.4f [rf::db [lindex $rows 0 2]]]
} -result {{-5.0000000000e+00 0.0000000000e+00} 13.9794}

test read-sparams-cut {a last number cut short is an error, not 1.023} -body {
    set good [sp_row 1e9 {0.5 0} {1 0} {0 0} {0 1.023}]
    set cut [string range [sp_row 2e9 {0.5 0} {1 0} {0 0} {0 1.023}] 0 end-12]
    rf::read_sparams [write_file cut.txt $good\n$cut]
} -returnCodes error -result "[file join $scratch cut.txt] line 2: '1.023' is not a number"

test read-sparams-hex {a hex number is an error} -body {
    set line [string map {" 1.0000000000e+00 " " 0x1A "} [sp_row 1e9 {0.5 0} {1 0} {0 0} {0.2 0}]]
    rf::read_sparams [write_file hex.txt $line\n]
} -returnCodes error -match glob -result {*line 1: '0x1A' is not a number}

test read-sparams-overflow {1e999 is an error, not Inf} -body {
    set line [string map {" 1.0000000000e+00 " " 1.0000000000e+999 "} [sp_row 1e9 {0.5 0} {1 0} {0 0} {0.2 0}]]
    rf::read_sparams [write_file overflow.txt $line\n]
} -returnCodes error -match glob -result {*line 1: '1.0000000000e+999' is not finite}

test read-sparams-short-digits {a number with fewer digits than ngspice writes is an error} -body {
    rf::read_sparams [write_file digits.txt "[string map {1.0000000000e+09 1.00000000e+09} [sp_row 1e9 {0.5 0} {1 0} {0 0} {0.2 0}]]\n"]
} -returnCodes error -match glob -result {*'1.00000000e+09' is not a number}

test read-sparams-unparsed {a line that is no wrdata row is an error, a blank one too} -body {
    set row [sp_row 1e9 {0.5 0} {1 0} {0 0} {0.2 0}]
    set next [sp_row 2e9 {0.5 0} {1 0} {0 0} {0.2 0}]
    list [catch {rf::read_sparams [write_file note.txt "$row\nWarning: singular matrix\n$next\n"]} first] $first \
        [catch {rf::read_sparams [write_file blank.txt "$row\n\n$next\n"]} second] $second
} -match glob -result {1 {*line 2: expected 12 numbers} 1 {*line 2: expected 12 numbers}}

# the sweep against the deck's sp lin 991 0.1e9 10e9

test sweep-whole {the deck's own sweep passes, and a last point 1e-8 off is within the slack} -body {
    set rows [sweep_rows 991 0.1e9 10e9]
    lset rows end 0 9.9999999e9
    list [rf::check_sweep [sweep_rows 991 0.1e9 10e9] 991 0.1e9 10e9] [rf::check_sweep $rows 991 0.1e9 10e9]
} -result {{} {}}

test sweep-short {a sweep that ends at 6 GHz is an error} -body {
    rf::check_sweep [sweep_rows 991 0.1e9 6e9] 991 0.1e9 10e9
} -returnCodes error -result {sweep ends at 6000000000.0 Hz, not 10e9 Hz}

test sweep-late-start {a sweep that starts at 0.2 GHz is an error} -body {
    rf::check_sweep [sweep_rows 991 0.2e9 10e9] 991 0.1e9 10e9
} -returnCodes error -result {sweep starts at 200000000.0 Hz, not 0.1e9 Hz}

test sweep-few-points {one point too few, and one too many, are errors} -body {
    list [catch {rf::check_sweep [sweep_rows 990 0.1e9 10e9] 991 0.1e9 10e9} fewer] $fewer \
        [catch {rf::check_sweep [sweep_rows 992 0.1e9 10e9] 991 0.1e9 10e9} more] $more
} -result {1 {sweep has 990 points, not 991} 1 {sweep has 992 points, not 991}}

test sweep-last-off {a last point 1e-4 off is outside the slack} -body {
    set rows [sweep_rows 991 0.1e9 10e9]
    lset rows end 0 9.999e9
    rf::check_sweep $rows 991 0.1e9 10e9
} -returnCodes error -match glob -result {sweep ends at 9.999e9 Hz*}

# waveforms against their stop time

proc wave_file {name stop steps} {
    set lines {}
    for {set i 0} {$i <= $steps} {incr i} {
        set t [expr {$stop * $i / $steps}]
        lappend lines [wrdata_line $t [expr {sin(2 * acos(-1) * 1e9 * $t)}]]
    }
    write_file $name [join $lines \n]\n$::end
}

test wave-reaches-stop {a waveform to its stop reads back whole} -body {
    set samples [rf::read_wave [wave_file full.txt 1.14286E-08 12000] 1.14286E-08]
    list [llength $samples] [lindex $samples end 0]
} -result {12001 1.1428600000e-08}

test wave-stops-early {a waveform one step short of its stop is an error} -body {
    set lines [lrange [split [string trim [read_file [wave_file early.txt 1.14286E-08 12000]]] \n] 0 end-2]
    rf::read_wave [write_file early.txt [join $lines \n]\n$end] 1.14286E-08
} -returnCodes error -match glob -result {*early.txt ends at 1.1427647617e-08 s, short of the stop at 1.14286E-08 s}

test wave-stops-half {a waveform that stops halfway is an error} -body {
    rf::read_wave [wave_file half.txt 0.57143E-08 6000] 1.14286E-08
} -returnCodes error -match glob -result {*half.txt ends at 5.7143000000e-09 s*}

test wave-unparsed {a waveform with a third column is an error} -body {
    rf::read_wave [write_file three.txt "[wrdata_line 0 0 0]\n[wrdata_line 1e-9 1 1]\n"] 1e-9
} -returnCodes error -match glob -result {*three.txt line 1: expected 2 numbers}

# echoed log lines

test log-figures-real {echo lines as ngspice writes them, %G with a three-digit exponent} -body {
    set path [write_file echo.log "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ncentre_hz_00 = 5.25E+09\nstop_s_00 = 1.14286E-08\nstop_s_01 = 0.000629432\nstop_s_11 = -12\nstop_s_10 = 1E-150\n${end}Note: Simulation executed from .control section \n"]
    rf::log_figures $path stop_s_*
} -result {stop_s_00 1.14286E-08 stop_s_01 0.000629432 stop_s_11 -12 stop_s_10 1E-150}

test log-figures-cut {an echoed value cut short is an error} -body {
    rf::log_figures [write_file cutlog.txt "stop_s_00 = 1.14286E-0\n"] stop_s_*
} -returnCodes error -match glob -result {*stop_s_00 = '1.14286E-0' is not a number}

test log-figures-hex {a hex value is an error} -body {
    rf::log_figures [write_file hexlog.txt "nf_db = 0x1A\n"] nf_*
} -returnCodes error -match glob -result {*nf_db = '0x1A' is not a number}

test log-figures-overflow {1E+999 is an error, not Inf} -body {
    rf::log_figures [write_file inflog.txt "nf_db = 1E+999\n"] nf_*
} -returnCodes error -match glob -result {*nf_db = '1E+999' is not finite}

test log-figures-nan {ngspice's NAN and INF are errors} -body {
    list [catch {rf::log_figures [write_file nanlog.txt "nf_db = NAN\n"] nf_*}] \
        [catch {rf::log_figures [write_file inf2log.txt "nf_db = INF\n"] nf_*}]
} -result {1 1}

test log-figures-trailing {a matching line with words after the value is an error} -body {
    rf::log_figures [write_file traillog.txt "nf_db = 3.25 at= 2e9\n"] nf_*
} -returnCodes error -match glob -result {*is not a number}

# print listings of the noise benches

test listing-real {a listing as print writes it: spaces in names, a repeated part, nine decimals after a minus} -body {
    set path [write_file listing.txt [join {
        {inoise_total = 6.4137789074e-13}
        {inoise_total_n.xdut.xcore.xinput.xrg.nr1 = 3.2003912613e-19}
        {inoise_total_n.xdut.xcore.xinput.xrg.nr1_body 1/f noise = 7.8318668611e-32}
        {inoise_total_n.xdut.xcore.xinput.xm1.nsg13_lv_nmos_flicker = 0.0000000000e+00}
        {inoise_total_n.xdut.xcore.xinput.xm1.nsg13_lv_nmos_flicker = 9.8103210408e-31}
        {onoise_total_rload = -2.500000000e-13}
    } \n]\n$end]
    set figures [rf::read_listing $path]
    list [dict size $figures] [dict get $figures {inoise_total_n.xdut.xcore.xinput.xrg.nr1_body 1/f noise}] [dict get $figures onoise_total_rload]
} -result {5 7.8318668611e-32 -2.500000000e-13}

test listing-unparsed {a line that is no print line is an error, a blank one too} -body {
    set good "inoise_total = 6.4137789074e-13\n"
    list [catch {rf::read_listing [write_file listing1.txt "${good}Index   frequency\n"]} first] $first \
        [catch {rf::read_listing [write_file listing2.txt "$good\n$good"]} second] $second
} -match glob -result {1 {*line 2: not a 'name = value' line} 1 {*line 2: not a 'name = value' line}}

test listing-cut {a last value cut short is an error} -body {
    rf::read_listing [write_file listing3.txt "inoise_total = 6.4137789074e-13\ninoise_total_rload = 4.21611"]
} -returnCodes error -match glob -result {*line 2: '4.21611' is not a number}

test listing-hex {a hex value is an error} -body {
    rf::read_listing [write_file listing4.txt "inoise_total = 0x1A\n"]
} -returnCodes error -match glob -result {*'0x1A' is not a number}

test listing-overflow {1e999 is an error, not Inf} -body {
    rf::read_listing [write_file listing5.txt "inoise_total = 1.0000000000e+999\n"]
} -returnCodes error -match glob -result {*'1.0000000000e+999' is not finite}

test listing-nan {nan and inf as print writes them are errors} -body {
    list [catch {rf::read_listing [write_file listing6.txt "inoise_total = nan\n"]}] \
        [catch {rf::read_listing [write_file listing7.txt "inoise_total = inf\n"]}]
} -result {1 1}

test listing-missing {a missing listing is an error} -body {
    rf::read_listing [file join $scratch nolisting.txt]
} -returnCodes error -match glob -result {no listing*}

# end markers

test table-no-marker {a whole table without its end marker is an error} -body {
    rf::read_sparams [write_file nomarker.txt "[sp_row 1e9 {0.5 0} {1 0} {0 0} {0.2 0}]\n"]
} -returnCodes error -match glob -result {*nomarker.txt has no end marker 'end of data'*}

test table-cut-at-line {a table cut at a line boundary is an error, not a shorter table} -body {
    set rows "[sp_row 1e9 {0.5 0} {1 0} {0 0} {0.2 0}]\n[sp_row 2e9 {0.5 0} {1 0} {0 0} {0.2 0}]\n"
    list [llength [rf::read_sparams [write_file whole.txt $rows$end]]] \
        [catch {rf::read_sparams [write_file cutline.txt [lindex [split $rows \n] 0]\n]} message] $message
} -match glob -result {2 1 {*cutline.txt has no end marker*}}

test table-after-marker {a line after the end marker is an error} -body {
    set row "[sp_row 1e9 {0.5 0} {1 0} {0 0} {0.2 0}]\n"
    rf::read_sparams [write_file after.txt $row$end$row]
} -returnCodes error -match glob -result {*after.txt line 3: data after the end marker}

test table-marker-garbled {a marker with other words is no marker} -body {
    rf::read_table [write_file othermarker.txt "[wrdata_line 1 2]\nend of data here\n"] 2
} -returnCodes error -match glob -result {*line 2: expected 2 numbers}

test listing-no-marker {a noise listing cut at a line boundary is an error} -body {
    set lines "inoise_total = 6.4137789074e-13\ninoise_total_rload = 4.2161100000e-14\n"
    list [dict size [rf::read_listing [write_file listing_whole.txt $lines$end]]] \
        [catch {rf::read_listing [write_file listing_cutline.txt $lines]} message] $message
} -match glob -result {2 1 {*listing_cutline.txt has no end marker*}}

test listing-after-marker {a line after the marker is an error} -body {
    rf::read_listing [write_file listing_after.txt "inoise_total = 6.4137789074e-13\n${end}inoise_total_rload = 4.2161100000e-14\n"]
} -returnCodes error -match glob -result {*line 3: data after the end marker}

test log-cut-in-value {a log cut inside its last value is an error, not 0.4 for 0.449} -body {
    set log "sink_vds_min_00 = 0.312\nsink_vds_min_10 = 0.449\n"
    list [rf::log_figures [write_file whole.log $log$end] sink_*] \
        [catch {rf::log_figures [write_file cut_value.log [string range $log 0 end-3]] sink_*} message] $message
} -match glob -result {{sink_vds_min_00 0.312 sink_vds_min_10 0.449} 1 {*cut_value.log has no end marker*}}

test log-no-marker {a whole log without the marker is an error} -body {
    rf::log_figures [write_file nomarker.log "nf_db = 3.25\n"] nf_*
} -returnCodes error -match glob -result {*nomarker.log has no end marker 'end of data' after its figures*}

test log-after-marker {a figure after the marker is an error, while other lines may follow it} -body {
    list [catch {rf::log_figures [write_file after.log "nf_db = 3.25\n${end}nf_extra = 1\n"] nf_*} message] $message \
        [rf::log_figures [write_file after2.log "nf_db = 3.25\n${end}other = 1\n"] nf_*]
} -match glob -result {1 {*after.log: nf_extra after the end marker} {nf_db 3.25}}

cleanupTests
