#!/usr/bin/env tclsh
# Datasheet plots from the sign-off runs (tclsh doc/plots.tcl RUNS NF_RUNS OUT)
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] .. meas model.tcl]

namespace eval plots {
    variable corners {tt ss_hot ff_cold}
    # mode, pin code (band1 band0), band centre and name
    variable modes {
        2g4 11 2.44e9 "2.4 GHz mode"
        3g5 01 3.5e9  "3.5 GHz mode"
        5g2 00 5.25e9 "5.2 GHz mode"
    }
    variable sp_sweep {991 0.1e9 10e9}
    variable nf_sweep {601 1e9 7e9}

    # model tones: -40 dBm incident, 10 MHz bins at 100 GHz
    variable sample_hz 100e9
    variable tone_grid_hz 10e6
    variable settle 4000
    variable samples 10000
    variable amplitude 0.00316

    variable size {640 420}
    variable font "DejaVu Sans,10"
    variable mode_colours {2g4 #0060ad 3g5 #dd181f 5g2 #00a040}
    variable corner_dashes {tt 1 ss_hot 2 ff_cold 3}
}

# inputs

proc plots::input {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "missing or unreadable input $path"
    }
    return $path
}

# Frequency and NF (dB) rows of one nf_sweep wrdata file, on the sweep that the deck runs
proc plots::read_nf {path} {
    variable nf_sweep
    set rows [rf::read_table [input $path] 2]
    set previous -1
    foreach row $rows {
        set f [lindex $row 0]
        if {$f <= $previous} {
            error "$path: frequency not rising at $f Hz"
        }
        set previous $f
    }
    if {[catch {rf::check_sweep $rows {*}$nf_sweep} message]} {
        error "$path: $message"
    }
    return $rows
}


# the largest (or least) value of column and its frequency
proc plots::extreme {sense rows {column 1}} {
    if {[llength $rows] == 0} {
        error "no rows"
    }
    set best [lindex $rows 0]
    foreach row $rows {
        set value [lindex $row $column]
        set held [lindex $best $column]
        if {($sense eq "max" && $value > $held) || ($sense eq "min" && $value < $held)} {
            set best $row
        }
    }
    return [list [lindex $best $column] [lindex $best 0]]
}

# {f |S21| |S11| |S22|} in dB between fmin and fmax, from rf::read_sparams rows
proc plots::sparam_db {rows fmin fmax} {
    set table {}
    foreach row $rows {
        lassign $row f s11 s21 s12 s22
        if {$f >= $fmin && $f <= $fmax} {
            lappend table [list $f [rf::db $s21] [rf::db $s11] [rf::db $s22]]
        }
    }
    if {[llength $table] == 0} {
        error "no point between $fmin and $fmax Hz"
    }
    return $table
}

proc plots::mu_curve {rows} {
    return [lmap row $rows {
        lassign $row f s11 s21 s12 s22
        list $f [rf::mu $s11 $s21 $s12 $s22]
    }]
}

proc plots::sparams {runs bench corner {name sp.txt}} {
    variable sp_sweep
    set path [file join $runs spec $bench $corner $name]
    set rows [rf::read_sparams [input $path]]
    if {[catch {rf::check_sweep $rows {*}$sp_sweep} message]} {
        error "$path: $message"
    }
    return $rows
}

# model

