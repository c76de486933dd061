# RF measurements on ngspice wrdata files
package require Tcl 8.6
package require math::complexnumbers

# Numbers are accepted only as ngspice writes them with numdgt=10 (set by the
# sign-off start-up file): wrdata fields as "% .10e", print lines with ten
# decimals or nine after a minus sign, and echo of $&vector as "%G".
namespace eval rf {
    namespace import ::math::complexnumbers::*
    variable wrdata_number {-?\d\.\d{10}e[-+]\d{2,3}}
    variable print_number {\d\.\d{10}e[-+]\d{2,3}|-\d\.\d{9}e[-+]\d{2,3}}
    variable echo_number {-?\d+(?:\.\d+)?(?:E[-+]\d{2,3})?}
    variable argument_number {-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?}
    # relative slack on sweep ends and stop times
    variable slack 1e-6
    # Every deck ends each file that a measurement reads, and its figure lines in
    # the log, with this line, so that a file cut at a line boundary is caught.
    variable end_marker "end of data"
}

# text in one of the formats above, returned as it is
proc rf::number {text format} {
    if {![regexp "^(?:$format)\$" $text]} {
        error "'$text' is not a number"
    }
    finite $text
    return $text
}

# The value is converted and checked here, because Tcl reads 1e999 as Inf
# without complaint and NaN only fails later, inside expr.
proc rf::finite {text} {
    if {![string is double -strict $text]} {
        error "'$text' is not a number"
    }
    if {[catch {expr {double($text)}} value] || abs($value) > 1.7976931348623157e308} {
        error "'$text' is not finite"
    }
    return $value
}

# a number given on the command line
proc rf::argument {text} {
    variable argument_number
    return [number $text $argument_number]
}

# numeric table from wrdata, every line of it
proc rf::read_table {path columns} {
    variable wrdata_number
    variable end_marker
    if {![file readable $path]} {
        error "no data file $path"
    }
    set handle [open $path r]
    set rows {}
    set count 0
    set ended 0
    try {
        while {[gets $handle line] >= 0} {
            incr count
            if {$ended} {
                error "$path line $count: data after the end marker"
            }
            if {$line eq $end_marker} {
                set ended 1
                continue
            }
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] != $columns} {
                error "$path line $count: expected $columns numbers"
            }
            foreach word $words {
                if {[catch {number $word $wrdata_number} message]} {
                    error "$path line $count: $message"
                }
            }
            lappend rows $words
        }
    } finally {
        close $handle
    }
    if {!$ended} {
        error "$path has no end marker '$end_marker' (cut short?)"
    }
    if {[llength $rows] == 0} {
        error "$path holds no data"
    }
    return $rows
}

# "name = value" lines of an ngspice print listing, every line of it
proc rf::read_listing {path} {
    variable print_number
    variable end_marker
    if {![file readable $path]} {
        error "no listing $path"
    }
    set handle [open $path r]
    set figures [dict create]
    set count 0
    set ended 0
    try {
        while {[gets $handle line] >= 0} {
            incr count
            if {$ended} {
                error "$path line $count: data after the end marker"
            }
            if {$line eq $end_marker} {
                set ended 1
                continue
            }
            if {![regexp {^(\S[^=]*) = (.*)$} $line -> name value]} {
                error "$path line $count: not a 'name = value' line"
            }
            if {[catch {number $value $print_number} message]} {
                error "$path line $count: $message"
            }
            dict set figures $name $value
        }
    } finally {
        close $handle
    }
    if {!$ended} {
        error "$path has no end marker '$end_marker' (cut short?)"
    }
    if {[dict size $figures] == 0} {
        error "$path holds no data"
    }
    return $figures
}

# S-parameter rows: wrdata of S_1_1 S_2_1 S_1_2 S_2_2
proc rf::read_sparams {path} {
    set rows {}
    set previous -1
    foreach line [read_table $path 12] {
        lassign $line f a11 b11 f21 a21 b21 f12 a12 b12 f22 a22 b22
        if {$f21 != $f || $f12 != $f || $f22 != $f} {
            error "$path: frequency columns disagree at $f Hz"
        }
        if {$f <= $previous} {
            error "$path: frequency not rising at $f Hz"
        }
        set previous $f
        lappend rows [list $f [list $a11 $b11] [list $a21 $b21] [list $a12 $b12] [list $a22 $b22]]
    }
    return $rows
}

# the sweep that the deck runs: point count, first and last frequency
proc rf::check_sweep {rows points start stop} {
    variable slack
    if {[llength $rows] != $points} {
        error "sweep has [llength $rows] points, not $points"
    }
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {abs($first - $start) > $slack * abs($start)} {
        error "sweep starts at $first Hz, not $start Hz"
    }
    if {abs($last - $stop) > $slack * abs($stop)} {
        error "sweep ends at $last Hz, not $stop Hz"
    }
}

# Edwards-Sinsky stability factor
proc rf::mu {s11 s21 s12 s22} {
    set delta [- [* $s11 $s22] [* $s12 $s21]]
    set numerator [expr {1.0 - [mod $s11] ** 2}]
    set denominator [expr {[mod [- $s22 [* $delta [conj $s11]]]] + [mod [* $s12 $s21]]}]
    if {$denominator == 0.0} {
        error "mu undefined: S22 - delta S11* and S12 S21 are both zero"
    }
    return [expr {$numerator / $denominator}]
}

proc rf::db {value} {
    set magnitude [mod $value]
    if {$magnitude <= 0.0} {
        error "zero magnitude has no dB value"
    }
    return [expr {20.0 * log10($magnitude)}]
}

