# Magic procedures and kit rules shared by the cells' layout scripts

# kit rules (um, um2)
set M1_b 0.18
set M1_d 0.09
set M2_d 0.144
set NW_e 0.24
set NW_f 0.24
set Rppd_d 0.18
set MIM_c 0.6
set TM1_a 1.64
set TV1_a 0.42
set TV1_c 0.1
set TV1_d 0.42
set MIM_b 0.6
set NW_b1 1.8

# device rules of the kit's generators
set rules $sg13g2::ruleset
set diff_surround [dict get $rules diff_surround]
set contact_size [dict get $rules contact_size]
set gate_to_diffcont [dict get $rules gate_to_diffcont]
set gate_to_polycont [dict get $rules gate_to_polycont]
set poly_surround [dict get $rules poly_surround]
set sub_surround [dict get $rules sub_surround]

# rppd as the kit's generator draws it: the centre of a contact beyond the body, and the
# space between the bars of an array
set res_to_endcont 0.28
set res_spacing 0.48

# a Via1 or Via2 pad holds one cut with its end cover (V1.a, V1.c1), on the 10 nm grid
set via_size 0.3
# a stacked via pad alone meets the Metal2 to Metal4 area (M2.d)
set stack_size [expr {ceil(sqrt($M2_d) / 0.1) * 0.1}]
# tap strips one contact wide
set tap [expr {$contact_size + 2 * $diff_surround}]

# floorplan
set rail_space 0.3
set rail_margin 0.25
set gap 0.9
set trunk_width 1.0
set trunk_space 0.6
set trunk_margin 1.0
# gate vias sit outside their pads, so that their Metal1 clears the diffusion columns
set line_offset 0.1

proc rect {x0 y0 x1 y1 layer} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via {x y wx wy layer} {
    rect [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}] $layer
}

proc port_label {net layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $net FreeSans 0.5 0 0 0 c $layer
    port make
}

proc pin {net layer x0 y0 x1 y1} {
    rect $x0 $y0 $x1 $y1 $layer
    port_label $net $layer $x0 $y0 $x1 $y1
}

# Rows of fingers of width w and length l, with a gate pad above and below every finger.
# Offsets are from the lower left of a row's diffusion.
proc mos_geometry {w l} {
    global M1_d diff_surround contact_size gate_to_diffcont gate_to_polycont poly_surround gap
    set pad_offset [expr {$gate_to_polycont + $poly_surround + $contact_size / 2.0}]
    set pad_half [expr {($l - 2 * $poly_surround) / 2.0}]
    set row_height [expr {$w + 2 * $pad_offset}]
    # a pad left without a via is lengthened outwards to the Metal1 area (M1.d)
    set stub [expr {ceil(($M1_d / (2 * $pad_half) + 0.01) / 0.01) * 0.01}]
    return [dict create w $w l $l \
        pitch [expr {$l + 2 * $gate_to_diffcont}] \
        column0 [expr {$diff_surround + $contact_size / 2.0}] \
        pad_half $pad_half \
        stub $stub \
        row_height $row_height \
        row_pitch [expr {$row_height + 2 * $gap}] \
        diff_bottom $pad_offset \
        diff_top [expr {$pad_offset + $w}] \
        pad_bottom [expr {$pad_offset - $gate_to_polycont}] \
        pad_top [expr {$pad_offset + $w + $gate_to_polycont}]]
}

proc column_x {geometry x0 k} {
    return [expr {$x0 + [dict get $geometry column0] + $k * [dict get $geometry pitch]}]
}

proc finger_x {geometry x0 k} {
    return [expr {$x0 + [dict get $geometry column0] + ($k + 0.5) * [dict get $geometry pitch]}]
}

proc row_width {geometry fingers} {
    return [expr {2 * [dict get $geometry column0] + $fingers * [dict get $geometry pitch]}]
}

