# Chotune band_decode: band-pin decoder, its pin pull-downs and the enable line MIMs

source [file join [file dirname [info script]] common.tcl]

# sizes
set short_length 0.13
set nand_length 1.0         ;# MNNA and MNNB, the deliberately weak NAND pull-down
set mim_side 14.0           ;# 0.3 pF on each enable line
set bar_length 15.0
set bars_per_resistor 16    ;# 16 bars of 15 um, the 240 um of RD0 and RD1
set bar_width 0.5

# Devices by column, pmos over nmos, in the order the signal flows. Widths
# are per finger, and every device has two fingers, which the routing below
# assumes (supply on the outer stripes, drain on the middle one).
set columns {}
lappend columns {MPB0   1.0 MNB0   0.5}  ;# band0 inverter, drives two gates
lappend columns {MPMID  2.0 MNMID  1.0}  ;# en_mid driver, about 0.5 kohm each way
lappend columns {MPMIDB 2.0 MNMIDB 1.0}  ;# en_mid_b driver
lappend columns {MPNA   2.0 MNNA   0.5}  ;# NAND2, strong pull-ups over a weak 1 um stack
lappend columns {MPNB   2.0 MNNB   0.5}
lappend columns {MPLOW  2.0 MNLOW  1.0}  ;# en_low driver
lappend columns {MPAND  1.0 MNAND  0.5}  ;# low_and inverter, drives two gates
lappend columns {MPLOWB 2.0 MNLOWB 1.0}  ;# en_low_b driver

# geometry
set nmos_ring_y 1.6         ;# ring centre lines over the rails
set height [expr {$nmos_ring_y + $bar_length + 2.2}]
set pmos_ring_y [expr {$height - 1.6}]
set column_gap 1.0
set logic_x 33.9            ;# first logic ring, clear of the resistor bank
set band0_y 4.6             ;# channel tracks, Metal4 unless noted
set band1_y 6.9
set link_y 8.2              ;# Metal3, the links between stages
set enable_y {9.2 10.2 11.2 12.2}
set mim_pitch [expr {$mim_side + 1.6}]
set width [expr {4 * $mim_pitch - 0.4}]
set stub_half 1.2           ;# enable stubs on TopMetal1, 2.4 um wide

proc at {name key} {
    dict get $::fet($name) $key
}

# Places a two-finger MOS centred on x, its ring on the rail below (nmos) or
# above (pmos). Gates are contacted at both ends, since an end without its
# contact leaves the ring's implant too close to the gate (pSD.i, pSD.j),
# and without the generator's gate vias, whose Metal2 comes within 0.21 um
# of a 0.5 um finger's stripes (M2.b). Our own gate via sits on the Metal1
# bar carried out past the left stripe, so the gate riser clears the drain
# riser on the middle stripe. The stripe vias are centred, half the
# contact's height.
proc fet {name x w l} {
    set pmos [string match MP* $name]
    set pitch [expr {$l + 0.38}]
    set half_width [expr {($pitch * 2 + 1.02) / 2}]
    if {$pmos} {
        set side -1
        set y [expr {$::pmos_ring_y - $w - 1.18}]
        set device sg13_lv_pmos
    } else {
        set side 1
        set y $::nmos_ring_y
        set device sg13_lv_nmos
    }
    device_place [string tolower $name] $device [expr {$x - $half_width}] $y \
        w $w l $l nf 2 guard 1 conn_gates 1 topc 1 botc 1 viagate 0 viadrn 50 viasrc 50
    set stripe_y [expr {$pmos ? $::pmos_ring_y - $w / 2 - 0.59 : $::nmos_ring_y + $w / 2 + 0.59}]
    set gate_y [expr {$stripe_y + $side * ($w / 2 + 0.22)}]
    set pad_half [expr {max(0.2, ($w - 0.15) * 0.5) / 2 + 0.05}]

    rect metal1 [expr {$x - 0.755}] [expr {$gate_y - 0.105}] [expr {$x - 0.46}] [expr {$gate_y + 0.105}]
    rect via1 [expr {$x - 0.71}] [expr {$gate_y - 0.1}] [expr {$x - 0.51}] [expr {$gate_y + 0.1}]
    rect metal2 [expr {$x - 0.76}] [expr {$gate_y - 0.1}] [expr {$x - 0.46}] [expr {$gate_y + 0.1}]

    set ::fet($name) [dict create x $x w $w pitch $pitch side $side \
        stripe_y $stripe_y gate_y $gate_y pad_half $pad_half]
}

