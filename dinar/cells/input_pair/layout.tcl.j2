# input_pair, written by dinar from build/sizes.yaml: run in build/layout
{% set pair = sizes.input_pair %}
set cell input_pair
set w_finger {{ "%g" | format(pair.finger_um) }}
set l {{ "%g" | format(pair.l_um) }}
set rows {{ pair.rows }}
set units_per_row {{ pair.units_per_row }}
set patterns { {{- pair.patterns | join(" ") -}} }

drc off
snap internal
cellname rename (UNNAMED) $cell
load $cell
source magic.tcl

# kit rules used for the routing
set rules $sg13g2::ruleset
set diff_surround [dict get $rules diff_surround]
set contact_size [dict get $rules contact_size]
set gate_to_diffcont [dict get $rules gate_to_diffcont]
set gate_to_polycont [dict get $rules gate_to_polycont]
set poly_surround [dict get $rules poly_surround]

set fingers [expr {2 * $units_per_row + 2}]
set pitch [expr {$l + 2 * $gate_to_diffcont}]
set column0 [expr {$diff_surround + $contact_size / 2.0}]
set pad_offset [expr {$gate_to_polycont + $poly_surround + $contact_size / 2.0}]
set pad_half [expr {($l - 2 * $poly_surround) / 2.0}]

# a pad left without a via is lengthened outwards to the Metal1 minimum area (M1.d)
set stub_length [expr {max(0.26, ceil((0.09 / (2 * $pad_half) + 0.01) / 0.01) * 0.01)}]

# row geometry, relative to the lower left of each row device
set row_height [expr {$w_finger + 2 * $pad_offset}]
set diff_bottom $pad_offset
set diff_top [expr {$pad_offset + $w_finger}]
set pad_bottom [expr {$pad_offset - $gate_to_polycont}]
set pad_top [expr {$diff_top + $gate_to_polycont}]
set row_width [expr {2 * $column0 + $fingers * $pitch}]

# three rails over the diffusion, each drain beside its own gate rail
set rail_space 0.3
set rail_margin 0.25
set rail_height [expr {($w_finger - 2 * $rail_margin - 2 * $rail_space) / 3.0}]
set via_size 0.3

set tap 0.3
set gap 0.9
set row_pitch [expr {$row_height + 2 * $gap}]

# ring inside edges
set ring_x0 [expr {-$gap - $tap}]
set ring_x1 [expr {$row_width + $gap}]
set ring_y0 [expr {-$gap - $tap}]
set ring_y1 [expr {$rows * $row_pitch - $gap}]

set trunk_width 1.0
set trunk_space 0.6

proc stub {x y outwards} {
    global pad_half contact_size stub_length
    set inner [expr {$y - $outwards * $contact_size / 2.0}]
    set outer [expr {$inner + $outwards * $stub_length}]
    rect [expr {$x - $pad_half}] [expr {min($inner, $outer)}] [expr {$x + $pad_half}] [expr {max($inner, $outer)}] metal1
}

proc column_x {k} {
    global column0 pitch
    return [expr {$column0 + $k * $pitch}]
}

proc finger_x {k} {
    global column0 pitch
    return [expr {$column0 + ($k + 0.5) * $pitch}]
}

# trunks on metal3: sources and drains to the left, gates to the right
set left_nets {tail dp dn}
set right_nets {inp inn}
set trunk_x [dict create]
set x [expr {$ring_x0 - 1.0}]
foreach net $left_nets {
    dict set trunk_x $net [list [expr {$x - $trunk_width}] $x]
    set x [expr {$x - $trunk_width - $trunk_space}]
}
set x [expr {$ring_x1 + $tap + 1.0}]
foreach net $right_nets {
    dict set trunk_x $net [list $x [expr {$x + $trunk_width}]]
    set x [expr {$x + $trunk_width + $trunk_space}]
}

