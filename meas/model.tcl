# Fits and measurements of the real-number model
package require Tcl 8.6
package require math::linearalgebra
source [file join [file dirname [info script]] rf.tcl]

namespace eval model {
    variable r0 50.0
}

# Bandpass biquad |H| = gain / sqrt(1 + q^2 (f/f0 - f0/f)^2) fitted to |S21| from
# centre*(1 - span) to centre*(1 + span). With x = f/centre, 1/|H|^2 is linear in
# 1, x^2 and 1/x^2:
#   1/|H|^2 = A + B x^2 + C/x^2, B = q^2 c^2 / gain^2, C = q^2 / (c^2 gain^2),
#   A = (1 - 2 q^2) / gain^2, where c = centre / f0.
# Each equation is scaled by |S21|^2, so the residual is the relative error in |S21|^2.
proc model::fit_biquad {rows centre span} {
    if {$centre <= 0 || $span <= 0 || $span >= 1} {
        error "centre must be positive and span between 0 and 1"
    }
    set lo [expr {$centre * (1.0 - $span)}]
    set hi [expr {$centre * (1.0 + $span)}]
    set matrix {}
    set ones {}
    foreach row $rows {
        set f [lindex $row 0]
        if {$f < $lo || $f > $hi} {
            continue
        }
        set magnitude2 [expr {[::math::complexnumbers::mod [lindex $row 2]] ** 2}]
        set x2 [expr {($f / $centre) ** 2}]
        lappend matrix [list $magnitude2 [expr {$magnitude2 * $x2}] [expr {$magnitude2 / $x2}]]
        lappend ones 1.0
    }
    if {[llength $matrix] < 5} {
        error "only [llength $matrix] points between $lo and $hi Hz, 5 or more needed"
    }
    lassign [::math::linearalgebra::leastSquaresSVD $matrix $ones] a b c
    if {$b <= 0 || $c <= 0 || $a + 2.0 * sqrt($b * $c) <= 0} {
        error "S21 from $lo to $hi Hz has no resonance"
    }
    set gain [expr {1.0 / sqrt($a + 2.0 * sqrt($b * $c))}]
    set f0 [expr {$centre * ($c / $b) ** 0.25}]
    set q [expr {$gain * ($b * $c) ** 0.25}]
    return [dict create gain $gain centre_hz $f0 q $q]
}

# |H| of a fitted biquad at frequency, in dB
proc model::biquad_db {fit frequency} {
    set f0 [dict get $fit centre_hz]
    set x [expr {[dict get $fit q] * ($frequency / $f0 - $f0 / $frequency)}]
    return [expr {20.0 * log10([dict get $fit gain] / sqrt(1.0 + $x * $x))}]
}

# DC transfer of the input stage: wrdata of the gate and source voltages, the drain
# current and the current of the source that forces the gate, against the forced gate.
# Returns {vgs id iforce} rows in sweep order.
proc model::read_transfer {path} {
    set rows {}
    foreach row [rf::read_table $path 8] {
        lassign $row sweep gate - source - drain - force
        foreach column {2 4 6} {
            if {[lindex $row $column] != $sweep} {
                error "$path: sweep columns disagree at $sweep V"
            }
        }
        lappend rows [list [expr {$gate - $source}] $drain $force]
    }
    return $rows
}

# Taylor coefficients a1, a2, a3 of id(vgs) about bias, by a fifth-order least-squares
# fit to the points within half_window volts of it
proc model::fit_cubic {pairs bias half_window} {
    set matrix {}
    set currents {}
    set previous -1e300
    foreach pair $pairs {
        lassign $pair vgs id
        rf::finite $vgs
        rf::finite $id
        if {$vgs <= $previous} {
            error "gate voltage not rising at $vgs V"
        }
        set previous $vgs
        set x [expr {$vgs - $bias}]
        if {abs($x) > $half_window} {
            continue
        }
        lappend matrix [list 1.0 $x [expr {$x ** 2}] [expr {$x ** 3}] [expr {$x ** 4}] [expr {$x ** 5}]]
        lappend currents $id
    }
    if {[llength $matrix] < 11} {
        error "only [llength $matrix] points within $half_window V of $bias V, 11 or more needed"
    }
    set lowest [lindex $matrix 0 1]
    set highest [lindex $matrix end 1]
    if {$lowest > -0.9 * $half_window || $highest < 0.9 * $half_window} {
        error "the sweep does not cover $bias V +/- $half_window V"
    }
    lassign [::math::linearalgebra::leastSquaresSVD $matrix $currents] - a1 a2 a3
    if {$a1 <= 0} {
        error "transconductance $a1 S is not positive at $bias V"
    }
    return [dict create a1 $a1 a2 $a2 a3 $a3]
}

# The bias point: where the current of the source that forces the gate crosses zero.
# rows are {gate current} pairs in sweep order.
proc model::zero_crossing {rows} {
    set previous {}
    foreach row $rows {
        lassign $row v i
        rf::finite $v
        rf::finite $i
        if {$i == 0.0} {
            return $v
        }
        if {$previous ne ""} {
            lassign $previous vp ip
            if {($ip < 0) != ($i < 0)} {
                return [expr {$vp + ($v - $vp) * (0.0 - $ip) / ($i - $ip)}]
            }
        }
        set previous $row
    }
    error "the current never crosses zero"
}

