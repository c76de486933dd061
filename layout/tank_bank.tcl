# Chotune tank_bank: switched capacitor bank and de-Q branch on the drain tank, with CDT and RDT

source [file join [file dirname [info script]] common.tcl]

# sizes
set c2_side 24.0            ;# 0.86 pF, 1.4 nH tank at 3.5 GHz on the extracted LNA
set c3_side 33.0            ;# 1.63 pF, with C2 the tank at 2.44 GHz
set cq_side 14.0            ;# 0.30 pF, large beside RQ so that it adds only 17 fF to the 5.2 GHz tank; 15 um and up moves the resistor banks onto the bottom vss strap
set cdt_side 75.0           ;# 8.4 pF, the largest single MIM the deck allows
set rdt_width 67.0          ;# 3.0 ohm with its heads at tt, damps CDT against the bond wires
set rdt_length 0.5
set ms3_fingers 84          ;# 168 um, Ron 5.7 ohm at ss_hot
set ms4_fingers 124         ;# 248 um, Ron 4.1 ohm at ss_hot, so the bank Q stays above 9 with the 1.63 pF C3
set ms5_fingers 50          ;# 100 um, Ron 10 ohm, small next to RQ
set finger_width 2.0
set gate_length 0.13
set rq_width 4.0            ;# with CQ puts 432 ohm and 17 fF across the 5.2 GHz tank; 7.5 um left mu 0.95 at ss_cold with 2 nH of vdd wire
set rq_length 6.0
set rg_length 40.0          ;# 20 kohm, so an off gate floats at RF
set rh_length 60.0          ;# 31 kohm each, RH and RL hold an off drain at vdd/2
set rl_length 60.0
set bar_length 20.0         ;# every rppd is a chain of these bars
set bus_height 2.0          ;# drain buses on Metal3 to Metal5
set source_height 2.0       ;# vss straps at the sources, Metal3 to Metal5
set tank_width 4.0          ;# TopMetal1 tank bus
set bridge_height 12.0      ;# tank bridge between the top plates of C3 and C2
set strap_y 1.5             ;# bottom vss strap, under the resistor banks
set spine_width 2.0         ;# vss spine beside CDT, 0.6 um clear of its bottom plate (Mn.f)
set rdt_y 1.8               ;# RDT's centre line, its lower head in the vss bus along the bottom edge

# The routing takes each gate resistor's two ends from the bottom row of its
# bank, and each hold divider's middle from the top row.
foreach {name length parity} [list rg $rg_length 0 rh $rh_length 1 rl $rl_length 1] {
    set ${name}_bars [expr {round($length / $bar_length)}]
    if {abs([set ${name}_bars] * $bar_length - $length) > 1e-6 || [set ${name}_bars] % 2 != $parity} {
        error "$name: $length um must be [expr {$parity ? "an odd" : "an even"}] number of $bar_length um bars"
    }
}
foreach name {ms3 ms4 ms5} {
    if {[set ${name}_fingers] % 2} {error "$name: the two halves need an even finger count"}
}

# The top plates sit 0.8 um inside their MIM frames, and the tank bus must
# clear both by the TopMetal1 spacing (TM1.b, 1.64 um) above and below the
# bridge.
set column_gap [expr {$tank_width + 2 * 1.65 - 1.6}]

# Every switch is drawn as two halves, one above and one below its MIM, with
# the drains on the MIM side. The MIM's bottom plate joins both drain buses, and
# the sources go to the vss straps at the top and bottom of the column.
set pitch [expr {$gate_length + 0.38}]
set mos_height [expr {$finger_width + 1.18}]
set stack_core [expr {2 * $mos_height + 2 * $bus_height - 1.96}]




