# ota, written by dinar from build/sizes.yaml: run in build/layout
{% set ota = sizes.ota %}
{% macro mos(device) -%}
{finger {{ "%g" | format(device.w_um / device.fingers) }} l {{ "%g" | format(device.l_um) }} fingers {{ device.fingers }}}
{%- endmacro %}
set cell ota
set devices [dict create \
    load {{ mos(ota.load) }} \
    stage2 {{ mos(ota.stage2) }} \
    tail {{ mos(ota.tail) }} \
    sink {{ mos(ota.sink) }}]
set cc_side {{ "%g" | format(ota.cc.side_um) }}
set cc_units {{ ota.cc.units }}
set rz_w {{ "%g" | format(ota.rz.w_um) }}
set rz_l {{ "%g" | format(ota.rz.l_um) }}

# most rows of the PMOS block, and the rows of the NMOS block
set most_top_rows 4
set bottom_rows 2
set device_gap 1.0
set ring_space 0.6
# out keeps its distance from inn, which runs beside it along the pair
set out_clearance 2.0
# centre of an rppd contact beyond the body, as the kit's generator draws it
set res_to_endcont 0.28

drc off
snap internal
cellname rename (UNNAMED) $cell
load $cell
source magic.tcl

proc units_of {name} {
    global devices
    set fingers [dict get $devices $name fingers]
    if {$fingers % 2} {
        error "$name: $fingers fingers don't make two-finger units"
    }
    return [expr {$fingers / 2}]
}

# units of one device spread over rows, at most one apart
proc single_patterns {units rows} {
    set patterns {}
    for {set r 0} {$r < $rows} {incr r} {
        set count [expr {$units / $rows + ($r < $units % $rows ? 1 : 0)}]
        lappend patterns [string repeat A $count]
    }
    return $patterns
}

# the largest count of equal rows up to most, in steps of step
proc row_count {units most step} {
    for {set rows [expr {$most - $most % $step}]} {$rows > $step} {incr rows -$step} {
        if {$units % $rows == 0} {
            return $rows
        }
    }
    return $step
}

# Two devices interdigitated in rows that read ABBA or BAAB. A row of an even count balances
# on its own, and the rows are mirrored about the middle as in the input pair; rows of an odd
# count alternate, so that each pair of rows balances.
proc interdigitated {units rows} {
    set per_row [expr {$units / $rows}]
    set patterns {}
    for {set r 0} {$r < $rows} {incr r} {
        if {$per_row % 2 == 0} {
            set flip [expr {min($r, $rows - 1 - $r) % 2}]
        } else {
            set flip [expr {$r % 2}]
        }
        set pattern ""
        for {set k 0} {$k < $per_row} {incr k} {
            set outer [expr {$k % 4 == 0 || $k % 4 == 3}]
            append pattern [expr {$outer != $flip ? "A" : "B"}]
        }
        lappend patterns $pattern
    }
    return $patterns
}

proc geometry_of {name} {
    global devices
    return [mos_geometry [dict get $devices $name finger] [dict get $devices $name l]]
}

# via1 from the ring's inner edge to a rail, in the gap beside the row
proc ring_tie {ring_edge direction ya yb} {
    global gap via_size
    set xc [expr {$ring_edge + $direction * $gap / 2.0}]
    rect [expr {min($ring_edge, $xc)}] $ya [expr {max($ring_edge, $xc)}] $yb metal1
    via $xc [expr {($ya + $yb) / 2.0}] $via_size [expr {$yb - $ya}] via1
}

proc stack {x y vias} {
    global stack_size
    foreach layer $vias {
        via $x $y $stack_size $stack_size $layer
    }
}

proc span {box} {
    return [list [lindex $box 0] [lindex $box 2]]
}

proc longest {patterns} {
    return [tcl::mathfunc::max {*}[lmap pattern $patterns {string length $pattern}]]
}

