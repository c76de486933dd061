# Tests of the datasheet plots' data handling
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root doc plots.tcl]
set scratch [makeDirectory plots_scratch]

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

# An nf_sweep file as wrdata writes it: NF = 1 dB + 1 dB per GHz, 601 points from 1 to 7 GHz
proc nf_text {{points 601}} {
    set lines {}
    for {set i 0} {$i < $points} {incr i} {
        set f [expr {1e9 + $i * 6e9 / ($points - 1)}]
        lappend lines [format "% .10e % .10e " $f [expr {1.0 + $f / 1e9}]]
    }
    return [join $lines \n]\n$rf::end_marker\n
}

# read_nf and value_at

test nf-read {601 points, 3.44 dB at 2.44 GHz and 6.25 dB at 5.25 GHz} -body {
    set rows [plots::read_nf [write_file nf.txt [nf_text]]]
    list [llength $rows] [near [rf::value_at $rows 2.44e9] 3.44 1e-9] \
        [near [rf::value_at $rows 5.25e9] 6.25 1e-9] [near [rf::value_at $rows 2.445e9] 3.445 1e-9]
} -result {601 ok ok ok}

test nf-missing {a missing file fails} -body {
    plots::read_nf [file join $scratch no_such_nf.txt]
} -returnCodes error -match glob -result {missing or unreadable input*}

test nf-garbled {a garbled value fails with its line} -body {
    set lines [split [string trimright [nf_text] \n] \n]
    lset lines 6 " 1.0600000000e+09 nan"
    plots::read_nf [write_file nf_garbled.txt [join $lines \n]\n]
} -returnCodes error -match glob -result {*line 7:*}

test nf-short-line {a line of one number fails} -body {
    set lines [split [string trimright [nf_text] \n] \n]
    lset lines 20 " 1.2000000000e+09"
    plots::read_nf [write_file nf_short.txt [join $lines \n]\n]
} -returnCodes error -match glob -result {*line 21: expected 2 numbers}

test nf-other-sweep {a sweep of 121 points is not the deck's} -body {
    plots::read_nf [write_file nf_121.txt [nf_text 121]]
} -returnCodes error -match glob -result {*sweep has 121 points, not 601}

test nf-not-rising {frequency must rise} -body {
    set lines [split [string trimright [nf_text] \n] \n]
    lset lines 10 [lindex $lines 9]
    plots::read_nf [write_file nf_flat.txt [join $lines \n]\n]
} -returnCodes error -match glob -result {*frequency not rising at 1.0900000000e+09 Hz}

test value-at-outside {a frequency outside the sweep fails} -body {
    rf::value_at {{1e9 1.0} {2e9 2.0}} 2.5e9
} -returnCodes error -result {2.5e9 Hz lies outside the sweep}

# sparam_db, mu_curve, extreme

test sparam-db-columns {columns are f, S21, S11, S22 in dB, inside the range only} -body {
    set rows {
        {0.5e9 {0.1 0} {3 4} {0 0} {0 -0.5}}
        {1.0e9 {0.1 0} {3 4} {0 0} {0 -0.5}}
        {8.0e9 {0.1 0} {3 4} {0 0} {0 -0.5}}
    }
    set table [plots::sparam_db $rows 1e9 7e9]
    lassign [lindex $table 0] f s21 s11 s22
    list [llength $table] $f [near $s21 13.9794 1e-4] [near $s11 -20.0 1e-9] [near $s22 -6.0206 1e-4]
} -result {1 1.0e9 ok ok ok}

test sparam-db-empty {no point in the range fails} -body {
    plots::sparam_db {{0.5e9 {0.1 0} {3 4} {0 0} {0 -0.5}}} 1e9 7e9
} -returnCodes error -result {no point between 1e9 and 7e9 Hz}

test mu-curve {matched ports, S21 2 and S12 0.1 give mu 5} -body {
    lassign [lindex [plots::mu_curve {{1e9 {0 0} {2 0} {0.1 0} {0 0}}}] 0] f mu
    list $f [near $mu 5.0 1e-12]
} -result {1e9 ok}

test extreme {largest and least value with their frequency} -body {
    set rows {{1e9 3.0} {2e9 7.5} {3e9 -1.0} {4e9 2.0}}
    list [plots::extreme max $rows] [plots::extreme min $rows]
} -result {{7.5 2e9} {-1.0 3e9}}

# tones and model_sweep

test tones {1.5 to 6.5 GHz in 50 MHz steps} -body {
    set tones [plots::tones 1.5e9 6.5e9 50e6]
    list [llength $tones] [near [lindex $tones 0] 1.5e9 1e-3] [near [lindex $tones end] 6.5e9 1e-3] \
        [near [lindex $tones 1] 1.55e9 1e-3]
} -result {101 ok ok ok}

