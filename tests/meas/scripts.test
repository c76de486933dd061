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

# the line that ends every file a deck writes for a measurement
set end "end of data\n"

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# one line as wrdata writes it
proc wrdata_line {args} {
    set line ""
    foreach value $args {
        append line [format "% .10e " $value]
    }
    return $line
}

# A sweep of an amplifier with S21 = 5 (13.98 dB) from start to stop,
# S11 = 0.2, S12 = 0.01, S22 = -0.3
proc write_sweep {name points start stop} {
    set lines {}
    for {set i 0} {$i < $points} {incr i} {
        set f [expr {$start + $i * ($stop - $start) / ($points - 1)}]
        lappend lines [wrdata_line $f 0.2 0 $f 5 0 $f 0.01 0 $f -0.3 0]
    }
    write_file $name [join $lines \n]\n$::end
}

# sp_figures.tcl

test sp-attenuator {a 6 dB attenuator with S11 = S22 = 0.1: S21 -6.02 dB, mu 0.99/0.374} -body {
    run sp_figures.tcl [file join $cases sp_attenuator.txt] 4 0.1e9 10e9 2.44e9 2.4e9 2.4835e9
} -result {0 {s21_db = -6.0206
s11_db = -20.0000
s22_db = -20.0000
mu_min = 2.64706
mu_low_freq = 2.64706
mu_inband_min = 2.64706
s11_channel_max_db = -20.0000
s21_channel_min_db = -6.0206}}

test sp-zero-s11 {an exactly matched port has no dB value and fails} -body {
    set line "[wrdata_line 1e8 0 0 1e8 0.5 0 1e8 0.5 0 1e8 0 0]\n[wrdata_line 3e9 0 0 3e9 0.5 0 3e9 0.5 0 3e9 0 0]\n$end"
    lindex [run sp_figures.tcl [write_file matched.txt $line] 2 1e8 3e9 2.44e9 2.4e9 2.4835e9] 0
} -result 1

test sp-bandpass {band-pass case: gain, match, the channel's least S21 at its lower edge between 0.1 and 2.44 GHz, and a positive rejection} -body {
    run sp_figures.tcl [file join $cases sp_bandpass.txt] 4 0.1e9 10e9 2.44e9 2.4e9 2.4835e9 5.25e9
} -result {0 {s21_db = 13.9794
s11_db = -13.9794
s22_db = -10.4576
mu_min = 2.92683
mu_low_freq = 3.32410
mu_inband_min = 2.92683
s11_channel_max_db = -13.9794
s21_channel_min_db = 13.3986
rejection_db = 20.0000}}

test sp-missing {a missing sweep fails} -body {
    lindex [run sp_figures.tcl [file join $scratch none.txt] 991 0.1e9 10e9 2.44e9 2.4e9 2.4835e9] 0
} -result 1

test sp-garbled {a garbled sweep fails} -body {
    lindex [run sp_figures.tcl [write_file garbled_sp.txt "1e9 0.1 zz\n$end"] 991 0.1e9 10e9 2.44e9 2.4e9 2.4835e9] 0
} -result 1

test sp-usage {no arguments fail} -body {
    lindex [run sp_figures.tcl] 0
} -result 1

# sp_figures.tcl against the deck's sweep, sp lin 991 0.1e9 10e9

test sp-whole-sweep {the deck's whole sweep passes with the amplifier's known figures} -body {
    run sp_figures.tcl [write_sweep whole.txt 991 0.1e9 10e9] 991 0.1e9 10e9 2.44e9 2.4e9 2.4835e9
} -match glob -result {0 {s21_db = 13.9794
s11_db = -13.9794
s22_db = -10.4576
mu_min = 2.92683
mu_low_freq = 2.92683
mu_inband_min = 2.92683
s11_channel_max_db = -13.9794
s21_channel_min_db = 13.9794}}

test sp-short-sweep {a sweep that ends at 6 GHz fails} -body {
    run sp_figures.tcl [write_sweep short.txt 991 0.1e9 6e9] 991 0.1e9 10e9 2.44e9 2.4e9 2.4835e9
} -match glob -result {1 {sp_figures: sweep ends at 6.0000000000e+09 Hz, not 10e9 Hz*}}

test sp-few-points {a sweep with one point too few fails} -body {
    run sp_figures.tcl [write_sweep few.txt 990 0.1e9 10e9] 991 0.1e9 10e9 2.44e9 2.4e9 2.4835e9
} -match glob -result {1 {sp_figures: sweep has 990 points, not 991*}}

