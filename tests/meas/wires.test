# Tests of the bond-wire grid summary
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set scratch [makeDirectory wires_scratch]

proc run {args} {
    set status [catch {exec tclsh [file join $::root meas wires_summary.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}

# A unilateral sweep, sp lin 991 0.1e9 10e9, with S11 of s11_db everywhere, S21 of 12 dB
# and |S22| of low_s22 below 0.5 GHz and band_s22 from there on. With S12 = 0, mu is 1/|S22|.
proc sweep_text {s11_db low_s22 band_s22} {
    set lines {}
    set s11 [expr {10 ** ($s11_db / 20.0)}]
    for {set i 0} {$i < 991} {incr i} {
        set f [expr {0.1e9 + $i * 10e6}]
        set s22 [expr {$f < 0.5e9 ? $low_s22 : $band_s22}]
        lappend lines [format "% .10e % .10e % .10e % .10e % .10e % .10e % .10e % .10e % .10e % .10e % .10e % .10e " \
            $f $s11 0 $f 3.98 0 $f 0 0 $f $s22 0]
    }
    return "[join $lines \n]\nend of data\n"
}

proc write_run {runs bench run text} {
    set folder [file join $::scratch $runs spec $bench $run]
    file mkdir $folder
    set handle [open [file join $folder sp.txt] w]
    puts -nonewline $handle $text
    close $handle
    return [file join $::scratch $runs]
}

# the cells of the summary's row for bench
proc cells {output bench} {
    foreach line [split $output \n] {
        set fields [lmap field [lrange [split $line |] 1 end-1] {string trim $field}]
        if {[lindex $fields 0] eq $bench} {
            return $fields
        }
    }
    return "no row for $bench"
}

# run one: mu 1.25 at 0.1 GHz and 2.0 in band, S11 -10 dB; run two: mu 1.4286 and
# 1.6667, S11 -12 dB
set one {-10 0.8 0.5}
set two {-12 0.7 0.6}

test wires-known {each worst comes from the run that holds it} -body {
    write_run known sp_2g4 ff_cold_lsupply_2n_lvss_0.4n [sweep_text {*}$one]
    set runs [write_run known sp_2g4 tt_lsupply_0.25n_lvss_0.2n [sweep_text {*}$two]]
    lassign [run $runs sp_2g4] status output
    list $status [cells $output sp_2g4]
} -result {0 {sp_2g4 11 2 1.25000 ff_cold_lsupply_2n_lvss_0.4n 1.66667 tt_lsupply_0.25n_lvss_0.2n -10.0000 ff_cold_lsupply_2n_lvss_0.4n -10.0000 ff_cold_lsupply_2n_lvss_0.4n}}

test wires-other-order {the same worsts with the runs the other way round} -body {
    write_run reversed sp_3g5 ff_cold_lsupply_2n_lvss_0.4n [sweep_text {*}$two]
    set runs [write_run reversed sp_3g5 tt_lsupply_0.25n_lvss_0.2n [sweep_text {*}$one]]
    lassign [run $runs sp_3g5] status output
    list $status [cells $output sp_3g5]
} -result {0 {sp_3g5 01 2 1.25000 tt_lsupply_0.25n_lvss_0.2n 1.66667 ff_cold_lsupply_2n_lvss_0.4n -10.0000 tt_lsupply_0.25n_lvss_0.2n -10.0000 tt_lsupply_0.25n_lvss_0.2n}}

test wires-two-benches {one row per bench, each with its own code} -body {
    write_run both sp_5g2 tt_lsupply_1n_lvss_0.3n [sweep_text {*}$one]
    set runs [write_run both sp_5g2_alt tt_lsupply_1n_lvss_0.3n [sweep_text {*}$two]]
    lassign [run $runs sp_5g2 sp_5g2_alt] status output
    list $status [lrange [cells $output sp_5g2] 0 3] [lrange [cells $output sp_5g2_alt] 0 3] [llength [split $output \n]]
} -result {0 {sp_5g2 00 1 1.25000} {sp_5g2_alt 10 1 1.42857} 4}

test wires-missing-bench {a bench without runs fails} -body {
    set runs [write_run lonely sp_2g4 tt_lsupply_1n_lvss_0.3n [sweep_text {*}$one]]
    run $runs sp_2g4 sp_3g5
} -match glob -result {1 {wires_summary: no runs of sp_3g5 in *}}

test wires-missing-file {a run folder without its sweep fails} -body {
    set runs [write_run nofile sp_2g4 tt_lsupply_1n_lvss_0.3n [sweep_text {*}$one]]
    file mkdir [file join $runs spec sp_2g4 tt_lsupply_2n_lvss_0.3n]
    run $runs sp_2g4
} -match glob -result {1 {wires_summary: no data file */tt_lsupply_2n_lvss_0.3n/sp.txt*}}

test wires-garbled {a garbled sweep fails} -body {
    set runs [write_run garbled sp_2g4 tt_lsupply_1n_lvss_0.3n [string map {"e+00 " "e+0x "} [sweep_text {*}$one]]]
    run $runs sp_2g4
} -match glob -result {1 {wires_summary: *sp.txt line 1: * is not a number*}}

test wires-cut {a sweep cut at a line boundary fails} -body {
    set text [sweep_text {*}$one]
    set runs [write_run cut sp_2g4 tt_lsupply_1n_lvss_0.3n [string range $text 0 end-[string length "end of data\n"]]]
    run $runs sp_2g4
} -match glob -result {1 {wires_summary: *sp.txt has no end marker*}}

test wires-other-sweep {a sweep that is not the deck's fails} -body {
    set lines [split [string trimright [sweep_text {*}$one] \n] \n]
    set runs [write_run sweep sp_2g4 tt_lsupply_1n_lvss_0.3n [join [lrange $lines 1 end] \n]\n]
    run $runs sp_2g4
} -match glob -result {1 {wires_summary: *sp.txt: sweep has 990 points, not 991*}}

test wires-unknown-bench {a bench that is not an S-parameter bench fails} -body {
    run [file join $scratch known] noise_2g4
} -result {1 {wires_summary: unknown bench 'noise_2g4'
child process exited abnormally}}

cleanupTests