proc via2_at {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc half_width {fingers} {
    expr {($fingers + 2) * $::pitch}
}

# rppd bars of 0.5 um width sit 0.98 um apart, the outer ones 0.81 um inside
# the frame
set bar_pitch 0.98
set bar_inset 0.81

# One switch half centred at (x, y). Drains face the MIM ("up" or "down"),
# the gate bars are tied on the riser side ("left" or "right"), and the ring
# is tied to the source bus through a via row on its source side. Via1 covers
# only the half of each stripe under its own bus: full-length stripes on
# Metal2 added about 7 fF from drain to source per 40-finger half, all of it
# in series with C2 or C3 when the switch is off.
proc switch_half {name fingers x y drains riser} {
    global finger_width gate_length pitch mos_height
    set up [expr {$drains eq "up" ? 1 : -1}]
    set width [half_width $fingers]

    # The generator reads the sign of viadrn and viasrc as the half of the
    # stripe its vias keep to ("-" upper, "+" lower) and centres them on a
    # bare 50. expr turns "+50" into 50, so we pick the strings from a list.
    lassign [lindex {{+50 -50} {-50 +50}} [expr {$up > 0}]] drain_vias source_vias

    # An even half takes its odd stripes as drains, so that both outer
    # stripes, the widest and the ones beside the ring, are sources. The
    # generator calls the even stripes drains.
    set drain_parity [expr {$fingers % 2 == 0}]
    if {$drain_parity} {
        set vias [list viadrn $source_vias viasrc $drain_vias]
    } else {
        set vias [list viadrn $drain_vias viasrc $source_vias]
    }
    lassign [device_place $name sg13_lv_nmos [grid_snap [expr {$x - $width / 2}]] \
            [grid_snap [expr {$y - $mos_height / 2}]] \
            w $finger_width l $gate_length nf $fingers guard 1 conn_gates 1 topc 1 botc 1 \
            {*}$vias] \
        x1 y1 x2 y2
    set bus_x1 [expr {$x1 - 0.08}]
    set bus_x2 [expr {$x2 + 0.08}]

    # Metal3 halves, drains towards the MIM and sources away from it
    foreach side [list $up [expr {-$up}]] {
        set inner [expr {$y + $side * 0.2}]
        set outer [expr {$y + $side * ($mos_height / 2 + 0.24)}]
        rect metal3 $bus_x1 [expr {min($inner, $outer)}] $bus_x2 [expr {max($inner, $outer)}]
    }

    # Two via2 on each stripe, each cut 9 ohm in the extraction. The pad is
    # 0.3 um wide so that its ends need no endcap, and stops 0.215 um short of
    # the gate bar bumps.
    set pad_end [expr {$finger_width / 2 - 0.14}]
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set sx [expr {$x + ($stripe - $fingers / 2.0) * $pitch}]
        set side [expr {$stripe % 2 == $drain_parity ? $up : -$up}]
        set inner [expr {$y + $side * 0.25}]
        set outer [expr {$y + $side * $pad_end}]
        rect via2 [expr {$sx - 0.15}] [expr {min($inner, $outer)}] [expr {$sx + 0.15}] [expr {max($inner, $outer)}]
    }

    # gate bars to the riser
    set first [expr {$x - $fingers / 2.0 * $pitch}]
    set last [expr {$x + $fingers / 2.0 * $pitch}]
    foreach side {1 -1} {
        set inner [expr {$y + $side * ($finger_width / 2 + 0.12)}]
        set outer [expr {$y + $side * ($finger_width / 2 + 0.32)}]
        if {$riser eq "left"} {
            rect metal2 $bus_x1 [expr {min($inner, $outer)}] $first [expr {max($inner, $outer)}]
        } else {
            rect metal2 $last [expr {min($inner, $outer)}] $bus_x2 [expr {max($inner, $outer)}]
        }
    }

    # Ring tie on the source side. The ring's Metal1 stays under 0.3 um wide,
    # or it would need 0.22 um to the gate bar (M1.e). The riser leaves a half
    # with drains up through its source side, so the via row stops short of it
    # there.
    set ring [expr {$y - $up * $mos_height / 2}]
    set out [expr {-$up}]
    set tie_x1 [expr {$x1 + 0.1}]
    set tie_x2 [expr {$x2 - 0.1}]
    if {$up > 0 && $riser eq "left"} {set tie_x1 [expr {$x1 + 0.42}]}
    if {$up > 0 && $riser eq "right"} {set tie_x2 [expr {$x2 - 0.42}]}
    set m1 [list [expr {$ring - $out * 0.08}] [expr {$ring + $out * 0.215}]]
    set m2 [list [expr {$ring + $out * 0.01}] [expr {$ring + $out * 0.215}]]
    set cut [list [expr {$ring + $out * 0.01}] [expr {$ring + $out * 0.21}]]
    rect metal1 $x1 [tcl::mathfunc::min {*}$m1] $x2 [tcl::mathfunc::max {*}$m1]
    rect metal2 $tie_x1 [tcl::mathfunc::min {*}$m2] $tie_x2 [tcl::mathfunc::max {*}$m2]
    foreach via {via1 via2} {
        rect $via [expr {$tie_x1 + 0.06}] [tcl::mathfunc::min {*}$cut] [expr {$tie_x2 - 0.06}] [tcl::mathfunc::max {*}$cut]
    }
    list $x1 $y1 $x2 $y2
}