# S21 in dB of the compiled model (measure.vvp in folder) at each frequency, in one pin
# code. Each tone must fall on the 10 MHz grid, so that the record holds whole cycles.
proc plots::model_sweep {folder code frequencies} {
    variable sample_hz
    variable tone_grid_hz
    variable settle
    variable samples
    variable amplitude
    if {$code ni {00 01 10 11}} {
        error "pin code must be two bits, not '$code'"
    }
    foreach f $frequencies {
        set steps [expr {$f / $tone_grid_hz}]
        if {$f <= 0 || abs($steps - round($steps)) > 1e-6} {
            error "tone $f Hz is not on the [format %g [expr {$tone_grid_hz / 1e6}]] MHz grid"
        }
    }
    input [file join $folder measure.vvp]

    close [file tempfile out chotune_tone.txt]
    set here [pwd]
    set rows {}
    try {
        cd $folder
        foreach f $frequencies {
            set status [catch {exec vvp -n measure.vvp +code=$code +tone_a_hz=$f +tone_b_hz=0 \
                +amplitude=$amplitude +settle=$settle +samples=$samples +out=$out 2>@1} text]
            if {$status || [regexp -nocase {error|fatal} $text]} {
                error "vvp in $folder at $f Hz: [string trim $text]"
            }
            set record [model::read_samples $out]
            if {[llength $record] != $samples} {
                error "vvp at $f Hz wrote [llength $record] samples, not $samples"
            }
            set gain [expr {[model::bin_amplitude $record $sample_hz $f] / $amplitude}]
            if {$gain <= 0} {
                error "no output at $f Hz"
            }
            lappend rows [list $f [expr {20.0 * log10($gain)}]]
        }
    } finally {
        cd $here
        file delete $out
    }
    return $rows
}

# frequencies from start to stop in steps, on whole multiples of the step
proc plots::tones {start stop step} {
    set tones {}
    for {set n [expr {round($start / $step)}]} {$n * $step <= $stop * (1.0 + 1e-9)} {incr n} {
        lappend tones [expr {$n * $step}]
    }
    return $tones
}

# gnuplot

# rows as an inline data block, frequency in GHz
proc plots::datablock {name rows} {
    set lines [list "\$$name << EOD"]
    foreach row $rows {
        lappend lines [join [lreplace $row 0 0 [format %.6g [expr {[lindex $row 0] / 1e9}]]]]
    }
    lappend lines EOD
    return [join $lines \n]
}

proc plots::preamble {png title} {
    variable size
    variable font
    return [join [list \
        "set terminal pngcairo size [join $size ,] font '$font' noenhanced" \
        "set output '$png'" \
        "set title '$title'" \
        "set grid lc rgb '#d0d0d0'" \
        "set key box opaque samplen 3"] \n]
}

# Runs a script and checks the PNG it writes. gnuplot's warnings count as failures
# too, because a dropped curve only shows as a warning.
proc plots::gnuplot {script png} {
    file delete $png
    if {[catch {exec gnuplot << "$script\nset output\n"} message]} {
        error "gnuplot failed on [file tail $png]: $message"
    }
    check_png $png
}

proc plots::check_png {png} {
    if {![file isfile $png] || [file size $png] == 0} {
        error "no PNG written at $png"
    }
    set handle [open $png rb]
    set signature [read $handle 8]
    close $handle
    if {$signature ne "\x89PNG\r\n\x1a\n"} {
        error "$png is not a PNG file"
    }
    return $png
}

proc plots::corner_list {corners} {
    return "[join [lrange $corners 0 end-1] ", "] and [lindex $corners end]"
}

# plots

proc plots::sparams_plot {runs mode name out} {
    variable corners
    variable corner_dashes
    set blocks {}
    set curves {}
    set summary {}
    foreach corner $corners {
        set table [sparam_db [sparams $runs sp_$mode $corner] 1e9 7e9]
        lappend blocks [datablock $corner $table]
        set dash [dict get $corner_dashes $corner]
        lappend curves "\$$corner using 1:2 with lines lw 2 lc rgb '#0060ad' dt $dash notitle" \
            "\$$corner using 1:3 with lines lw 2 lc rgb '#dd181f' dt $dash notitle" \
            "\$$corner using 1:4 with lines lw 2 lc rgb '#00a040' dt $dash notitle"
        lassign [extreme max $table] peak where
        lappend summary [format "%s %.2f dB at %.2f GHz" $corner $peak [expr {$where / 1e9}]]
    }
    lappend curves "keyentry with lines lw 2 lc rgb '#0060ad' title '|S21|'" \
        "keyentry with lines lw 2 lc rgb '#dd181f' title '|S11|'" \
        "keyentry with lines lw 2 lc rgb '#00a040' title '|S22|'"
    foreach corner $corners {
        lappend curves "keyentry with lines lw 2 lc rgb 'black' dt [dict get $corner_dashes $corner] title '$corner'"
    }
    set png [file join $out sparams_$mode.png]
    gnuplot [join [list \
        {*}$blocks \
        [preamble $png "sp_$mode, $name, extracted core at [corner_list $corners]"] \
        "set xlabel 'Frequency (GHz)'" \
        "set ylabel 'Magnitude (dB)'" \
        "set xrange \[1:7\]" \
        "set key outside right top" \
        "plot [join $curves {, }]"] \n] $png
    return "[file tail $png]: S21 peak [join $summary {, }]"
}

