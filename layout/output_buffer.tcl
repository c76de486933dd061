# Chotune output_buffer: source follower Msf on its sink Msnk, Cout and Rout to rf_out, CDO on the supply

source [file join [file dirname [info script]] common.tcl]

# sizes
set sf_fingers 70           ;# 140 um, gm + gmb of the follower at 3.5 mA
set sf_finger_width 2.0
set sf_length 0.13
set sink_fingers 70         ;# 35 copies of the bias replica's 2 fingers, 3.5 mA at tt
set sink_finger_width 2.0
set sink_length 0.5
set cout_side 64.0          ;# 6.1 pF, 11 ohm at 2.44 GHz
set cdo_side 75.0           ;# 8.4 pF, the largest single MIM the deck allows (MIM.g)
set rout_width 20.0         ;# 10 ohm toward the pad
set rout_length 0.5
set src_bus_height 3.0      ;# src on Metal3 to TopMetal1 for 3.5 mA and the RF current
set top_bus_height 2.6      ;# two rows of TopVia1 to CDO's top plate
set port_width 2.0          ;# ports on wide metal

# Both devices draw their stripes at a pitch of l + 0.38 um. A stripe's
# Metal2 covers one half of the finger, from 0.145 um across the centre line
# to at least w/2 - 0.235 um out. A via2 from 0.105 um to w/2 - 0.28 um
# keeps the 0.05 um endcap (V2.c1), holds two cuts and meets only the
# stripes of its own half. One cut per stripe cost 0.02 dB of gain in the
# "rc" extraction.
proc stripe_vias {fingers length finger_width centre_x centre_y even_side} {
    set pitch [expr {$length + 0.38}]
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set x [expr {$centre_x + ($stripe - $fingers / 2.0) * $pitch}]
        set side [expr {$stripe % 2 == 0 ? $even_side : -$even_side}]
        set inner [expr {$centre_y + $side * 0.105}]
        set outer [expr {$centre_y + $side * ($finger_width / 2 - 0.28)}]
        rect via2 [expr {$x - 0.1}] [expr {min($inner, $outer)}] [expr {$x + 0.1}] [expr {max($inner, $outer)}]
    }
}

# Metal2 on both gate bars of a device from its end stripe out to x
proc gate_bars_to {fingers length finger_width centre_x centre_y end x} {
    set stripe_x [expr {$centre_x + $end * $fingers / 2.0 * ($length + 0.38)}]
    foreach side {1 -1} {
        set inner [expr {$centre_y + $side * ($finger_width / 2 + 0.12)}]
        set outer [expr {$centre_y + $side * ($finger_width / 2 + 0.32)}]
        rect metal2 [expr {min($stripe_x, $x)}] [expr {min($inner, $outer)}] \
            [expr {max($stripe_x, $x)}] [expr {max($inner, $outer)}]
    }
}


cell_begin output_buffer

# Msf and Msnk side by side
# Each ring's centre line sits 0.24 um inside the src bus below it, and a
# bus reaches 0.08 um past the ring at each end.
set ring_y [expr {$src_bus_height - 0.24}]
lassign [device_place msf sg13_lv_nmos [expr {$port_width + 0.68}] $ring_y \
        w $sf_finger_width l $sf_length nf $sf_fingers \
        guard 1 conn_gates 1 topc 1 botc 1 viadrn -50 viasrc +50] \
    sf_x1 sf_y1 sf_x2 sf_y2
lassign [device_place msnk sg13_lv_nmos [expr {$sf_x2 + 1.0}] $ring_y \
        w $sink_finger_width l $sink_length nf $sink_fingers \
        guard 1 conn_gates 1 topc 1 botc 1 viadrn +50 viasrc -50] \
    sk_x1 sk_y1 sk_x2 sk_y2