# A branch stack from the top down: source bus, half A, drain bus, MIM, drain
# bus, half B, source bus. The caller draws the source buses. Returns the
# rows as a dict.
proc branch {prefix fingers cap cap_side x top level riser} {
    global bus_height source_height mos_height
    set y_a [expr {$top - $source_height + 0.24 - $mos_height / 2}]
    set drain_top_hi [expr {$y_a - $mos_height / 2 + 0.24}]
    set drain_top_lo [expr {$drain_top_hi - $bus_height}]
    set cap_hi [expr {$drain_top_lo + 0.5}]
    set cap_lo [expr {$cap_hi - $level}]
    set drain_bottom_hi [expr {$cap_lo + 0.5}]
    set drain_bottom_lo [expr {$drain_bottom_hi - $bus_height}]
    set y_b [expr {$drain_bottom_lo + 0.24 - $mos_height / 2}]

    lassign [switch_half ${prefix}a $fingers $x $y_a down $riser] x1
    lassign [switch_half ${prefix}b $fingers $x $y_b up $riser] x1 y1 x2
    strap 3 5 [expr {$x1 - 0.08}] $drain_top_lo [expr {$x2 + 0.08}] $drain_top_hi
    strap 3 5 [expr {$x1 - 0.08}] $drain_bottom_lo [expr {$x2 + 0.08}] $drain_bottom_hi

    # MIM centred in its level, Metal5 from the bottom plate to both buses
    set frame [expr {$cap_side + 1.2}]
    set cap_x1 [grid_snap [expr {$x - $frame / 2}]]
    set cap_y1 [grid_snap [expr {($cap_hi + $cap_lo - $frame) / 2}]]
    device_place $cap cap_cmim $cap_x1 $cap_y1 w $cap_side l $cap_side wmax 75 lmax 75
    set cap_y2 [expr {$cap_y1 + $frame}]
    if {$cap_y2 < $cap_hi - 0.01} {
        rect metal5 $cap_x1 [expr {$cap_y2 - 0.4}] [expr {$cap_x1 + $frame}] [expr {$drain_top_lo + 1.0}]
        rect metal5 $cap_x1 [expr {$drain_bottom_hi - 1.0}] [expr {$cap_x1 + $frame}] [expr {$cap_y1 + 0.4}]
    }

    # gate riser and drain line on the outer side
    set sign [expr {$riser eq "left" ? -1 : 1}]
    set edge [expr {$riser eq "left" ? $x1 : $x2}]
    set riser_x [list [expr {$edge - $sign * 0.12}] [expr {$edge + $sign * 0.13}]]
    set line_x [list [expr {$edge + $sign * 0.38}] [expr {$edge + $sign * 0.68}]]
    dict create x1 $x1 x2 $x2 y_a $y_a y_b $y_b \
        gate_top [expr {$y_a + $mos_height / 2 - 0.27}] \
        drain_top [list $drain_top_lo $drain_top_hi] \
        drain_bottom [list $drain_bottom_lo $drain_bottom_hi] \
        cap [list $cap_x1 $cap_y1 [expr {$cap_x1 + $frame}] $cap_y2] \
        riser [lsort -real $riser_x] line [lsort -real $line_x] sign $sign
}

