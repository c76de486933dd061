# Chotune gate_switch: C1 and MS2 across Lg, MS6 across Lgb, with the gate and hold resistors

source [file join [file dirname [info script]] common.tcl]

# sizes
set c1_side 18.5            ;# 0.51 pF across Lg with MS2 on
set ms2_fingers 52          ;# 130 um in all, 7.0 ohm on at ss_hot
set ms6_fingers 32          ;# 80 um in all, 11.3 ohm on at ss_hot
set finger_width 2.5
set gate_length 0.13
set bar_length 22.5         ;# the resistor bank then stands no taller than C1
set rs2_bars 2              ;# 23 kohm, so the off gate floats at RF
set rh2_bars 2              ;# with Rl2 holds the off switch node at vdd/2
set rl2_bars 2
set rdc_bars 4              ;# 47 kohm holds lg_b at 0 V
set rs6_bars 2              ;# 23 kohm, as Rs2
set bus_height 2.0          ;# source and drain buses on Metal3 to Metal5, tens of mohm
set ms6_gap 0.8             ;# C1's bottom plate to MS6's source bus

# Every resistor is a chain of bars linked top first, so an even count puts
# both of its ends on the bottom row.
set resistors [list Rs2 $rs2_bars Rh2 $rh2_bars Rl2 $rl2_bars Rdc $rdc_bars Rs6 $rs6_bars]

# The generator draws the switches' stripes at a pitch of l + 0.38 um. With
# viadrn -50 and viasrc +50 a drain stripe has its Metal2 on the upper half
# and a source stripe on the lower half, with via1 ending w/2 - 0.28 um from
# the centre line.
set stripe_pitch [expr {$gate_length + 0.38}]
set via1_end [expr {$finger_width / 2 - 0.28}]



proc bar_x {bar} {
    lindex $::bottom($bar) 0
}

# An RF switch with its source bus from y up and its drain bus on top.
# topc and botc contact every finger at both ends, and conn_gates joins the
# contacts of each end in a Metal1 and Metal2 bar, both run out to the ring
# on the right. The ring's centre line is placed 0.24 um inside each bus.
# Drains (even stripes) rise to the drain bus and sources (odd) fall to the
# source bus. Each bus reaches over its own half of the device on Metal3
# alone and takes vias there on its own stripes only, so drain and source
# face each other across one 0.4 um gap at the centre line. Interleaved
# fingers on upper metal would put tens of fF across the off switch.
proc rf_switch {name fingers x y} {
    global finger_width gate_length bus_height stripe_pitch via1_end
    lassign [device_place $name sg13_lv_nmos $x [expr {$y + $bus_height - 0.24}] \
            w $finger_width l $gate_length nf $fingers \
            guard 1 conn_gates 1 topc 1 botc 1 viadrn -50 viasrc +50] \
        x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    set bus_x1 [expr {$x1 - 0.08}]
    set bus_x2 [expr {$x2 + 0.08}]
    set drain_y [expr {$y2 - 0.24}]

    strap 3 5 $bus_x1 $y $bus_x2 [expr {$y + $bus_height}]
    strap 3 5 $bus_x1 $drain_y $bus_x2 [expr {$drain_y + $bus_height}]
    rect metal3 $bus_x1 [expr {$y + $bus_height}] $bus_x2 [expr {$cy - 0.2}]
    rect metal3 $bus_x1 [expr {$cy + 0.2}] $bus_x2 $drain_y
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set sx [expr {$cx + ($stripe - $fingers / 2.0) * $stripe_pitch}]
        set side [expr {$stripe % 2 == 0 ? 1 : -1}]
        set inner [expr {$cy + $side * 0.27}]
        set outer [expr {$cy + $side * $via1_end}]
        rect via2 [expr {$sx - 0.1}] [expr {min($inner, $outer)}] [expr {$sx + 0.1}] [expr {max($inner, $outer)}]
    }

    set last_stripe [expr {$cx + $fingers / 2.0 * $stripe_pitch}]
    foreach side {1 -1} {
        set inner [expr {$cy + $side * ($finger_width / 2 + 0.12)}]
        set outer [expr {$cy + $side * ($finger_width / 2 + 0.32)}]
        rect metal2 $last_stripe [expr {min($inner, $outer)}] $bus_x2 [expr {max($inner, $outer)}]
    }
    list $x1 $y1 $x2 $y2 $cx $cy $bus_x1 $bus_x2 $drain_y
}