# Cubic of the model in units of the incident wave (1/V^2). The device's own a3 is joined
# by the second-order interaction, in which a2 mixes the tones with their difference and
# sum products fed back to vgs:
#   e = a3 - (2 a2^2 / 3) (2 T(f2 - f1) + T(2 f)),
# where T is the closed-loop transimpedance from the drain current to -vgs (ohm, complex).
# Then id = a1 vgs (1 + (e/a1) vgs^2) about the tones, and vgs = gate_gain times the
# incident wave. The sign is that of the real part of e (negative compresses).
proc model::cubic {coefficients gate_gain difference second} {
    if {$gate_gain <= 0} {
        error "gate gain must be positive"
    }
    set a2 [dict get $coefficients a2]
    set loop [::math::complexnumbers::+ [::math::complexnumbers::* {2.0 0.0} $difference] $second]
    set interaction [::math::complexnumbers::* [list [expr {2.0 * $a2 ** 2 / 3.0}] 0.0] $loop]
    set e [::math::complexnumbers::- [list [dict get $coefficients a3] 0.0] $interaction]
    set sign [expr {[lindex $e 0] < 0 ? -1.0 : 1.0}]
    return [expr {$sign * [::math::complexnumbers::mod $e] / [dict get $coefficients a1] * $gate_gain ** 2}]
}

# IIP3 of x + cubic x^3: amplitude sqrt(4 / (3 |cubic|)) of the incident wave, as power in dBm
proc model::cubic_iip3_dbm {cubic} {
    variable r0
    if {$cubic == 0} {
        error "a zero cubic has no intercept"
    }
    set amplitude2 [expr {4.0 / (3.0 * abs($cubic))}]
    return [expr {10.0 * log10($amplitude2 / (2.0 * $r0) / 1e-3)}]
}

# Cubic of the output buffer in units of the output voltage (1/V^2): with
# out = b1 vt + b2 vt^2 + b3 vt^3 about the tank's bias, and vt = y / b1 for the
# linear output y, out = y + (b3 / b1^3) y^3.
proc model::output_cubic {coefficients} {
    return [expr {[dict get $coefficients a3] / [dict get $coefficients a1] ** 3}]
}

# IIP3 that the output cubic alone gives, referred to the input through gain_db
proc model::output_iip3_dbm {cubic gain_db} {
    return [expr {[cubic_iip3_dbm $cubic] - $gain_db}]
}

# two intercepts in cascade, their third-order products adding in phase
proc model::cascade_iip3_dbm {first second} {
    return [expr {-10.0 * log10(10.0 ** (-$first / 10.0) + 10.0 ** (-$second / 10.0))}]
}

# incident-wave amplitude of a tone of power dbm
proc model::amplitude {dbm} {
    variable r0
    return [expr {sqrt(2.0 * $r0 * 1e-3 * 10.0 ** ($dbm / 10.0))}]
}

# samples written by the model testbench, one a line
proc model::read_samples {path} {
    set samples {}
    foreach row [rf::read_table $path 1] {
        lappend samples [lindex $row 0]
    }
    return $samples
}

# Amplitude of the tone at frequency in uniformly sampled data. The record must hold
# a whole number of its cycles, so that the tone sits on one DFT bin.
proc model::bin_amplitude {samples rate frequency} {
    set count [llength $samples]
    if {$count < 2 || $rate <= 0 || $frequency <= 0} {
        error "need two or more samples and a positive rate and frequency"
    }
    set cycles [expr {$frequency * $count / $rate}]
    if {abs($cycles - round($cycles)) > 1e-6} {
        error "$count samples at $rate Hz hold [format %.6f $cycles] cycles of $frequency Hz, not a whole number"
    }
    set step [expr {2.0 * acos(-1.0) * $frequency / $rate}]
    set in_phase 0.0
    set quadrature 0.0
    set n 0
    foreach value $samples {
        set in_phase [expr {$in_phase + $value * cos($step * $n)}]
        set quadrature [expr {$quadrature + $value * sin($step * $n)}]
        incr n
    }
    return [expr {2.0 / $count * hypot($in_phase, $quadrature)}]
}

# IIP3 in dBm from a two-tone test at tone_dbm per tone: the output amplitude of
# each tone and of the third-order product beside it. The lower of the two sides is returned.
proc model::two_tone_iip3_dbm {tone_dbm low high im3_low im3_high} {
    foreach value [list $low $high $im3_low $im3_high] {
        if {$value <= 0} {
            error "tone and product amplitudes must be positive"
        }
    }
    set sides [list \
        [expr {$tone_dbm + 10.0 * log10($low / $im3_low)}] \
        [expr {$tone_dbm + 10.0 * log10($high / $im3_high)}]]
    return [rf::worst min $sides]
}

package provide chotune::model 1.0
