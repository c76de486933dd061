# Chotune input_stage: M1 and M2 interleaved, the switched aux path, Mcas, Cdc, and CDI with RDI

source [file join [file dirname [info script]] common.tcl]

# sizes
set finger_width 2.5        ;# unit finger of every RF device
set gate_length 0.13
set m1_unit_fingers 16      ;# four units make M1's 64 fingers, 5 mA for 44 mS
set m2_unit_fingers 10      ;# two units make M2's 20 fingers, 1.45 mA when on
set dummy_fingers 2         ;# shorted to vss, LVS drops them
set ms1_fingers 60          ;# 6.2 ohm on at ss_hot
set mcas_fingers 80         ;# as the bias replica assumes
set cdc_side 57.7           ;# 5 pF DC block
set caux_side 7.0           ;# 0.08 pF, 3.5 GHz match null near 3.6 GHz on the extracted LNA; 6 to 9 um keep the channel S11 at or below -10 dB
set cdi_side 75.0           ;# 8.4 pF, the largest single MIM the deck allows
set rdi_width 67.0          ;# 3.0 ohm with the kit's end resistance, damps CDI against the vdd bond wire
set rdi_length 0.5          ;# the kit's shortest rppd
set bar_length 15.0         ;# 45 um in three bars keeps the bank, and Cdc above it, low
set rl1_bars 3              ;# 23 kohm each for RL1, Rh1 and Rs1
set rh1_bars 3
set rs1_bars 3
set rg_bars 6               ;# 47 kohm bias feed
set bus_height 2.0          ;# source and drain straps on Metal3 to Metal5

# interleaved row, then Mcas on the same ring and cas strap
set row [list dummy m1 m2 m1 m1 m2 m1 dummy]
set unit_fingers [dict create dummy $dummy_fingers m1 $m1_unit_fingers m2 $m2_unit_fingers]

# Resistor chains left to right, each with the side of its first link.
# The routing below relies on where each chain ends (RL1's vss, Rh1's
# en_mid_b and Rs1's ms1_g at the bottom, the other ends at the top), so a
# new bar count must keep its parity.
set resistors [list RL1 $rl1_bars top Rh1 $rh1_bars bottom Rs1 $rs1_bars bottom Rg $rg_bars bottom]

set pitch [expr {$gate_length + 0.38}]
set half_width [expr {$finger_width / 2.0}]



# TopVia1 cuts sit 0.1 um inside the via5 area and need 0.42 um of
# TopMetal1 around them, so TopMetal1 reaches 0.32 um past the area.
proc top_via {x1 y1 x2 y2} {
    rect metal6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]
    rect via5 $x1 $y1 $x2 $y2
}

# Via2 and a Metal3 finger from every stripe to its strap, even stripes
# up and odd stripes down. Fingers rather than a sheet keep the straps off
# the gate bars. Odd stripes get 0.11 um more Metal2 at the bottom so that
# their via2 takes three cuts, because the source vias set most of M1's
# degeneration.
proc stripe_fingers {x1 x2 cy fingers} {
    set cx [expr {($x1 + $x2) / 2}]
    set outer_end [expr {$::half_width - 0.28}]
    set strap_edge [expr {$::half_width + 0.59}]
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set x [expr {$cx + ($stripe - $fingers / 2.0) * $::pitch}]
        if {$stripe % 2 == 0} {
            rect metal3 [expr {$x - 0.18}] [expr {$cy + 0.27}] [expr {$x + 0.18}] [expr {$cy + $strap_edge}]
            rect via2 [expr {$x - 0.1}] [expr {$cy + 0.27}] [expr {$x + 0.1}] [expr {$cy + $outer_end}]
        } else {
            rect metal2 [expr {$x - 0.1}] [expr {$cy - $outer_end - 0.11}] [expr {$x + 0.1}] [expr {$cy - $outer_end}]
            rect metal3 [expr {$x - 0.18}] [expr {$cy - $strap_edge}] [expr {$x + 0.18}] [expr {$cy - 0.01}]
            rect via2 [expr {$x - 0.1}] [expr {$cy - $outer_end - 0.06}] [expr {$x + 0.1}] [expr {$cy - 0.01}]
        }
    }
}