test sp-cut-number {a sweep whose last number is cut short fails} -body {
    set text [string range [read_file [write_sweep cut.txt 991 0.1e9 10e9]] 0 end-[string length $end]]
    run sp_figures.tcl [write_file cut.txt [string range $text 0 end-13]] 991 0.1e9 10e9 2.44e9 2.4e9 2.4835e9
} -match glob -result {1 {sp_figures: *cut.txt line 991: '0.000' is not a number*}}

test sp-hex {a hex number in the sweep fails} -body {
    set text [read_file [write_sweep hex.txt 991 0.1e9 10e9]]
    run sp_figures.tcl [write_file hex.txt [string map {" 5.0000000000e+00 " " 0x5 "} $text]] 991 0.1e9 10e9 2.44e9 2.4e9 2.4835e9
} -match glob -result {1 {sp_figures: *hex.txt line 1: '0x5' is not a number*}}

test sp-overflow {1e999 in the sweep fails} -body {
    set text [read_file [write_sweep overflow.txt 991 0.1e9 10e9]]
    set text [string map {" 1.0000000000e-02 " " 1.0000000000e+999 "} $text]
    run sp_figures.tcl [write_file overflow.txt $text] 991 0.1e9 10e9 2.44e9 2.4e9 2.4835e9
} -match glob -result {1 {sp_figures: *overflow.txt line 1: '1.0000000000e+999' is not finite*}}

test sp-unparsed {a line that is no wrdata row fails} -body {
    set text [string range [read_file [write_sweep unparsed.txt 991 0.1e9 10e9]] 0 end-[string length $end]]
    run sp_figures.tcl [write_file unparsed.txt "$text\n$end"] 991 0.1e9 10e9 2.44e9 2.4e9 2.4835e9
} -match glob -result {1 {sp_figures: *unparsed.txt line 992: expected 12 numbers*}}

test sp-no-marker {a whole sweep without its end marker fails} -body {
    set text [string range [read_file [write_sweep nomarker.txt 991 0.1e9 10e9]] 0 end-[string length $end]]
    run sp_figures.tcl [write_file nomarker.txt $text] 991 0.1e9 10e9 2.44e9 2.4e9 2.4835e9
} -match glob -result {1 {sp_figures: *nomarker.txt has no end marker 'end of data'*}}

test sp-bad-arguments {a hex point count, an infinite centre and a fractional count fail} -body {
    set path [write_sweep arguments.txt 991 0.1e9 10e9]
    list [run sp_figures.tcl $path 0x3DF 0.1e9 10e9 2.44e9 2.4e9 2.4835e9] [run sp_figures.tcl $path 991 0.1e9 10e9 1e999 2.4e9 2.4835e9] \
        [run sp_figures.tcl $path 991.5 0.1e9 10e9 2.44e9 2.4e9 2.4835e9]
} -match glob -result {{1 {sp_figures: '0x3DF' is not a number*}} {1 {sp_figures: '1e999' is not finite*}} {1 {sp_figures: point count '991.5'*}}}

# A unilateral sweep, sp lin 991 0.1e9 10e9, from a profile {f} -> {S11_dB S21_dB |S22|}.
# With S12 = 0 and |S11| below 1, mu is 1/|S22|.
proc write_profile {name profile} {
    set lines {}
    for {set i 0} {$i < 991} {incr i} {
        set f [expr {0.1e9 + $i * 10e6}]
        lassign [apply $profile $f] s11_db s21_db s22
        # S11 is held below 0 dB far from the channel, where |S11| = 1 leaves mu undefined
        set s11_db [expr {min($s11_db, -3.0)}]
        lappend lines [wrdata_line $f [expr {10 ** ($s11_db / 20.0)}] 0 $f [expr {10 ** ($s21_db / 20.0)}] 0 \
            $f 0 0 $f $s22 0]
    }
    write_file $name [join $lines \n]\n$::end
}

# the figure lines named in names, from a run's output
proc figures {result names} {
    lassign $result status output
    set picked [list $status]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value] && $name in $names} {
            lappend picked $name $value
        }
    }
    return $picked
}