set sf_x [expr {($sf_x1 + $sf_x2) / 2}]
set sk_x [expr {($sk_x1 + $sk_x2) / 2}]
set mos_y [expr {($sf_y1 + $sf_y2) / 2}]
set top_bus_y [expr {max($sf_y2, $sk_y2) - 0.24}]
set top_bus_top [expr {$top_bus_y + $top_bus_height}]

# columns right of Msnk
set vsink_x1 [expr {$sk_x2 + 0.48}]
set vsink_x2 [expr {$vsink_x1 + $port_width}]
set vss_x1 [expr {$vsink_x2 + 0.5}]
set vss_x2 [expr {$vss_x1 + 3.0}]

# CDO over Msf and Cout to its right
# The plates keep 0.7 um off the buses below them, since Metal5 wider than
# 10 um needs 0.6 um of space (M5.f).
set mim_y [expr {$top_bus_top + 0.7}]
lassign [device_place cdo cap_cmim 0 $mim_y w $cdo_side l $cdo_side wmax 80 lmax 80] \
    cdo_x1 cdo_y1 cdo_x2 cdo_y2
lassign [device_place cout cap_cmim [expr {$cdo_x2 + 0.8}] $mim_y \
        w $cout_side l $cout_side wmax 80 lmax 80] \
    cout_x1 cout_y1 cout_x2 cout_y2
set plate_inset 0.8

# Rout under the right end of Cout
# The generator's ring centre line lies w/2 + 0.56 um from the bar's centre.
# Each terminal is a Metal2 strip from l/2 + 0.055 to l/2 + 0.425 um off the
# centre line.
set rout_x1 [expr {$cout_x2 - 0.4 - $rout_width - 1.12}]
lassign [device_place rout rppd $rout_x1 [expr {$mos_y - 1.24}] \
        w $rout_width l $rout_length bar 0 guard 1] \
    rout_x1 rout_y1 rout_x2 rout_y2
rppd_extblock rout
set rout_x [expr {($rout_x1 + $rout_x2) / 2}]
set strip_x1 [expr {$rout_x - $rout_width / 2 + 0.07}]
set strip_x2 [expr {$rout_x + $rout_width / 2 - 0.07}]
set strip_near [expr {$rout_length / 2 + 0.055}]
set strip_far [expr {$rout_length / 2 + 0.425}]
set pad_reach 1.6           ;# Metal2 past the ring for four rows of via2

# src: Msf sources, Msnk drains and Cout's top plate
# The bus runs under both devices on Metal3 to TopMetal1, and Cout's top
# plate comes down over Msnk on TopMetal1 to meet it.
strap 3 5 [expr {$sf_x1 - 0.08}] 0 [expr {$sk_x2 + 0.08}] $src_bus_height
top_strap [expr {$sf_x1 - 0.08}] 0 [expr {$sk_x2 + 0.08}] $src_bus_height
rect metal6 [expr {$cout_x1 + $plate_inset}] 0 [expr {$sk_x2 + 0.08}] [expr {$mim_y + $plate_inset + 0.2}]
foreach x1 [list $sf_x1 $sk_x1] x2 [list $sf_x2 $sk_x2] {
    rect metal3 [expr {$x1 - 0.08}] $src_bus_height [expr {$x2 + 0.08}] [expr {$mos_y - 0.105}]
}

# vdd: Msf drains to CDO's top plate
strap 3 5 [expr {$sf_x1 - 0.08}] $top_bus_y [expr {$sf_x2 + 0.08}] $top_bus_top
top_strap [expr {$sf_x1 - 0.08}] $top_bus_y [expr {$sf_x2 + 0.08}] $top_bus_top
rect metal6 [expr {$sf_x1 - 0.08}] $top_bus_y [expr {$sf_x2 + 0.08}] [expr {$mim_y + $plate_inset + 0.2}]
rect metal3 [expr {$sf_x1 - 0.08}] [expr {$mos_y + 0.105}] [expr {$sf_x2 + 0.08}] $top_bus_y
stripe_vias $sf_fingers $sf_length $sf_finger_width $sf_x $mos_y 1