# vertical Metal2 between two heights
proc vline {xs y1 y2} {
    lassign $xs x1 x2
    rect metal2 $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
}

# Metal3 from a drain bus across the riser to the drain line, with a via2 on it
proc drain_tap {column bus} {
    lassign [dict get $column $bus] lo hi
    lassign [dict get $column line] lx1 lx2
    set y [expr {($lo + $hi) / 2}]
    set bus_edge [expr {[dict get $column sign] < 0 ? [dict get $column x1] - 0.08 : [dict get $column x2] + 0.08}]
    rect metal3 [expr {min($lx1, $bus_edge)}] [expr {$y - 0.3}] [expr {max($lx2, $bus_edge)}] [expr {$y + 0.3}]
    via2_at [expr {($lx1 + $lx2) / 2}] $y
    return $y
}

# Resistor bank of equal bars. chains: {name count first_row ...} in bar order
# from the outer side. Draws pads and chain links, and returns a dict of each
# chain's two ends as {x y}.
proc resistor_bank {name chains x y outer} {
    global bar_length
    set count 0
    foreach {chain bars row} $chains {incr count $bars}
    lassign [device_place $name rppd $x $y w 0.5 l $bar_length nx $count bar 0 guard 1] \
        bank_x1 bank_y1 bank_x2 bank_y2
    rppd_extblock $name
    if {abs([lindex [label_at $name R1_0] 0] - $bank_x1 - $::bar_inset) > 0.003} {
        error "$name: the generator moved its bars"
    }
    for {set bar 0} {$bar < $count} {incr bar} {
        set index [expr {$outer eq "left" ? $bar : $count - 1 - $bar}]
        set pads($bar,top) [label_at $name R1_$index]
        set pads($bar,bottom) [label_at $name R2_$index]
        pad_cover $pads($bar,top)
        pad_cover $pads($bar,bottom)
    }
    set other [dict create top bottom bottom top]
    set bar 0
    set ends [dict create frame [list $bank_x1 $bank_y1 $bank_x2 $bank_y2]]
    foreach {chain bars row} $chains {
        set first $bar
        for {set link 0} {$link < $bars - 1} {incr link} {
            set side [expr {$link % 2 == 0 ? [dict get $other $row] : $row}]
            pad_link $pads($bar,$side) $pads([expr {$bar + 1}],$side)
            incr bar
        }
        set last_row [expr {$bars % 2 ? [dict get $other $row] : $row}]
        dict set ends $chain [list $pads($first,$row) $pads($bar,$last_row)]
        incr bar
    }
    return $ends
}

proc chain_end {ends chain which} {
    lindex [dict get $ends $chain] [expr {$which eq "first" ? 0 : 1}]
}

# Metal3 from a vertical line down onto a pad row, with a via2 at each end
proc jog3 {line_x from_y pad} {
    lassign $pad px py
    set lx [expr {([lindex $line_x 0] + [lindex $line_x 1]) / 2}]
    rect metal3 [expr {min($lx, $px) - 0.2}] [expr {$py - 0.2}] [expr {max($lx, $px) + 0.2}] [expr {$py + 0.2}]
    via2_at $lx $py
    via2_at $px $py
    vline $line_x [expr {min($from_y, $py) - 0.2}] [expr {max($from_y, $py) + 0.2}]
}

cell_begin tank_bank

# Rows. The cell is as tall as CDT over RDT, and the two branch columns hang
# from the top edge with the resistor banks and the de-Q branch below them. S1
# is the source strap along the top edge and S2 the one under the branches.
set cdt_frame [expr {$cdt_side + 1.2}]
set cdt_y [expr {$rdt_y + $rdt_length / 2 + 1.25}]
set height [expr {$cdt_y + $cdt_frame}]
set level [expr {max($c2_side, $c3_side) + 1.2}]
set x_c3 1.0
set x_c2 [expr {$x_c3 + $c3_side + 1.2 + $column_gap}]
set gap_x [expr {$x_c3 + $c3_side + 1.2 + $column_gap / 2}]
set x_cdt [expr {$x_c2 + $c2_side + 1.2 + 0.6 + $spine_width + 0.6}]
set s2_top [expr {$height - $source_height - $stack_core - $level}]