test sp-inband-mu {mu 1.25 at 0.1 and 0.49 GHz is left out of the in-band least, mu 2 at 6 GHz is taken} -body {
    set path [write_profile inband.txt {{f} {
        set s22 0.25
        if {$f < 0.15e9 || abs($f - 0.49e9) < 1} { set s22 0.8 }
        if {abs($f - 6e9) < 1} { set s22 0.5 }
        list -15 12 $s22
    }}]
    figures [run sp_figures.tcl $path 991 0.1e9 10e9 2.44e9 2.4e9 2.4835e9] {mu_min mu_low_freq mu_inband_min}
} -result {0 mu_min 1.25000 mu_low_freq 1.25000 mu_inband_min 2.00000}

test sp-inband-mu-edge {a point at 0.5 GHz counts as in band, and the least sits at 10 GHz in the other order} -body {
    set first [write_profile inband_edge.txt {{f} {
        list -15 12 [expr {abs($f - 0.5e9) < 1 ? 0.4 : abs($f - 10e9) < 1 ? 0.3 : 0.25}]
    }}]
    set last [write_profile inband_last.txt {{f} {
        list -15 12 [expr {abs($f - 0.5e9) < 1 ? 0.3 : abs($f - 10e9) < 1 ? 0.4 : 0.25}]
    }}]
    list [figures [run sp_figures.tcl $first 991 0.1e9 10e9 2.44e9 2.4e9 2.4835e9] mu_inband_min] \
        [figures [run sp_figures.tcl $last 991 0.1e9 10e9 2.44e9 2.4e9 2.4835e9] mu_inband_min]
} -result {{0 mu_inband_min 2.50000} {0 mu_inband_min 2.50000}}

# Channel 2.400 to 2.4835 GHz: S11 and S21 linear in dB over frequency, so that the
# interpolated edges read exactly; the high edge lies between the points at 2.48 and 2.49 GHz.
test sp-channel-low-edge {S11 falling and S21 rising across the channel: both worsts at 2.400 GHz} -body {
    set path [write_profile channel_low.txt {{f} {
        set x [expr {($f - 2.44e9) / 1e9}]
        list [expr {-10 - 20 * $x}] [expr {12 + 20 * $x}] 0.25
    }}]
    figures [run sp_figures.tcl $path 991 0.1e9 10e9 2.44e9 2.4e9 2.4835e9] {s11_db s11_channel_max_db s21_channel_min_db}
} -result {0 s11_db -10.0000 s11_channel_max_db -9.2000 s21_channel_min_db 11.2000}

test sp-channel-high-edge {S11 rising and S21 falling across the channel: both worsts at 2.4835 GHz, interpolated} -body {
    set path [write_profile channel_high.txt {{f} {
        set x [expr {($f - 2.44e9) / 1e9}]
        list [expr {-10 + 20 * $x}] [expr {12 - 20 * $x}] 0.25
    }}]
    figures [run sp_figures.tcl $path 991 0.1e9 10e9 2.44e9 2.4e9 2.4835e9] {s11_channel_max_db s21_channel_min_db}
} -result {0 s11_channel_max_db -9.1300 s21_channel_min_db 11.1300}

test sp-channel-middle {an S11 peak and an S21 dip at 2.45 GHz, inside the channel, are the worsts} -body {
    set path [write_profile channel_middle.txt {{f} {
        set x [expr {abs($f - 2.45e9) / 1e9}]
        list [expr {-8 - 40 * $x}] [expr {9 + 40 * $x}] 0.25
    }}]
    figures [run sp_figures.tcl $path 991 0.1e9 10e9 2.44e9 2.4e9 2.4835e9] {s11_db s11_channel_max_db s21_channel_min_db}
} -result {0 s11_db -8.4000 s11_channel_max_db -8.0000 s21_channel_min_db 9.0000}

test sp-channel-other-bands {the 5.15 to 5.35 GHz channel: a peak at 5.3 GHz, and worsts at each edge} -body {
    set peak [write_profile channel_5g2.txt {{f} {
        set x [expr {abs($f - 5.3e9) / 1e9}]
        list [expr {-7 - 30 * $x}] [expr {10 + 30 * $x}] 0.25
    }}]
    set slope [write_profile channel_5g2_slope.txt {{f} {
        set x [expr {($f - 5.25e9) / 1e9}]
        list [expr {-9 - 10 * $x}] [expr {11 - 10 * $x}] 0.25
    }}]
    list [figures [run sp_figures.tcl $peak 991 0.1e9 10e9 5.25e9 5.15e9 5.35e9] {s11_channel_max_db s21_channel_min_db}] \
        [figures [run sp_figures.tcl $slope 991 0.1e9 10e9 5.25e9 5.15e9 5.35e9] {s11_channel_max_db s21_channel_min_db}]
} -result {{0 s11_channel_max_db -7.0000 s21_channel_min_db 10.0000} {0 s11_channel_max_db -8.0000 s21_channel_min_db 10.0000}}