# centre of the Metal2 gate line above or below a row
proc line_y {geometry y0 side} {
    global line_offset
    if {$side eq "top"} {
        return [expr {$y0 + [dict get $geometry pad_top] + $line_offset}]
    }
    return [expr {$y0 + [dict get $geometry pad_bottom] - $line_offset}]
}

# Metal2 rails over the diffusion of a row, named from the bottom up
proc rail_tracks {geometry y0 names} {
    global rail_space rail_margin
    set count [llength $names]
    set height [expr {([dict get $geometry w] - 2 * $rail_margin - ($count - 1) * $rail_space) / $count}]
    set tracks [dict create]
    set y [expr {$y0 + [dict get $geometry diff_bottom] + $rail_margin}]
    foreach name $names {
        dict set tracks $name [list $y [expr {$y + $height}]]
        set y [expr {$y + $height + $rail_space}]
    }
    return $tracks
}

proc stub {geometry x y outwards} {
    global contact_size
    set pad_half [dict get $geometry pad_half]
    set length [dict get $geometry stub]
    # the pad alone may already meet M1.d
    if {$length <= $contact_size} {
        return
    }
    set inner [expr {$y - $outwards * $contact_size / 2.0}]
    set outer [expr {$inner + $outwards * $length}]
    rect [expr {$x - $pad_half}] [expr {min($inner, $outer)}] [expr {$x + $pad_half}] [expr {max($inner, $outer)}] metal1
}

# One device row from the kit's generator, its diffusion starting at x0 y0; with joined, the
# generator ties every gate to a strap above and below the row
proc mos_row {device name geometry x0 y0 fingers {joined 0}} {
    global cell sub_surround
    # the PMOS cell's lower left is the corner of its NWell
    if {$device eq "pmos"} {
        set x0 [expr {$x0 - $sub_surround}]
    }
    box values ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell sg13g2::sg13_lv_$device $name w [dict get $geometry w] l [dict get $geometry l] \
        nf $fingers m 1 guard 0 topc 1 botc 1 full_metal 1 conn_gates $joined gate_ring 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0
    load $cell
}

# A row of two-finger units around shared drains, with a dummy finger at each end whose gate
# runs up to tie. kinds gives each unit letter its drain rail and the side of its gate line.
# Returns the x of the row's last column.
proc unit_row {device name geometry x0 y0 pattern kinds rails source tie} {
    global contact_size via_size line_offset
    set units [string length $pattern]
    set fingers [expr {2 * $units + 2}]
    set pad_half [dict get $geometry pad_half]
    set pad_top [expr {$y0 + [dict get $geometry pad_top]}]
    set pad_bottom [expr {$y0 + [dict get $geometry pad_bottom]}]
    set left [column_x $geometry $x0 0]
    set right [column_x $geometry $x0 $fingers]
    mos_row $device $name $geometry $x0 $y0 $fingers

    # rails and gate lines
    set used_rails [list $source]
    set used_sides {}
    foreach kind [lsort -unique [split $pattern ""]] {
        lassign [dict get $kinds $kind] drain side
        lappend used_rails $drain
        lappend used_sides $side
    }
    foreach rail [lsort -unique $used_rails] {
        lassign [dict get $rails $rail] ya yb
        rect $left $ya $right $yb metal2
    }
    foreach side [lsort -unique $used_sides] {
        set yc [line_y $geometry $y0 $side]
        rect $left [expr {$yc - $via_size / 2.0}] $right [expr {$yc + $via_size / 2.0}] metal2
    }

    # sources, and the outer columns of the dummies
    set columns [list 0 $fingers]
    for {set k 1} {$k < $fingers} {incr k 2} {lappend columns $k}
    lassign [dict get $rails $source] ya yb
    foreach k $columns {
        via [column_x $geometry $x0 $k] [expr {($ya + $yb) / 2.0}] $via_size [expr {$yb - $ya}] via1
    }

    # drains and gates unit by unit
    for {set u 0} {$u < $units} {incr u} {
        lassign [dict get $kinds [string index $pattern $u]] drain side
        set first [expr {2 * $u + 1}]
        set second [expr {$first + 1}]
        if {$side eq "top"} {
            set pad $pad_top
            set far $pad_bottom
            set outwards -1
            set shift $line_offset
        } else {
            set pad $pad_bottom
            set far $pad_top
            set outwards 1
            set shift -$line_offset
        }
        foreach k [list $first $second] {
            stub $geometry [finger_x $geometry $x0 $k] $far $outwards
        }
        lassign [dict get $rails $drain] ya yb
        via [column_x $geometry $x0 $second] [expr {($ya + $yb) / 2.0}] $via_size [expr {$yb - $ya}] via1
        rect [expr {[finger_x $geometry $x0 $first] - $pad_half}] [expr {$pad - $contact_size / 2.0}] \
            [expr {[finger_x $geometry $x0 $second] + $pad_half}] [expr {$pad + $contact_size / 2.0}] metal1
        via [column_x $geometry $x0 $second] [expr {$pad + $shift}] $via_size $via_size via1
    }

    # dummy gates
    foreach k [list 0 [expr {$fingers - 1}]] {
        set xc [finger_x $geometry $x0 $k]
        rect [expr {$xc - $pad_half}] [expr {$pad_top - $contact_size / 2.0}] [expr {$xc + $pad_half}] $tie metal1
        stub $geometry $xc $pad_bottom -1
    }
    return $right
}