for {set r 0} {$r < $rows} {incr r} {
    set y0 [expr {$r * $row_pitch}]
    set pattern [lindex $patterns $r]

    box values 0 ${y0}um 0 ${y0}um
    magic::gencell sg13g2::sg13_lv_nmos row$r w $w_finger l $l nf $fingers m 1 \
        guard 0 topc 1 botc 1 full_metal 1 conn_gates 0 gate_ring 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0
    load $cell

    # rails over the diffusion
    set rail_y [dict create]
    set y [expr {$y0 + $diff_bottom + $rail_margin}]
    foreach net {dn tail dp} {
        dict set rail_y $net [list $y [expr {$y + $rail_height}]]
        set y [expr {$y + $rail_height + $rail_space}]
    }
    set gate_y [dict create inp [expr {$y0 + $pad_top + 0.1}] inn [expr {$y0 + $pad_bottom - 0.1}]]

    foreach net {tail dp dn} {
        lassign [dict get $rail_y $net] ya yb
        lassign [dict get $trunk_x $net] xa xb
        rect $xa $ya [column_x [expr {$fingers}]] $yb metal2
        via [expr {($xa + $xb) / 2.0}] [expr {($ya + $yb) / 2.0}] [expr {$xb - $xa}] [expr {$yb - $ya}] via2
    }
    foreach net {inp inn} {
        set yc [dict get $gate_y $net]
        lassign [dict get $trunk_x $net] xa xb
        rect [column_x 0] [expr {$yc - $via_size / 2.0}] $xb [expr {$yc + $via_size / 2.0}] metal2
        via [expr {($xa + $xb) / 2.0}] $yc [expr {$xb - $xa}] $via_size via2
    }

    # source columns, and the outer columns of the dummies
    set sources [list 0 $fingers]
    for {set k 1} {$k < $fingers} {incr k 2} {lappend sources $k}
    foreach k $sources {
        lassign [dict get $rail_y tail] ya yb
        via [column_x $k] [expr {($ya + $yb) / 2.0}] $via_size [expr {$yb - $ya}] via1
    }

    # drains and gates unit by unit
    for {set u 0} {$u < $units_per_row} {incr u} {
        set kind [string index $pattern $u]
        set first [expr {2 * $u + 1}]
        set drain [expr {$first + 1}]
        set other_pad [expr {$kind eq "A" ? $pad_bottom : $pad_top}]
        set outwards [expr {$kind eq "A" ? -1 : 1}]
        foreach k [list $first [expr {$first + 1}]] {
            stub [finger_x $k] [expr {$y0 + $other_pad}] $outwards
        }
        if {$kind eq "A"} {
            set dnet dp
            set pad $pad_top
            set shift 0.1
        } else {
            set dnet dn
            set pad $pad_bottom
            set shift -0.1
        }
        lassign [dict get $rail_y $dnet] ya yb
        via [column_x $drain] [expr {($ya + $yb) / 2.0}] $via_size [expr {$yb - $ya}] via1
        set yp [expr {$y0 + $pad}]
        rect [expr {[finger_x $first] - $pad_half}] [expr {$yp - $contact_size / 2.0}] \
            [expr {[finger_x [expr {$first + 1}]] + $pad_half}] [expr {$yp + $contact_size / 2.0}] metal1
        via [expr {([finger_x $first] + [finger_x [expr {$first + 1}]]) / 2.0}] [expr {$yp + $shift}] $via_size $via_size via1
    }

    # dummy gates to the tap above the row
    foreach k [list 0 [expr {$fingers - 1}]] {
        set xc [finger_x $k]
        set yp [expr {$y0 + $pad_top}]
        rect [expr {$xc - $pad_half}] [expr {$yp - $contact_size / 2.0}] [expr {$xc + $pad_half}] [expr {$y0 + $row_height + $gap + $tap}] metal1
        stub $xc [expr {$y0 + $pad_bottom}] -1
    }

    # tap strip above the row
    if {$r < $rows - 1} {
        set yt [expr {$y0 + $row_height + $gap}]
        rect $ring_x0 $yt $ring_x1 [expr {$yt + $tap}] psc
    }
}

# ring
rect $ring_x0 $ring_y0 [expr {$ring_x1 + $tap}] [expr {$ring_y0 + $tap}] psc
rect $ring_x0 $ring_y1 [expr {$ring_x1 + $tap}] [expr {$ring_y1 + $tap}] psc
rect $ring_x0 $ring_y0 [expr {$ring_x0 + $tap}] [expr {$ring_y1 + $tap}] psc
rect $ring_x1 $ring_y0 [expr {$ring_x1 + $tap}] [expr {$ring_y1 + $tap}] psc

# trunks and pins
set bottom [expr {$ring_y0}]
set top [expr {$ring_y1 + $tap}]
foreach net [concat $left_nets $right_nets] {
    lassign [dict get $trunk_x $net] xa xb
    rect $xa $bottom $xb $top metal3
    box values ${xa}um ${bottom}um ${xb}um ${top}um
    label $net FreeSans 0.5 0 0 0 c metal3
    port make
}
box values ${ring_x0}um ${ring_y0}um [expr {$ring_x0 + $tap}]um [expr {$ring_y1 + $tap}]um
label vss FreeSans 0.5 0 0 0 c metal1
port make

select top cell
save $cell
gds write ../gds/$cell.gds
quit -noprompt