test sp-channel-outside {a channel reaching past the sweep fails, at either end} -body {
    set path [write_sweep channel_outside.txt 991 0.1e9 10e9]
    list [run sp_figures.tcl $path 991 0.1e9 10e9 2.44e9 9.9e9 10.1e9] [run sp_figures.tcl $path 991 0.1e9 10e9 2.44e9 0.05e9 0.2e9]
} -match glob -result {{1 {sp_figures: 10.1e9 Hz lies outside the sweep*}} {1 {sp_figures: 0.05e9 Hz lies outside the sweep*}}}

test sp-channel-reversed {channel edges that do not rise fail} -body {
    run sp_figures.tcl [write_sweep channel_reversed.txt 991 0.1e9 10e9] 991 0.1e9 10e9 2.44e9 2.4835e9 2.4e9
} -match glob -result {1 {sp_figures: channel edges 2.4835e9 and 2.4e9 Hz do not rise*}}

# worst_of.tcl

test worst-power-max {the highest of four codes, in the middle of the log} -body {
    set log [write_file power1.log "supply_mw_00 = 9.1\nsupply_mw_01 = 11.4\nsupply_mw_11 = 11.2\nsupply_mw_10 = 9.0\n$end"]
    run worst_of.tcl $log supply_mw max supply_mw
} -result {0 {supply_mw = 11.4}}

test worst-power-max-other-order {the highest of four codes, last in the log} -body {
    set log [write_file power2.log "supply_mw_01 = 9.1\nsupply_mw_00 = 9.0\nsupply_mw_10 = 9.2\nsupply_mw_11 = 11.5\n$end"]
    run worst_of.tcl $log supply_mw max supply_mw
} -result {0 {supply_mw = 11.5}}

test worst-min-both-orders {the lowest, first and then last} -body {
    set a [write_file min1.log "g_00 = 12\ng_01 = 15\ng_11 = 16\ng_10 = 14\n$end"]
    set b [write_file min2.log "g_00 = 15\ng_01 = 16\ng_11 = 14\ng_10 = 12\n$end"]
    list [run worst_of.tcl $a g min g_min] [run worst_of.tcl $b g min g_min]
} -result {{0 {g_min = 12}} {0 {g_min = 12}}}

test worst-missing-code {a code missing from the log fails} -body {
    set log [write_file power3.log "supply_mw_00 = 9.1\nsupply_mw_01 = 11.4\nsupply_mw_11 = 11.2\n$end"]
    lindex [run worst_of.tcl $log supply_mw max supply_mw] 0
} -result 1

test worst-garbled {a garbled value fails} -body {
    set log [write_file power4.log "supply_mw_00 = 9.1\nsupply_mw_01 = nan\nsupply_mw_11 = 11.2\nsupply_mw_10 = 1\n"]
    lindex [run worst_of.tcl $log supply_mw max supply_mw] 0
} -result 1

test worst-overflow {1E+999 fails, not dropped from a min, first or last} -body {
    set a [write_file inf1.log "g_00 = 1E+999\ng_01 = 15\ng_11 = 16\ng_10 = 14\n"]
    set b [write_file inf2.log "g_00 = 15\ng_01 = 16\ng_11 = 14\ng_10 = 1E+999\n"]
    list [run worst_of.tcl $a g min g_min] [run worst_of.tcl $b g min g_min]
} -match glob -result {{1 {worst_of: *g_00 = '1E+999' is not finite*}} {1 {worst_of: *g_10 = '1E+999' is not finite*}}}

test worst-hex {a hex value fails} -body {
    set log [write_file hex.log "supply_mw_00 = 9.1\nsupply_mw_01 = 0x1A\nsupply_mw_11 = 11.2\nsupply_mw_10 = 9.0\n"]
    run worst_of.tcl $log supply_mw max supply_mw
} -match glob -result {1 {worst_of: *supply_mw_01 = '0x1A' is not a number*}}

test worst-cut {a last value cut short fails} -body {
    set log [write_file cut.log "supply_mw_00 = 9.1\nsupply_mw_01 = 11.4\nsupply_mw_11 = 11.2\nsupply_mw_10 = 1.12E"]
    run worst_of.tcl $log supply_mw max supply_mw
} -match glob -result {1 {worst_of: *supply_mw_10 = '1.12E' is not a number*}}