# input pair at the origin, its trunks and ring from its labels; read-only, so that
# its GDS goes into ours unchanged
gds readonly true
gds read ../gds/input_pair.gds
load input_pair
set pair_box [dict create]
foreach net {inp inn dp dn tail vss} {
    goto $net
    dict set pair_box $net [box values]
}
load $cell
box values 0 0 0 0
getcell input_pair child 0 0 parent 0 0
lassign [dict get $pair_box vss] pair_ring_x0 pair_ring_y0 - pair_ring_y1

# one finger width for every row, so that the blocks share their row pitch
foreach name {stage2 tail sink} {
    if {[dict get $devices $name finger] != [dict get $devices load finger]} {
        error "$name: fingers of [dict get $devices $name finger] um, the load's are [dict get $devices load finger] um"
    }
}
set load [geometry_of load]
set stage2 [geometry_of stage2]
set tail [geometry_of tail]
set sink [geometry_of sink]
set band $load
set row_pitch [dict get $band row_pitch]

set load_units [expr {2 * [units_of load]}]
set load_patterns [interdigitated $load_units [row_count $load_units $most_top_rows 2]]
set top_rows [llength $load_patterns]
set stage2_patterns [single_patterns [units_of stage2] [row_count [units_of stage2] $top_rows 1]]
set tail_patterns [single_patterns [units_of tail] $bottom_rows]
set sink_patterns [single_patterns [units_of sink] $bottom_rows]

# where each device's rows start, and the width of each block
set load_x0 0
set load_fingers [expr {2 * [longest $load_patterns] + 2}]
set stage2_x0 [expr {$load_x0 + [row_width $load $load_fingers] + $device_gap}]
set stage2_fingers [expr {2 * [longest $stage2_patterns] + 2}]
set top_width [expr {$stage2_x0 - $load_x0 + [row_width $stage2 $stage2_fingers]}]
set tail_x0 0
set tail_fingers [expr {2 * [longest $tail_patterns] + 2}]
set sink_x0 [expr {$tail_x0 + [row_width $tail $tail_fingers] + $device_gap}]
set sink_fingers [expr {2 * [longest $sink_patterns] + 2}]
set bottom_width [expr {$sink_x0 - $tail_x0 + [row_width $sink $sink_fingers]}]

# PMOS block above the pair, its NWell clear of the pair's ring (NW.f)
set top_y0 [expr {$pair_ring_y1 + $NW_f + $NW_e + $tap + $gap}]
lassign [row_taps $band $load_x0 $top_y0 $top_width $top_rows nsc] top_x0 top_ring_y0 top_x1 top_y1
rect [expr {$top_x0 - $NW_e}] [expr {$top_ring_y0 - $NW_e}] [expr {$top_x1 + $NW_e}] [expr {$top_y1 + $NW_e}] nwell

# NMOS block below the pair
set bottom_ring_y1 [expr {$pair_ring_y0 - $ring_space}]
set bottom_y0 [expr {$bottom_ring_y1 - $tap + $gap - $bottom_rows * $row_pitch}]
lassign [row_taps $band $tail_x0 $bottom_y0 $bottom_width $bottom_rows psc] bottom_x0 bottom_ring_y0 bottom_x1 -
rect $bottom_x0 $bottom_ring_y1 $bottom_x1 [expr {$pair_ring_y0 + $tap}] metal1

# trunks: the pair's drains go up to the load, its tail down to the tail device
set x_trunk [span [dict get $pair_box dp]]
set m_trunk [span [dict get $pair_box dn]]
set tail_trunk [span [dict get $pair_box tail]]
set bias_trunk $x_trunk
set vss_trunk $m_trunk
set vdd_trunk [dict get [trunk_columns vdd [expr {$top_x1 + $trunk_margin}] 1] vdd]

# capacitor beyond the vdd trunk, far enough for the resistor left of it to stay out of the NWell
set rz_head [expr {$res_to_endcont + $contact_size / 2.0 + $poly_surround}]
set cc_x0 [expr {max([lindex $vdd_trunk 1] + 3 * $trunk_space, \
    $top_x1 + $NW_e + $trunk_space + $Rppd_d + $rz_head + $rz_l + $res_to_endcont - $MIM_c / 2.0)}]