# Tap ring around rows at x0 y0 and a tap strip between rows, all width wide; returns the ring's outer box
proc row_taps {geometry x0 y0 width rows layer} {
    global gap tap
    set row_pitch [dict get $geometry row_pitch]
    set x_outer0 [expr {$x0 - $gap - $tap}]
    set x_inner1 [expr {$x0 + $width + $gap}]
    set y_outer0 [expr {$y0 - $gap - $tap}]
    set y_inner1 [expr {$y0 + $rows * $row_pitch - $gap}]
    for {set r 0} {$r < $rows - 1} {incr r} {
        set y [expr {$y0 + $r * $row_pitch + [dict get $geometry row_height] + $gap}]
        rect $x_outer0 $y $x_inner1 [expr {$y + $tap}] $layer
    }
    set x_outer1 [expr {$x_inner1 + $tap}]
    set y_outer1 [expr {$y_inner1 + $tap}]
    rect $x_outer0 $y_outer0 $x_outer1 [expr {$y_outer0 + $tap}] $layer
    rect $x_outer0 $y_inner1 $x_outer1 $y_outer1 $layer
    rect $x_outer0 $y_outer0 [expr {$x_outer0 + $tap}] $y_outer1 $layer
    rect $x_inner1 $y_outer0 $x_outer1 $y_outer1 $layer
    return [list $x_outer0 $y_outer0 $x_outer1 $y_outer1]
}

# top of the tap strip above row r, where the row's dummy gates end
proc tie_y {geometry y0 r} {
    global gap tap
    return [expr {$y0 + $r * [dict get $geometry row_pitch] + [dict get $geometry row_height] + $gap + $tap}]
}

# Metal3 trunk columns for nets, stepping away from edge in direction -1 (left) or 1 (right)
proc trunk_columns {nets edge direction} {
    global trunk_width trunk_space
    set columns [dict create]
    set x $edge
    foreach net $nets {
        set far [expr {$x + $direction * $trunk_width}]
        dict set columns $net [list [expr {min($x, $far)}] [expr {max($x, $far)}]]
        set x [expr {$far + $direction * $trunk_space}]
    }
    return $columns
}

# Metal2 from x to a trunk, with Via2 across the trunk
proc branch {trunk ya yb x} {
    lassign $trunk xa xb
    rect [expr {min($x, $xa)}] $ya [expr {max($x, $xb)}] $yb metal2
    via [expr {($xa + $xb) / 2.0}] [expr {($ya + $yb) / 2.0}] [expr {$xb - $xa}] [expr {$yb - $ya}] via2
}