test worst-cut-in-value {a log cut inside its last value fails, where it read 0.4 for 0.449} -body {
    set log "sink_vds_min_00 = 0.512\nsink_vds_min_01 = 0.498\nsink_vds_min_11 = 0.503\nsink_vds_min_10 = 0.449\n"
    list [run worst_of.tcl [write_file whole_sink.log $log$end] sink_vds_min min sink_vds_min_v] \
        [run worst_of.tcl [write_file cut_sink.log [string range $log 0 end-3]] sink_vds_min min sink_vds_min_v]
} -match glob -result {{0 {sink_vds_min_v = 0.449}} {1 {worst_of: *cut_sink.log has no end marker*}}}

test worst-no-marker {a whole log without the end marker fails} -body {
    run worst_of.tcl [write_file nomarker.log "g_00 = 12\ng_01 = 15\ng_11 = 16\ng_10 = 14\n"] g min g_min
} -match glob -result {1 {worst_of: *nomarker.log has no end marker*}}

# function_figures.tcl: a tone of known gain in each code

# 30 cycles at 37 steps a cycle, ending on the stop time as echoed (six digits)
proc write_wave {name amplitude frequency stop} {
    set lines {}
    for {set i 0} {$i <= 37 * 30} {incr i} {
        set t [expr {$stop * $i / (37 * 30)}]
        lappend lines [wrdata_line $t [expr {$amplitude * sin(2 * acos(-1) * $frequency * $t)}]]
    }
    write_file $name [join $lines \n]\n$::end
}

proc function_case {folder gains} {
    file mkdir [file join $::scratch $folder]
    set log ""
    foreach code {00 01 11 10} frequency {5.25e9 3.5e9 2.44e9 5.25e9} gain $gains {
        set stop [format %G [expr {30 / $frequency}]]
        write_wave $folder/source_$code.txt 0.02 $frequency $stop
        # S21 = 2 out / emf
        write_wave $folder/out_$code.txt [expr {0.01 * 10 ** ($gain / 20.0)}] $frequency $stop
        append log "centre_hz_$code = [format %G $frequency]\nstop_s_$code = $stop\n"
        append log "sink_vds_min_$code = 0.3$code\noff_switch_v_$code = 1.1$code\ndevice_v_$code = 1.4$code\n"
    }
    write_file $folder/run.log $log$::end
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
off_switch_v_max = 1.1110
device_v_max = 1.4110}}

test function-gains-last {the lowest gain in the last code} -body {
    lindex [split [lindex [run function_figures.tcl [function_case f2 {18 19 17 9.5}]] 1] \n] 4
} -result {gain_min_db = 9.5000}

test function-device-first {the highest device voltage in the first code} -body {
    set folder [function_case f5 {18 19 17 9.5}]
    set log [read [set handle [open [file join $folder run.log]]]][close $handle]
    write_file f5/run.log [string map {"device_v_00 = 1.400" "device_v_00 = 1.59"} $log]
    lindex [split [lindex [run function_figures.tcl $folder] 1] \n] end
} -result {device_v_max = 1.5900}

test function-device-missing {a log without one code's device voltage fails} -body {
    set folder [function_case f6 {18 19 17 9.5}]
    set log [read [set handle [open [file join $folder run.log]]]][close $handle]
    write_file f6/run.log [string map {"device_v_01 = 1.401\n" ""} $log]
    lindex [run function_figures.tcl $folder] 0
} -result 1

test function-missing-wave {a missing waveform fails} -body {
    set folder [function_case f3 {18 19 17 9.5}]
    file delete [file join $folder out_11.txt]
    lindex [run function_figures.tcl $folder] 0
} -result 1

test function-missing-centre {a log without a code's centre fails} -body {
    set folder [function_case f4 {18 19 17 9.5}]
    write_file f4/run.log "centre_hz_00 = 5.25E+09\n$end"
    lindex [run function_figures.tcl $folder] 0
} -result 1

test function-stops-early {a waveform one step short of its stop fails} -body {
    set folder [function_case f5 {18 19 17 9.5}]
    set lines [lrange [split [string trim [read_file [file join $folder out_11.txt]]] \n] 0 end-2]
    write_file f5/out_11.txt [join $lines \n]\n$end
    run function_figures.tcl $folder
} -match glob -result {1 {function_figures: *out_11.txt ends at 1.2284023333e-08 s, short of the stop at 1.22951E-08 s*}}