# Metal2 band over a gate bar and its via bumps, leaving no notch
proc gate_band {x1 x2 cy side} {
    set inner [expr {$cy + $side * ($::half_width + 0.075)}]
    set outer [expr {$cy + $side * ($::half_width + 0.365)}]
    rect metal2 $x1 [expr {min($inner, $outer)}] $x2 [expr {max($inner, $outer)}]
}

proc bar_x {bar} {
    lindex $::bottom($bar) 0
}

proc nmos {name fingers x y {source_vias +50}} {
    device_place $name sg13_lv_nmos $x $y \
        w $::finger_width l $::gate_length nf $fingers \
        guard 1 conn_gates 1 topc 1 botc 1 viadrn -50 viasrc $source_vias
}

cell_begin input_stage

# Vertical plan: MS1 at the bottom, the row above it, the MIMs on top.
# Every strap starts on the centre line of its device's ring.
set ms1_frame_y $bus_height
set ms1_y [expr {$ms1_frame_y + 1.84}]
set aux_strap_y1 [expr {$ms1_frame_y + 3.68}]
set aux_strap_y2 [expr {$aux_strap_y1 + $bus_height}]
set low_strap_y1 [expr {$aux_strap_y2 + 0.6}]
set low_strap_y2 [expr {$low_strap_y1 + $bus_height}]
set row_frame_y $low_strap_y2
set row_y [expr {$row_frame_y + 1.84}]
set cas_strap_y1 [expr {$row_frame_y + 3.68}]
set cas_strap_y2 [expr {$cas_strap_y1 + $bus_height}]

# resistor bank
set bar_count 0
foreach {name count first_side} $resistors {
    set first($name) $bar_count
    set last($name) [expr {$bar_count + $count - 1}]
    incr bar_count $count
}
lassign [rppd_bank rbank 0.46 0.46 0.5 $bar_length $bar_count] \
    bank_x1 bank_y1 bank_x2 bank_y2
foreach {name count first_side} $resistors {
    set side $first_side
    for {set link 0} {$link < $count - 1} {incr link} {
        set bar [expr {$first($name) + $link}]
        if {$side eq "top"} {
            pad_link $top($bar) $top([expr {$bar + 1}])
            set side bottom
        } else {
            pad_link $bottom($bar) $bottom([expr {$bar + 1}])
            set side top
        }
    }
}
set top_pad_y [lindex $top(0) 1]
set bottom_pad_y [lindex $bottom(0) 1]

# Caux beside the bank, high enough for ms1_g to pass below it
lassign [device_place caux cap_cmim [expr {$bank_x2 + 0.8}] $bus_height \
        w $caux_side l $caux_side wmax 80 lmax 80] \
    caux_x1 caux_y1 caux_x2 caux_y2

# Cdc on lg_b, above Caux and the bank, nothing beneath it. Over a small
# Caux its height is set by the Rg link instead, which must keep TopMetal1
# space from Cdc's top plate.
set cdc_y [expr {max($caux_y2 + 0.7, $bank_y2 + 0.85, $top_pad_y + 2.0)}]
lassign [device_place cdc cap_cmim 0 $cdc_y w $cdc_side l $cdc_side wmax 80 lmax 80] \
    cdc_x1 cdc_y1 cdc_x2 cdc_y2

# g1 riser from Caux's top plate into Cdc's. The Rg link and the g1 stack
# join it at fixed heights, so it starts at Caux's left frame edge and no
# higher than the Rg link. That leaves no TopMetal1 notch (TM1.b) and no
# TopMetal1 edge just outside Caux's MIM (MIM.e) at any Caux side.
set riser_y1 [expr {min($caux_y2 - 1.6, $top_pad_y - 0.82)}]
rect metal6 $caux_x1 $riser_y1 [expr {$caux_x2 - 0.8}] [expr {$cdc_y1 + 1.6}]

