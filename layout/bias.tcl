# Chotune bias: ibias mirrors, M1 and sink replicas, the bias filters and the damped supply decoupling

source [file join [file dirname [info script]] common.tcl]

# sizes
set ref_fingers 16          ;# MN0, 8 units of 6/6 um drawn as 3/6 um fingers
set unit_fingers 2          ;# MN1 to MN3, one unit each
set mirror_width 3.0
set mirror_length 6.0
set ref_cascode_fingers 32  ;# MN0C, self-cascode at W/L 32 over the 8 units
set unit_cascode_fingers 4  ;# MN1C to MN3C, one unit each
set cascode_width 8.0
set cascode_length 1.0
set pmos_width 5.0
set pmos_length 2.0
set mp0_fingers 2           ;# diode at 12.5 uA
set mp1_fingers 78          ;# 39x, the M1 replica and RLS1
set mp2_fingers 18          ;# 9x, the sink replica and RLS2
set replica_fingers 2       ;# MR1 to MR3, 6 fingers for the 64 of M1
set replica_width 2.5
set mc_fingers 6            ;# Mcas replica
set sink_fingers 2          ;# MS, 2 of the 70 sink fingers
set sink_width 2.0
set sink_length 0.5
set follower_fingers 2      ;# MSFR
set follower_width 2.0
set short_length 0.13
set filter_bars 8           ;# RB and RK, 96 um of rppd, 50 kohm
set filter_bar_length 12.0
set shift_bars 2            ;# RLS1 and RLS2, 14 um, 7 kohm
set shift_bar_length 7.0
set filter_cap_side 36.5    ;# CB, 2 pF
set decap_side 75.0         ;# CDB1 to CDB4, 8.4 pF, the largest MIM the deck allows (MIM.g)
set decap_gap 0.8           ;# least space between the CDB frames
set damp_width 20.0         ;# RDB1 to RDB4, 10 ohm
set damp_length 0.5

# geometry
set bus_height 2.0          ;# bottom vss bus and pmos vdd bus
set rail_height 5.0         ;# vdd on TopMetal1 and Metal5 over vss on Metal3 and Metal4
set column_width 4.0        ;# right edge, the same pairing as the top rail
set port_width 2.0
set row_gap 1.0             ;# ring to ring between the lower and upper device rows
set track_1 17.3            ;# Metal4 track centres in the channel
set track_2 18.5
set ibias_y 3.6             ;# Metal4 lines out to the left edge
set vbias_y 12.3
set plate_tap_size 2.4      ;# 2 x 2 TopVia1 cuts


proc at {name key} {
    dict get $::fet($name) $key
}

# Places a MOS with the lower left corner of its ring at (x, y), drains on the
# upper or lower half. Each half is covered with Metal3 that reaches 0.3 um
# past the ring, and every stripe gets a via2 on its own half. A stripe's
# Metal2 ends w/2 - 0.235 um from the centre line at l = 0.13 um and
# w/2 - 0.13 um on longer devices, and the via2 stops 0.05 um short (V2.c1).
# The via offsets stay literal strings, because expr would turn "+50" into
# 50, which the generator reads as a via centred on the stripe.
proc fet {name device x y w l fingers drains} {
    if {$drains eq "up"} {
        set up 1
        set offsets {viadrn -50 viasrc +50}
    } else {
        set up -1
        set offsets {viadrn +50 viasrc -50}
    }
    lassign [device_place $name $device [grid_snap $x] [grid_snap $y] w $w l $l nf $fingers \
            guard 1 conn_gates 1 topc 1 botc 1 {*}$offsets] \
        x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    set pitch [expr {$l + 0.38}]
    set first [expr {$cx - $fingers / 2.0 * $pitch}]
    set last [expr {$cx + $fingers / 2.0 * $pitch}]
    set end [expr {$w / 2 - ($l < 0.2 ? 0.235 : 0.13)}]

    rect metal3 [expr {$first - 0.1}] [expr {$cy + 0.2}] [expr {$last + 0.1}] [expr {$y2 + 0.3}]
    rect metal3 [expr {$first - 0.1}] [expr {$y1 - 0.3}] [expr {$last + 0.1}] [expr {$cy - 0.2}]
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set sx [expr {$first + $stripe * $pitch}]
        set side [expr {$stripe % 2 == 0 ? $up : -$up}]
        set inner [expr {$cy + $side * 0.27}]
        set outer [expr {$cy + $side * ($end - 0.05)}]
        rect via2 [expr {$sx - 0.1}] [expr {min($inner, $outer)}] [expr {$sx + 0.1}] [expr {max($inner, $outer)}]
    }
    set ::fet($name) [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 cx $cx cy $cy w $w \
        pitch $pitch first $first last $last]
}