# out runs down beside the pair, and under the capacitor's first unit for its top plate
set out_x [expr {max([lindex [dict get $pair_box inn] 2] + $out_clearance + $trunk_width / 2.0, \
    $cc_x0 + 2 * $MIM_c + $TM1_a / 2.0)}]
if {$out_x + $TM1_a / 2.0 > $cc_x0 + $cc_side} {
    error "out at x = $out_x um misses the top plate of the first capacitor unit"
}
set out_trunk [list [expr {$out_x - $trunk_width / 2.0}] [expr {$out_x + $trunk_width / 2.0}]]
# each extension overlaps the pair's own trunk
foreach trunk [list $x_trunk $m_trunk] {
    rect [lindex $trunk 0] [expr {$pair_ring_y1 - $trunk_width}] [lindex $trunk 1] $top_y1 metal3
}
rect [lindex $tail_trunk 0] $bottom_ring_y0 [lindex $tail_trunk 1] [expr {$pair_ring_y0 + $trunk_width}] metal3

# PMOS rows: the interdigitated load, and the second stage beside it
set load_left [column_x $load $load_x0 0]
set load_right [column_x $load $load_x0 $load_fingers]
set top_inner_x0 [expr {$top_x0 + $tap}]
set top_inner_x1 [expr {$top_x1 - $tap}]
for {set r 0} {$r < $top_rows} {incr r} {
    set y0 [expr {$top_y0 + $r * $row_pitch}]
    set rails [rail_tracks $band $y0 {low vdd high}]
    set tie [tie_y $band $top_y0 $r]
    unit_row pmos load$r $load $load_x0 $y0 [lindex $load_patterns $r] {A {low top} B {high top}} $rails vdd $tie

    # m and x to their trunks
    branch $m_trunk {*}[dict get $rails low] $load_left
    branch $x_trunk {*}[dict get $rails high] $load_left
    set yc [line_y $load $y0 top]
    branch $m_trunk [expr {$yc - $via_size / 2.0}] [expr {$yc + $via_size / 2.0}] $load_left

    if {$r < [llength $stage2_patterns]} {
        set right [unit_row pmos stage2_$r $stage2 $stage2_x0 $y0 [lindex $stage2_patterns $r] {A {high bottom}} \
            $rails vdd $tie]
        branch $out_trunk {*}[dict get $rails high] $right
        set yc [line_y $stage2 $y0 bottom]
        branch $x_trunk [expr {$yc - $via_size / 2.0}] [expr {$yc + $via_size / 2.0}] $right
    }

    # vdd to the ring on both sides and to its trunk
    lassign [dict get $rails vdd] ya yb
    ring_tie $top_inner_x0 1 $ya $yb
    ring_tie $top_inner_x1 -1 $ya $yb
    branch $vdd_trunk $ya $yb $top_inner_x0
}

# NMOS rows: the tail, and the second stage's sink beside it
set tail_left [column_x $tail $tail_x0 0]
set bottom_inner_x0 [expr {$bottom_x0 + $tap}]
set bottom_inner_x1 [expr {$bottom_x1 - $tap}]
for {set r 0} {$r < $bottom_rows} {incr r} {
    set y0 [expr {$bottom_y0 + $r * $row_pitch}]
    set rails [rail_tracks $band $y0 {low vss high}]
    set tie [tie_y $band $bottom_y0 $r]
    unit_row nmos tail$r $tail $tail_x0 $y0 [lindex $tail_patterns $r] {A {low top}} $rails vss $tie
    set right [unit_row nmos sink$r $sink $sink_x0 $y0 [lindex $sink_patterns $r] {A {high top}} $rails vss $tie]

    branch $tail_trunk {*}[dict get $rails low] $tail_left
    branch $out_trunk {*}[dict get $rails high] $right
    set yc [line_y $band $y0 top]
    branch $bias_trunk [expr {$yc - $via_size / 2.0}] [expr {$yc + $via_size / 2.0}] $right

    # vss to the ring on both sides and to its trunk
    lassign [dict get $rails vss] ya yb
    ring_tie $bottom_inner_x0 1 $ya $yb
    ring_tie $bottom_inner_x1 -1 $ya $yb
    branch $vss_trunk $ya $yb $bottom_inner_x1
}