# the row
set g1_stack_x1 [expr {$caux_x2 + 0.5}]
set g1_stack_x2 [expr {$g1_stack_x1 + 2.2}]
set x [expr {$g1_stack_x2 + 0.6}]
set index 0
set units {}
foreach kind $row {
    set fingers [dict get $unit_fingers $kind]
    set name ${kind}_$index
    set source_vias [expr {$kind eq "m1" ? 100 : "+50"}]    ;# via1 along all of M1's sources
    lassign [nmos $name $fingers $x $row_frame_y $source_vias] unit_x1 unit_y1 unit_x2 unit_y2
    lappend units [list $kind $fingers $unit_x1 $unit_x2]
    set x $unit_x2
    incr index
}
lassign [nmos mcas $mcas_fingers $x $row_frame_y] mcas_x1 mcas_y1 mcas_x2 mcas_y2

set row_x1 [lindex $units 0 2]
set gate_left [lindex $units 1 2]
set gate_right [lindex $units end 2]

# MS1 under the middle of the row, below the two M2 units
set middle_x [expr {([lindex $units 2 2] + [lindex $units 5 3]) / 2}]
set ms1_width [expr {$ms1_fingers * $pitch + 1.02}]
lassign [nmos ms1 $ms1_fingers [expr {$middle_x - $ms1_width / 2}] $ms1_frame_y] \
    ms1_x1 ms1_y1 ms1_x2 ms1_y2

# dummies: gates, sources and drains on the ring
foreach unit $units {
    lassign $unit kind fingers x1 x2
    if {$kind ne "dummy"} continue
    set cx [expr {($x1 + $x2) / 2}]
    foreach side {1 -1} {
        set bar [expr {$row_y + $side * ($half_width + 0.2)}]
        set ring [expr {$row_y + $side * 1.84}]
        rect metal1 [expr {$cx - 0.3}] [expr {min($bar, $ring)}] [expr {$cx + 0.3}] [expr {max($bar, $ring)}]
    }
    rect metal1 $x1 [expr {$row_y - 0.3}] [expr {$x1 + 0.45}] [expr {$row_y + 0.3}]
    rect metal1 [expr {$x2 - 0.45}] [expr {$row_y - 0.3}] $x2 [expr {$row_y + 0.3}]
    rect metal2 [expr {$x1 + 0.41}] [expr {$row_y - 0.1}] [expr {$x2 - 0.41}] [expr {$row_y + 0.1}]
}

# Source straps of the row: src under the M1 units, aux_s under the M2
# units. Each ends 0.35 um short of a unit boundary, so that units of
# one net keep one strap.
set segments {}
foreach unit $units {
    lassign $unit kind fingers x1 x2
    if {$kind eq "dummy"} continue
    set net [expr {$kind eq "m1" ? "src" : "aux_s"}]
    if {[llength $segments] > 0 && [lindex $segments end 0] eq $net} {
        lset segments end 2 $x2
    } else {
        lappend segments [list $net $x1 $x2]
    }
    stripe_fingers $x1 $x2 $row_y $fingers
}
foreach segment $segments {
    lassign $segment net x1 x2
    set x1 [expr {$x1 + 0.35}]
    set x2 [expr {$x2 - 0.35}]
    strap 3 5 $x1 $low_strap_y1 $x2 $low_strap_y2
    if {$net eq "src"} {
        top_via [expr {$x1 + 0.1}] [expr {$low_strap_y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$low_strap_y2 - 0.1}]
    } else {
        rect metal3 $x1 $aux_strap_y2 $x2 $low_strap_y1
        rect metal4 $x1 $aux_strap_y2 $x2 $low_strap_y1
    }
}