cell_begin gate_switch

# MS2
lassign [rf_switch ms2 $ms2_fingers 0.46 0] \
    mos_x1 mos_y1 mos_x2 mos_y2 mos_x mos_y bus_x1 bus_x2 drain_bus_y

# C1, bottom plate on the drain bus
set cap_x1 [expr {$mos_x - $c1_side / 2 - 0.6}]
lassign [device_place c1 cap_cmim $cap_x1 [expr {$drain_bus_y + $bus_height - 1.0}] \
        w $c1_side l $c1_side wmax 75 lmax 75] \
    cap_x1 cap_y1 cap_x2 cap_y2
set cap_y [expr {($cap_y1 + $cap_y2) / 2}]

# resistor bank
set bar_count 0
foreach {name count} $resistors {
    set first($name) $bar_count
    set last($name) [expr {$bar_count + $count - 1}]
    incr bar_count $count
}
lassign [rppd_bank rbank [expr {$mos_x2 + 0.92}] 0.46 0.5 $bar_length $bar_count] \
    bank_x1 bank_y1 bank_x2 bank_y2
foreach {name count} $resistors {
    for {set link 0} {$link < $count - 1} {incr link} {
        set bar [expr {$first($name) + $link}]
        if {$link % 2 == 0} {
            pad_link $top($bar) $top([expr {$bar + 1}])
        } else {
            pad_link $bottom($bar) $bottom([expr {$bar + 1}])
        }
    }
}
set pad_y [lindex $bottom(0) 1]

# MS6 above C1 and the bank, its ring's right side on the bank's
set ms6_width [expr {$ms6_fingers * $stripe_pitch + 1.02}]
set ms6_bus_y [expr {max($cap_y2, $bank_y2) + $ms6_gap}]
lassign [rf_switch ms6 $ms6_fingers [expr {$bank_x2 - $ms6_width}] $ms6_bus_y] \
    ms6_x1 ms6_y1 ms6_x2 ms6_y2 ms6_x ms6_y ms6_bus_x1 ms6_bus_x2 ms6_drain_y

# gate bars, MS2's taken to Rs2
set gate_x [expr {$mos_x2 - 0.17}]
rect metal2 $gate_x [expr {$pad_y - 0.25}] $bus_x2 [expr {$mos_y + $finger_width / 2 + 0.32}]
rect metal2 $gate_x [expr {$pad_y - 0.25}] [expr {[bar_x $first(Rs2)] + 0.18}] [expr {$pad_y + 0.25}]

# MS6's come down over the bank's right ring to Rs6
set ms6_gate_x [expr {$ms6_x2 - 0.17}]
rect metal2 $ms6_gate_x [expr {$pad_y - 0.25}] $ms6_bus_x2 [expr {$ms6_y + $finger_width / 2 + 0.32}]
rect metal2 [expr {[bar_x $last(Rs6)] - 0.18}] [expr {$pad_y - 0.25}] $ms6_bus_x2 [expr {$pad_y + 0.25}]

# switch node, Rh2 and Rl2 to the drain bus
set riser_x [expr {([bar_x $last(Rh2)] + [bar_x $first(Rl2)]) / 2}]
set sw_y [expr {$drain_bus_y + $bus_height / 2}]
pad_link $bottom($last(Rh2)) $bottom($first(Rl2))
rect metal2 [expr {$riser_x - 0.18}] $pad_y [expr {$riser_x + 0.18}] [expr {$sw_y + 0.2}]
rect metal3 $bus_x2 [expr {$sw_y - 0.2}] [expr {$riser_x + 0.18}] [expr {$sw_y + 0.2}]
rect via2 [expr {$riser_x - 0.1}] [expr {$sw_y - 0.1}] [expr {$riser_x + 0.1}] [expr {$sw_y + 0.1}]

