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

set pair [mos_geometry $w_finger $l]
set fingers [expr {2 * $units_per_row + 2}]
set width [row_width $pair $fingers]
set left [column_x $pair 0 0]
set right [column_x $pair 0 $fingers]
set row_pitch [dict get $pair row_pitch]

# ring, and a strip between rows
lassign [row_taps $pair 0 0 $width $rows psc] ring_x0 ring_y0 ring_x1 ring_y1

# trunks on metal3: sources and drains to the left, gates to the right
set left_nets {tail dp dn}
set right_nets {inp inn}
set trunk_x [dict merge \
    [trunk_columns $left_nets [expr {$ring_x0 - $trunk_margin}] -1] \
    [trunk_columns $right_nets [expr {$ring_x1 + $trunk_margin}] 1]]

# rows: A units drive dp from inp above the row, B units dn from inn below it
for {set r 0} {$r < $rows} {incr r} {
    set y0 [expr {$r * $row_pitch}]
    set rails [rail_tracks $pair $y0 {dn tail dp}]
    unit_row nmos row$r $pair 0 $y0 [lindex $patterns $r] {A {dp top} B {dn bottom}} $rails tail \
        [tie_y $pair 0 $r]

    foreach net {tail dp dn} {
        branch [dict get $trunk_x $net] {*}[dict get $rails $net] $left
    }
    foreach net {inp inn} side {top bottom} {
        set yc [line_y $pair $y0 $side]
        branch [dict get $trunk_x $net] [expr {$yc - $via_size / 2.0}] [expr {$yc + $via_size / 2.0}] $right
    }
}

# trunks and pins
foreach net [concat $left_nets $right_nets] {
    lassign [dict get $trunk_x $net] xa xb
    pin $net metal3 $xa $ring_y0 $xb $ring_y1
}
port_label vss metal1 $ring_x0 $ring_y0 [expr {$ring_x0 + $tap}] $ring_y1

select top cell
save $cell
gds write ../gds/$cell.gds
quit -noprompt
