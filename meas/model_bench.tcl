#!/usr/bin/env tclsh
# Model bench: fit the model to the core at one corner, run it in Icarus, compare
source [file join [file dirname [info script]] model.tcl]

# band centres and pin codes (band1 band0)
set modes {
    2g4     1 1 2.44e9
    3g5     0 1 3.5e9
    5g2     0 0 5.25e9
    5g2_alt 1 0 5.25e9
}
set sweep {991 0.1e9 10e9}
set fit_span 0.1
set cubic_window 0.06
set sample_hz 100e9
set seed 1
set gate_node xdut.xcore.xinput_g1
set cascode_node xdut.xcore.xinput_cas
set follower_node xdut.xcore.xbuffer_src
set plate_node xdut.xcore.xbuffer_out_plate
set dut "xdut rf_in rf_out band0 band1 ibias vdd vss vdd_out vss_out chotune"
set buffer_window 0.1
# two-tone spacing
set difference_hz 20e6

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; the model bench runs under signoff"
    }
    return $::env($name)
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The chip's top level with the core that signoff extracted in place of the schematic one
proc top_netlist {root} {
    set lines {}
    set core_dropped 0
    foreach line [split [read_text [file join $root spice chotune.spice]] \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> name]} {
            if {$name eq "chotune_core.spice"} {
                set core_dropped 1
                continue
            }
            set line ".include [file join $root spice $name]"
        }
        lappend lines $line
    }
    if {!$core_dropped} {
        error "spice/chotune.spice no longer includes chotune_core.spice"
    }
    return [join $lines \n]
}

# One ngspice run of a deck written into the run folder. Any error line fails it.
proc simulate {name body} {
    set folder [environment SIGNOFF_DIR]
    set deck [join [list \
        "* model bench, $name" \
        ".include [environment SIGNOFF_HEADER]" \
        ".include [environment SIGNOFF_NETLIST]" \
        [top_netlist $::root] \
        ".include [file join $::root benches harness.spice]" \
        $body \
        ".end"] \n]
    write_text [file join $folder $name.sp] $deck\n
    set log [file join $folder $name.log]
    set status [catch {exec ngspice -b $name.sp > $log 2>@1} message]
    set text [read_text $log]
    if {$status} {
        error "ngspice $name.sp failed: $message"
    }
    if {[regexp -line -nocase {^\s*(error|fatal)\b.*$|^.*(aborted|Timestep too small|interrupted due to error|no such command|Unable to open|Undefined parameter).*$} $text bad]} {
        error "ngspice $name.sp: $bad"
    }
    return $log
}

proc mode_lines {b1 b0} {
    return [list "alterparam b1=$b1" "alterparam b0=$b0" "reset"]
}

# One run of the model in Icarus, its output samples returned
proc run_model {name code tone_a tone_b dbm settle samples {build measure}} {
    set out $name.txt
    set status [catch {exec vvp -n $build.vvp +code=$code +tone_a_hz=$tone_a +tone_b_hz=$tone_b \
        +amplitude=[model::amplitude $dbm] +settle=$settle +samples=$samples +out=$out > $name.log 2>@1} message]
    set text [read_text $name.log]
    if {$status || [regexp -nocase {error|fatal} $text]} {
        error "vvp $name: $message [string trim $text]"
    }
    set samples_read [model::read_samples $out]
    if {[llength $samples_read] != $samples} {
        error "$out holds [llength $samples_read] samples, not $samples"
    }
    return $samples_read
}

set root [pwd]
set folder [environment SIGNOFF_DIR]
cd $folder

