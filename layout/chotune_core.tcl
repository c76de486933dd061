# Chotune core, the six drawn cells placed and wired in one top cell

source [file join [file dirname [info script]] common.tcl]

# Each child is read from its own GDS after `gds readonly true`, and the core's
# GDS is written in the same session, so the children's cells are copied byte
# for byte. Their rppd EXTBlock hints (111/0) survive that way, and no child
# .mag is read or rewritten.

set children {gate_switch input_stage tank_bank output_buffer bias band_decode decap}

# spacing
set switch_gap 3.0          ;# room for the vss riser
set input_gap 10.0          ;# tank riser beside tank_bank, 6 um from input_stage's vdd
set drop_gap 6.0            ;# tank drop 6 um clear of tank_bank's MIM frames
set column_gap 2.0
set column_width 8.0        ;# vdd from the rail over the row down to the bias rail
set edge_gap 14.0           ;# rf_out and vss_out reach the right edge past decap's corner
set decap_gap 5.0           ;# decap's vss riser between bias and decap
set rail_width 6.0
set tank_width 3.0          ;# Ld current between tank_bank and Mcas
set feed_width 2.0          ;# tank to output_buffer's gate alone, which carries no Ld current
set tm1_space 1.7           ;# TM1.b is 1.64 um
set pad_size 2.4            ;# 2 x 2 TopVia1 cuts
set track_width 0.4
set track_pitch 1.0
set tracks {en_low_b en_low en_mid_b en_mid vsink}

# Magic has its own commands named snap, wire and port, so the procs below
# use other names.
proc on_grid {value} {
    expr {round($value / 0.005) * 0.005}
}