test function-missing-stop {a log without a code's stop time fails} -body {
    set folder [function_case f6 {18 19 17 9.5}]
    set log [read_file [file join $folder run.log]]
    write_file f6/run.log [regsub {stop_s_01 = [^\n]*\n} $log ""]
    run function_figures.tcl $folder
} -match glob -result {1 {function_figures: *run.log has no stop_s_01*}}

test function-garbled-stop {a stop time cut short fails} -body {
    set folder [function_case f7 {18 19 17 9.5}]
    set log [read_file [file join $folder run.log]]
    write_file f7/run.log [string map {"stop_s_10 = 5.71429E-09" "stop_s_10 = 5.71429E-0"} $log]
    run function_figures.tcl $folder
} -match glob -result {1 {function_figures: *stop_s_10 = '5.71429E-0' is not a number*}}

test function-no-marker {a waveform without its end marker fails} -body {
    set folder [function_case f8 {18 19 17 9.5}]
    set text [read_file [file join $folder source_01.txt]]
    write_file f8/source_01.txt [string range $text 0 end-[string length $end]]
    run function_figures.tcl $folder
} -match glob -result {1 {function_figures: *source_01.txt has no end marker*}}

# noise_top.tcl

test noise-top-order {contributors by share, parts and the total left out} -body {
    run noise_top.tcl [file join $cases noise_contributors.txt] 2
} -result {0 {contributor n.xdut.xcore.xinput.xm1.nsg13_lv_nmos 50.0%
contributor r.xdut.xlg.rs 25.0%}}

test noise-top-no-total {a file without the total fails} -body {
    lindex [run noise_top.tcl [write_file nototal.txt "inoise_total_r1 = 1.0000000000e-12\n$end"]] 0
} -result 1

test noise-top-real {a listing with the shapes of a real one: shares known, parts, onoise and repeats left out} -body {
    run noise_top.tcl [file join $cases noise_listing.txt]
} -result {0 {contributor n.xdut.xcore.xinput.xrg.nr1 40.0%
contributor n.xdut.xcore.xinput.xm1.nsg13_lv_nmos 30.0%
contributor r.xdut.xlg.rs 20.0%
contributor rload 10.0%}}

test noise-top-unparsed {a line that is no print line fails} -body {
    set text [string range [read_file [file join $cases noise_listing.txt]] 0 end-[string length $end]]
    run noise_top.tcl [write_file unparsed_noise.txt "${text}inoise_total_rref 2.0000000000e-14\n$end"]
} -match glob -result {1 {noise_top: *line 12: not a 'name = value' line*}}

test noise-top-cut {a listing whose last value is cut short fails} -body {
    set text [string range [read_file [file join $cases noise_listing.txt]] 0 end-[string length $end]]
    run noise_top.tcl [write_file cut_noise.txt [string range $text 0 end-5]]
} -match glob -result {1 {noise_top: *line 11: '*' is not a number*}}

test noise-top-cut-at-line {a listing cut at a line boundary fails} -body {
    set lines [split [string trimright [read_file [file join $cases noise_listing.txt]] \n] \n]
    run noise_top.tcl [write_file cutline_noise.txt [join [lrange $lines 0 end-2] \n]\n]
} -match glob -result {1 {noise_top: *cutline_noise.txt has no end marker*}}

test noise-top-overflow {a contributor of 1e999 fails} -body {
    set text "inoise_total = 4.0000000000e-12\ninoise_total_rload = 1.0000000000e+999\n"
    run noise_top.tcl [write_file inf_noise.txt $text]
} -match glob -result {1 {noise_top: *'1.0000000000e+999' is not finite*}}

test noise-top-hex {a hex contributor fails} -body {
    set text "inoise_total = 4.0000000000e-12\ninoise_total_rload = 0x1A\n"
    run noise_top.tcl [write_file hex_noise.txt $text]
} -match glob -result {1 {noise_top: *'0x1A' is not a number*}}

test noise-top-nan {a nan contributor fails} -body {
    set text "inoise_total = 4.0000000000e-12\ninoise_total_rload = nan\n"
    run noise_top.tcl [write_file nan_noise.txt $text]
} -match glob -result {1 {noise_top: *'nan' is not a number*}}

test noise-top-count {a hex count fails} -body {
    lindex [run noise_top.tcl [file join $cases noise_listing.txt] 0x2] 0
} -result 1

cleanupTests