# The right edge leaves room for the vdd stack. A small Caux
# moves the row left, and then the edge is set by CDI, which must keep
# 2 um clear of Cdc because their bottom plates are cdi and lg_b.
set cdi_frame [expr {$cdi_side + 1.2}]
set cell_x2 [expr {max($mcas_x2 + 3.6, $cdc_x2 + 2.0 + $cdi_frame)}]

# cas strap over the row and Mcas, Mcas's tank strap below it
set cas_x1 [expr {$gate_left + 0.33}]
strap 3 5 $cas_x1 $cas_strap_y1 [expr {$mcas_x2 + 0.08}] $cas_strap_y2
stripe_fingers $mcas_x1 $mcas_x2 $row_y $mcas_fingers
strap 3 5 [expr {$mcas_x1 + 0.35}] $low_strap_y1 $cell_x2 $low_strap_y2

# src on TopMetal1: a bar over the M1 straps and the lower half of the
# row, drops on both sides of MS1, and a link over MS1's src strap along
# the bottom edge. MS1's aux_s strap stays clear of it.
set src_x1 [expr {[lindex $segments 0 1] + 0.35 - 0.22}]
set src_x2 [expr {[lindex $segments end 2] - 0.35 + 0.22}]
set left_drop_x2 [expr {$ms1_x1 - 0.5}]
set right_drop_x1 [expr {$ms1_x2 + 1.0}]
rect metal6 $src_x1 [expr {$low_strap_y1 - 0.22}] $src_x2 [expr {$row_y - 0.4}]
rect metal6 $src_x1 0 $left_drop_x2 $low_strap_y2
rect metal6 $right_drop_x1 0 $src_x2 $low_strap_y2
rect metal6 $src_x1 0 $src_x2 [expr {$bus_height + 0.22}]

# MS1: aux_s strap above, src strap below and along the bottom link
stripe_fingers $ms1_x1 $ms1_x2 $ms1_y $ms1_fingers
strap 3 4 [expr {$ms1_x1 - 0.08}] $aux_strap_y1 [expr {$ms1_x2 + 0.08}] $aux_strap_y2
strap 3 5 [expr {$ms1_x1 - 0.08}] 0 $src_x2 $bus_height
top_via [expr {$ms1_x1 + 0.3}] 0.45 [expr {$src_x2 - 0.32}] [expr {$bus_height - 0.1}]

# g1: gate bands along both ends of the row, joined by risers on the
# ring sides next to the dummies
foreach side {1 -1} {
    gate_band [expr {$gate_left - 0.1}] [expr {$gate_right + 0.1}] $row_y $side
}
foreach riser_x [list $gate_left $gate_right] {
    rect metal2 [expr {$riser_x - 0.1}] [expr {$row_y - $half_width - 0.365}] \
        [expr {$riser_x + 0.1}] [expr {$row_y + $half_width + 0.365}]
}
rect via2 [expr {$gate_left - 0.1}] [expr {$row_y - 0.15}] [expr {$gate_left + 0.1}] [expr {$row_y + 0.15}]
rect metal3 $g1_stack_x1 [expr {$row_y - 0.3}] [expr {$gate_left + 0.1}] [expr {$row_y + 0.3}]

# g1 stack up to TopMetal1, which joins the top plates of Caux and Cdc
set g1_stack_y1 [expr {$row_y - 0.8}]
set g1_stack_y2 [expr {$row_y + 1.4}]
strap 3 5 $g1_stack_x1 $g1_stack_y1 $g1_stack_x2 $g1_stack_y2
top_via [expr {$g1_stack_x1 + 0.32}] [expr {$g1_stack_y1 + 0.32}] \
    [expr {$g1_stack_x2 - 0.32}] [expr {$g1_stack_y2 - 0.32}]
rect metal6 [expr {$caux_x2 - 1.6}] $g1_stack_y1 $g1_stack_x2 $g1_stack_y2