# outer stripes on Metal2 into the rail beside the ring
proc supply_straps {name} {
    set x [at $name x]
    set y [at $name stripe_y]
    set rail [expr {[at $name side] > 0 ? 1.0 : $::height - 1.0}]
    foreach offset {-1 1} {
        set sx [expr {$x + $offset * [at $name pitch]}]
        rect metal2 [expr {$sx - 0.1}] [expr {min($y, $rail)}] [expr {$sx + 0.1}] [expr {max($y, $rail)}]
    }
}

# Metal2 from a stripe (offset -1, 0 or 1) to y
proc stripe_to {name offset y} {
    set sx [expr {[at $name x] + $offset * [at $name pitch]}]
    set sy [at $name stripe_y]
    rect metal2 [expr {$sx - 0.1}] [expr {min($sy, $y)}] [expr {$sx + 0.1}] [expr {max($sy, $y)}]
}

proc gate_x {name} {
    expr {[at $name x] - 0.61}
}

# gate riser from the gate via to y
proc gate_riser {name y} {
    set x [gate_x $name]
    set gy [expr {[at $name gate_y] - [at $name side] * 0.1}]
    rect metal2 [expr {$x - 0.15}] [expr {min($gy, $y)}] [expr {$x + 0.15}] [expr {max($gy, $y)}]
}

# drain riser on the middle stripe to y
proc drain_riser {name y} {
    set x [at $name x]
    set sy [expr {[at $name stripe_y] - [at $name side] * [at $name pad_half]}]
    rect metal2 [expr {$x - 0.15}] [expr {min($sy, $y)}] [expr {$x + 0.15}] [expr {max($sy, $y)}]
}