proc plots::nf_plot {nf_runs out} {
    variable modes
    variable mode_colours
    variable corner_dashes
    set shown {tt ss_hot}
    set blocks {}
    set curves {}
    set summary {}
    foreach {mode code centre name} $modes {
        foreach corner $shown {
            set rows [read_nf [file join $nf_runs spec nf_sweep $corner nf_$mode.txt]]
            lappend blocks [datablock nf_${mode}_$corner $rows]
            set title [expr {$corner eq "tt" ? $name : ""}]
            lappend curves "\$nf_${mode}_$corner using 1:2 with lines lw 2 lc rgb '[dict get $mode_colours $mode]' dt [dict get $corner_dashes $corner] [expr {$title eq "" ? "notitle" : "title '$title'"}]"
            lappend summary [format "%s %.3f dB at %.2f GHz (%s)" $name [rf::value_at $rows $centre] [expr {$centre / 1e9}] $corner]
        }
    }
    foreach corner $shown {
        lappend curves "keyentry with lines lw 2 lc rgb 'black' dt [dict get $corner_dashes $corner] title '$corner'"
    }
    set png [file join $out nf.png]
    gnuplot [join [list \
        {*}$blocks \
        [preamble $png "nf_sweep, three modes, extracted core at [corner_list $shown]"] \
        "set xlabel 'Frequency (GHz)'" \
        "set ylabel 'Noise figure (dB)'" \
        "set xrange \[1:7\]" \
        "set yrange \[0:10\]" \
        "set key bottom right" \
        "plot [join $curves {, }]"] \n] $png
    return "[file tail $png]: [join $summary {, }]"
}

proc plots::mu_plot {runs out} {
    variable modes
    variable mode_colours
    variable corner_dashes
    set shown {tt ff_cold}
    set blocks {}
    set curves {}
    set summary {}
    foreach {mode code centre name} $modes {
        foreach corner $shown {
            set rows [mu_curve [sparams $runs sp_$mode $corner]]
            lappend blocks [datablock mu_${mode}_$corner $rows]
            set title [expr {$corner eq "tt" ? "title '$name'" : "notitle"}]
            lappend curves "\$mu_${mode}_$corner using 1:2 with lines lw 2 lc rgb '[dict get $mode_colours $mode]' dt [dict get $corner_dashes $corner] $title"
            lassign [extreme min $rows] least where
            lappend summary [format "%s %s %.3f at %.2f GHz" $name $corner $least [expr {$where / 1e9}]]
        }
    }
    foreach corner $shown {
        lappend curves "keyentry with lines lw 2 lc rgb 'black' dt [dict get $corner_dashes $corner] title '$corner'"
    }
    lappend curves "1 with lines lw 1 lc rgb 'black' title 'limit, mu = 1'"
    set png [file join $out mu.png]
    gnuplot [join [list \
        {*}$blocks \
        [preamble $png "sp_2g4, sp_3g5, sp_5g2, extracted core at [corner_list $shown]"] \
        "set xlabel 'Frequency (GHz)'" \
        "set ylabel 'Stability factor mu'" \
        "set xrange \[0.1:10\]" \
        "set logscale x" \
        "set xtics (0.1, 0.2, 0.5, 1, 2, 5, 10)" \
        "set yrange \[0.5:*\]" \
        "set key top left" \
        "plot [join $curves {, }]"] \n] $png
    return "[file tail $png]: least mu [join $summary {, }]"
}