if {[catch {
    set netlist [read_text [environment SIGNOFF_NETLIST]]
    foreach node [list $gate_node $cascode_node $follower_node $plate_node] {
        set name [lindex [split $node .] end]
        if {![regexp "\\s$name\\s" $netlist]} {
            error "the netlist has no node $name"
        }
    }

    # S-parameters, as the sp benches run them
    set body [list ".param b1=1 b0=1" \
        "vin rf_in 0 dc 0 ac 1 portnum 1 z0 50" \
        "vout rf_out 0 dc 0 ac 0 portnum 2 z0 50" \
        $dut \
        ".control" "set num_threads=1"]
    foreach {mode b1 b0 centre} $modes {
        lappend body {*}[mode_lines $b1 $b0] "sp lin [join $sweep]" "wrdata sp_$mode.txt S_1_1 S_2_1 S_1_2 S_2_2" \
            "echo $rf::end_marker >> sp_$mode.txt"
    }
    lappend body ".endc"
    simulate sparameters [join $body \n]

    # gate voltage gain and noise figure at each band centre, as the noise benches run it
    set body [list ".param b1=1 b0=1" \
        "vin source 0 dc 0 ac 1" \
        "rsource source rf_in 50 noisy=0" \
        "rload rf_out 0 50" \
        $dut \
        ".control" "set num_threads=1" "set sqrnoise"]
    # Each noise run adds a spectrum plot and an integrated one, numbered on from the last.
    set spectrum 1
    foreach {mode b1 b0 centre} $modes {
        lappend body {*}[mode_lines $b1 $b0] \
            "ac lin 1 $centre $centre" \
            "let gate_gain = 2 * mag(v($gate_node) - v(xdut.src))" \
            "echo \"gate_gain_$mode = \$&gate_gain\"" \
            "noise v(rf_out) vin lin 2 $centre [expr {$centre + 1e6}] 1" \
            "setplot noise$spectrum" \
            "let factor = 1 + inoise_spectrum\[0\] / (4 * 1.380649e-23 * 290 * 50)" \
            "let nf = 10 * log10(factor)" \
            "echo \"nf_db_$mode = \$&nf\""
        incr spectrum 2
    }
    lappend body "echo $rf::end_marker" ".endc"
    set small_log [simulate small_signal [join $body \n]]
    set small [rf::log_figures $small_log *_*]

    # Closed-loop transimpedance from the input devices' drain current to -vgs, at the
    # tones' difference and at twice the centre, with the input port terminated
    set body [list ".param b1=1 b0=1" \
        "vin source 0 dc 0 ac 0" \
        "rsource source rf_in 50" \
        "rload rf_out 0 50" \
        $dut \
        "iinject $cascode_node xdut.src dc 0 ac 1" \
        ".control" "set num_threads=1"]
    foreach {mode b1 b0 centre} $modes {
        lappend body {*}[mode_lines $b1 $b0]
        foreach {name frequency} [list difference $difference_hz second [expr {2.0 * $centre}]] {
            lappend body "ac lin 1 $frequency $frequency" \
                "let feedback = v(xdut.src) - v($gate_node)" \
                "let part = real(feedback)" \
                "echo \"${name}_re_$mode = \$&part\"" \
                "let part = imag(feedback)" \
                "echo \"${name}_im_$mode = \$&part\""
        }
    }
    lappend body "echo $rf::end_marker" ".endc"
    set feedback [rf::log_figures [simulate feedback [join $body \n]] *_*]

    # DC transfer of the input stage, its gate forced
    set body [list ".param b1=1 b0=1" \
        "rin rf_in 0 50" \
        "rout rf_out 0 50" \
        $dut \
        "vforce $gate_node 0 dc 0.6" \
        ".control" "set num_threads=1"]
    foreach {mode b1 b0 centre} $modes {
        lappend body {*}[mode_lines $b1 $b0] \
            "dc vforce 0.3 0.9 0.002" \
            "wrdata transfer_$mode.txt v($gate_node) v(xdut.src) i(l.xdut.xld.lcoil) i(vforce)" \
            "echo $rf::end_marker >> transfer_$mode.txt"
    }
    lappend body ".endc"
    simulate transfer [join $body \n]

    # DC transfer of the output buffer from the tank to its 50 ohm load. Cout is shorted
    # and the load returns to the follower's quiescent source voltage, so that the DC
    # path carries the load current that the RF path does, through Rout.
    set body [list ".param b1=1 b0=1" \
        "rin rf_in 0 50" \
        $dut \
        "vtank tank_drive 0 dc 1.2" \
        "rtankforce tank_drive xdut.tank 1e12" \
        "vcout $follower_node $plate_node dc 0" \
        "vquiet quiet 0 dc 0.5" \
        "rload rf_out quiet 1e12" \
        ".control" "set num_threads=1" \
        "op" \
        "let tank0 = v(xdut.tank)" \
        "let source0 = v($follower_node)" \
        "alter vtank dc = \$&tank0" \
        "alter rtankforce resistance = 1e-3" \
        "alter vquiet dc = \$&source0" \
        "alter rload resistance = 50" \
        "let low = tank0 - 0.3" \
        "let high = tank0 + 0.3" \
        "dc vtank \$&low \$&high 0.002" \
        "let load = v(rf_out) - v(quiet)" \
        "wrdata buffer.txt v(xdut.tank) load" \
        "echo $rf::end_marker >> buffer.txt" \
        ".endc"]
    simulate buffer [join $body \n]
    set buffer_rows {}
    foreach row [rf::read_table buffer.txt 4] {
        lassign $row - tank - load
        lappend buffer_rows [list $tank $load]
    }
    set buffer_bias [model::zero_crossing $buffer_rows]
    set buffer [model::fit_cubic $buffer_rows $buffer_bias $buffer_window]
    set cubic_out [model::output_cubic $buffer]

    # fits
    set parameters [list \
        "// Written by meas/model_bench.tcl for corner [environment SIGNOFF_CORNER]; not edited" \
        "localparam real SAMPLE_HZ = $sample_hz;" \
        "localparam int unsigned SEED = $seed;" \
        [format "localparam real CUBIC_OUT = %.10e;" $cubic_out]]
    set figures [list \
        [format "buffer_tank_v = %.5f" $buffer_bias] \
        [format "buffer_gain = %.5f" [dict get $buffer a1]] \
        [format "buffer_b3 = %.5e" [dict get $buffer a3]] \
        [format "cubic_out = %.5e" $cubic_out]]
    foreach {mode b1 b0 centre} $modes {
        set rows [rf::read_sparams sp_$mode.txt]
        rf::check_sweep $rows {*}$sweep
        set transistor($mode) [rf::db_at $rows 2 $centre]
        set fit [model::fit_biquad $rows $centre $fit_span]

        set transfer [model::read_transfer transfer_$mode.txt]
        set bias [model::zero_crossing [lmap row $transfer {list [lindex $row 0] [lindex $row 2]}]]
        set coefficients [model::fit_cubic $transfer $bias $cubic_window]
        foreach name [list gate_gain_$mode nf_db_$mode] {
            if {![dict exists $small $name]} {
                error "small_signal.log has no $name"
            }
        }
        foreach name [list difference_re_$mode difference_im_$mode second_re_$mode second_im_$mode] {
            if {![dict exists $feedback $name]} {
                error "feedback.log has no $name"
            }
        }
        set difference [list [dict get $feedback difference_re_$mode] [dict get $feedback difference_im_$mode]]
        set second [list [dict get $feedback second_re_$mode] [dict get $feedback second_im_$mode]]
        set cubic($mode) [model::cubic $coefficients [dict get $small gate_gain_$mode] $difference $second]

        lappend figures \
            [format "transistor_s21_db_%s = %.4f" $mode $transistor($mode)] \
            [format "gain_db_%s = %.4f" $mode [expr {20.0 * log10([dict get $fit gain])}]] \
            [format "centre_hz_%s = %.6e" $mode [dict get $fit centre_hz]] \
            [format "q_%s = %.4f" $mode [dict get $fit q]] \
            [format "fit_error_db_%s = %.4f" $mode [expr {[model::biquad_db $fit $centre] - $transistor($mode)}]] \
            [format "nf_db_%s = %.4f" $mode [dict get $small nf_db_$mode]] \
            [format "bias_vgs_%s = %.5f" $mode $bias] \
            [format "gm_%s = %.5e" $mode [dict get $coefficients a1]] \
            [format "a2_%s = %.5e" $mode [dict get $coefficients a2]] \
            [format "a3_%s = %.5e" $mode [dict get $coefficients a3]] \
            [format "feedback_difference_ohm_%s = %.4f" $mode [::math::complexnumbers::mod $difference]] \
            [format "feedback_second_ohm_%s = %.4f" $mode [::math::complexnumbers::mod $second]] \
            [format "gate_gain_%s = %.4f" $mode [dict get $small gate_gain_$mode]] \
            [format "cubic_%s = %.5e" $mode $cubic($mode)] \
            [format "cubic_iip3_dbm_%s = %.3f" $mode [model::cubic_iip3_dbm $cubic($mode)]] \
            [format "output_iip3_dbm_%s = %.3f" $mode [model::output_iip3_dbm $cubic_out $transistor($mode)]]
        set estimate($mode) [model::cascade_iip3_dbm [model::cubic_iip3_dbm $cubic($mode)] \
            [model::output_iip3_dbm $cubic_out $transistor($mode)]]

        set suffix [string toupper $mode]
        lappend parameters \
            [format "localparam real GAIN_%s = %.10e;" $suffix [dict get $fit gain]] \
            [format "localparam real CENTRE_%s_HZ = %.10e;" $suffix [dict get $fit centre_hz]] \
            [format "localparam real Q_%s = %.10e;" $suffix [dict get $fit q]] \
            [format "localparam real NF_%s_DB = %.10e;" $suffix [dict get $small nf_db_$mode]] \
            [format "localparam real CUBIC_%s = %.10e;" $suffix $cubic($mode)]
    }
    write_text chotune_fit.svh [join $parameters \n]\n

    # the model in Icarus
    set model [file join $root model chotune.sv]
    set measure [file join $root model chotune_measure.sv]
    exec iverilog -g2012 -I $folder -o measure.vvp $model $measure >& iverilog.log

    # The same fit without noise, for the two-tone test: the model's noise is seeded,
    # so it would otherwise bias the products by a fixed amount.
    file mkdir noiseless
    write_text [file join noiseless chotune_fit.svh] \
        [regsub -all -line {^(localparam real NF_\S+_DB = ).*$} [join $parameters \n] {\10.0;}]\n
    # Icarus looks in the working folder first, so it is compiled from there.
    cd noiseless
    exec iverilog -g2012 -o [file join $folder noiseless.vvp] $model $measure >& iverilog.log
    cd $folder

    # S21 at each band centre, -40 dBm, 10 MHz bins
    set errors {}
    set tone_dbm -40.0
    foreach {mode b1 b0 centre} $modes {
        set samples [run_model tone_$mode $b1$b0 $centre 0 $tone_dbm 4000 10000]
        set gain [expr {[model::bin_amplitude $samples $sample_hz $centre] / [model::amplitude $tone_dbm]}]
        set model_db [expr {20.0 * log10($gain)}]
        lappend figures [format "model_s21_db_%s = %.4f" $mode $model_db]
        lappend errors [expr {abs($model_db - $transistor($mode))}]
    }
    lappend figures [format "s21_error_db = %.4f" [rf::worst max $errors]]

    # Two tones 20 MHz apart about each band centre, 1 MHz bins, on the noiseless build.
    # Each tone is 30 dB below the intercept that the two cubics give. The 2.4 GHz
    # mode's figure is the row's.
    foreach {mode code centre} {2g4 11 2.44e9 3g5 01 3.5e9 5g2 00 5.25e9} {
        set tone_dbm [expr {round(10.0 * ($estimate($mode) - 30.0)) / 10.0}]
        set tones [list [expr {$centre - 10e6}] [expr {$centre + 10e6}] [expr {$centre - 30e6}] [expr {$centre + 30e6}]]
        set samples [run_model two_tone_$mode $code {*}[lrange $tones 0 1] $tone_dbm 4000 100000 noiseless]
        set amplitudes [lmap frequency $tones {model::bin_amplitude $samples $sample_hz $frequency}]
        set name [expr {$mode eq "2g4" ? "iip3_dbm" : "iip3_dbm_$mode"}]
        lappend figures [format "two_tone_dbm_%s = %.1f" $mode $tone_dbm] \
            [format "%s = %.3f" $name [model::two_tone_iip3_dbm $tone_dbm {*}$amplitudes]]
    }
} message]} {
    puts stderr "model_bench: $message"
    exit 1
}
puts [join $figures \n]