# Miller capacitor right of the PMOS block, over the nulling resistor
set cc_y0 $top_ring_y0
box values ${cc_x0}um ${cc_y0}um ${cc_x0}um ${cc_y0}um
magic::gencell sg13g2::cap_cmim cc w $cc_side l $cc_side nx $cc_units ny 1 doports 0
load $cell
# an array comes out centred on the box, so its corner is moved there
select cell cc
move to ${cc_x0}um ${cc_y0}um
select clear
set cc_x1 [lindex [box values] 2]

# the generator leaves the units of an array apart: bottom plates join along the lower rim,
# top plates just above it
if {$cc_units > 1} {
    rect $cc_x0 $cc_y0 $cc_x1 [expr {$cc_y0 + $MIM_c}] metal5
    rect [expr {$cc_x0 + 2 * $MIM_c}] [expr {$cc_y0 + 2 * $MIM_c}] \
        [expr {$cc_x1 - 2 * $MIM_c}] [expr {$cc_y0 + 2 * $MIM_c + $TM1_a}] metal6
}

# nulling resistor across the stage2 gate line, z at the capacitor's bottom plate
set z_x [expr {$cc_x0 + $MIM_c / 2.0}]
set z_y [line_y $stage2 $top_y0 bottom]
set rz_x0 [expr {$z_x - $res_to_endcont - $rz_l - $rz_head}]
box values ${rz_x0}um [expr {$z_y - $rz_w / 2.0}]um ${rz_x0}um [expr {$z_y - $rz_w / 2.0}]um
magic::gencell sg13g2::rppd rz w $rz_w l $rz_l m 1 nx 1 guard 0 bar 0 doports 0
load $cell
# turned to lie along the gate line
select cell rz
clockwise 90
select clear
branch $x_trunk [expr {$z_y - $via_size / 2.0}] [expr {$z_y + $via_size / 2.0}] \
    [expr {$rz_x0 + $rz_head - $res_to_endcont}]
stack $z_x $z_y {via2 via3 via4}

# Magic writes rppd without EXTBlock, so it goes in as a mask hint
box values [expr {$rz_x0 - $Rppd_d}]um [expr {$z_y - $rz_w / 2.0 - $Rppd_d}]um \
    [expr {$rz_x0 + $rz_l + 2 * $rz_head + $Rppd_d}]um [expr {$z_y + $rz_w / 2.0 + $Rppd_d}]um
units internal
property MASKHINTS_EXTBLOCK [box values]
units microns noprint

# out from the top plate down to its trunk, below the capacitor
set via5_size [expr {$TV1_a + 2 * $TV1_c}]
set out_y [expr {$cc_y0 - $via5_size}]
via $out_x $out_y $via5_size $via5_size via5
rect [expr {$out_x - $TM1_a / 2.0}] [expr {$out_y - $TV1_a / 2.0 - $TV1_d}] \
    [expr {$out_x + $TM1_a / 2.0}] [expr {$cc_y0 + 2 * $MIM_c}] metal6
stack $out_x $out_y {via3 via4}

# pins
pin inp metal3 {*}[dict get $pair_box inp]
pin inn metal3 {*}[dict get $pair_box inn]
pin out metal3 [lindex $out_trunk 0] $bottom_ring_y0 [lindex $out_trunk 1] $top_y1
pin vdd metal3 [lindex $vdd_trunk 0] $top_ring_y0 [lindex $vdd_trunk 1] $top_y1
pin bias metal3 [lindex $bias_trunk 0] $bottom_ring_y0 [lindex $bias_trunk 1] $bottom_ring_y1
pin vss metal3 [lindex $vss_trunk 0] $bottom_ring_y0 [lindex $vss_trunk 1] $bottom_ring_y1

select top cell
save $cell
gds write ../gds/$cell.gds
quit -noprompt