# C3 and MS4 on the left, C2 and MS3 on the right, mirrored about the tank bus
set low [branch ms4 [expr {$ms4_fingers / 2}] c3 $c3_side \
    [expr {$x_c3 + ($c3_side + 1.2) / 2}] $height $level left]
set mid [branch ms3 [expr {$ms3_fingers / 2}] c2 $c2_side \
    [expr {$x_c2 + ($c2_side + 1.2) / 2}] $height $level right]

foreach column [list $low $mid] {
    lassign [dict get $column cap] cap_x1 - cap_x2
    if {[dict get $column x1] < $cap_x1 - 0.1 || [dict get $column x2] > $cap_x2 + 0.1} {
        error "a switch half is wider than its MIM, so its lines run into the tank bus or CDT"
    }
}

# The jog from MS3's drain line to its hold divider reaches 0.05 um past the
# line, and must keep the Metal3 spacing to the vss spine beside CDT. This
# sets the smallest C2 for a given MS3.
lassign [dict get $mid cap] - - cap_x2
if {[lindex [dict get $mid line] 1] + 0.05 + 0.21 > $cap_x2 + 0.6 + 1e-6} {
    error "MS3's drain line runs into the vss spine beside CDT, so C2 must grow or MS3 shrink"
}

# de-Q branch under S2: CQ between the two halves of MS5
set dq_level [expr {$cq_side + 1.2}]
set dq_top [expr {$strap_y + 2 * $source_height + $stack_core + $dq_level}]
if {$dq_top > $s2_top} {
    error "the de-Q branch reaches S2, so CQ and the larger of C2 and C3 must shrink"
}
set dq [branch ms5 [expr {$ms5_fingers / 2}] cq $cq_side $gap_x $dq_top $dq_level right]

# RQ stands in the gap between the columns, just above S2, so that its
# height no longer adds to CQ's under S2. Its bottom head keeps 0.6 um clear
# of S2, the spacing of wide Metal3 (M3.f).
set head_in [expr {$rq_length / 2 + 0.055}]
set head_out [expr {$head_in + 1.445}]
set rq_y [grid_snap [expr {$s2_top + 0.6 + $head_out}]]
set rq_x1 [grid_snap [expr {$gap_x - ($rq_width + 1.12) / 2}]]
lassign [device_place rq rppd $rq_x1 [expr {$rq_y - ($rq_length + 1.98) / 2}] \
        w $rq_width l $rq_length bar 0 guard 1] rq_x1 rq_y1 rq_x2 rq_y2
rppd_extblock rq
if {$rq_x1 - [dict get $low x2] < 0.6 || [dict get $mid x1] - $rq_x2 < 0.6} {
    error "RQ runs into the lower half of MS3 or MS4"
}

# vss straps. TopMetal1 crosses S1 (tank) and S2 (dq_r) over the gap, where
# they drop Metal5 to keep that coupling to vss down.
set gap_x1 [expr {$x_c3 + $c3_side + 1.2}]
set gap_x2 $x_c2
set strap_x2 [expr {$x_cdt - 0.6}]
foreach {lo hi} [list [expr {$height - $source_height}] $height [expr {$s2_top - $source_height}] $s2_top] {
    strap 3 4 $x_c3 $lo $strap_x2 $hi
    strap 4 5 $x_c3 $lo $gap_x1 $hi
    strap 4 5 $gap_x2 $lo $strap_x2 $hi
}
strap 3 5 $x_c3 $strap_y $strap_x2 [expr {$strap_y + $source_height}]

