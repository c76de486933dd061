# Chotune decap: four damped MIM branches of supply decoupling for the core

source [file join [file dirname [info script]] common.tcl]

# sizes
set mim_side 75.0           ;# C1 to C4, 8.4 pF, the largest single MIM the deck allows (MIM.g)
set damp_width 67.0         ;# R1 to R4, 3.0 ohm with their heads at tt
set damp_length 0.5

# geometry
set damp_y 1.8              ;# a resistor's centre line over the lower edge of its vss bus
set outer_spine 3.0         ;# vss spines at the two side edges
set middle_spine 6.0        ;# carries the return of both upper branches
set plate_gap 0.6           ;# Metal5 beside a bottom plate (Mn.f)
set rail_height 2.4         ;# vdd on TopMetal1 along the top edge

cell_begin decap

# Each branch is a MIM over its resistor, and each row of two stands on a vss
# bus that its resistors' lower heads and rings sit in. The upper row's bus
# returns to the bottom edge through spines at both of its ends, and the top
# plates of the lower row reach the vdd rail through those of the upper row.
set mim_frame [expr {$mim_side + 1.2}]
set damp_frame [expr {$damp_width + 1.12}]
set near [expr {$damp_length / 2 + 0.055}]
set far [expr {$damp_length / 2 + 0.425}]
set row_height [expr {$damp_y + $damp_length / 2 + 1.25 + $mim_frame}]
set columns [list [expr {$outer_spine + $plate_gap}] \
    [expr {$outer_spine + 3 * $plate_gap + $mim_frame + $middle_spine}]]
set width [expr {[lindex $columns 1] + $mim_frame + $plate_gap + $outer_spine}]
set rows [list 0 [expr {$row_height + $plate_gap}]]
set height [expr {[lindex $rows 1] + $row_height}]

set branch 0
foreach base $rows {
    set bus_top [expr {$base + $damp_y - $near}]
    strap 3 5 0 $base $width $bus_top
    foreach mim_x $columns {
        incr branch
        set centre [expr {$mim_x + $mim_frame / 2}]
        set mim_y [expr {$base + $damp_y + $damp_length / 2 + 1.25}]
        device_place c$branch cap_cmim $mim_x $mim_y w $mim_side l $mim_side wmax 75 lmax 75
        lassign [device_place r$branch rppd [grid_snap [expr {$centre - $damp_frame / 2}]] \
                [expr {$base + $damp_y - $damp_length / 2 - 0.99}] \
                w $damp_width l $damp_length bar 0 guard 1] ring_x1 ring_y1 ring_x2
        rppd_extblock r$branch

        # The generator draws each head as a Metal2 strip from l/2 + 0.055
        # to l/2 + 0.425 um off the bar's centre line.
        set head_x1 [expr {$centre - $damp_width / 2 + 0.07}]
        set head_x2 [expr {$centre + $damp_width / 2 - 0.07}]
        set bar_y [expr {$base + $damp_y}]
        rppd_head_vias $head_x1 $head_x2 $bar_y $near $far $bus_top

        # upper head to the bottom plate
        strap 3 5 $head_x1 [expr {$bar_y + $near}] $head_x2 [expr {$mim_y + 1.0}]

        rppd_ring_tie $ring_x1 $ring_y1 $ring_x2
    }
}

# vss spines from the upper bus down to the bottom one
set upper_bus_top [expr {[lindex $rows 1] + $damp_y - $near}]
set middle_x [expr {[lindex $columns 0] + $mim_frame + $plate_gap}]
strap 3 5 0 0 $outer_spine $upper_bus_top
strap 3 5 $middle_x 0 [expr {$middle_x + $middle_spine}] $upper_bus_top
strap 3 5 [expr {$width - $outer_spine}] 0 $width $upper_bus_top

# vdd. The top plates sit 0.8 um inside their MIM frames, and each lower one
# joins the upper one over the upper resistor.
set lower_top [expr {$row_height - 0.8}]
set upper_bottom [expr {[lindex $rows 1] + $damp_y + $damp_length / 2 + 1.25 + 0.8}]
foreach mim_x $columns {
    rect metal6 [expr {$mim_x + 0.8}] [expr {$lower_top - 1.0}] [expr {$mim_x + $mim_frame - 0.8}] [expr {$upper_bottom + 1.0}]
}

# ports
port_paint vdd 1 metal6 0 [expr {$height - $rail_height}] $width $height
port_paint vss 2 metal5 0 0 $width [expr {$damp_y - $near}]

puts "decap: [format %.2f $width] x [format %.2f $height] um"
cell_end decap
quit -noprompt