proc span {layer x1 y1 x2 y2} {
    rect $layer [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
}

# Metal from one layer to another over a rectangle, with the vias between.
# Magic keeps its TopVia1 cuts only 0.1 um inside the painted via, and
# TopMetal1 must enclose them by 0.42 um (TV1.d), so via5 is painted 0.34 um in.
proc stack {from to x1 y1 x2 y2} {
    lassign [lsort -integer [list [string index $from end] [string index $to end]]] low high
    lassign [list [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]] x1 y1 x2 y2
    if {$low <= 5} {
        strap $low [expr {min($high, 5)}] $x1 $y1 $x2 $y2
    }
    if {$high == 6} {
        rect metal6 $x1 $y1 $x2 $y2
        rect metal5 $x1 $y1 $x2 $y2
        rect via5 [expr {$x1 + 0.34}] [expr {$y1 + 0.34}] [expr {$x2 - 0.34}] [expr {$y2 - 0.34}]
    }
}

# Frame and port labels of a child as read from its GDS, in its own microns.
# findlabel leaves the box alone when there is no such label, so the box is
# parked off the cell first. A label read back from GDS may cover only part
# of the metal under it, so the routing always lands on the label itself.
proc child_scan {cell} {
    load $cell
    units microns
    box 0 0 0 0
    select top cell
    set ::frame($cell) [box values]
    select clear
    foreach name [lsort -unique [lsearch -all -inline -not [findlabel -glob *] */*]] {
        for {set occurrence 0} {1} {incr occurrence} {
            box values -9 -9 -9 -9
            findlabel $name $occurrence
            set area [box values]
            if {[lindex $area 0] == -9} break
            select area label
            set layer ""
            foreach label [lindex [what -list] 1] {
                lassign $label text type path
                if {$text eq $name && $path eq ""} {set layer $type}
            }
            select clear
            lappend ::labels($cell,$name) [list {*}$area $layer]
        }
    }
}

proc frame_width {cell} {
    lassign $::frame($cell) x1 y1 x2 y2
    expr {$x2 - $x1}
}

proc frame_height {cell} {
    lassign $::frame($cell) x1 y1 x2 y2
    expr {$y2 - $y1}
}

# A child's port label on one edge of its frame, where the child is placed:
# {x1 y1 x2 y2 layer}. The floorplan reaches each port from one side only,
# so a port that has moved to another edge or layer stops the script. Some
# labels sit up to 0.2 um inside Magic's frame.
proc child_port {cell name side {layer ""}} {
    if {![info exists ::labels($cell,$name)]} {
        error "$cell has no port $name"
    }
    lassign $::frame($cell) fx1 fy1 fx2 fy2
    lassign $::origin($cell) dx dy
    foreach label $::labels($cell,$name) {
        lassign $label x1 y1 x2 y2 type
        set gaps [dict create left [expr {$x1 - $fx1}] right [expr {$fx2 - $x2}] \
            bottom [expr {$y1 - $fy1}] top [expr {$fy2 - $y2}]]
        if {[dict get $gaps $side] > 0.5} continue
        if {$layer ne "" && $type ne $layer} {
            error "$cell: port $name is on $type, and the routing expects $layer"
        }
        return [list [expr {$x1 + $dx - $fx1}] [expr {$y1 + $dy - $fy1}] \
            [expr {$x2 + $dx - $fx1}] [expr {$y2 + $dy - $fy1}] $type]
    }
    error "$cell: port $name is not on its $side edge"
}

proc centre_x {rect} {
    expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}
}

proc centre_y {rect} {
    expr {([lindex $rect 1] + [lindex $rect 3]) / 2.0}
}

# lower left corner of the child's frame at (x, y)
proc place {cell x y} {
    lassign $::frame($cell) fx1 fy1
    set ::origin($cell) [list [on_grid $x] [on_grid $y]]
    box 0 0 0 0
    getcell $cell child 0 0 parent [um [on_grid [expr {$x - $fx1}]]]um [um [on_grid [expr {$y - $fy1}]]]um
    identify $cell
    select clear
}

# Metal2 from a channel track up to a port on a row cell's bottom edge. A
# port on a higher metal gets its via stack just below the cell.
proc reach_up {track_y rect} {
    lassign $rect x1 y1 x2 y2 layer
    set x [centre_x $rect]
    if {$layer eq "metal2"} {
        span metal2 [expr {$x - 0.18}] [expr {$track_y - 0.2}] [expr {$x + 0.18}] $y2
        return
    }
    span metal2 [expr {$x - 0.18}] [expr {$track_y - 0.2}] [expr {$x + 0.18}] [expr {$y1 - 0.2}]
    stack metal2 $layer [expr {$x - 0.2}] [expr {$y1 - 0.8}] [expr {$x + 0.2}] [expr {$y1 - 0.2}]
    span $layer [expr {$x - 0.2}] [expr {$y1 - 0.8}] [expr {$x + 0.2}] $y2
}

gds readonly true
gds noduplicates true
foreach cell $children {
    gds read [file normalize ../$cell/$cell.gds]
}
foreach cell $children {
    child_scan $cell
}

# Floorplan. The row stands on a channel of tracks over bias, gate_switch is
# raised so that lg_b runs straight under it into input_stage, and
# band_decode takes the lower left corner.
set channel [expr {1.2 + ([llength $tracks] - 1) * $track_pitch + $track_width / 2 + 1.2}]
set bias_top [frame_height bias]
set floor_top [expr {max($bias_top, [frame_height decap])}]
set row_y [on_grid [expr {$floor_top + $channel}]]
set input_x [on_grid [expr {[frame_width gate_switch] + $switch_gap}]]
set bank_x [on_grid [expr {$input_x + [frame_width input_stage] + $input_gap}]]
set drop_x1 [expr {$bank_x + [frame_width tank_bank] + $drop_gap}]
set drop_x2 [expr {$drop_x1 + $feed_width}]
set column_x1 [on_grid [expr {$drop_x2 + $tm1_space}]]
set column_x2 [expr {$column_x1 + $column_width}]
set buffer_x [on_grid [expr {$column_x2 + $column_gap}]]
set right [on_grid [expr {$buffer_x + [frame_width output_buffer] + $edge_gap}]]
set decap_x [on_grid [expr {$right - [frame_width decap]}]]
set bias_x [on_grid [expr {$decap_x - $decap_gap - [frame_width bias]}]]

set ::origin(input_stage) [list $input_x $row_y]
set input_lg_b [child_port input_stage lg_b left metal5]
set switch_y [on_grid [expr {[lindex $input_lg_b 1] + 3.6}]]

cell_begin chotune_core
place gate_switch 0 $switch_y
place input_stage $input_x $row_y
place tank_bank $bank_x $row_y
place output_buffer $buffer_x $row_y
place bias $bias_x 0
place band_decode 0 0
place decap $decap_x 0

set decode_top [frame_height band_decode]
set decode_right [frame_width band_decode]
set bank_top [expr {$row_y + [frame_height tank_bank]}]
set row_top [expr {$row_y + max([frame_height input_stage], [frame_height output_buffer])}]
for {set index 0} {$index < [llength $tracks]} {incr index} {
    set track([lindex $tracks $index]) [expr {$floor_top + 1.2 + $index * $track_pitch}]
}

# The top edge of bias is one rail, vdd on Metal5 and TopMetal1 over vss on
# Metal3 and Metal4, and both ports label all of it.
lassign [child_port bias vdd top metal6] - rail_y1 - rail_y2
lassign [child_port bias vss top metal4] - vss_y1 - vss_y2
if {$vss_y1 != $rail_y1 || $vss_y2 != $rail_y2} {
    error "bias: vdd and vss no longer share the top rail"
}
set rail_middle [expr {($rail_y1 + $rail_y2) / 2}]

# lg_b
set switch_lg_b [child_port gate_switch lg_b bottom metal5]
set lg_b_y1 [expr {$switch_y - 2.6}]
set lg_b_y2 [expr {$switch_y - 0.6}]
if {$lg_b_y1 < [lindex $input_lg_b 1] + 0.5 || $lg_b_y2 > [lindex $input_lg_b 3] - 0.5} {
    error "lg_b misses input_stage's lg_b port"
}
span metal5 0 $lg_b_y1 [expr {$input_x + 2.0}] $lg_b_y2
span metal5 [lindex $switch_lg_b 0] $lg_b_y1 [lindex $switch_lg_b 2] [lindex $switch_lg_b 3]

# src straight down to the bottom edge
# The strap stays under 30 um wide, because wider TopMetal1 needs slits
# (Slt.c.TM1).
set input_src [child_port input_stage src bottom metal6]
set src_x1 [on_grid [expr {[centre_x $input_src] - 14.0}]]
set src_x2 [expr {$src_x1 + 28.0}]
if {$src_x1 < $decode_right + 8.0 || $src_x2 > $bias_x - 6.0} {
    error "src no longer fits between band_decode and bias"
}
span metal6 $src_x1 0 $src_x2 [lindex $input_src 3]

# enables
# band_decode's TopMetal1 stubs come down to Metal2 just above it, and every
# line runs along its own Metal3 track in the channel.
foreach name {en_low_b en_low en_mid_b en_mid} {
    set y $track($name)
    set stub [child_port band_decode $name top metal6]
    lassign $stub x1 y1 x2
    set x [centre_x $stub]
    set pad_y1 [expr {$decode_top + 1.0}]
    set pad_y2 [expr {$pad_y1 + $pad_size}]
    span metal6 $x1 $y1 $x2 $pad_y2
    stack metal2 metal6 $x1 $pad_y1 $x2 $pad_y2
    span metal2 [expr {$x - 0.18}] $pad_y1 [expr {$x + 0.18}] [expr {$y + 0.2}]
    set ends [list $x]
    set cells [dict get {en_low_b {gate_switch tank_bank} en_low {gate_switch tank_bank}
        en_mid_b {gate_switch input_stage tank_bank} en_mid {input_stage tank_bank}} $name]
    foreach cell $cells {
        set rect [child_port $cell $name bottom]
        reach_up $y $rect
        lappend ends [centre_x $rect]
    }
    foreach x $ends {
        span via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    span metal3 [expr {[tcl::mathfunc::min {*}$ends] - 0.3}] [expr {$y - $track_width / 2}] \
        [expr {[tcl::mathfunc::max {*}$ends] + 0.3}] [expr {$y + $track_width / 2}]
}

# ibias down to the bottom edge
lassign [child_port bias ibias left metal4] - y1 x2 y2
span metal4 [expr {$bias_x - 2.5}] $y1 $x2 $y2
span metal4 [expr {$bias_x - 2.5}] 0 [expr {$bias_x - 0.5}] $y2

# vbias round band_decode and up to input_stage
set bias_vbias [child_port bias vbias left metal4]
set input_vbias [child_port input_stage vbias bottom metal4]
set vbias_x [centre_x $input_vbias]
set turn_x [expr {$decode_right + 4.0}]
set turn_y [expr {$decode_top + 11.0}]
set y [centre_y $bias_vbias]
span metal4 $turn_x [expr {$y - 0.3}] [lindex $bias_vbias 2] [expr {$y + 0.3}]
span metal4 [expr {$turn_x - 0.3}] [expr {$y - 0.3}] [expr {$turn_x + 0.3}] [expr {$turn_y + 0.3}]
span metal4 [expr {$vbias_x - 0.2}] [expr {$turn_y - 0.3}] [expr {$turn_x + 0.3}] [expr {$turn_y + 0.3}]
span metal4 [expr {$vbias_x - 0.2}] [expr {$turn_y - 0.3}] [expr {$vbias_x + 0.2}] [lindex $input_vbias 3]

# vsink up beside bias and along the top track to output_buffer
set bias_vsink [child_port bias vsink left metal4]
set buffer_vsink [child_port output_buffer vsink bottom metal3]
set x [expr {$bias_x - 3.5}]
set y [centre_y $bias_vsink]
set top $track(vsink)
span metal4 $x [expr {$y - 0.3}] [lindex $bias_vsink 2] [expr {$y + 0.3}]
span metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$top + 0.3}]
span via3 [expr {$x - 0.1}] [expr {$top - 0.1}] [expr {$x + 0.1}] [expr {$top + 0.1}]
lassign $buffer_vsink x1 - x2 y2
span metal3 [expr {$x - 0.3}] [expr {$top - $track_width / 2}] $x2 [expr {$top + $track_width / 2}]
span metal3 $x1 [expr {$top - $track_width / 2}] $x2 $y2

# tank
# Metal5 leaves input_stage, and TopMetal1 rises in the gap to C3's plate on
# tank_bank's left edge. From tank_bank's top bus a narrower line runs over
# the cell and down the next gap to output_buffer.
set input_tank [child_port input_stage tank right metal5]
set bank_side [child_port tank_bank tank left metal6]
set bank_head [child_port tank_bank tank top metal6]
set buffer_tank [child_port output_buffer tank left]
lassign $input_tank x1 y1 x2 y2
set riser_x2 [expr {$bank_x - 1.0}]
set riser_x1 [expr {$riser_x2 - $tank_width}]
span metal5 $x1 $y1 $riser_x2 $y2
stack metal5 metal6 $riser_x1 $y1 $riser_x2 $y2
span metal6 $riser_x1 $y1 $riser_x2 [lindex $bank_side 3]
span metal6 $riser_x1 [lindex $bank_side 1] [lindex $bank_side 2] [lindex $bank_side 3]

# run to output_buffer midway between tank_bank and the vdd rail
set top_y1 [expr {max($row_top, $bank_top + 2 * $tm1_space + $feed_width + $pad_size) + $tm1_space}]
set over_y1 [expr {($bank_top + $top_y1 - $tm1_space - $pad_size - $feed_width) / 2}]
set over_y2 [expr {$over_y1 + $feed_width}]
lassign $bank_head head_x1 head_y1 head_x2

# The run over tank_bank dips to Metal5 under tank_bank's vdd riser.
set bank_vdd [child_port tank_bank vdd top metal6]
lassign $bank_vdd vdd_x1 - vdd_x2
set under_x1 [expr {$vdd_x1 - $tm1_space - $pad_size}]
set under_x2 [expr {$vdd_x2 + $tm1_space + $pad_size}]
if {$under_x1 < $head_x2 + $tm1_space || $under_x2 > $drop_x1 - $tm1_space} {
    error "no room for tank to pass under tank_bank's vdd riser"
}
span metal6 $head_x1 $over_y1 [expr {$vdd_x1 - $tm1_space}] $over_y2
span metal6 [expr {$vdd_x2 + $tm1_space}] $over_y1 $drop_x2 $over_y2
span metal5 $under_x1 $over_y1 $under_x2 $over_y2
stack metal5 metal6 $under_x1 $over_y1 [expr {$vdd_x1 - $tm1_space}] $over_y2
stack metal5 metal6 [expr {$vdd_x2 + $tm1_space}] $over_y1 $under_x2 $over_y2

lassign $buffer_tank x1 y1 x2 y2 layer
span metal6 $drop_x1 $y1 $drop_x2 $over_y2
stack $layer metal6 $drop_x1 $y1 $drop_x2 $y2
span $layer $drop_x1 $y1 $x2 $y2

# vdd rail over input_stage and tank_bank
# Their top plates rise into it, and the column beside the tank drop takes it
# down past decap's top edge to the bias rail. tank crosses it on Metal5 to
# its port on the top edge. output_buffer's top edge is vdd_out, which rises
# to a port of its own and meets no other supply on chip.
set input_vdd [child_port input_stage vdd top metal6]
set top_y2 [expr {$top_y1 + $rail_width}]
set core_top [expr {$top_y2 + $tm1_space + $pad_size}]
span metal6 [lindex $input_vdd 0] $top_y1 $column_x2 $top_y2
foreach rect [list $input_vdd $bank_vdd] {
    lassign $rect x1 y1 x2
    span metal6 $x1 $y1 $x2 $top_y1
}
span metal6 $column_x1 $rail_y1 $column_x2 $top_y2
set decap_vdd [child_port decap vdd top metal6]
span metal6 $column_x1 [lindex $decap_vdd 1] [expr {[lindex $decap_vdd 0] + 4.0}] [lindex $decap_vdd 3]

# vdd_out and vss_out
set buffer_vdd_out [child_port output_buffer vdd_out top metal6]
set vdd_out_x1 [on_grid [expr {$buffer_x + 20.0}]]
set vdd_out_x2 [expr {$vdd_out_x1 + 40.0}]
span metal6 $vdd_out_x1 [lindex $buffer_vdd_out 1] $vdd_out_x2 $core_top
lassign [child_port output_buffer vss_out right metal6] x1 vss_out_y1 - vss_out_y2
span metal6 $x1 $vss_out_y1 $right $vss_out_y2

set below [expr {$top_y1 - $tm1_space}]
span metal6 $head_x1 $head_y1 $head_x2 $below
stack metal5 metal6 $head_x1 [expr {$below - $pad_size}] $head_x2 $below
span metal5 $head_x1 [expr {$below - $pad_size}] $head_x2 $core_top
stack metal5 metal6 $head_x1 [expr {$core_top - $pad_size}] $head_x2 $core_top

# vss of tank_bank and output_buffer straight down to the bias rail
lassign [child_port tank_bank vss bottom metal5] x1 - x2 y2
set via_y1 [expr {$bias_top + 0.8}]
set via_y2 [expr {$via_y1 + 1.6}]
span metal5 $x1 $via_y1 $x2 $y2
stack metal4 metal5 $x1 $via_y1 $x2 $via_y2
span metal4 $x1 $rail_middle $x2 $via_y2
lassign [child_port output_buffer vss bottom metal3] x1 - x2 y2
if {$x1 < [lindex $buffer_vsink 2] + 0.4} {
    error "output_buffer's vss port runs into the vsink line"
}
span metal3 $x1 $rail_middle $x2 $y2

# The bias rail's vss runs on past bias to decap's corner, where decap's
# bottom edge rises to it on Metal4 beside output_buffer's vss.
set bias_x2 [expr {$bias_x + [frame_width bias]}]
span metal3 $bias_x2 $rail_y1 [expr {$decap_x - 0.5}] $rail_y2
span metal4 $bias_x2 $rail_y1 [expr {$decap_x - 0.5}] $rail_y2
stack metal3 metal4 [expr {$bias_x2 + 0.6}] $rail_y1 [expr {$decap_x - 0.5}] $rail_y2
lassign [child_port decap vss bottom metal5] - decap_vss_y1 - decap_vss_y2
set riser_x1 [expr {$decap_x - 2.5}]
stack metal4 metal5 $riser_x1 $decap_vss_y1 [expr {$decap_x - 0.5}] $decap_vss_y2
span metal5 $riser_x1 $decap_vss_y1 [expr {$decap_x + 2.0}] $decap_vss_y2
span metal4 $riser_x1 $decap_vss_y1 [expr {$decap_x - 0.5}] $rail_y2

# vss on the left
# gate_switch's ring and input_stage's corner come down the first gap to
# Metal3 beside the bias rail.
set switch_vss [child_port gate_switch vss right metal1]
set input_vss [child_port input_stage vss bottom metal3]
set spine_x1 [expr {[frame_width gate_switch] + 0.46}]
set spine_x2 [expr {$input_x - 0.74}]
lassign $switch_vss x1 y1
set tap_y1 [expr {$y1 + 2.0}]
set tap_y2 [expr {$tap_y1 + 3.0}]
span metal1 $x1 $tap_y1 $spine_x2 $tap_y2
stack metal1 metal4 $spine_x1 $tap_y1 $spine_x2 $tap_y2
span metal4 $spine_x1 $rail_y1 $spine_x2 $tap_y2
lassign $input_vss x1 y1 x2 y2
span metal3 $x1 [expr {$row_y - 0.8}] $x2 $y2
span metal4 $spine_x1 [expr {$row_y - 0.8}] $x2 [expr {$row_y - 0.2}]
stack metal3 metal4 $x1 [expr {$row_y - 0.8}] $x2 [expr {$row_y - 0.2}]
span metal3 $spine_x1 $rail_y1 [expr {$bias_x + 1.0}] $rail_y2
stack metal3 metal4 $spine_x1 $rail_y1 $spine_x2 $rail_y2

# band_decode's supplies
# vdd rises on Metal5 beside the cell to the bias rail's level, vss rises
# next to it and ends on Metal3 under that line.
lassign [child_port band_decode vdd top metal3] - y1 x2
set x1 [expr {$x2 - 2.0}]
span metal3 $x1 $y1 $x2 [expr {$decode_top + 3.0}]
stack metal3 metal5 $x1 [expr {$decode_top + 1.0}] $x2 [expr {$decode_top + 3.0}]
span metal5 $x1 [expr {$decode_top + 1.0}] $x2 $rail_y2
span metal5 $x1 $rail_y1 [expr {$bias_x + 1.0}] $rail_y2
set decode_vss [child_port band_decode vss bottom metal5]
set x1 [expr {[lindex $decode_vss 2] - 2.0}]
set x2 [expr {[lindex $decode_vss 2] + 2.6}]
span metal5 $x1 [lindex $decode_vss 1] $x2 [lindex $decode_vss 3]
span metal5 [expr {$x2 - 2.0}] 0 $x2 [expr {$rail_y1 - 0.6}]
stack metal3 metal5 [expr {$x2 - 2.0}] [expr {$rail_y1 - 2.6}] $x2 [expr {$rail_y1 - 0.6}]
span metal3 [expr {$x2 - 2.0}] [expr {$rail_y1 - 2.6}] $x2 $rail_y2

# rf_out out to the right edge
lassign [child_port output_buffer rf_out right metal3] x1 out_y1 - out_y2
span metal3 $x1 $out_y1 $right $out_y2

# ports
lassign [child_port gate_switch rf_in left metal6] x1 y1 x2 y2
port_paint rf_in 1 metal6 $x1 $y1 $x2 $y2
port_paint lg_b 2 metal5 0 [on_grid $lg_b_y1] 2.0 [on_grid $lg_b_y2]
lassign [child_port gate_switch lg_m left metal5] x1 y1 x2 y2
port_paint lg_m 11 metal5 $x1 $y1 $x2 $y2
port_paint src 3 metal6 $src_x1 0 $src_x2 2.0
port_paint tank 4 metal6 [on_grid $head_x1] [on_grid [expr {$core_top - $pad_size}]] \
    [on_grid $head_x2] [on_grid $core_top]
port_paint rf_out 5 metal3 [on_grid [expr {$right - 2.0}]] [on_grid $out_y1] [on_grid $right] [on_grid $out_y2]
foreach name {band0 band1} index {6 7} {
    lassign [child_port band_decode $name left metal3] x1 y1 x2 y2
    port_paint $name $index metal3 [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
}
port_paint ibias 8 metal4 [on_grid [expr {$bias_x - 2.5}]] 0 [on_grid [expr {$bias_x - 0.5}]] 2.0
set x1 [on_grid [expr {$head_x2 + $tm1_space}]]
port_paint vdd 9 metal6 $x1 [on_grid $top_y2] [on_grid [expr {$x1 + 6.0}]] [on_grid $core_top]
lassign $decode_vss x1 y1 x2 y2
port_paint vss 10 metal5 [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
port_paint vdd_out 12 metal6 $vdd_out_x1 [on_grid [expr {$core_top - $pad_size}]] $vdd_out_x2 [on_grid $core_top]
port_paint vss_out 13 metal6 [on_grid [expr {$right - 2.0}]] [on_grid $vss_out_y1] [on_grid $right] [on_grid $vss_out_y2]

# Every port must touch the core's outline.
select top cell
lassign [box values] core_x1 core_y1 core_x2 core_y2
select clear
foreach name {rf_in lg_m lg_b src tank rf_out band0 band1 ibias vdd vss vdd_out vss_out} {
    box values -9 -9 -9 -9
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    if {$x1 > $core_x1 + 0.01 && $y1 > $core_y1 + 0.01 && $x2 < $core_x2 - 0.01 && $y2 < $core_y2 - 0.01} {
        error "port $name is not on the core's outline"
    }
}
puts [format "chotune_core: %.2f x %.2f um" [expr {$core_x2 - $core_x1}] [expr {$core_y2 - $core_y1}]]

gds write chotune_core
quit -noprompt