# de-Q source bus at its top, taken up to S2 on both sides of the dq_r line
# unless it nearly meets S2
set dq_x1 [expr {[dict get $dq x1] - 0.08}]
set dq_x2 [expr {[dict get $dq x2] + 0.08}]
strap 3 5 $dq_x1 [expr {$dq_top - $source_height}] $dq_x2 $dq_top
if {$s2_top - $source_height - $dq_top < 1.0} {
    strap 3 5 $dq_x1 [expr {$dq_top - 1.0}] $dq_x2 [expr {$s2_top - 1.0}]
} else {
    foreach {x1 x2} [list $dq_x1 [expr {$gap_x - 3.2}] [expr {$gap_x + 3.2}] $dq_x2] {
        strap 3 5 $x1 [expr {$dq_top - 1.0}] $x2 [expr {$s2_top - 1.0}]
    }
}

# RQ ring down into S2
foreach x [list [expr {$rq_x1 - 0.08}] [expr {$rq_x2 - 0.32}]] {
    rect metal1 $x [expr {$s2_top - 1.6}] [expr {$x + 0.4}] [expr {$rq_y1 + 0.08}]
    strap 1 3 $x [expr {$s2_top - 1.6}] [expr {$x + 0.4}] [expr {$s2_top - 0.4}]
}

# RQ heads up to TopMetal1: tank at the top, dq_r down to CQ's top plate. The
# generator's head pad sits 0.07 um inside the bar's edges and starts 0.055 um
# past the bar's end.
set head_x1 [expr {$gap_x - $rq_width / 2 + 0.07}]
set head_x2 [expr {$gap_x + $rq_width / 2 - 0.07}]
foreach side {1 -1} {
    set lo [expr {$rq_y + $side * $head_in}]
    set hi [expr {$rq_y + $side * $head_out}]
    strap 2 5 $head_x1 [expr {min($lo, $hi)}] $head_x2 [expr {max($lo, $hi)}]
    rect via5 [expr {$head_x1 + 0.35}] [expr {min($lo, $hi) + 0.35}] [expr {$head_x2 - 0.35}] [expr {max($lo, $hi) - 0.35}]
}
lassign [dict get $dq cap] cq_x1 cq_y1 cq_x2 cq_y2
rect metal6 [expr {$gap_x - 2.0}] [expr {$cq_y2 - 1.8}] [expr {$gap_x + 2.0}] [expr {$rq_y - $head_in}]

# tank: TopMetal1 bridge between the top plates, bus to the top edge and to RQ
lassign [dict get $low cap] c3_x1 c3_y1 c3_x2 c3_y2
lassign [dict get $mid cap] c2_x1 c2_y1 c2_x2 c2_y2
set cap_y [expr {($c3_y1 + $c3_y2) / 2}]
rect metal6 [expr {$c3_x2 - 1.8}] [expr {$cap_y - $bridge_height / 2}] [expr {$c2_x1 + 1.8}] [expr {$cap_y + $bridge_height / 2}]
rect metal6 [expr {$gap_x - $tank_width / 2}] [expr {$rq_y + $head_in}] [expr {$gap_x + $tank_width / 2}] $height

# CDT at the top edge next to the tank bus, where Ld returns to vdd
lassign [device_place cdt cap_cmim $x_cdt $cdt_y w $cdt_side l $cdt_side wmax 75 lmax 75] \
    cdt_x1 cdt_y1 cdt_x2 cdt_y2

# RDT under CDT. Its ring and lower head sit in a vss bus along the bottom
# edge, which joins the spine, and the upper head rises to CDT's bottom plate
# across the width of the bar. The generator draws each head as a Metal2
# strip from l/2 + 0.055 to l/2 + 0.425 um off the bar's centre line.
lassign [device_place rdt rppd [grid_snap [expr {$cdt_x1 + ($cdt_frame - $rdt_width - 1.12) / 2}]] \
        [expr {$rdt_y - $rdt_length / 2 - 0.99}] w $rdt_width l $rdt_length bar 0 guard 1] \
    rdt_x1 rdt_y1 rdt_x2 rdt_y2