proc plots::model_plot {runs out} {
    variable modes
    variable mode_colours
    set folder [file join $runs spec model tt]
    set blocks {}
    set curves {}
    set summary {}
    foreach {mode code centre name} $modes {
        set colour [dict get $mode_colours $mode]
        set core [sparam_db [sparams $runs model tt sp_$mode.txt] 1.5e9 6.5e9]
        set model [model_sweep $folder $code [tones 1.5e9 6.5e9 50e6]]
        lappend blocks [datablock core_$mode $core] [datablock model_$mode $model]
        lappend curves "\$core_$mode using 1:2 with lines lw 2 lc rgb '$colour' title '$name'" \
            "\$model_$mode using 1:2 with points pt 6 ps 0.6 lc rgb '$colour' notitle"
        # the fit's own span, 10% either side of the centre
        set error 0.0
        foreach row $model {
            lassign $row f db
            if {abs($f - $centre) <= 0.1 * $centre} {
                set error [expr {max($error, abs($db - [rf::value_at $core $f]))}]
            }
        }
        lappend summary [format "%s %.2f dB" $name $error]
    }
    lappend curves "keyentry with lines lw 2 lc rgb 'black' title 'extracted core, ngspice'" \
        "keyentry with points pt 6 ps 0.6 lc rgb 'black' title 'model, Icarus'"
    set png [file join $out model_s21.png]
    gnuplot [join [list \
        {*}$blocks \
        [preamble $png "model bench at tt, S21 of the model over that of the extracted core"] \
        "set xlabel 'Frequency (GHz)'" \
        "set ylabel '|S21| (dB)'" \
        "set xrange \[1.5:6.5\]" \
        "set yrange \[-40:20\]" \
        "set key bottom left" \
        "plot [join $curves {, }]"] \n] $png
    return "[file tail $png]: largest model error within 10% of the band centre [join $summary {, }]"
}

# Magic's plot pnm gives a near-blank grey image under -dnull, because its pnm style
# falls back on display colours that the null device never loads. We render with KLayout.
set plots::layout_script {
import pya
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
shown = layers.split(",")
found = []
entry = view.begin_layers()
while not entry.at_end():
    props = entry.current().dup()
    props.visible = props.name in shown
    view.set_layer_properties(entry, props)
    if props.visible:
        found.append(props.name)
        print("layer %s #%06x" % (props.name, props.fill_color & 0xffffff))
    entry.next()
missing = [name for name in shown if name not in found]
if missing:
    raise RuntimeError("no layer " + ", ".join(missing) + " in " + lyp)
box = view.cellview(index).layout().top_cell().dbbox()
print("box %.3f %.3f %.3f %.3f" % (box.left, box.bottom, box.right, box.top))
height = round(int(width) * box.height() / box.width())
view.save_image_with_options(png, int(width), height, 0, 0, 0, box, False)
}

proc plots::layer_properties {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [input [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]]
}