# value at frequency in {frequency value} rows, linear between points
proc rf::value_at {rows frequency} {
    set below {}
    foreach row $rows {
        lassign $row f value
        if {$f == $frequency} {
            return $value
        }
        if {$f > $frequency} {
            if {$below eq ""} {
                break
            }
            lassign $below f0 v0
            return [expr {$v0 + ($value - $v0) * ($frequency - $f0) / ($f - $f0)}]
        }
        set below $row
    }
    error "$frequency Hz lies outside the sweep"
}

# dB of one parameter (1 = S11, 2 = S21, 3 = S12, 4 = S22), linear in frequency between points
proc rf::db_at {rows index frequency} {
    return [value_at [lmap row $rows {list [lindex $row 0] [db [lindex $row $index]]}] $frequency]
}

# dB of one parameter over a channel: both edges, linear in frequency between points
# as db_at reads them, and every point of the sweep between the edges
proc rf::db_over {rows index low high} {
    if {$low >= $high} {
        error "channel edges $low and $high Hz do not rise"
    }
    set values [list [db_at $rows $index $low] [db_at $rows $index $high]]
    foreach row $rows {
        set f [lindex $row 0]
        if {$f > $low && $f < $high} {
            lappend values [db [lindex $row $index]]
        }
    }
    return $values
}

proc rf::mu_rows {rows fmin fmax} {
    set values {}
    foreach row $rows {
        lassign $row f s11 s21 s12 s22
        if {$f >= $fmin && $f <= $fmax} {
            lappend values [mu $s11 $s21 $s12 $s22]
        }
    }
    if {[llength $values] == 0} {
        error "no point between $fmin and $fmax Hz"
    }
    return $values
}

proc rf::mu_min {rows fmin fmax} {
    return [worst min [mu_rows $rows $fmin $fmax]]
}

# mu at the sweep's first point, which must lie at frequency (within 1%)
proc rf::mu_first {rows frequency} {
    lassign [lindex $rows 0] f s11 s21 s12 s22
    if {abs($f - $frequency) > 0.01 * $frequency} {
        error "sweep starts at $f Hz, not $frequency Hz"
    }
    return [mu $s11 $s21 $s12 $s22]
}

# worst of several figures
proc rf::worst {sense values} {
    if {$sense ni {min max}} {
        error "sense must be min or max, not '$sense'"
    }
    if {[llength $values] == 0} {
        error "no values to choose from"
    }
    foreach value $values {
        finite $value
    }
    return [tcl::mathfunc::$sense {*}$values]
}

# Amplitude of the component at frequency over the last whole cycles of a sampled
# waveform. Time steps need not be even: both projections are integrated by trapezoids.
proc rf::tone_amplitude {samples frequency cycles} {
    if {$frequency <= 0 || $cycles < 1} {
        error "frequency and cycle count must be positive"
    }
    set count [llength $samples]
    if {$count < 2} {
        error "too few samples"
    }
    set stop [lindex $samples end 0]
    set start [expr {$stop - $cycles / double($frequency)}]
    if {[lindex $samples 0 0] > $start + 1e-15} {
        error "waveform shorter than $cycles cycles"
    }
    set last -1e300
    foreach sample $samples {
        set t [lindex $sample 0]
        if {$t <= $last} {
            error "time not rising at $t"
        }
        set last $t
    }
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set in_phase 0.0
    set quadrature 0.0
    set previous {}
    foreach sample $samples {
        lassign $sample t v
        if {$t < $start} {
            set previous [list $t $v]
            continue
        }
        if {$previous ne "" && [lindex $previous 0] < $start} {
            # interpolate onto the window's start
            lassign $previous tp vp
            set v0 [expr {$vp + ($v - $vp) * ($start - $tp) / ($t - $tp)}]
            set previous [list $start $v0]
        }
        if {$previous ne ""} {
            lassign $previous tp vp
            set dt [expr {$t - $tp}]
            set in_phase [expr {$in_phase + 0.5 * $dt * ($vp * cos($omega * $tp) + $v * cos($omega * $t))}]
            set quadrature [expr {$quadrature + 0.5 * $dt * ($vp * sin($omega * $tp) + $v * sin($omega * $t))}]
        }
        set previous [list $t $v]
    }
    set window [expr {$stop - $start}]
    return [expr {2.0 / $window * hypot($in_phase, $quadrature)}]
}

# time and one voltage from wrdata, which must run to the stop time (seconds)
proc rf::read_wave {path stop} {
    variable slack
    set samples [read_table $path 2]
    set end [lindex $samples end 0]
    if {$end < $stop * (1.0 - $slack)} {
        error "$path ends at $end s, short of the stop at $stop s"
    }
    return $samples
}

# Echoed "name = number" lines of a free-form log whose names match pattern, as a dict.
# Other lines are passed over, but a matching line with a garbled value is an error, and
# the figures must be followed by the end marker, with no matching line after it.
proc rf::log_figures {path pattern} {
    variable echo_number
    variable end_marker
    if {![file readable $path]} {
        error "no log $path"
    }
    set handle [open $path r]
    set figures [dict create]
    set ended 0
    try {
        while {[gets $handle line] >= 0} {
            if {[string trim $line] eq $end_marker} {
                set ended 1
                continue
            }
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.#:]*)\s*=\s*(.*?)\s*$} $line -> name value] && [string match $pattern $name]} {
                if {$ended} {
                    error "$path: $name after the end marker"
                }
                if {[catch {number $value $echo_number} message]} {
                    error "$path: $name = $message"
                }
                dict set figures $name $value
            }
        }
    } finally {
        close $handle
    }
    if {!$ended} {
        error "$path has no end marker '$end_marker' after its figures (cut short?)"
    }
    return $figures
}

package provide chotune::rf 1.0