# One row of plain fingers with every gate joined by the generator, its even diffusion columns
# on the Metal2 rail even and its odd ones on the rail odd. Returns the x of the last column.
proc switch_row {device name geometry x0 y0 fingers rails even odd} {
    global via_size
    mos_row $device $name $geometry $x0 $y0 $fingers 1
    set right [column_x $geometry $x0 $fingers]
    foreach rail [list $even $odd] {
        lassign [dict get $rails $rail] ya yb
        rect [column_x $geometry $x0 0] $ya $right $yb metal2
    }
    for {set k 0} {$k <= $fingers} {incr k} {
        lassign [dict get $rails [expr {$k % 2 ? $odd : $even}]] ya yb
        via [column_x $geometry $x0 $k] [expr {($ya + $yb) / 2.0}] $via_size [expr {$yb - $ya}] via1
    }
    return $right
}

# Metal2 gate line above a row whose gates the generator joined, with a via on every other finger
proc gate_line {geometry x0 y0 fingers x_from x_to} {
    global via_size
    set yc [line_y $geometry $y0 top]
    for {set k 0} {$k < $fingers} {incr k 2} {
        via [finger_x $geometry $x0 $k] $yc $via_size $via_size via1
    }
    rect $x_from [expr {$yc - $via_size / 2.0}] $x_to [expr {$yc + $via_size / 2.0}] metal2
    return $yc
}