# lg_b from the source bus along the bottom edge, taking Rdc's first bar,
# and up over Rdc's own bars to MS6's source bus. The riser stays on
# Rdc, which carries lg_b already.
set rdc_x [bar_x $first(Rdc)]
set lg_b_x1 [expr {$rdc_x - 0.3}]
set lg_b_x2 [expr {[bar_x $last(Rdc)] + 0.3}]
set lg_b_y2 [expr {$ms6_bus_y + $bus_height}]
rect via2 [expr {$rdc_x - 0.1}] [expr {$pad_y - 0.1}] [expr {$rdc_x + 0.1}] [expr {$pad_y + 0.1}]
strap 3 5 $bus_x2 0 $lg_b_x2 $bus_height
top_strap $bus_x2 0 $lg_b_x2 $bus_height
strap 3 5 $lg_b_x1 0 $lg_b_x2 $lg_b_y2
top_strap $lg_b_x1 0 $lg_b_x2 $lg_b_y2

# lg_m, MS6's drain bus out to the port, and a sheet in the free corner
# above C1 that keeps the strap to MS6 in a few squares. The port's own
# patch has no vias, because Magic clips a label over a via array.
set lg_m_y2 [expr {$ms6_drain_y + $bus_height}]
strap 3 5 2.0 $ms6_bus_y [expr {$ms6_bus_x1 - 0.6}] $lg_m_y2
strap 3 5 2.0 $ms6_drain_y $ms6_bus_x1 $lg_m_y2
top_strap 2.0 $ms6_drain_y $ms6_bus_x2 $lg_m_y2

# vss, grounded ends of Rl2 and Rdc and the three rings. MS6's ring
# reaches the bank's through one bridge under 1 um wide, because a wider
# Metal1 on the ring would need 0.22 um from the gate bar (M1.e).
foreach bar [list $last(Rl2) $last(Rdc)] {
    set x [bar_x $bar]
    rect metal1 [expr {$x - 0.23}] [expr {$bank_y1 - 0.08}] [expr {$x + 0.23}] $pad_y
}
rect metal1 [expr {$mos_x2 - 0.08}] [expr {$mos_y - 0.4}] [expr {$bank_x1 + 0.08}] [expr {$mos_y + 0.4}]
rect metal1 [expr {$bank_x1 + 0.5}] $bank_y2 [expr {$bank_x1 + 1.3}] $ms6_y1

# ports
port_paint rf_in 1 metal6 0 [expr {$cap_y - $c1_side / 4}] [expr {$cap_x1 + 1.8}] [expr {$cap_y + $c1_side / 4}]
port_paint lg_b 2 metal5 $bus_x1 0 $bus_x2 $bus_height
foreach name {en_low en_low_b} bar [list $last(Rs2) $first(Rh2)] index {3 4} {
    set x [bar_x $bar]
    port_paint $name $index metal2 [expr {$x - 0.18}] 0 [expr {$x + 0.18}] [expr {$pad_y + 0.25}]
}
set x [bar_x $first(Rs6)]
port_paint en_mid_b 5 metal2 [expr {$x - 0.18}] 0 [expr {$x + 0.18}] [expr {$pad_y + 0.25}]
port_paint lg_m 6 metal5 0 $ms6_bus_y 2 $lg_m_y2
port_paint vss 7 metal1 [expr {$bank_x2 - 0.08}] [expr {$bank_y1 + 2}] [expr {$bank_x2 + 0.08}] [expr {$bank_y2 - 2}]

cell_end gate_switch
quit -noprompt