rppd_extblock rdt
set rdt_near [expr {$rdt_length / 2 + 0.055}]
set rdt_far [expr {$rdt_length / 2 + 0.425}]
set rdt_centre [expr {($rdt_x1 + $rdt_x2) / 2}]
set rdt_head_x1 [expr {$rdt_centre - $rdt_width / 2 + 0.07}]
set rdt_head_x2 [expr {$rdt_centre + $rdt_width / 2 - 0.07}]
set bus_top [expr {$rdt_y - $rdt_near}]
strap 3 5 [expr {$c2_x2 + 0.6}] 0 [expr {$rdt_x2 + 0.3}] $bus_top
rppd_head_vias $rdt_head_x1 $rdt_head_x2 $rdt_y $rdt_near $rdt_far $bus_top
strap 3 5 $rdt_head_x1 [expr {$rdt_y + $rdt_near}] $rdt_head_x2 [expr {$cdt_y1 + 1.0}]

# RDT's ring tied down into the bus
rppd_ring_tie $rdt_x1 $rdt_y1 $rdt_x2

# resistor banks, each chain's first bar on the outer side
set bank_y [grid_snap [expr {[dict get $dq y_b] + $finger_width / 2 + 0.22 - 0.71}]]
set low_chains [list rg4 $rg_bars bottom rh4 $rh_bars bottom rl4 $rl_bars top]
set mid_chains [list rg3 $rg_bars bottom rh3 $rh_bars bottom rl3 $rl_bars top \
    rl5 $rl_bars bottom rh5 $rh_bars top rg5 $rg_bars bottom]
set low_riser [dict get $low riser]
set bank_low [resistor_bank bank_low $low_chains \
    [grid_snap [expr {[lindex $low_riser 1] + 0.45 - $bar_inset}]] $bank_y left]
set mid_riser [dict get $mid riser]
set mid_bars [expr {2 * ($rg_bars + $rh_bars + $rl_bars)}]
set mid_width [expr {($mid_bars - 1) * $bar_pitch + 2 * $bar_inset}]
set bank_mid [resistor_bank bank_mid $mid_chains \
    [grid_snap [expr {[lindex $mid_riser 0] - 0.45 + $bar_inset - $mid_width}]] $bank_y right]
lassign [chain_end $bank_mid rg5 last] dq_g_x pad_y
if {$dq_g_x - 0.18 - [lindex [dict get $dq line] 1] < 0.25} {
    error "bank_mid runs into the de-Q drain line"
}

# Spines join the straps to the bottom strap, and the one beside CDT carries
# the return current down to the vss port. The middle spine leaves out Metal3
# near S2, or S2 would count as wide Metal3 and need 0.6 um to the drain half
# of MS4 (M3.f). Beside CQ its Metal5 stops 0.6 um short of CQ's bottom
# plate, since both are wider than 10 um and run side by side for more than
# 10 um (M5.f).
lassign [dict get $bank_low frame] - - low_x2
set spine_x1 [expr {$low_x2 + 1.0}]
set spine_x2 [expr {[dict get $dq x1] - 1.08}]
set spine_m5_x2 [grid_snap [expr {min($spine_x2, $cq_x1 - 0.6)}]]
set spine_y [expr {$s2_top - $source_height - 5.5}]
strap 3 4 $spine_x1 $strap_y $spine_x2 $spine_y
strap 4 5 $spine_x1 $strap_y $spine_m5_x2 $spine_y
strap 4 5 $spine_x1 $spine_y $spine_x2 $s2_top
strap 3 5 [expr {$c2_x2 + 0.6}] 0 $strap_x2 $height

# gate risers down to the bottom pad row, then across to their bar
foreach column [list $low $mid $dq] bank [list $bank_low $bank_mid $bank_mid] chain {rg4 rg3 rg5} which {first first last} {
    set riser [dict get $column riser]
    set bottom_bar [expr {[dict get $column y_b] - $mos_height / 2 + 0.27}]
    vline $riser [dict get $column gate_top] [expr {min($pad_y - 0.25, $bottom_bar)}]
    lassign [chain_end $bank $chain $which] px
    rect metal2 [expr {min([lindex $riser 0], $px - 0.18)}] [expr {$pad_y - 0.25}] \
        [expr {max([lindex $riser 1], $px + 0.18)}] [expr {$pad_y + 0.25}]
}