# centre of a span, and a vertical bar over it
proc centre {span} {
    return [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
}

proc vertical {span y0 y1 layer} {
    rect [lindex $span 0] [expr {min($y0, $y1)}] [lindex $span 1] [expr {max($y0, $y1)}] $layer
}

# The generator's lower gate strap on a single finger is short of the Metal1 area (M1.d), so
# it is widened outwards.
proc single_strap {geometry x0 y0} {
    global contact_size
    set xc [finger_x $geometry $x0 0]
    set half [expr {[dict get $geometry pitch] / 2.0}]
    set yc [expr {$y0 + [dict get $geometry pad_bottom]}]
    rect [expr {$xc - $half}] [expr {$yc - $contact_size}] [expr {$xc + $half}] [expr {$yc + $contact_size / 2.0}] metal1
}

# A row in a tap ring; a PMOS also gets its NWell. Returns the ring's outer box.
proc ringed {geometry x0 y0 fingers device} {
    global NW_e
    set layer [expr {$device eq "pmos" ? "nsc" : "psc"}]
    set ring [row_taps $geometry $x0 $y0 [row_width $geometry $fingers] 1 $layer]
    if {$device eq "pmos"} {
        lassign $ring rx0 ry0 rx1 ry1
        rect [expr {$rx0 - $NW_e}] [expr {$ry0 - $NW_e}] [expr {$rx1 + $NW_e}] [expr {$ry1 + $NW_e}] nwell
    }
    return $ring
}

# Vias from Metal from up to Metal to at x y, each on a pad that meets its metals' areas;
# TopVia1 sits on its own Metal5 pad under a TopMetal1 square of the least width
proc via_stack {x y from to} {
    global stack_size TV1_a TV1_c TM1_a
    for {set m $from} {$m < $to} {incr m} {
        if {$m < 5} {
            via $x $y $stack_size $stack_size via$m
        } else {
            set pad [expr {$TV1_a + 2 * $TV1_c}]
            via $x $y $pad $pad via5
            via $x $y $TM1_a $TM1_a metal6
        }
    }
}

# A cap_cmim array from the kit's generator with its plates' lower left at x0 y0, the bottom
# plates joined along the lower rim and the top plates just above it. Returns the plates' box.
proc cmim_array {name side nx ny x0 y0} {
    global cell MIM_b MIM_c TM1_a
    box values ${x0}um ${y0}um ${x0}um ${y0}um
    # The generator holds a side to 30 um, well under the kit's largest MIM (MIM.g), so the
    # side is given as its own bound.
    magic::gencell sg13g2::cap_cmim $name w $side l $side nx $nx ny $ny wmax $side lmax $side doports 0
    load $cell
    # the generator's straps between rows reach half a space beyond the plates
    set overhang [expr {$ny > 1 ? $MIM_b / 2.0 : 0}]
    select cell $name
    move to ${x0}um [expr {$y0 - $overhang}]um
    select clear
    set pitch [expr {$side + 2 * $MIM_c + $MIM_b}]
    set x1 [expr {$x0 + $nx * $pitch - $MIM_b}]
    set y1 [expr {$y0 + $ny * $pitch - $MIM_b}]
    if {$nx > 1} {
        rect $x0 $y0 $x1 [expr {$y0 + $MIM_c}] metal5
        rect [expr {$x0 + 2 * $MIM_c}] [expr {$y0 + 2 * $MIM_c}] [expr {$x1 - 2 * $MIM_c}] \
            [expr {$y0 + 2 * $MIM_c + $TM1_a}] metal6
    }
    return [list $x0 $y0 $x1 $y1]
}

# EXTBlock boxes over rppd, which Magic writes without that layer, set as one mask hint at the end
set extblocks {}

proc extblock {x0 y0 x1 y1} {
    global extblocks
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    units internal
    lappend extblocks {*}[box values]
    units microns noprint
}

proc write_extblocks {} {
    global extblocks
    units internal
    property MASKHINTS_EXTBLOCK {*}$extblocks
    units microns noprint
}

# count rppd bars of width w and body length l along x, stacked upwards from the lower left of
# the lowest body at x0 y0 and joined in series by Metal1 at alternate ends. The series starts
# at the end side (left or right) of the lowest bar. Returns the centres of its two end contacts.
proc rppd_series {name w l count x0 y0 side} {
    global cell res_to_endcont res_spacing contact_size poly_surround Rppd_d
    set head [expr {$res_to_endcont + $contact_size / 2.0 + $poly_surround}]
    set pitch [expr {$w + $res_spacing}]
    box values ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell sg13g2::rppd $name w $w l $l m 1 nx $count guard 0 bar 0 vias 0 doports 0
    load $cell
    # turned to lie along x
    select cell $name
    clockwise 90
    move to [expr {$x0 - $head}]um ${y0}um
    select clear

    set ends [dict create left [expr {$x0 - $res_to_endcont}] right [expr {$x0 + $l + $res_to_endcont}]]
    set other [expr {$side eq "left" ? "right" : "left"}]
    set half [expr {$w / 2.0 - $poly_surround + 0.05}]
    set wide [expr {$contact_size / 2.0 + 0.05}]
    for {set k 0} {$k < $count - 1} {incr k} {
        set x [dict get $ends [expr {$k % 2 ? $side : $other}]]
        rect [expr {$x - $wide}] [expr {$y0 + $k * $pitch + $w / 2.0 - $half}] \
            [expr {$x + $wide}] [expr {$y0 + ($k + 1) * $pitch + $w / 2.0 + $half}] metal1
    }

    # the two ends, each with Metal1 enough for its area (M1.d)
    set last [expr {$count % 2 ? $other : $side}]
    set terminals [list [dict get $ends $side] [expr {$y0 + $w / 2.0}] \
        [dict get $ends $last] [expr {$y0 + ($count - 1) * $pitch + $w / 2.0}]]
    foreach {x y} $terminals {
        rect [expr {$x - $wide}] [expr {$y - $half}] [expr {$x + $wide}] [expr {$y + $half}] metal1
    }
    extblock [expr {$x0 - $head - $Rppd_d}] [expr {$y0 - $Rppd_d}] [expr {$x0 + $l + $head + $Rppd_d}] \
        [expr {$y0 + ($count - 1) * $pitch + $w + $Rppd_d}]
    return $terminals
}
