#!/usr/bin/env tclsh
# Model two-tone sweep against input power: iip3_sweep.tcl MODEL_RUN FIRST_DBM LAST_DBM STEP_DB
source [file join [file dirname [info script]] model.tcl]

# Output power of each tone and of the lower third-order product, and the IIP3 read at
# each level, from one run of the fitted model per level. 2.43 and 2.45 GHz in 2.4 GHz
# mode, 100000 samples at 100 GHz (1 MHz bins), on the bench's noiseless build.
proc iip3_sweep {run first last step} {
    if {$step <= 0 || $last < $first} {
        error "the sweep must rise by a positive step"
    }
    if {![file readable [file join $run noiseless.vvp]]} {
        error "no noiseless build of the model in $run (run the model bench there first)"
    }
    set lines [list "# tone_dbm  fundamental_out_dbm  im3_out_dbm  iip3_dbm"]
    set count [expr {int(round(($last - $first) / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set dbm [expr {$first + $i * $step}]
        set out [file join $run sweep.txt]
        set log [file join $run sweep.log]
        set status [catch {exec vvp -n [file join $run noiseless.vvp] +code=11 +tone_a_hz=2.43e9 +tone_b_hz=2.45e9 \
            +amplitude=[model::amplitude $dbm] +settle=4000 +samples=100000 +out=$out > $log 2>@1} message]
        if {$status || [regexp -nocase {error|fatal} [read [set handle [open $log r]]][close $handle]]} {
            error "vvp at $dbm dBm failed, see $log"
        }
        set samples [model::read_samples $out]
        set amplitudes [lmap frequency {2.43e9 2.45e9 2.41e9 2.47e9} {
            model::bin_amplitude $samples 100e9 $frequency
        }]
        lassign $amplitudes low high im3_low
        lappend lines [format "%8.2f %12.3f %12.3f %10.3f" $dbm \
            [expr {10.0 * log10($low ** 2 / 100.0 / 1e-3)}] \
            [expr {10.0 * log10($im3_low ** 2 / 100.0 / 1e-3)}] \
            [model::two_tone_iip3_dbm $dbm {*}$amplitudes]]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "iip3_sweep.tcl"} {
    if {[llength $argv] != 4} {
        puts stderr "usage: iip3_sweep.tcl MODEL_RUN FIRST_DBM LAST_DBM STEP_DB"
        exit 2
    }
    lassign $argv run first last step
    if {[catch {
        foreach value [list $first $last $step] {
            rf::argument $value
        }
        puts [iip3_sweep $run $first $last $step]
    } message]} {
        puts stderr "iip3_sweep: $message"
        exit 1
    }
}