proc fet_width {fingers l} {
    expr {$fingers * ($l + 0.38) + 1.02}
}

# a mirror copy with its self-cascode centred on top, drains up in both
proc mirror_stack {lower upper x2 lower_fingers upper_fingers} {
    global mirror_width mirror_length cascode_width cascode_length row_b_y row_gap
    set upper_width [fet_width $upper_fingers $cascode_length]
    set x1 [expr {$x2 - [fet_width $lower_fingers $mirror_length]}]
    fet $lower sg13_lv_nmos $x1 $row_b_y $mirror_width $mirror_length $lower_fingers up
    fet $upper sg13_lv_nmos [expr {[at $lower cx] - $upper_width / 2}] [expr {[at $lower y2] + $row_gap}] \
        $cascode_width $cascode_length $upper_fingers up
}

# core of a gate bar, clear of the contact bumps
proc bar_core {name side} {
    set cy [at $name cy]
    set half [expr {[at $name w] / 2}]
    set inner [expr {$cy + $side * ($half + 0.12)}]
    set outer [expr {$cy + $side * ($half + 0.32)}]
    list [expr {min($inner, $outer)}] [expr {max($inner, $outer)}]
}

# Metal2 riser beside a device, joined to both gate bars. Returns its x span.
proc gate_riser {name side {low ""} {high ""}} {
    if {$side eq "right"} {
        set x1 [expr {[at $name x2] + 0.3}]
        set stripe [at $name last]
    } else {
        set x1 [expr {[at $name x1] - 0.7}]
        set stripe [at $name first]
    }
    set x2 [expr {$x1 + 0.4}]
    foreach bar {1 -1} {
        lassign [bar_core $name $bar] y1 y2
        rect metal2 [expr {min($stripe, $x1)}] $y1 [expr {max($stripe, $x2)}] $y2
    }
    if {$low eq ""} {set low [lindex [bar_core $name -1] 0]}
    if {$high eq ""} {set high [lindex [bar_core $name 1] 1]}
    rect metal2 $x1 $low $x2 $high
    list $x1 $x2
}

# both gate bars of a device carried across to its right-hand neighbour
proc bar_link {from to} {
    foreach bar {1 -1} {
        lassign [bar_core $from $bar] y1 y2
        rect metal2 [at $from last] $y1 [at $to first] $y2
    }
}

# Ring tie into the Metal3 bus beyond one edge, as a via1 and via2 row. The
# ring's Metal1 stays under 0.3 um wide, or it would need 0.22 um to the gate
# bar (M1.e). Cuts fall on a fixed grid, so the row stops 0.1 um short of
# the strip's ends to keep the 0.05 um endcap (M2.c1, V2.c1).
proc ring_tie {name side} {
    set out [expr {$side eq "top" ? 1 : -1}]
    set ring [at $name [expr {$out > 0 ? "y2" : "y1"}]]
    set x1 [at $name x1]
    set x2 [at $name x2]
    set m1 [list [expr {$ring - $out * 0.08}] [expr {$ring + $out * 0.215}]]
    set m2 [list [expr {$ring + $out * 0.01}] [expr {$ring + $out * 0.215}]]
    set cut [list [expr {$ring + $out * 0.01}] [expr {$ring + $out * 0.21}]]
    rect metal1 $x1 [tcl::mathfunc::min {*}$m1] $x2 [tcl::mathfunc::max {*}$m1]
    rect metal2 [expr {$x1 + 0.1}] [tcl::mathfunc::min {*}$m2] [expr {$x2 - 0.1}] [tcl::mathfunc::max {*}$m2]
    foreach via {via1 via2} {
        rect $via [expr {$x1 + 0.2}] [tcl::mathfunc::min {*}$cut] [expr {$x2 - 0.2}] [tcl::mathfunc::max {*}$cut]
    }
}