# vss: Msnk sources to CDO's bottom plate and the vss column
strap 3 5 [expr {$sk_x1 - 0.08}] $top_bus_y $vss_x2 $top_bus_top
rect metal5 [expr {$sk_x1 - 0.08}] $top_bus_top $cdo_x2 [expr {$mim_y + 0.6}]
rect metal3 [expr {$sk_x1 - 0.08}] [expr {$mos_y + 0.105}] [expr {$sk_x2 + 0.08}] $top_bus_y
stripe_vias $sink_fingers $sink_length $sink_finger_width $sk_x $mos_y -1
strap 3 5 $vss_x1 0 $vss_x2 $top_bus_top

# rings, tied on Metal1 across the gaps to the vss column
rect metal1 [expr {$sf_x2 - 0.08}] [expr {$mos_y - 0.4}] [expr {$sk_x1 + 0.08}] [expr {$mos_y + 0.4}]
rect metal1 [expr {$sk_x2 - 0.08}] [expr {$mos_y - 0.4}] [expr {$rout_x1 + 0.08}] [expr {$mos_y + 0.4}]
strap 1 3 $vss_x1 [expr {$mos_y - 0.4}] $vss_x2 [expr {$mos_y + 0.4}]

# tank to both gate bars of Msf
gate_bars_to $sf_fingers $sf_length $sf_finger_width $sf_x $mos_y -1 0
set tank_reach [expr {$sf_finger_width / 2 + 0.32}]
rect metal2 0 [expr {$mos_y - $tank_reach}] $port_width [expr {$mos_y + $tank_reach}]
rect via2 0.1 [expr {$mos_y - $tank_reach + 0.1}] [expr {$port_width - 0.1}] [expr {$mos_y + $tank_reach - 0.1}]

# vsink to both gate bars of Msnk
gate_bars_to $sink_fingers $sink_length $sink_finger_width $sk_x $mos_y 1 $vsink_x2
rect metal2 $vsink_x1 0 $vsink_x2 [expr {$mos_y + $sink_finger_width / 2 + 0.32}]
rect via2 [expr {$vsink_x1 + 0.1}] 0.1 [expr {$vsink_x2 - 0.1}] [expr {$port_width - 0.1}]

# out_plate, Cout's bottom plate down to Rout's upper terminal
strap 3 5 $strip_x1 [expr {$mos_y + $strip_near}] $strip_x2 [expr {$mim_y + 1.0}]
rect metal2 $strip_x1 [expr {$mos_y + $strip_near}] $strip_x2 [expr {$mos_y + $pad_reach}]
rect via2 $strip_x1 [expr {$mos_y + $strip_near + 0.03}] $strip_x2 [expr {$mos_y + $pad_reach - 0.03}]

# rf_out, Rout's lower terminal out to the right edge
strap 3 5 $strip_x1 0 $cout_x2 [expr {$mos_y - $strip_near}]
rect metal2 $strip_x1 [expr {$mos_y - $pad_reach}] $strip_x2 [expr {$mos_y - $strip_near}]
rect via2 $strip_x1 [expr {$mos_y - $pad_reach + 0.03}] $strip_x2 [expr {$mos_y - $strip_near - 0.03}]

# ports
port_paint tank 1 metal3 0 [expr {$mos_y - $tank_reach}] $port_width [expr {$mos_y + $tank_reach}]
port_paint rf_out 2 metal3 [expr {$cout_x2 - $port_width}] 0 $cout_x2 [expr {$mos_y - $strip_near}]
port_paint vsink 3 metal3 $vsink_x1 0 $vsink_x2 $port_width
port_paint vdd 4 metal6 [expr {$cdo_x1 + $plate_inset}] [expr {$cdo_y2 - $plate_inset - 0.2}] \
    [expr {$cdo_x2 - $plate_inset}] $cdo_y2
port_paint vss 5 metal3 $vss_x1 0 $vss_x2 $port_width

cell_end output_buffer
quit -noprompt
