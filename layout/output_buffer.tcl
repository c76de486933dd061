# Chotune output_buffer: source follower Msf on its sink Msnk, Cout and Rout to rf_out, damped decoupling on vdd_out and vss_out

source [file join [file dirname [info script]] common.tcl]

# sizes
set sf_fingers 70           ;# 140 um, gm + gmb of the follower at 3.5 mA
set sf_finger_width 2.0
set sf_length 0.13
set sink_fingers 70         ;# 35 copies of the bias replica's 2 fingers, 3.5 mA at tt
set sink_finger_width 2.0
set sink_length 0.5
set cout_side 64.0          ;# 6.1 pF, 11 ohm at 2.44 GHz
set cdo_side 75.0           ;# CDO1 and CDO2, 8.4 pF, the largest single MIM the deck allows (MIM.g)
set ck_side 36.5            ;# 2 pF, 33 ohm at 2.44 GHz from the sink's gate to its source
set rout_width 80.0         ;# 2.5 ohm toward the pad
set rout_length 0.5
set damp_width 66.7         ;# RDO1 and RDO2, 3.0 ohm each
set damp_length 0.5
set join_width 8.0          ;# Rjoin, 25 ohm from vss to vss_out
set join_length 0.5

# geometry
set src_bus_height 3.0      ;# src on Metal3 to TopMetal1 for 3.5 mA and the RF current
set top_bus_height 2.6      ;# two rows of TopVia1 to CDO1's top plate
set return_height 6.0       ;# vss_out on Metal3 and Metal4 under the MIMs, from Msnk to the column
set wide_return_height 18.0 ;# the same return past Cout, where it meets no RF plate
set rail_height 3.0         ;# vdd_out on Metal5 and TopMetal1 over vss_out on Metal3 and Metal4
set column_width 6.0        ;# vss_out down the right edge
set vsink_width 2.4         ;# 2 x 2 TopVia1 cuts up to the vsink line
set tongue_width 4.0        ;# CK's top plate down to the vsink line
set port_width 2.0          ;# ports on wide metal

# The two Metal3 halves over a device's stripes keep 0.24 um apart, the
# space beside Metal3 wider than 0.39 um over a run of more than 1 um
# (M3.e), so each starts 0.12 um off the centre line.
set half_gap 0.12