# Metal1 from the bottom edge of an upper ring down to the ring below it
proc ring_bridge {upper lower} {
    set x [at $upper x1]
    rect metal1 [expr {$x - 0.08}] [expr {[at $lower y2] - 0.08}] [expr {$x + 0.22}] [expr {[at $upper y1] + 0.08}]
}

# A Metal2 riser ends on the bottom edge of a pmos ring, which is vdd
proc ring_drop {riser name} {
    lassign $riser x1 x2
    set ring [at $name y1]
    rect metal1 $x1 [expr {$ring - 0.215}] $x2 [expr {$ring + 0.08}]
    rect via1 [expr {$x1 + 0.1}] [expr {$ring - 0.21}] [expr {$x2 - 0.1}] [expr {$ring - 0.01}]
}

# 0.6 um pads from metal$low to metal$high with a via between each pair
proc tap {x y low high} {
    for {set metal $low} {$metal <= $high} {incr metal} {
        rect metal$metal [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    for {set metal $low} {$metal < $high} {incr metal} {
        rect via$metal [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc track {y x1 x2} {
    rect metal4 [expr {min($x1, $x2) - 0.3}] [expr {$y - 0.3}] [expr {max($x1, $x2) + 0.3}] [expr {$y + 0.3}]
}



# Metal3 from a resistor pad up to y, with a via2 on the pad
proc pad_riser {xy y} {
    lassign $xy x py
    rect metal3 [expr {$x - 0.2}] [expr {$py - 0.2}] [expr {$x + 0.2}] $y
    rect via2 [expr {$x - 0.1}] [expr {$py - 0.1}] [expr {$x + 0.1}] [expr {$py + 0.1}]
}

# A chain of equal rppd bars whose two ends both sit on the top row, so the
# links run bottom first. Returns the two end pads as {x y}.
proc resistor_chain {name x y bars length} {
    device_place $name rppd [grid_snap $x] [grid_snap $y] w 0.5 l $length nx $bars bar 0 guard 1
    rppd_extblock $name
    lassign $::device_origin($name) x0 y0
    set def [instance list celldef $name]
    lassign [cellname list property $def FIXED_BBOX] fx1 fy1 fx2 fy2
    set ::fet($name) [dict create x1 [expr {$x0 + $fx1}] y1 [expr {$y0 + $fy1}] \
        x2 [expr {$x0 + $fx2}] y2 [expr {$y0 + $fy2}]]
    for {set bar 0} {$bar < $bars} {incr bar} {
        set top($bar) [label_at $name R1_$bar]
        set bottom($bar) [label_at $name R2_$bar]
        pad_cover $top($bar)
        pad_cover $bottom($bar)
    }
    for {set bar 0} {$bar < $bars - 1} {incr bar} {
        if {$bar % 2 == 0} {
            pad_link $bottom($bar) $bottom([expr {$bar + 1}])
        } else {
            pad_link $top($bar) $top([expr {$bar + 1}])
        }
    }
    list $top(0) $top([expr {$bars - 1}])
}


cell_begin bias

# CB on the left, its bottom plate on the vss bus
lassign [device_place cb cap_cmim 0 0 w $filter_cap_side l $filter_cap_side wmax 75 lmax 75] \
    cb_x1 cb_y1 cb_x2 cb_y2
set top_y $cb_y2
set x0 [expr {$cb_x2 + $plate_tap_size + 1.2}]

# Rows. The pmos row hangs under the vdd bus at the top of the bias block,
# the nmos rows stand on the vss bus at the bottom, and the channel between
# them carries the Metal4 tracks.
set vdd_bus_y [expr {$top_y - $bus_height}]
set row_b_y [expr {$bus_height - 0.24}]

# MP1, MP0 and MP2, drains down
fet mp1 sg13_lv_pmos $x0 [expr {$vdd_bus_y + 0.24 - $pmos_width - 1.18}] \
    $pmos_width $pmos_length $mp1_fingers down
fet mp0 sg13_lv_pmos [expr {[at mp1 x2] + 0.8}] [at mp1 y1] $pmos_width $pmos_length $mp0_fingers down
fet mp2 sg13_lv_pmos [expr {[at mp0 x2] + 0.8}] [at mp1 y1] $pmos_width $pmos_length $mp2_fingers down
# The decoupling row of four CDB sets the width once the pmos row is shorter.
set decap_frame [expr {$decap_side + 1.2}]
set width [grid_snap [expr {max([at mp2 x2] + 0.7, 4 * $decap_frame + 3 * $decap_gap + 0.9) + $column_width}]]

# Mirror stacks, each copy under its self-cascode, MN1 under MP0. MN3 sits
# next to MN1 to keep vsink_raw short.
set mn1_x2 [expr {[at mp0 cx] + [fet_width $unit_fingers $mirror_length] / 2}]
mirror_stack mn1 mn1c $mn1_x2 $unit_fingers $unit_cascode_fingers
mirror_stack mn3 mn3c [expr {[at mn1 x1] - 1.0}] $unit_fingers $unit_cascode_fingers
mirror_stack mn0 mn0c [expr {[at mn3 x1] - 1.0}] $ref_fingers $ref_cascode_fingers
mirror_stack mn2 mn2c [expr {[at mn0 x1] - 1.0}] $unit_fingers $unit_cascode_fingers

# RB and RLS1 under the left end of MP1
lassign [resistor_chain rb $x0 $row_b_y $filter_bars $filter_bar_length] rb_vbias rb_raw
lassign [resistor_chain rls1 [expr {[at rb x2] + 0.8}] $row_b_y $shift_bars $shift_bar_length] \
    rls1_raw rls1_top

# M1 replica, three instances side by side under MC
fet mr1 sg13_lv_nmos [expr {[at rls1 x2] + 1.2}] $row_b_y $replica_width $short_length $replica_fingers up
fet mr2 sg13_lv_nmos [expr {[at mr1 x2] + 0.8}] $row_b_y $replica_width $short_length $replica_fingers up
fet mr3 sg13_lv_nmos [expr {[at mr2 x2] + 0.8}] $row_b_y $replica_width $short_length $replica_fingers up
fet mc sg13_lv_nmos [expr {[at mr2 cx] - [fet_width $mc_fingers $short_length] / 2}] \
    [expr {[at mr1 y2] + $row_gap}] $replica_width $short_length $mc_fingers up
if {[at mr3 x2] + 1.0 > [at mn2 x1] - 0.7} {
    error "the M1 replica runs into MN2"
}

# sink replica under MSFR, then RLS2 and RK, all under MP2
fet ms sg13_lv_nmos [expr {[at mn1 x2] + 1.4}] $row_b_y $sink_width $sink_length $sink_fingers up
fet msfr sg13_lv_nmos [expr {[at ms cx] - [fet_width $follower_fingers $short_length] / 2}] \
    [expr {[at ms y2] + $row_gap}] $follower_width $short_length $follower_fingers up
lassign [resistor_chain rls2 [expr {[at ms x2] + 1.2}] $row_b_y $shift_bars $shift_bar_length] \
    rls2_raw rls2_top
lassign [resistor_chain rk [expr {[at rls2 x2] + 0.8}] $row_b_y $filter_bars $filter_bar_length] \
    rk_raw rk_vsink
if {[at rk x2] > [at mp2 x2]} {
    error "RK reaches past MP2"
}

# bottom vss bus: sources of the lower row and every lower ring
strap 3 5 [expr {$x0 - 0.5}] 0 $width $bus_height
rect metal5 0 0 $x0 $bus_height
foreach name {mn0 mn1 mn2 mn3 mr1 mr2 mr3 ms rb rls1 rls2 rk} {
    ring_tie $name bottom
}

# taps between stacked devices, and their rings bridged to the lower ones
foreach {upper lower} {mn0c mn0 mn1c mn1 mn2c mn2 mn3c mn3 msfr ms} {
    rect metal3 [expr {[at $upper first] - 0.1}] [expr {[at $lower cy] + 0.2}] \
        [expr {[at $upper last] + 0.1}] [expr {[at $upper cy] - 0.2}]
    ring_bridge $upper $lower
}
rect metal3 [expr {[at mr1 first] - 0.1}] [expr {[at mr1 cy] + 0.2}] \
    [expr {[at mr3 last] + 0.1}] [expr {[at mc cy] - 0.2}]
ring_bridge mc mr1

# ibias: every mirror gate, MN0C's drain and the port
# Each self-cascode's riser runs down onto the top gate bar of its copy, and
# a Metal2 line between the rows joins the four risers.
set gap_y [expr {([at mn0 y2] + [at mn0c y1]) / 2}]
foreach upper {mn0c mn1c mn2c mn3c} lower {mn0 mn1 mn2 mn3} {
    set riser($upper) [gate_riser $upper right [expr {[at $lower cy] + [at $lower w] / 2 + 0.075}]]
}
set drop_x [expr {[at mn2 x1] - 0.5}]
rect metal2 [expr {$drop_x - 0.2}] [expr {$gap_y - 0.15}] [lindex $riser(mn1c) 1] [expr {$gap_y + 0.15}]
rect metal2 [expr {$drop_x - 0.2}] [expr {$ibias_y - 0.3}] [expr {$drop_x + 0.2}] [expr {$gap_y + 0.15}]
tap $drop_x $ibias_y 2 4
rect metal4 0 [expr {$ibias_y - $port_width / 2}] [expr {$drop_x + 0.3}] [expr {$ibias_y + $port_width / 2}]
lassign $riser(mn0c) rx1 rx2
rect metal3 [at mn0c last] [expr {[at mn0c cy] + 0.2}] [expr {$rx2 + 0.1}] [expr {[at mn0c y2] + 0.3}]
rect via2 [expr {$rx1 + 0.1}] [expr {[at mn0c cy] + 0.6}] [expr {$rx2 - 0.1}] [expr {[at mn0c y2] - 0.6}]

# pmos row: gate bars run through, MP0's drain ties to them, rings and
# sources go to the vdd bus
bar_link mp1 mp0
bar_link mp0 mp2
lassign [bar_core mp0 -1] bar_y1 bar_y2
foreach x [list [expr {[at mp0 first] + [at mp0 pitch] / 2}] [expr {[at mp0 last] - [at mp0 pitch] / 2}]] {
    rect via2 [expr {$x - 0.1}] $bar_y1 [expr {$x + 0.1}] $bar_y2
}
strap 3 5 [expr {[at mp1 x1] - 0.08}] $vdd_bus_y [expr {[at mp2 x2] + 0.08}] $top_y
rect metal5 [at mp2 x2] $vdd_bus_y $width $top_y
foreach name {mp1 mp0 mp2} {
    ring_tie $name top
}

# pgate: MN1C's drain straight up to MP0's drain
rect metal3 [expr {[at mp0 first] - 0.1}] [expr {[at mn1c cy] + 0.2}] [expr {[at mp0 last] + 0.1}] [expr {[at mp0 cy] - 0.2}]

# cas_top: MC's drain and RLS1 up to MP1's drain
rect metal3 [expr {[at mc first] - 0.1}] [expr {[at mc cy] + 0.2}] [expr {[at mc last] + 0.1}] [expr {[at mp1 cy] - 0.2}]
pad_riser $rls1_top [expr {[at mp1 cy] - 0.2}]

# sink_top: MSFR's drain and RLS2 up to MP2's drain
rect metal3 [expr {[at msfr first] - 0.1}] [expr {[at msfr cy] + 0.2}] [expr {[at msfr last] + 0.1}] [expr {[at mp2 cy] - 0.2}]
pad_riser $rls2_top [expr {[at mp2 cy] - 0.2}]

# vdd on the gates of MC and MSFR, from the rings of MP1 and MP2
ring_drop [gate_riser mc right "" [expr {[at mp1 y1] - 0.01}]] mp1
ring_drop [gate_riser msfr right "" [expr {[at mp2 y1] - 0.01}]] mp2

# vbias_raw: MN2C's drain, the replica gates, RLS1 and RB on track 1
bar_link mr1 mr2
bar_link mr2 mr3
lassign [gate_riser mr1 left "" $track_1] rx1 rx2
tap [expr {($rx1 + $rx2) / 2}] $track_1 2 4
foreach pad [list $rb_raw $rls1_raw] {
    pad_riser $pad [expr {$track_1 + 0.3}]
    tap [lindex $pad 0] $track_1 3 4
}
rect metal3 [expr {[at mn2c cx] - 0.3}] [expr {[at mn2c cy] + 0.2}] [expr {[at mn2c cx] + 0.3}] [expr {$track_1 + 0.3}]
tap [at mn2c cx] $track_1 3 4
track $track_1 [lindex $rb_raw 0] [at mn2c cx]

# vsink_raw: MN3C's drain, the sink replica gate, RLS2 and RK on track 1
lassign [gate_riser ms left "" $track_1] rx1 rx2
tap [expr {($rx1 + $rx2) / 2}] $track_1 2 4
foreach pad [list $rls2_raw $rk_raw] {
    pad_riser $pad [expr {$track_1 + 0.3}]
    tap [lindex $pad 0] $track_1 3 4
}
rect metal3 [expr {[at mn3c cx] - 0.3}] [expr {[at mn3c cy] + 0.2}] [expr {[at mn3c cx] + 0.3}] [expr {$track_1 + 0.3}]
tap [at mn3c cx] $track_1 3 4
track $track_1 [at mn3c cx] [lindex $rk_raw 0]

# vbias: RB to CB's top plate on a tap right of CB, then down and out to the
# left edge under CB
pad_riser $rb_vbias [expr {$track_1 + 0.3}]
tap [lindex $rb_vbias 0] $track_1 3 4
set tap_x1 [expr {$cb_x2 + 0.6}]
set tap_x2 [expr {$tap_x1 + $plate_tap_size}]
set tap_y2 [expr {$track_1 + 0.3}]
set tap_y1 [expr {$tap_y2 - $plate_tap_size}]
strap 4 5 $tap_x1 $tap_y1 $tap_x2 $tap_y2
top_strap $tap_x1 $tap_y1 $tap_x2 $tap_y2
rect metal6 [expr {$cb_x2 - 1.8}] $tap_y1 $tap_x2 $tap_y2
track $track_1 $tap_x2 [lindex $rb_vbias 0]
rect metal4 $tap_x1 [expr {$vbias_y - 0.3}] [expr {$tap_x1 + 0.6}] $tap_y1
track $vbias_y 0.3 $tap_x1

# vsink: RK on track 2 across the whole block to the left edge
pad_riser $rk_vsink [expr {$track_2 + 0.3}]
tap [lindex $rk_vsink 0] $track_2 3 4
track $track_2 0.3 [lindex $rk_vsink 0]

# decoupling row
# Each unit is a MIM with its RDB above it, between the plate and the top
# rail, so the RF loop from the vdd rail through the MIM and the RDB back to
# the vss rail closes at the top edge. The RDB's ring sits 0.24 um inside
# the rail. The generator draws each RDB terminal as a Metal2 strip from
# l/2 + 0.055 to l/2 + 0.425 um off the bar's centre line, and puts the ring
# w/2 + 0.56 um from the centre.
set mim_y [expr {$top_y + 0.7}]
set damp_y [expr {$mim_y + $decap_frame + 2.0}]
set rail_y [expr {$damp_y + 1.0}]
set height [expr {$rail_y + $rail_height}]
set strip_near [expr {$damp_length / 2 + 0.055}]
set pad_reach 1.6
set mim_gap [grid_snap [expr {($width - $column_width - 0.9 - 4 * $decap_frame) / 3}]]

for {set unit 1} {$unit <= 4} {incr unit} {
    set mim_x [expr {($unit - 1) * ($decap_frame + $mim_gap)}]
    lassign [device_place cdb$unit cap_cmim $mim_x $mim_y w $decap_side l $decap_side wmax 75 lmax 75] \
        fx1 fy1 fx2 fy2
    set centre [expr {($fx1 + $fx2) / 2}]
    lassign [device_place rdb$unit rppd [grid_snap [expr {$centre - $damp_width / 2 - 0.56}]] [expr {$damp_y - 1.24}] \
            w $damp_width l $damp_length bar 0 guard 1] rx1 ry1 rx2 ry2
    rppd_extblock rdb$unit
    set ::fet(rdb$unit) [dict create x1 $rx1 y1 $ry1 x2 $rx2 y2 $ry2]
    set centre [expr {($rx1 + $rx2) / 2}]
    ring_tie rdb$unit top
    set strip_x1 [expr {$centre - $damp_width / 2 + 0.07}]
    set strip_x2 [expr {$centre + $damp_width / 2 - 0.07}]

    # vss, up into the rail
    rect metal2 $strip_x1 [expr {$damp_y + $strip_near}] $strip_x2 [expr {$damp_y + $pad_reach}]
    rect via2 $strip_x1 [expr {$damp_y + $strip_near + 0.03}] $strip_x2 [expr {$damp_y + $pad_reach - 0.03}]
    rect metal3 $strip_x1 [expr {$damp_y + $strip_near}] $strip_x2 [expr {$rail_y + 0.5}]

    # damp node, down to the bottom plate
    rect metal2 $strip_x1 [expr {$damp_y - $pad_reach}] $strip_x2 [expr {$damp_y - $strip_near}]
    rect via2 $strip_x1 [expr {$damp_y - $pad_reach + 0.03}] $strip_x2 [expr {$damp_y - $strip_near - 0.03}]
    strap 3 5 $strip_x1 [expr {$fy2 - 1.0}] $strip_x2 [expr {$damp_y - $strip_near}]

    # top plate up to the vdd rail, over the RDB
    rect metal6 [expr {$fx1 + 0.8}] [expr {$fy2 - 1.0}] [expr {$fx2 - 0.8}] [expr {$rail_y + 1.0}]
}

# top rails, and the right column with vss on Metal3 and Metal4 over its
# whole height and vdd on Metal5 and TopMetal1 down to the pmos bus
strap 3 4 0 $rail_y $width $height
top_strap 0 $rail_y $width $height
strap 3 4 [expr {$width - $column_width}] 0 $width $height
top_strap [expr {$width - $column_width}] $vdd_bus_y $width $height

# ports
port_paint ibias 1 metal4 0 [expr {$ibias_y - $port_width / 2}] $port_width [expr {$ibias_y + $port_width / 2}]
port_paint vbias 2 metal4 0 [expr {$vbias_y - $port_width / 2}] $port_width [expr {$vbias_y + $port_width / 2}]
port_paint vsink 3 metal4 0 [expr {$track_2 - $port_width / 2}] $port_width [expr {$track_2 + $port_width / 2}]
port_paint vdd 4 metal6 0 $rail_y $width $height
port_paint vss 5 metal3 [expr {$x0 - 0.5}] 0 $width $bus_height
port_paint vss 5 metal4 0 $rail_y $width $height

puts "bias: [format %.2f $width] x [format %.2f $height] um"
cell_end bias
quit -noprompt