# Rg to g1 at the top of its last bar, on TopMetal1 to Caux's riser
set rg_x [bar_x $last(Rg)]
rect via2 [expr {$rg_x - 0.1}] [expr {$top_pad_y - 0.15}] [expr {$rg_x + 0.1}] [expr {$top_pad_y + 0.15}]
strap 3 5 [expr {$rg_x - 0.5}] [expr {$top_pad_y - 0.5}] [expr {$rg_x + 0.5}] [expr {$top_pad_y + 0.5}]
top_via [expr {$rg_x - 0.5}] [expr {$top_pad_y - 0.5}] [expr {$rg_x + 0.5}] [expr {$top_pad_y + 0.5}]
rect metal6 $rg_x [expr {$top_pad_y - 0.82}] [expr {$caux_x1 + 2}] [expr {$top_pad_y + 0.82}]

# aux_s: RL1 and Rh1 join at the top and drop to a Metal5 tab of Caux's
# bottom plate, and Caux's plate reaches MS1's strap on Metal4. The tab
# stays below the Rg strap and comes down with the top of a small Caux.
set rl1_x [bar_x $last(RL1)]
set rh1_x [bar_x $first(Rh1)]
pad_link $top($last(RL1)) $top($first(Rh1))
rect via2 [expr {$rl1_x - 0.1}] [expr {$top_pad_y - 0.15}] [expr {$rh1_x + 0.1}] [expr {$top_pad_y + 0.15}]
strap 3 5 [expr {$rl1_x - 0.18}] [expr {$top_pad_y - 0.25}] [expr {$rh1_x + 0.18}] [expr {$top_pad_y + 0.25}]
set tab_y2 [expr {min($top_pad_y - 1.5, $caux_y2 - 1.0)}]
set tab_y1 [expr {$tab_y2 - 2.0}]
rect metal5 [expr {$rl1_x - 0.18}] $tab_y1 [expr {$rh1_x + 0.18}] [expr {$top_pad_y + 0.25}]
rect metal5 [expr {$rl1_x - 0.18}] $tab_y1 [expr {$caux_x1 + 1}] $tab_y2
strap 4 5 [expr {$caux_x2 - 0.55}] $aux_strap_y1 [expr {$caux_x2 + 0.5}] $aux_strap_y2
rect metal4 $caux_x2 $aux_strap_y1 $ms1_x1 $aux_strap_y2

# Rs1 to MS1's gate: Metal3 along the bottom, a riser on MS1's left side
set ms1_gate_x [bar_x $last(Rs1)]
set ms1_drop_x [expr {$ms1_x1 - 1.0}]
rect via2 [expr {$ms1_gate_x - 0.1}] [expr {$bottom_pad_y - 0.15}] [expr {$ms1_gate_x + 0.1}] [expr {$bottom_pad_y + 0.15}]
rect metal3 [expr {$ms1_gate_x - 0.18}] [expr {$bottom_pad_y - 0.25}] [expr {$ms1_drop_x + 0.18}] [expr {$bottom_pad_y + 0.25}]
rect via2 [expr {$ms1_drop_x - 0.1}] [expr {$bottom_pad_y - 0.15}] [expr {$ms1_drop_x + 0.1}] [expr {$bottom_pad_y + 0.15}]
rect metal2 [expr {$ms1_drop_x - 0.18}] [expr {$bottom_pad_y - 0.25}] [expr {$ms1_x1 + 0.17}] [expr {$bottom_pad_y + 0.25}]
set first_stripe [expr {$ms1_x1 + 0.51}]
foreach side {1 -1} {
    set inner [expr {$ms1_y + $side * ($half_width + 0.12)}]
    set outer [expr {$ms1_y + $side * ($half_width + 0.32)}]
    rect metal2 [expr {$ms1_x1 - 0.08}] [expr {min($inner, $outer)}] $first_stripe [expr {max($inner, $outer)}]
}
rect metal2 [expr {$ms1_x1 - 0.08}] [expr {$bottom_pad_y - 0.25}] [expr {$ms1_x1 + 0.17}] [expr {$ms1_y + $half_width + 0.32}]