# A stand-in for the compiled model, with the same plusargs: its gain is 4 in code 11,
# 2 in code 01 and 1 otherwise, times the tone's frequency in GHz, so that a wrong
# code, tone or amplitude shows in the answer.
proc compile_stand_in {} {
    set folder [file join $::scratch stand_in]
    file mkdir $folder
    set source [file join $folder stand_in.sv]
    set handle [open $source w]
    puts $handle {
module stand_in;
    int code, settle, samples, handle;
    real tone_a_hz, tone_b_hz, amplitude, gain;
    string path;
    initial begin
        if (!$value$plusargs("code=%d", code) || !$value$plusargs("tone_a_hz=%f", tone_a_hz)
            || !$value$plusargs("tone_b_hz=%f", tone_b_hz) || !$value$plusargs("amplitude=%f", amplitude)
            || !$value$plusargs("settle=%d", settle) || !$value$plusargs("samples=%d", samples)
            || !$value$plusargs("out=%s", path)) begin
            $fatal(1, "usage");
        end
        gain = (code == 11 ? 4.0 : code == 1 ? 2.0 : 1.0) * tone_a_hz / 1e9;
        handle = $fopen(path, "w");
        for (int n = settle; n < settle + samples; n++) begin
            $fdisplay(handle, "%.10e", gain * amplitude * $sin(2.0 * 3.14159265358979323846 * tone_a_hz * n / 100e9));
        end
        $fdisplay(handle, "end of data");
        $fclose(handle);
        $finish;
    end
endmodule
}
    close $handle
    exec iverilog -g2012 -o [file join $folder measure.vvp] $source
    return $folder
}

test model-sweep {S21 in dB at each tone, in two pin codes} -body {
    set folder [compile_stand_in]
    lassign [plots::model_sweep $folder 11 {2.5e9 2.0e9}] first second
    lassign [plots::model_sweep $folder 01 {3.5e9}] other
    list [lindex $first 0] [near [lindex $first 1] 20.0 1e-6] \
        [lindex $second 0] [near [lindex $second 1] 18.0618 1e-4] [near [lindex $other 1] 16.9020 1e-4]
} -result {2.5e9 ok 2.0e9 ok ok}

test model-sweep-off-grid {a tone off the 10 MHz grid fails before any run} -body {
    plots::model_sweep $scratch 11 {2.5e9 2.445e9}
} -returnCodes error -result {tone 2.445e9 Hz is not on the 10 MHz grid}

test model-sweep-no-model {a folder without measure.vvp fails} -body {
    plots::model_sweep $scratch 11 {2.5e9}
} -returnCodes error -match glob -result {missing or unreadable input*measure.vvp}

test model-sweep-garbled {a measure.vvp that vvp cannot run fails} -body {
    set folder [file join $scratch garbled]
    file mkdir $folder
    set handle [open [file join $folder measure.vvp] w]
    puts $handle "not a compiled design"
    close $handle
    plots::model_sweep $folder 11 {2.5e9}
} -returnCodes error -match glob -result {vvp in *}

test model-sweep-code {a pin code must be two bits} -body {
    plots::model_sweep $scratch 2 {2.5e9}
} -returnCodes error -result {pin code must be two bits, not '2'}

# main

test main-missing-input {one missing run file stops the plots before any PNG} -body {
    set runs [file join $scratch runs]
    file mkdir [file join $runs spec sp_2g4 tt]
    write_file [file join runs spec sp_2g4 tt sp.txt] "garbled\n"
    set out [file join $scratch out]
    set status [catch {plots::main $runs $runs $out [file join $scratch core.gds]} message]
    list $status $message [glob -nocomplain -directory $out *.png]
} -match glob -result {1 {missing or unreadable input */spec/sp_2g4/ss_hot/sp.txt} {}}

test main-no-folder {a missing run folder fails} -body {
    plots::main [file join $scratch no_runs] $scratch [file join $scratch out] core.gds
} -returnCodes error -match glob -result {no run folder */no_runs}

test main-garbled-sparams {a garbled S-parameter file fails} -body {
    plots::sparams [file join $scratch runs] sp_2g4 tt
} -returnCodes error -match glob -result {*sp.txt line 1: expected 12 numbers}

# datablock, gnuplot and check_png

test datablock {frequency goes out in GHz, other columns as given} -body {
    plots::datablock nf {{2.44e9 3.0 -1.5} {5.25e9 4.0 -2.5}}
} -result "\$nf << EOD\n2.44 3.0 -1.5\n5.25 4.0 -2.5\nEOD"

test gnuplot-error {a gnuplot error fails the plot} -body {
    plots::gnuplot "plot \$missing using 1:2" [file join $scratch error.png]
} -returnCodes error -match glob -result {gnuplot failed on error.png:*}

test png-not-png {a file that is not a PNG fails} -body {
    plots::check_png [write_file fake.png "not an image\n"]
} -returnCodes error -match glob -result {*is not a PNG file}

test png-written {a plot writes a PNG} -body {
    set png [file join $scratch line.png]
    plots::gnuplot "[plots::preamble $png test]\nplot x title 'x'" $png
    file size $png
} -match glob -result {[1-9]*}

cleanupTests