# Metal3 link at y over Metal2 risers, a via2 on each
proc link {y xs} {
    set xs [lsort -real $xs]
    rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
    foreach x $xs {
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Metal2 riser up to a Metal4 track
proc stack {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc track {y x1 x2} {
    rect metal4 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}



cell_begin band_decode

# enable line MIMs in a row over the whole cell, bottom plates merged
# The top plates keep 2 um apart, past TopMetal1's 1.64 um (TM1.b). The
# generator drops each new MIM where the first one belongs before it is
# moved, and Magic refuses a cell on an exact copy of itself, so CMID goes
# in last.
set names {cmid cmidb clow clowb}
foreach name [lreverse $names] index {3 2 1 0} {
    set mim_x [expr {$index * $mim_pitch}]
    device_place $name cap_cmim $mim_x 0 w $mim_side l $mim_side wmax 75 lmax 75
    set plate_x($name) [expr {$mim_x + $mim_side / 2 + 0.6}]
}
set plate_y2 [expr {$mim_side + 1.2}]
rect metal5 0 0 $width $plate_y2

# RD0 and RD1, one bank of bars
# Each resistor is a chain linked top first, so both of its ends sit on the
# bottom row: band0 at bar 0 and band1 at the last bar, next to the pins'
# tracks, with the two vss ends side by side in the middle.
set bar_count [expr {2 * $bars_per_resistor}]
lassign [rppd_bank rbank 0.4 $nmos_ring_y $bar_width $bar_length $bar_count] \
    bank_x1 bank_y1 bank_x2 bank_y2
foreach first [list 0 $bars_per_resistor] {
    for {set link 0} {$link < $bars_per_resistor - 1} {incr link} {
        set bar [expr {$first + $link}]
        if {$link % 2 == 0} {
            pad_link $top($bar) $top([expr {$bar + 1}])
        } else {
            pad_link $bottom($bar) $bottom([expr {$bar + 1}])
        }
    }
}
set pad_y [lindex $bottom(0) 1]
foreach bar [list [expr {$bars_per_resistor - 1}] $bars_per_resistor] {
    set x [lindex $bottom($bar) 0]
    rect metal1 [expr {$x - 0.23}] [expr {$bank_y1 - 0.08}] [expr {$x + 0.23}] $pad_y
}
set band0_x [lindex $bottom(0) 0]
set band1_x [lindex $bottom([expr {$bar_count - 1}]) 0]

# logic columns
set x $logic_x
foreach column $columns {
    lassign $column pmos pmos_w nmos nmos_w
    set nmos_l [expr {[string match MNN? $nmos] ? $nand_length : $short_length}]
    set half [expr {(2 * ($nmos_l + 0.38) + 1.02) / 2}]
    set centre [expr {$x + $half}]
    fet $pmos $centre $pmos_w $short_length
    fet $nmos $centre $nmos_w $nmos_l
    lappend pmos_names $pmos
    lappend nmos_names $nmos
    set x [expr {$centre + $half + $column_gap}]
}
set logic_x2 [expr {$x - $column_gap}]
if {$logic_x2 > $width - 0.5} {
    error "the logic runs past the MIM row"
}

# one NWell over the pmos row
set well_y1 $height
foreach name $pmos_names {
    set well_y1 [expr {min($well_y1, $pmos_ring_y - [at $name w] - 1.18)}]
}
rect nwell [expr {$logic_x - 0.46}] [expr {$well_y1 - 0.46}] [expr {$logic_x2 + 0.46}] [expr {$pmos_ring_y + 0.46}]

# rails
# Each ring's Metal1 is widened outward to 0.295 um along the rail and
# tied up by a via1 row. A Metal1 rail merged with the rings would be a
# wide line, which needs 0.22 um to the gate bars (M1.e). Via4 stays clear
# of the MIMs, which start 0.6 um up.
rect metal1 0.3 [expr {$nmos_ring_y - 0.215}] [expr {$width - 0.3}] [expr {$nmos_ring_y + 0.08}]
rect via1 0.5 [expr {$nmos_ring_y - 0.21}] [expr {$width - 0.5}] [expr {$nmos_ring_y - 0.01}]
rect metal2 0 0 $width $nmos_ring_y
rect metal3 0 0 $width 1.0
rect metal4 0 0 $width 1.0
rect via2 0.2 0.1 [expr {$width - 0.2}] 0.9
rect via3 0.2 0.1 [expr {$width - 0.2}] 0.9
rect via4 0.2 0.1 [expr {$width - 0.2}] 0.4
set vdd_x1 [expr {$logic_x - 0.5}]
rect metal1 $vdd_x1 [expr {$pmos_ring_y - 0.08}] $width [expr {$pmos_ring_y + 0.215}]
rect via1 [expr {$vdd_x1 + 0.2}] [expr {$pmos_ring_y + 0.01}] [expr {$width - 0.2}] [expr {$pmos_ring_y + 0.21}]
rect metal2 $vdd_x1 $pmos_ring_y $width $height
rect metal3 $vdd_x1 [expr {$height - 2.0}] $width $height
rect via2 [expr {$vdd_x1 + 0.2}] [expr {$height - 1.1}] [expr {$width - 0.2}] [expr {$height - 0.1}]

# sources to the rails, except MNNA's, which is nand_stack
foreach name [concat $pmos_names $nmos_names] {
    if {$name ne "MNNA"} {
        supply_straps $name
    }
}

# inverter columns: gates and drains straight across the channel
foreach pmos $pmos_names nmos $nmos_names {
    gate_riser $nmos [at $pmos gate_y]
    gate_riser $pmos [at $nmos gate_y]
    if {$nmos ne "MNNB"} {
        drain_riser $nmos [at $pmos stripe_y]
    }
}
drain_riser MPNB [expr {$link_y - 0.15}]

# nand_stack: MNNA's outer stripes to MNNB's middle one on Metal3 at the
# stripes. Each stripe's Metal2 runs on over the gate bar to reach Metal2's
# least area (M2.d).
set stack_y [at MNNA stripe_y]
foreach name {MNNA MNNA MNNB} offset {-1 1 0} {
    stripe_to $name $offset [expr {$stack_y + 0.6}]
    set sx [expr {[at $name x] + $offset * [at $name pitch]}]
    rect via2 [expr {$sx - 0.1}] [expr {$stack_y - 0.1}] [expr {$sx + 0.1}] [expr {$stack_y + 0.1}]
}
rect metal3 [expr {[at MNNA x] - [at MNNA pitch] - 0.15}] [expr {$stack_y - 0.15}] \
    [expr {[at MNNB x] + 0.15}] [expr {$stack_y + 0.15}]

# stage links on Metal3
link $link_y [list [at MNB0 x] [gate_x MNMID]]
link $link_y [list [at MNMID x] [gate_x MNMIDB] [gate_x MNNA]]
link $link_y [list [at MNNA x] [at MNNB x] [gate_x MNLOW] [gate_x MNAND]]
link $link_y [list [at MNAND x] [gate_x MNLOWB]]

# band pins: Metal3 pads at the left edge, Metal4 tracks to the gates
# Each pin reaches its resistor's end pad on a Metal2 strip over that bar.
foreach pin {band0 band1} pin_y [list $band0_y $band1_y] bar_x [list $band0_x $band1_x] \
        gate [list [gate_x MNB0] [gate_x MNNB]] index {1 2} {
    port_paint $pin $index metal3 0 [expr {$pin_y - 1.0}] 2.0 [expr {$pin_y + 1.0}]
    rect metal2 [expr {$bar_x - 0.18}] [expr {$pad_y - 0.25}] [expr {$bar_x + 0.18}] [expr {$pin_y + 0.2}]
    stack $bar_x $pin_y
    if {abs($bar_x - 1.0) > 0.5} {
        rect via3 0.9 [expr {$pin_y - 0.1}] 1.1 [expr {$pin_y + 0.1}]
    }
    stack $gate $pin_y
    track $pin_y 1.0 $gate
}

# enable lines: Metal4 from the drain risers to the plates, up through an
# island at the top edge. The island's Metal5 keeps 0.6 um off the merged
# bottom plates (M5.f). Magic keeps TopVia1 cuts only 0.1 um inside the
# painted via, and TopMetal1 must enclose them by 0.42 um (TV1.d), so the
# via is painted 0.34 um in.
set island_y1 [expr {$plate_y2 + 0.6}]
set island_y2 [expr {$height - 0.4}]
if {$island_y2 - $island_y1 < 1.6} {
    error "no room for the enable islands over the MIMs"
}
foreach pin {en_mid en_mid_b en_low en_low_b} name $names driver {MNMID MNMIDB MNLOW MNLOWB} \
        track_y $enable_y index {3 4 5 6} {
    set plate $plate_x($name)
    set x [at $driver x]
    stack $x $track_y
    track $track_y $x $plate
    rect metal4 [expr {$plate - 0.2}] [expr {$track_y - 0.2}] [expr {$plate + 0.2}] [expr {$island_y1 + 1.4}]
    rect via4 [expr {$plate - 0.1}] [expr {$island_y1 + 1.1}] [expr {$plate + 0.1}] [expr {$island_y1 + 1.3}]
    rect metal5 [expr {$plate - $stub_half}] $island_y1 [expr {$plate + $stub_half}] $island_y2
    rect via5 [expr {$plate - $stub_half + 0.34}] [expr {$island_y1 + 0.34}] \
        [expr {$plate + $stub_half - 0.34}] [expr {$island_y2 - 0.34}]
    rect metal6 [expr {$plate - $stub_half}] [expr {$plate_y2 / 2}] [expr {$plate + $stub_half}] $height
    port_paint $pin $index metal6 [expr {$plate - $stub_half}] [expr {$height - 2.0}] \
        [expr {$plate + $stub_half}] $height
}

# supply ports on the rails
port_paint vdd 7 metal3 $vdd_x1 [expr {$height - 2.0}] $width $height
port_paint vss 8 metal5 0 0 $width 2.0

puts "band_decode: [format %.2f $width] x [format %.2f $height] um"
cell_end band_decode
quit -noprompt