# Both devices draw their stripes at a pitch of l + 0.38 um. A stripe's
# Metal2 covers one half of the finger, from 0.145 um across the centre line
# to at least w/2 - 0.235 um out. A via2 from 0.12 um to w/2 - 0.265 um
# starts with the Metal3 half, holds two cuts and meets only the stripes of
# its own half. A Metal2 patch carries the stripe out to w/2 - 0.215 um, so
# that it still ends 0.05 um past the outer cut (V2.c1). One cut per stripe
# cost 0.02 dB of gain in the "rc" extraction.
proc stripe_vias {fingers length finger_width centre_x centre_y even_side} {
    set pitch [expr {$length + 0.38}]
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set x [expr {$centre_x + ($stripe - $fingers / 2.0) * $pitch}]
        set side [expr {$stripe % 2 == 0 ? $even_side : -$even_side}]
        set inner [expr {$centre_y + $side * $::half_gap}]
        set outer [expr {$centre_y + $side * ($finger_width / 2 - 0.265)}]
        set cap [expr {$centre_y + $side * ($finger_width / 2 - 0.215)}]
        rect via2 [expr {$x - 0.1}] [expr {min($inner, $outer)}] [expr {$x + 0.1}] [expr {max($inner, $outer)}]
        rect metal2 [expr {$x - 0.1}] [expr {min($outer, $cap)}] [expr {$x + 0.1}] [expr {max($outer, $cap)}]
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

# A wide rppd bar with its ring centred on y, and Metal2 pads with four rows
# of via2 on both terminals. The generator puts the ring w/2 + 0.56 um from
# the bar's centre and draws each terminal as a Metal2 strip from l/2 + 0.055
# to l/2 + 0.425 um off the centre line. Returns the x span of the pads and
# their inner and outer offsets from y.
proc bar_place {name x y width length} {
    set frame [device_place $name rppd $x [expr {$y - 1.24}] w $width l $length bar 0 guard 1]
    rppd_extblock $name
    set centre [expr {[lindex $frame 0] + $width / 2 + 0.56}]
    set x1 [expr {$centre - $width / 2 + 0.07}]
    set x2 [expr {$centre + $width / 2 - 0.07}]
    set near [expr {$length / 2 + 0.055}]
    set reach 1.6
    foreach side {1 -1} {
        set inner [expr {$y + $side * $near}]
        set outer [expr {$y + $side * $reach}]
        rect metal2 $x1 [expr {min($inner, $outer)}] $x2 [expr {max($inner, $outer)}]
        rect via2 $x1 [expr {min($inner, $outer) + 0.03}] $x2 [expr {max($inner, $outer) - 0.03}]
    }
    list [lindex $frame 0] [lindex $frame 2] $x1 $x2 $near $reach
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

# Columns right of Msnk. The vsink stack keeps its TopMetal1 1.64 um off
# Cout's plate where that comes down to the src bus (TM1.b).
set vsink_x1 [expr {$sk_x2 + 1.8}]
set vsink_x2 [expr {$vsink_x1 + $vsink_width}]
set vss_x1 [expr {$vsink_x2 + 0.5}]
set vss_x2 [expr {$vss_x1 + $port_width}]

# MIM row: CDO1 over Msf, Cout over Msnk, CK, CDO2
# The plates keep 0.7 um off the buses below them, since Metal5 wider than
# 10 um needs 0.6 um of space (M5.f).
set mim_y [expr {$top_bus_top + 0.7}]
set plate_inset 0.8
lassign [device_place cdo1 cap_cmim 0 $mim_y w $cdo_side l $cdo_side wmax 80 lmax 80] \
    cdo1_x1 cdo1_y1 cdo1_x2 cdo1_y2
lassign [device_place cout cap_cmim [expr {$cdo1_x2 + 0.8}] $mim_y \
        w $cout_side l $cout_side wmax 80 lmax 80] \
    cout_x1 cout_y1 cout_x2 cout_y2
lassign [device_place ck cap_cmim [expr {$cout_x2 + 0.8}] $mim_y \
        w $ck_side l $ck_side wmax 80 lmax 80] \
    ck_x1 ck_y1 ck_x2 ck_y2
lassign [device_place cdo2 cap_cmim [expr {$ck_x2 + 0.8}] $mim_y w $cdo_side l $cdo_side wmax 80 lmax 80] \
    cdo2_x1 cdo2_y1 cdo2_x2 cdo2_y2

# vss_out column on the right edge, 1.64 um clear of CDO2's top plate
set column_x1 [grid_snap [expr {$cdo2_x2 + 1.3}]]
set width [expr {$column_x1 + $column_width}]

# damping row and rails above the MIMs
# Each RDO sits between its CDO and the top rails, as in the bias cell, so
# the RF loop from vdd_out through the MIM and the RDO back to vss_out closes
# at the top edge. The RDO's ring sits 0.24 um inside the rail and is left
# off it: a ring on vss_out would tap the substrate and join vss_out to vss
# in LVS. The ring reaches vss through the substrate alone.
set damp_y [expr {$mim_y + $cdo_side + 1.2 + 2.0}]
set rail_y [expr {$damp_y + 1.0}]
set height [expr {$rail_y + $rail_height}]

# Rjoin and Rout right of the columns, ring centres on the device row and
# rings 0.8 um apart for the Activ space (Act.b)
lassign [bar_place rjoin [expr {$vss_x2 + 0.5}] $mos_y $join_width $join_length] \
    join_x1 join_x2 join_pad1 join_pad2 near reach
lassign [bar_place rout [expr {$join_x2 + 0.8}] $mos_y $rout_width $rout_length] \
    rout_x1 rout_x2 rout_pad1 rout_pad2
if {$rout_pad1 > $cout_x2 - 10.0} {
    error "Rout no longer reaches under Cout"
}

# src: Msf sources, Msnk drains and Cout's top plate
# The bus runs under both devices on Metal3 to TopMetal1, and Cout's top
# plate comes down over Msnk on TopMetal1 to meet it.
strap 3 5 [expr {$sf_x1 - 0.08}] 0 [expr {$sk_x2 + 0.08}] $src_bus_height
top_strap [expr {$sf_x1 - 0.08}] 0 [expr {$sk_x2 + 0.08}] $src_bus_height
rect metal6 [expr {$cout_x1 + $plate_inset}] 0 [expr {$sk_x2 + 0.08}] [expr {$mim_y + $plate_inset + 0.2}]
foreach x1 [list $sf_x1 $sk_x1] x2 [list $sf_x2 $sk_x2] {
    rect metal3 [expr {$x1 - 0.08}] $src_bus_height [expr {$x2 + 0.08}] [expr {$mos_y - $half_gap}]
}

# vdd_out: Msf drains to CDO1's top plate
strap 3 5 [expr {$sf_x1 - 0.08}] $top_bus_y [expr {$sf_x2 + 0.08}] $top_bus_top
top_strap [expr {$sf_x1 - 0.08}] $top_bus_y [expr {$sf_x2 + 0.08}] $top_bus_top
rect metal6 [expr {$sf_x1 - 0.08}] $top_bus_y [expr {$sf_x2 + 0.08}] [expr {$mim_y + $plate_inset + 0.2}]
rect metal3 [expr {$sf_x1 - 0.08}] [expr {$mos_y + $half_gap}] [expr {$sf_x2 + 0.08}] $top_bus_y
stripe_vias $sf_fingers $sf_length $sf_finger_width $sf_x $mos_y 1

# vss_out: Msnk sources up into the return under the MIMs
# The return runs on Metal3 and Metal4 from Msnk to the column, passes
# under the Metal5 that joins Rout to Cout, and takes CK's bottom plate
# through a row of via4. Over Msnk only Metal4 rises, because Metal3 wider
# than 5 um would need 0.6 um to the src half of the stripes (M3.f).
set return_y2 [expr {$mim_y + $return_height}]
strap 3 4 [expr {$sk_x1 - 0.08}] $top_bus_y [expr {$sk_x2 + 0.08}] $top_bus_top
rect metal4 [expr {$sk_x1 - 0.08}] $top_bus_top [expr {$sk_x2 + 0.08}] $return_y2
strap 3 4 [expr {$sk_x2 - 1.0}] $mim_y $width $return_y2
strap 3 4 [expr {$cout_x2 + 0.4}] $mim_y $width [expr {$mim_y + $wide_return_height}]
rect metal3 [expr {$sk_x1 - 0.08}] [expr {$mos_y + $half_gap}] [expr {$sk_x2 + 0.08}] $top_bus_y
stripe_vias $sink_fingers $sink_length $sink_finger_width $sk_x $mos_y -1
strap 4 5 [expr {$ck_x1 + 1.0}] [expr {$mim_y + 0.8}] [expr {$ck_x2 - 1.0}] [expr {$return_y2 - 0.2}]

# rings, tied on Metal1 across the gaps to the vss column
rect metal1 [expr {$sf_x2 - 0.08}] [expr {$mos_y - 0.4}] [expr {$sk_x1 + 0.08}] [expr {$mos_y + 0.4}]
rect metal1 [expr {$sk_x2 - 0.08}] [expr {$mos_y - 0.4}] [expr {$join_x1 + 0.08}] [expr {$mos_y + 0.4}]
rect metal1 [expr {$join_x2 - 0.08}] [expr {$mos_y - 0.4}] [expr {$rout_x1 + 0.08}] [expr {$mos_y + 0.4}]
strap 1 3 $vss_x1 [expr {$mos_y - 0.4}] $vss_x2 [expr {$mos_y + 0.4}]
rect metal3 $vss_x1 0 $vss_x2 [expr {$mos_y + 0.4}]

# Rjoin: vss on its lower pad, vss_out up from its upper pad
rect metal3 $vss_x1 [expr {$mos_y - $reach}] $join_pad2 [expr {$mos_y - $near}]
rect metal3 $join_pad1 [expr {$mos_y + $near}] $join_pad2 $return_y2

# tank to both gate bars of Msf
gate_bars_to $sf_fingers $sf_length $sf_finger_width $sf_x $mos_y -1 0
set tank_reach [expr {$sf_finger_width / 2 + 0.32}]
rect metal2 0 [expr {$mos_y - $tank_reach}] $port_width [expr {$mos_y + $tank_reach}]
rect via2 0.1 [expr {$mos_y - $tank_reach + 0.1}] [expr {$port_width - 0.1}] [expr {$mos_y + $tank_reach - 0.1}]

# vsink: Msnk's gate bars, the port, and a stack up to a TopMetal1 line
# that runs over Rjoin and Rout to CK's top plate. The line keeps 1.64 um
# off the src bus below and off Cout's top plate above (TM1.b).
gate_bars_to $sink_fingers $sink_length $sink_finger_width $sk_x $mos_y 1 $vsink_x2
set stack_y1 [expr {$src_bus_height + 1.64}]
set stack_y2 [expr {$stack_y1 + $vsink_width}]
set line_y2 [expr {$mim_y + 0.6 - 1.7}]
rect metal2 $vsink_x1 0 $vsink_x2 $stack_y2
rect via2 [expr {$vsink_x1 + 0.1}] 0.1 [expr {$vsink_x2 - 0.1}] [expr {$port_width - 0.1}]
strap 2 5 $vsink_x1 $stack_y1 $vsink_x2 $stack_y2
top_strap $vsink_x1 $stack_y1 $vsink_x2 $stack_y2
set tongue_x1 [expr {$ck_x1 + $plate_inset}]
set tongue_x2 [expr {$tongue_x1 + $tongue_width}]
rect metal6 $vsink_x1 $stack_y1 $tongue_x2 $line_y2
rect metal6 $tongue_x1 $stack_y1 $tongue_x2 [expr {$mim_y + $plate_inset + 0.2}]

# out_plate: Rout's upper pads to Cout's bottom plate
# Metal3 to Metal5 cover the whole bar below the return, and Metal5 alone
# rises past the return into Cout's bottom plate. Past Cout the Metal5
# keeps 0.7 um off CK's bottom plate.
strap 3 5 $rout_pad1 [expr {$mos_y + $near}] $rout_pad2 [expr {$mim_y - 0.7}]
rect metal5 $rout_pad1 [expr {$mim_y - 0.7}] $cout_x2 [expr {$mim_y + 1.0}]

# rf_out, Rout's lower pads out to the right edge
# Under the bar the run is Metal3 to Metal5 with TopMetal1 1.64 um below the
# vsink line. Past Rout it fills the height of the device row.
strap 3 5 $rout_pad1 0 $width [expr {$mos_y - $near}]
top_strap $rout_pad1 0 $width [expr {$stack_y1 - 1.64}]
set wide_x1 [expr {$rout_pad2 + 0.7}]
strap 3 5 $wide_x1 0 $width [expr {$mim_y - 0.7}]
top_strap $wide_x1 0 $width [expr {$mim_y - 1.1}]

# decoupling units
foreach unit {1 2} {
    set fx1 [set cdo${unit}_x1]
    set fx2 [set cdo${unit}_x2]
    set fy2 [set cdo${unit}_y2]
    set centre [expr {($fx1 + $fx2) / 2}]
    lassign [bar_place rdo$unit [grid_snap [expr {$centre - $damp_width / 2 - 0.56}]] $damp_y \
            $damp_width $damp_length] - - pad1 pad2

    # vss_out, up into the rail
    rect metal3 $pad1 [expr {$damp_y + $near}] $pad2 [expr {$rail_y + 0.5}]

    # damp node, down to the bottom plate
    strap 3 5 $pad1 [expr {$fy2 - 1.0}] $pad2 [expr {$damp_y - $near}]

    # top plate up to the vdd_out rail, over the RDO
    rect metal6 [expr {$fx1 + $plate_inset}] [expr {$fy2 - 1.0}] [expr {$fx2 - $plate_inset}] [expr {$rail_y + 1.0}]
}

# top rails and the vss_out column
# vdd_out on Metal5 and TopMetal1 stops 1.7 um short of the column, and
# vss_out on Metal3 and Metal4 runs under it into the column.
strap 3 4 0 $rail_y $width $height
top_strap 0 $rail_y [expr {$column_x1 - 1.7}] $height
strap 3 5 $column_x1 $mim_y $width $height
top_strap $column_x1 [expr {$mim_y + 2.0}] $width $height

# ports
port_paint tank 1 metal3 0 [expr {$mos_y - $tank_reach}] $port_width [expr {$mos_y + $tank_reach}]
port_paint rf_out 2 metal3 [expr {$width - $port_width}] 0 $width [expr {$mim_y - 0.7}]
port_paint vsink 3 metal3 $vsink_x1 0 $vsink_x2 $port_width
port_paint vdd_out 4 metal6 0 $rail_y [expr {$column_x1 - 1.7}] $height
port_paint vss_out 5 metal6 $column_x1 [expr {$mim_y + 2.0}] $width $height
port_paint vss 6 metal3 $vss_x1 0 $vss_x2 $port_width

puts "output_buffer: [format %.2f $width] x [format %.2f $height] um"
cell_end output_buffer
quit -noprompt