proc plots::layout_plot {gds out} {
    variable layout_script
    variable size
    lassign $size canvas_width canvas_height
    # The image is drawn at the plot's own pixel size, so that the fill patterns are not resampled.
    set left_edge 0.09
    set plot_width 436
    set lyp [layer_properties]
    input $gds
    set layers {Activ.drawing GatPoly.drawing Metal1.drawing Metal2.drawing Metal3.drawing
        Metal4.drawing Metal5.drawing TopMetal1.drawing MIM.drawing}

    set handle [file tempfile script chotune_layout.py]
    puts $handle $layout_script
    close $handle
    close [file tempfile image chotune_layout.png]
    try {
        if {[catch {exec klayout -zz -rd gds=$gds -rd lyp=$lyp -rd png=$image -rd width=$plot_width \
                -rd layers=[join $layers ,] -r $script 2>@1} text]} {
            error "klayout failed on $gds: $text"
        }
        check_png $image
        set colours {}
        foreach line [split $text \n] {
            if {[regexp {^layer (\S+)\.drawing (#[0-9a-f]{6})$} $line -> name colour]} {
                lappend colours $name $colour
            } elseif {[regexp {^box (\S+) (\S+) (\S+) (\S+)$} $line -> left bottom right top]} {
                set box [list $left $bottom $right $top]
            }
        }
        if {![info exists box] || [dict size $colours] != [llength $layers]} {
            error "klayout gave no box or colours for $gds: $text"
        }
        lassign $box left bottom right top
        set scale [expr {($right - $left) / double($plot_width)}]
        set plot_height [expr {$plot_width * ($top - $bottom) / ($right - $left)}]
        set bottom_edge 0.26

        set curves [list "'$image' binary filetype=png dx=$scale dy=$scale origin=($left,$bottom) with rgbimage notitle"]
        dict for {name colour} $colours {
            lappend curves "keyentry with boxes fs solid 0.6 lc rgb '$colour' title '$name'"
        }
        set png [file join $out layout.png]
        gnuplot [join [list \
            [preamble $png "chotune_core as drawn, [format {%.0f x %.0f um} [expr {$right - $left}] [expr {$top - $bottom}]]"] \
            "set lmargin at screen $left_edge" \
            "set rmargin at screen [expr {$left_edge + $plot_width / double($canvas_width)}]" \
            "set bmargin at screen $bottom_edge" \
            "set tmargin at screen [expr {$bottom_edge + $plot_height / double($canvas_height)}]" \
            "set grid front" \
            "set xlabel 'x (um)'" \
            "set ylabel 'y (um)'" \
            "set xrange \[$left:$right\]" \
            "set yrange \[$bottom:$top\]" \
            "set key outside right top" \
            "plot [join $curves {, }]"] \n] $png
    } finally {
        file delete $script $image
    }
    return "[file tail $png]: [format {%.1f x %.1f um} [expr {$right - $left}] [expr {$top - $bottom}]]"
}

# Every file that the plots read, so that a missing one stops the run before any PNG is drawn
proc plots::inputs {runs nf_runs gds} {
    variable corners
    variable modes
    set paths {}
    foreach {mode code centre name} $modes {
        foreach corner $corners {
            lappend paths [file join $runs spec sp_$mode $corner sp.txt]
        }
        foreach corner {tt ss_hot} {
            lappend paths [file join $nf_runs spec nf_sweep $corner nf_$mode.txt]
        }
        lappend paths [file join $runs spec model tt sp_$mode.txt]
    }
    lappend paths [file join $runs spec model tt measure.vvp] $gds
    return $paths
}

proc plots::main {runs nf_runs out gds} {
    variable modes
    foreach folder [list $runs $nf_runs] {
        if {![file isdirectory $folder]} {
            error "no run folder $folder"
        }
    }
    foreach path [inputs $runs $nf_runs $gds] {
        input $path
    }
    layer_properties
    file mkdir $out
    set lines {}
    foreach {mode code centre name} $modes {
        lappend lines [sparams_plot $runs $mode $name $out]
    }
    lappend lines [nf_plot $nf_runs $out]
    lappend lines [mu_plot $runs $out]
    lappend lines [model_plot $runs $out]
    lappend lines [layout_plot $gds $out]
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh doc/plots.tcl RUNS NF_RUNS OUT"
        exit 2
    }
    set gds [file join [file dirname [file normalize [info script]]] .. build layout chotune_core chotune_core.gds]
    if {[catch {plots::main {*}$argv [file normalize $gds]} lines]} {
        puts stderr "plots: $lines"
        exit 1
    }
    puts [join $lines \n]
}
