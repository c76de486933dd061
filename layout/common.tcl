# Magic procs shared by the Chotune cell scripts (lengths in microns)

proc cell_begin {name} {
    load $name
    units microns
    box 0 0 0 0
}

proc um {value} {
    format %.3f $value
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Places a kit device so that the lower left corner of its frame (the guard
# ring's centre line, or a MIM's bottom plate) is at (x, y). Returns the frame.
proc device_place {name device x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    set def [instance list celldef $name]
    lassign [cellname list property $def FIXED_BBOX] fx1 fy1 fx2 fy2
    select cell $name
    delete
    set x0 [expr {$x - $fx1}]
    set y0 [expr {$y - $fy1}]
    getcell $def child 0 0 parent [um $x0]um [um $y0]um
    identify $name
    select clear
    set ::device_origin($name) [list $x0 $y0]
    return [list $x $y [expr {$x0 + $fx2}] [expr {$y0 + $fy2}]]
}

# Position of a label of a placed device. findlabel needs the device cell
# loaded and a box in it, so we visit the cell and come back.
proc label_at {name label} {
    set top [cellname list self]
    load [instance list celldef $name]
    units microns
    box 0 0 0 0
    findlabel $label
    lassign [box values] x y
    load $top
    units microns
    box 0 0 0 0
    lassign $::device_origin($name) x0 y0
    list [expr {$x0 + $x}] [expr {$y0 + $y}]
}

# Magic writes rppd without EXTBlock (111/0), and LVS then finds no resistor.
# We add the layer as a mask hint, one rectangle over all bars of the
# instance because EXTBlock must keep 0.31 um apart (EXTB.b). The property
# takes internal units (0.005 um). Magic saves the hint empty in the .mag,
# so only a GDS written in this session has it.
proc rppd_extblock {name} {
    set def [instance list celldef $name]
    set parameters [cellname list property $def parameters]
    set bars [dict get $parameters nx]
    set half_width [expr {[dict get $parameters w] / 2.0 + 0.2}]
    set half_length [expr {[dict get $parameters l] / 2.0 + 0.61}]
    lassign $::device_origin($name) x0
    set ends [expr {$bars == 1 ? {R1 R1} : [list R1_0 R1_[expr {$bars - 1}]]}]
    lassign [lmap label $ends {lindex [label_at $name $label] 0}] left right
    set hints {}
    foreach value [list [expr {$left - $x0 - $half_width}] -$half_length \
            [expr {$right - $x0 + $half_width}] $half_length] {
        lappend hints [expr {round($value / 0.005)}]
    }
    set top [cellname list self]
    load $def
    units internal
    property MASKHINTS_EXTBLOCK $hints
    load $top
    units microns
    box 0 0 0 0
}

# Metal5 and TopMetal1 over one rectangle. TopVia1 is painted 0.34 um inside,
# because Magic keeps its cuts only 0.1 um inside the via and TopMetal1 must
# enclose them by 0.42 um (TV1.d).
proc top_strap {x1 y1 x2 y2} {
    rect metal5 $x1 $y1 $x2 $y2
    rect metal6 $x1 $y1 $x2 $y2
    rect via5 [expr {$x1 + 0.34}] [expr {$y1 + 0.34}] [expr {$x2 - 0.34}] [expr {$y2 - 0.34}]
}

# Metal2 patch over a via pad at {x y}, and a Metal2 bar joining two pads at
# the height of the first
proc pad_cover {xy} {
    lassign $xy x y
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.25}] [expr {$x + 0.18}] [expr {$y + 0.25}]
}

proc pad_link {from to} {
    lassign $from x1 y
    lassign $to x2
    rect metal2 [expr {min($x1, $x2) - 0.18}] [expr {$y - 0.25}] [expr {max($x1, $x2) + 0.18}] [expr {$y + 0.25}]
}

# onto the 5 nm grid (Magic has its own command named snap)
proc grid_snap {value} {
    expr {round($value / 0.005) * 0.005}
}

# An array of rppd bars as one instance with its EXTBlock hint. The global
# arrays top and bottom get the two end pads of each bar, covered in Metal2.
proc rppd_bank {name x y width length bars} {
    global top bottom
    set frame [device_place $name rppd $x $y w $width l $length nx $bars bar 0 guard 1]
    rppd_extblock $name
    for {set bar 0} {$bar < $bars} {incr bar} {
        set top($bar) [label_at $name R1_$bar]
        set bottom($bar) [label_at $name R2_$bar]
        pad_cover $top($bar)
        pad_cover $bottom($bar)
    }
    return $frame
}

# metal$low up to metal$high over one rectangle, with via arrays between
# An rppd's guard ring tied down into the vss bus just below it (Metal1 to
# Metal2), for the damping resistors whose lower head sits in that bus
proc rppd_ring_tie {x1 y1 x2} {
    rect metal1 $x1 [expr {$y1 - 0.215}] $x2 [expr {$y1 + 0.08}]
    rect metal2 [expr {$x1 + 0.1}] [expr {$y1 - 0.215}] [expr {$x2 - 0.1}] [expr {$y1 - 0.01}]
    foreach via {via1 via2} {
        rect $via [expr {$x1 + 0.2}] [expr {$y1 - 0.21}] [expr {$x2 - 0.2}] [expr {$y1 - 0.01}]
    }
}

# Via2 on both heads of an rppd bar centred at y. The generator draws each
# head as a Metal2 strip from near to far off the centre line; the lower one
# drops into a bus whose top is bus_top.
proc rppd_head_vias {x1 x2 y near far bus_top} {
    rect via2 $x1 [expr {$y - $far + 0.03}] $x2 [expr {$bus_top - 0.03}]
    rect via2 $x1 [expr {$y + $near + 0.03}] $x2 [expr {$y + $far - 0.03}]
}

proc strap {low high x1 y1 x2 y2} {
    for {set metal $low} {$metal <= $high} {incr metal} {
        rect metal$metal $x1 $y1 $x2 $y2
    }
    set inset [expr {min(0.06, ($x2 - $x1 - 0.2) / 2, ($y2 - $y1 - 0.2) / 2)}]
    for {set metal $low} {$metal < $high} {incr metal} {
        rect via$metal [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# metal patch in the top cell with a port label on it
proc port_paint {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Writes every .mag and the GDS into the current folder. The rppd EXTBlock
# hints reach the GDS only here, in the session that set them.
proc cell_end {name} {
    select top cell
    writeall force
    gds write $name
}
