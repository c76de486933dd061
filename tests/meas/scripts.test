# Tests of the measurement scripts that the benches run after ngspice
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
set scratch [makeDirectory scripts_scratch]

proc run {script args} {
    set status [catch {exec tclsh [file join $::root meas $script] {*}$args 2>@1} output]
    return [list $status $output]
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# sp_figures.tcl

test sp-attenuator {a 6 dB attenuator with S11 = S22 = 0.1: S21 -6.02 dB, mu 0.99/0.374} -body {
    run sp_figures.tcl [file join $cases sp_attenuator.txt] 2.44e9
} -result {0 {s21_db = -6.0206
s11_db = -20.0000
s22_db = -20.0000
mu_min = 2.64706
mu_low_freq = 2.64706}}

test sp-zero-s11 {an exactly matched port has no dB value and fails} -body {
    set line "1e8 0 0 1e8 0.5 0 1e8 0.5 0 1e8 0 0\n3e9 0 0 3e9 0.5 0 3e9 0.5 0 3e9 0 0\n"
    lindex [run sp_figures.tcl [write_file matched.txt [subst -nocommands -novariables $line]] 2.44e9] 0
} -result 1

test sp-bandpass {band-pass case: gain, match and a positive rejection} -body {
    run sp_figures.tcl [file join $cases sp_bandpass.txt] 2.44e9 5.25e9
} -result {0 {s21_db = 13.9794
s11_db = -13.9794
s22_db = -10.4576
mu_min = *
mu_low_freq = *
rejection_db = 20.0000}} -match glob

test sp-missing {a missing sweep fails} -body {
    lindex [run sp_figures.tcl [file join $scratch none.txt] 2.44e9] 0
} -result 1

test sp-garbled {a garbled sweep fails} -body {
    lindex [run sp_figures.tcl [write_file garbled_sp.txt "1e9 0.1 zz\n"] 2.44e9] 0
} -result 1

test sp-usage {no arguments fail} -body {
    lindex [run sp_figures.tcl] 0
} -result 1

# worst_of.tcl

test worst-power-max {the highest of four codes, in the middle of the log} -body {
    set log [write_file power1.log "supply_mw_00 = 9.1\nsupply_mw_01 = 11.4\nsupply_mw_11 = 11.2\nsupply_mw_10 = 9.0\n"]
    run worst_of.tcl $log supply_mw max supply_mw
} -result {0 {supply_mw = 11.4}}

test worst-power-max-other-order {the highest of four codes, last in the log} -body {
    set log [write_file power2.log "supply_mw_01 = 9.1\nsupply_mw_00 = 9.0\nsupply_mw_10 = 9.2\nsupply_mw_11 = 11.5\n"]
    run worst_of.tcl $log supply_mw max supply_mw
} -result {0 {supply_mw = 11.5}}

test worst-min-both-orders {the lowest, first and then last} -body {
    set a [write_file min1.log "g_00 = 12\ng_01 = 15\ng_11 = 16\ng_10 = 14\n"]
    set b [write_file min2.log "g_00 = 15\ng_01 = 16\ng_11 = 14\ng_10 = 12\n"]
    list [run worst_of.tcl $a g min g_min] [run worst_of.tcl $b g min g_min]
} -result {{0 {g_min = 12}} {0 {g_min = 12}}}

test worst-missing-code {a code missing from the log fails} -body {
    set log [write_file power3.log "supply_mw_00 = 9.1\nsupply_mw_01 = 11.4\nsupply_mw_11 = 11.2\n"]
    lindex [run worst_of.tcl $log supply_mw max supply_mw] 0
} -result 1

test worst-garbled {a garbled value fails} -body {
    set log [write_file power4.log "supply_mw_00 = 9.1\nsupply_mw_01 = nan\nsupply_mw_11 = 11.2\nsupply_mw_10 = 1\n"]
    lindex [run worst_of.tcl $log supply_mw max supply_mw] 0
} -result 1

# function_figures.tcl: a tone of known gain in each code

proc write_wave {name amplitude frequency} {
    set lines {}
    set period [expr {1.0 / $frequency}]
    set step [expr {$period / 37.0}]
    for {set i 0} {$i <= 37 * 30} {incr i} {
        set t [expr {$i * $step}]
        lappend lines [format "%.12e %.9e" $t [expr {$amplitude * sin(2 * acos(-1) * $frequency * $t)}]]
    }
    write_file $name [join $lines \n]\n
}

proc function_case {folder gains} {
    file mkdir [file join $::scratch $folder]
    set log ""
    foreach code {00 01 11 10} frequency {5.25e9 3.5e9 2.44e9 5.25e9} gain $gains {
        write_wave $folder/source_$code.txt 0.02 $frequency
        # S21 = 2 out / emf
        write_wave $folder/out_$code.txt [expr {0.01 * 10 ** ($gain / 20.0)}] $frequency
        append log "centre_hz_$code = $frequency\nsink_vds_min_$code = 0.3$code\noff_switch_v_$code = 1.1$code\n"
    }
    write_file $folder/run.log $log
    return [file join $::scratch $folder]
}

test function-gains {known gains per code, the lowest in the middle} -body {
    run function_figures.tcl [function_case f1 {18 12.5 17 18.5}]
} -result {0 {gain_db_00 = 18.0000
gain_db_01 = 12.5000
gain_db_11 = 17.0000
gain_db_10 = 18.5000
gain_min_db = 12.5000
sink_vds_min_v = 0.3000
off_switch_v_max = 1.1110}}

test function-gains-last {the lowest gain in the last code} -body {
    lindex [split [lindex [run function_figures.tcl [function_case f2 {18 19 17 9.5}]] 1] \n] 4
} -result {gain_min_db = 9.5000}

test function-missing-wave {a missing waveform fails} -body {
    set folder [function_case f3 {18 19 17 9.5}]
    file delete [file join $folder out_11.txt]
    lindex [run function_figures.tcl $folder] 0
} -result 1

test function-missing-centre {a log without a code's centre fails} -body {
    set folder [function_case f4 {18 19 17 9.5}]
    write_file f4/run.log "centre_hz_00 = 5.25e9\n"
    lindex [run function_figures.tcl $folder] 0
} -result 1

# noise_top.tcl

test noise-top-order {contributors by share, parts and the total left out} -body {
    run noise_top.tcl [file join $cases noise_contributors.txt] 2
} -result {0 {contributor n.xdut.xcore.xinput.xm1.nsg13_lv_nmos 50.0%
contributor r.xdut.xlg.rs 25.0%}}

test noise-top-no-total {a file without the total fails} -body {
    lindex [run noise_top.tcl [write_file nototal.txt "inoise_total_r1 = 1e-12\n"]] 0
} -result 1

cleanupTests