# drain lines down (or up, for dq) to the middle of each hold divider
foreach column [list $low $mid $dq] bus {drain_bottom drain_bottom drain_top} \
        bank [list $bank_low $bank_mid $bank_mid] hold {{rh4 last} {rh3 last} {rh5 first}} \
        pull {{rl4 first} {rl3 first} {rl5 last}} {
    set y [drain_tap $column $bus]
    lassign [chain_end $bank {*}$hold] hold_x pad_top
    lassign [chain_end $bank {*}$pull] pull_x
    pad_link [list $hold_x $pad_top] [list $pull_x $pad_top]
    jog3 [dict get $column line] $y [list [expr {($hold_x + $pull_x) / 2}] $pad_top]
}

# Enables. en_mid and en_mid_b each feed one resistor of MS3 and one of MS5,
# so Metal3 lines under bank_mid join their two bars.
set line_lo [expr {$bank_y - 0.95}]
set line_hi [expr {$bank_y - 0.35}]
foreach {name ends y} [list en_mid {rg3 last rh5 last} $line_lo en_mid_b {rh3 first rg5 first} $line_hi] {
    set a [chain_end $bank_mid {*}[lrange $ends 0 1]]
    set b [chain_end $bank_mid {*}[lrange $ends 2 3]]
    set xa [lindex $a 0]
    set xb [lindex $b 0]
    rect metal3 [expr {min($xa, $xb) - 0.2}] $y [expr {max($xa, $xb) + 0.2}] [expr {$y + 0.3}]
    foreach x [list $xa $xb] {
        rect metal2 [expr {$x - 0.18}] $y [expr {$x + 0.18}] $pad_y
        via2_at $x [expr {$y + 0.15}]
    }
}

# vss ends of the pull-down chains, to the ring and down to the bottom strap
set vss_pads [list [chain_end $bank_low rl4 last] [chain_end $bank_mid rl3 last] [chain_end $bank_mid rl5 first]]
pad_link [lindex $vss_pads 1] [lindex $vss_pads 2]
foreach pad $vss_pads {
    lassign $pad x
    rect metal1 [expr {$x - 0.23}] [expr {$bank_y - 0.08}] [expr {$x + 0.23}] $pad_y
    rect metal2 [expr {$x - 0.18}] [expr {$strap_y + 0.4}] [expr {$x + 0.18}] $pad_y
    rect via2 [expr {$x - 0.1}] [expr {$strap_y + 0.5}] [expr {$x + 0.1}] [expr {$strap_y + 1.5}]
}

# ports
port_paint tank 1 metal6 0 [expr {$cap_y - 3.0}] [expr {$c3_x1 + 1.8}] [expr {$cap_y + 3.0}]
port_paint tank 1 metal6 [expr {$gap_x - $tank_width / 2}] [expr {$height - 2.0}] [expr {$gap_x + $tank_width / 2}] $height
foreach {name index chain which bank} [list \
        en_mid 2 rg3 last $bank_mid en_mid_b 3 rh3 first $bank_mid \
        en_low 4 rg4 last $bank_low en_low_b 5 rh4 first $bank_low] {
    lassign [chain_end $bank $chain $which] x
    port_paint $name $index metal2 [expr {$x - 0.18}] 0 [expr {$x + 0.18}] [expr {$pad_y + 0.25}]
}
port_paint vdd 6 metal6 [expr {$cdt_x1 + 1.0}] [expr {$height - 2.5}] [expr {$cdt_x1 + 8.0}] $height
port_paint vss 7 metal5 [expr {$c2_x2 + 0.6}] 0 [expr {$cdt_x1 + 12.0}] $bus_top

cell_end tank_bank
quit -noprompt