# Mcas's gate to vdd on the right, up to CDI's top plate
set vdd_x [expr {$mcas_x2 + 1.3}]
set last_stripe [expr {$mcas_x2 - 0.51}]
foreach side {1 -1} {
    set inner [expr {$row_y + $side * ($half_width + 0.12)}]
    set outer [expr {$row_y + $side * ($half_width + 0.32)}]
    rect metal2 $last_stripe [expr {min($inner, $outer)}] [expr {$vdd_x + 0.2}] [expr {max($inner, $outer)}]
}
rect metal2 [expr {$vdd_x - 0.2}] [expr {$row_y - $half_width - 0.32}] [expr {$vdd_x + 0.2}] [expr {$row_y + $half_width + 0.32}]
set vdd_y1 [expr {$low_strap_y2 + 0.6}]
set vdd_y2 [expr {$row_y + $half_width + 0.32}]
rect via2 [expr {$vdd_x - 0.1}] $vdd_y1 [expr {$vdd_x + 0.1}] $vdd_y2
strap 3 5 [expr {$vdd_x - 0.5}] $vdd_y1 [expr {$vdd_x + 0.5}] $vdd_y2

# CDI over the right part of the row, bottom plate on cdi
lassign [device_place cdi cap_cmim [expr {$cell_x2 - $cdi_frame}] [expr {$cas_strap_y2 + 0.7}] \
        w $cdi_side l $cdi_side wmax 80 lmax 80] \
    cdi_x1 cdi_y1 cdi_x2 cdi_y2
top_via [expr {$vdd_x - 0.5}] $vdd_y1 [expr {$vdd_x + 0.5}] $vdd_y2
rect metal6 [expr {$vdd_x - 0.82}] $vdd_y1 [expr {$vdd_x + 0.82}] [expr {$cdi_y1 + 3}]

# RDI under the middle of CDI. The cdi head rises into CDI's bottom plate
# along its whole length, because Metal1 along a 67 um head adds several
# ohm. That Metal5 is part of a wide plate, so it keeps 0.6 um from the
# cas strap (M5.f). The vss head is filled down to RDI's ring, and bridges
# under 1 um wide join that ring to the row's, because a wider Metal1 on
# the ring needs 0.22 um from the gate bars (M1.e).
set rdi_y [expr {$cas_strap_y2 - 0.9}]
lassign [device_place rdi rppd [expr {$cdi_x1 + ($cdi_frame - $rdi_width) / 2}] $rdi_y \
        w $rdi_width l $rdi_length bar 0 guard 1] \
    rdi_x1 rdi_y1 rdi_x2 rdi_y2
rppd_extblock rdi
set head_x1 [expr {$rdi_x1 + 0.63}]
set head_x2 [expr {$rdi_x2 - 0.63}]
set vss_head_y [lindex [label_at rdi R2] 1]
set cdi_head_y [lindex [label_at rdi R1] 1]
rect metal1 [expr {$rdi_x1 + 0.58}] $rdi_y1 [expr {$rdi_x2 - 0.58}] [expr {$vss_head_y + 0.18}]
set bridge_x2 [expr {min($rdi_x2, $mcas_x2) - 0.5}]
for {set x [expr {$rdi_x1 + 0.5}]} {$x + 0.8 <= $bridge_x2} {set x [expr {$x + 4.0}]} {
    rect metal1 $x $cas_strap_y1 [expr {$x + 0.8}] $rdi_y1
}
rect via2 [expr {$head_x1 + 0.1}] [expr {$cdi_head_y - 0.1}] [expr {$head_x2 - 0.1}] [expr {$cdi_head_y + 0.1}]
strap 3 5 $head_x1 [expr {$cdi_head_y - 0.25}] $head_x2 [expr {$cdi_head_y + 0.25}]
rect metal5 $head_x1 [expr {$cdi_head_y - 0.25}] $head_x2 [expr {$cdi_y1 + 1}]

# vss ties between the rings: bank to the row, MS1 to the row
rect metal1 $bank_x2 [expr {$row_y - 0.9}] $row_x1 [expr {$row_y - 0.5}]
rect metal1 [expr {$ms1_x1 - 0.3}] $ms1_y2 [expr {$ms1_x1 + 0.08}] $row_frame_y

# bank ends: RL1 to the ring, the enables and vbias to the bottom edge
set x [bar_x $first(RL1)]
rect metal1 [expr {$x - 0.23}] [expr {$bank_y1 - 0.08}] [expr {$x + 0.23}] $bottom_pad_y
set en_mid_x [bar_x $first(Rs1)]
set vbias_x [bar_x $first(Rg)]
rect via2 [expr {$en_mid_x - 0.1}] [expr {$top_pad_y - 0.15}] [expr {$en_mid_x + 0.1}] [expr {$top_pad_y + 0.15}]
rect metal3 [expr {$en_mid_x - 0.2}] 0 [expr {$en_mid_x + 0.2}] [expr {$top_pad_y + 0.25}]
rect via2 [expr {$vbias_x - 0.1}] [expr {$top_pad_y - 0.15}] [expr {$vbias_x + 0.1}] [expr {$top_pad_y + 0.15}]
rect metal3 [expr {$vbias_x - 0.2}] [expr {$top_pad_y - 0.25}] [expr {$vbias_x + 0.2}] [expr {$top_pad_y + 0.25}]
rect via3 [expr {$vbias_x - 0.1}] [expr {$top_pad_y - 0.15}] [expr {$vbias_x + 0.1}] [expr {$top_pad_y + 0.15}]
rect metal4 [expr {$vbias_x - 0.2}] 0 [expr {$vbias_x + 0.2}] [expr {$top_pad_y + 0.25}]

# ports
set cell_y2 $cdi_y2
port_paint lg_b 1 metal5 0 [expr {$cdc_y1 + 10}] 2 [expr {$cdc_y2 - 10}]
port_paint src 2 metal6 $src_x1 0 $src_x2 $bus_height
port_paint tank 3 metal5 [expr {$cell_x2 - 2}] $low_strap_y1 $cell_x2 $low_strap_y2
port_paint vbias 4 metal4 [expr {$vbias_x - 0.2}] 0 [expr {$vbias_x + 0.2}] 1
port_paint en_mid 5 metal3 [expr {$en_mid_x - 0.2}] 0 [expr {$en_mid_x + 0.2}] 1
set x [bar_x $last(Rh1)]
port_paint en_mid_b 6 metal2 [expr {$x - 0.18}] 0 [expr {$x + 0.18}] [expr {$bottom_pad_y + 0.25}]
port_paint vdd 7 metal6 [expr {$cdi_x1 + 20}] [expr {$cell_y2 - 2}] [expr {$cdi_x2 - 20}] $cell_y2

# vss on the bank's ring corner
rect metal1 [expr {$bank_x1 - 0.15}] 0 [expr {$bank_x1 + 2}] [expr {$bank_y1 + 0.16}]
rect via1 [expr {$bank_x1 - 0.05}] 0.1 [expr {$bank_x1 + 1.9}] [expr {$bank_y1 + 0.06}]
rect metal2 [expr {$bank_x1 - 0.15}] 0 [expr {$bank_x1 + 2}] [expr {$bank_y1 + 0.16}]
rect via2 [expr {$bank_x1 - 0.05}] 0.1 [expr {$bank_x1 + 1.9}] [expr {$bank_y1 + 0.06}]
port_paint vss 8 metal3 [expr {$bank_x1 - 0.15}] 0 [expr {$bank_x1 + 2}] [expr {$bank_y1 + 0.16}]

cell_end input_stage
quit -noprompt
