# amp, written by dinar from build/sizes.yaml: run in build/layout
{% set amp = sizes.amp %}
{% macro mos(device) -%}
{finger {{ "%g" | format(device.w_um / device.fingers) }} l {{ "%g" | format(device.l_um) }} fingers {{ device.fingers }}}
{%- endmacro %}
{% macro cmim(cap) -%}
{side {{ "%g" | format(cap.side_um) }} units {{ cap.units }}}
{%- endmacro %}
{% macro rppd(resistor) -%}
{w {{ "%g" | format(resistor.w_um) }} l {{ "%g" | format(resistor.l_um) }} segments {{ resistor.segments }}}
{%- endmacro %}
set cell amp
set devices [dict create \
    header {{ mos(amp.header) }} \
    rstp_n {{ mos(amp.rstp.nmos) }} \
    rstp_p {{ mos(amp.rstp.pmos) }} \
    rstn_n {{ mos(amp.rstn.nmos) }} \
    rstn_p {{ mos(amp.rstn.pmos) }} \
    inverter_n {{ mos(amp.inverter.nmos) }} \
    inverter_p {{ mos(amp.inverter.pmos) }} \
    pull {{ mos(amp.pull) }}]
set caps [dict create cin {{ cmim(amp.cin) }} c1 {{ cmim(amp.c1) }} c2 {{ cmim(amp.c2) }}]
set resistors [dict create rb {{ rppd(amp.rb) }} rf {{ rppd(amp.rf) }} reset {{ rppd(amp.reset) }}]

# floorplan: C1 right of the ota beyond a channel for n, out and vss, Cin below the ota beyond
# a band for vss, C2 over the ota's output corner, the reset gates and inverters right of Cin
set channel 12.0
set band 6.0
set c1_rows 2
set region_margin 3.0
set tier_top 1.5
set rail_line 0.4

# resistor bars under the capacitors
set rb_margin 12.0
set resistor_rise 4.0
set rf_bars 12
# the generator centres a bar, so its length goes on twice the grid
set bar_grid 0.01

drc off
snap internal
cellname rename (UNNAMED) $cell
load $cell
source magic.tcl

proc geometry_of {name} {
    global devices
    return [mos_geometry [dict get $devices $name finger] [dict get $devices $name l]]
}

proc fingers_of {name} {
    global devices
    return [dict get $devices $name fingers]
}

proc cap_of {name key} {
    global caps
    return [dict get $caps $name $key]
}

proc res_of {name key} {
    global resistors
    return [dict get $resistors $name $key]
}

# bottom plate of one cap_cmim unit
proc plate_of {name} {
    global MIM_c
    return [expr {[cap_of $name side] + 2 * $MIM_c}]
}

proc trunk_at {x} {
    global trunk_width
    return [list $x [expr {$x + $trunk_width}]]
}

# via1 from a ring's inner edge to a rail in the gap beside the row
proc ring_tie {ring_edge direction ya yb} {
    global gap via_size
    set xc [expr {$ring_edge + $direction * $gap / 2.0}]
    rect [expr {min($ring_edge, $xc)}] $ya [expr {max($ring_edge, $xc)}] $yb metal1
    via $xc [expr {($ya + $yb) / 2.0}] $via_size [expr {$yb - $ya}] via1
}

# via1 on a tap strip and Metal2 from it to a horizontal line at y
proc strip_tie {x strip_y y} {
    global via_size
    via $x $strip_y $via_size $via_size via1
    rect [expr {$x - $via_size / 2.0}] [expr {min($strip_y, $y) - $via_size / 2.0}] \
        [expr {$x + $via_size / 2.0}] [expr {max($strip_y, $y) + $via_size / 2.0}] metal2
}

# row origin whose tap ring tops out at y
proc row_below {geometry y} {
    global gap tap
    return [expr {$y - $tap - $gap - [dict get $geometry row_height]}]
}

proc ring_height {geometry} {
    global gap tap
    return [expr {[dict get $geometry row_height] + 2 * ($gap + $tap)}]
}

# ota at the origin, its pins from its labels; read-only, so that its GDS and the pair's go
# into ours unchanged
gds readonly true
gds read ../gds/ota.gds
load ota
set ota_pin [dict create]
foreach net {inp inn out vdd bias vss} {
    goto $net
    dict set ota_pin $net [box values]
}
select top cell
lassign [box values] ota_x0 ota_y0 ota_x1 ota_y1
select clear
load $cell
box values 0 0 0 0
getcell ota child 0 0 parent 0 0
foreach net {inp inn out vdd bias vss} {
    lassign [dict get $ota_pin $net] x0 y0 x1 y1
    dict set ota_trunk $net [list $x0 $x1]
    dict set ota_end $net [list $y0 $y1]
}

# capacitors
set c1_units [cap_of c1 units]
if {$c1_units % $c1_rows} {
    error "C1: $c1_units units don't fill $c1_rows rows"
}
set c1_x0 [expr {$ota_x1 + $channel}]
lassign [cmim_array c1 [cap_of c1 side] [expr {$c1_units / $c1_rows}] $c1_rows $c1_x0 $ota_y0] \
    - c1_y0 c1_x1 c1_y1
set cin_y1 [expr {$ota_y0 - $band}]
set cin_y0 [expr {$cin_y1 - [plate_of cin]}]
lassign [cmim_array cin [cap_of cin side] [cap_of cin units] 1 $ota_x0 $cin_y0] cin_x0 - cin_x1 -
if {[cap_of c2 units] != 1} {
    error "C2: [cap_of c2 units] units, the floorplan holds one"
}
set c2_x0 [expr {$ota_x1 - [plate_of c2]}]
set c2_y0 [expr {$c1_y1 - [plate_of c2]}]
cmim_array c2 [cap_of c2 side] 1 1 $c2_x0 $c2_y0

# p: from the pair's inp trunk straight down to Cin's bottom plate on Metal5, two layers above
# the second stage's output branches that it crosses
set p_x [centre [dict get $ota_trunk inp]]
set p_y [expr {[lindex [dict get $ota_end inp] 0] + $stack_size / 2.0}]
via_stack $p_x $p_y 3 5
rect [expr {$p_x - $stack_size}] [expr {$cin_y1 - $MIM_c}] [expr {$p_x + $stack_size}] $p_y metal5

# n: the inn trunk across out on Metal4 to a trunk in the channel, which meets C1's top plates,
# C2's bottom plate and Rf
set n_trunk [trunk_at [expr {$ota_x1 + $trunk_margin + $trunk_space}]]
set n_x [centre $n_trunk]
set n_y [expr {[lindex [dict get $ota_end inn] 1] - $trunk_width - $TV1_d}]
set inn_x [centre [dict get $ota_trunk inn]]
via $inn_x $n_y $stack_size $stack_size via3
rect [expr {$inn_x - $stack_size / 2.0}] [expr {$n_y - $trunk_width / 2.0}] [lindex $n_trunk 1] \
    [expr {$n_y + $trunk_width / 2.0}] metal4
via_stack $n_x $n_y 4 6
rect $n_x [expr {$n_y - $TM1_a / 2.0}] [expr {$c1_x0 + 2 * $MIM_c + $TM1_a}] [expr {$n_y + $TM1_a / 2.0}] metal6
set c2_tab_y [expr {$c2_y0 + [plate_of c2] / 2.0}]
rect $ota_x1 [expr {$c2_tab_y - $trunk_width / 2.0}] [expr {$n_x + $stack_size / 2.0}] \
    [expr {$c2_tab_y + $trunk_width / 2.0}] metal5
via $n_x $c2_tab_y $stack_size $stack_size via4

# header above the ota's left part, its NWell clear of the ota's (the ota's top edge is its
# NWell); vdda and pd trunks at the left edge, local up the ota's supply trunk
set header [geometry_of header]
set header_fingers [fingers_of header]
if {$header_fingers % 2} {
    error "header: $header_fingers fingers don't make two-finger units"
}
set header_units [expr {$header_fingers / 2}]
set pd_trunk [trunk_at [expr {$ota_x0 - $trunk_space - $trunk_width}]]
set vdda_trunk [trunk_at $ota_x0]
set header_x0 [expr {[lindex $vdda_trunk 1] + $trunk_margin + $tap + $gap}]
set header_y0 [expr {$ota_y1 + $NW_b1 + $NW_e + $tap + $gap}]
lassign [ringed $header $header_x0 $header_y0 [expr {2 * $header_units + 2}] pmos] hx0 hy0 hx1 hy1
set rails [rail_tracks $header $header_y0 {local vdda}]
set right [unit_row pmos header $header $header_x0 $header_y0 [string repeat A $header_units] \
    {A {local top}} $rails vdda [tie_y $header $header_y0 0]]
set left [column_x $header $header_x0 0]
set local_trunk [dict get $ota_trunk vdd]
vertical $local_trunk [lindex [dict get $ota_end vdd] 1] [lindex [dict get $rails local] 1] metal3
branch $local_trunk {*}[dict get $rails local] $right
branch $vdda_trunk {*}[dict get $rails vdda] $left
lassign [dict get $rails vdda] ya yb
ring_tie [expr {$hx0 + $tap}] 1 $ya $yb
ring_tie [expr {$hx1 - $tap}] -1 $ya $yb
set pd_y [line_y $header $header_y0 top]

# Pull in the channel beyond the n trunk, its gate on the header's gate line, its drain on
# out. It must stay clear of the ota's out trunk, whose place follows the input pair (a narrow
# pair brings it right up to the vdd trunk), so it is not placed between the two.
set pull [geometry_of pull]
set out_trunk [dict get $ota_trunk out]
set pull_x0 [expr {[lindex $n_trunk 1] + $trunk_margin + $tap + $gap}]
set pull_y0 [expr {$pd_y - [dict get $pull pad_top] - $line_offset}]
mos_row nmos pull $pull $pull_x0 $pull_y0 1 1
single_strap $pull $pull_x0 $pull_y0
lassign [ringed $pull $pull_x0 $pull_y0 1 nmos] px0 py0 px1 py1
if {$px1 + $trunk_margin > $c1_x0} {
    error "pull: its ring at x = $px1 um reaches C1"
}
via [finger_x $pull $pull_x0 0] $pd_y $via_size $via_size via1
rect [lindex $pd_trunk 0] [expr {$pd_y - $via_size / 2.0}] [finger_x $pull $pull_x0 0] \
    [expr {$pd_y + $via_size / 2.0}] metal2
via [centre $pd_trunk] $pd_y [expr {$trunk_width}] $via_size via2

# drain on the side of out, source to the ring
set pull_mid [expr {$pull_y0 + [dict get $pull diff_bottom] + [dict get $pull w] / 2.0}]
via [column_x $pull $pull_x0 0] $pull_mid $via_size $via_size via1
branch $out_trunk [expr {$pull_mid - $via_size / 2.0}] [expr {$pull_mid + $via_size / 2.0}] \
    [column_x $pull $pull_x0 0]
rect [column_x $pull $pull_x0 1] [expr {$pull_mid - $via_size / 2.0}] [expr {$px1 - $tap}] \
    [expr {$pull_mid + $via_size / 2.0}] metal1

# out up to C2's top plate beside C2, clear of its bottom plate
set out_x [centre $out_trunk]
set out_top [expr {$c2_y0 - $MIM_c - $TM1_a / 2.0}]
via_stack $out_x $out_top 3 6
rect [expr {$out_x - $TM1_a / 2.0}] $out_top [expr {$out_x + $TM1_a / 2.0}] \
    [expr {$c2_y0 + 2 * $MIM_c + $TM1_a}] metal6

# pull's ring to C1's bottom plates (vss) on Metal5
set vss_y [expr {$py0 + $tap / 2.0}]
set vss_x [expr {$px1 - $tap / 2.0}]
via_stack $vss_x $vss_y 1 5
rect [expr {$vss_x - $stack_size / 2.0}] [expr {$vss_y - $trunk_width / 2.0}] [expr {$c1_x0 + $MIM_c}] \
    [expr {$vss_y + $trunk_width / 2.0}] metal5

# Rf under C2, out at its lowest bar and n at its highest, both on the channel side
set rf_l [res_of rf l]
set rf_bar [expr {round($rf_l / $rf_bars / $bar_grid) * $bar_grid}]
set rf_x1 [expr {$out_x - $trunk_width - $res_to_endcont - $via_size}]
set rf_y0 [expr {$c2_y0 + $MIM_c + $resistor_rise}]
lassign [rppd_series rf [res_of rf w] $rf_bar $rf_bars [expr {$rf_x1 - $rf_bar}] $rf_y0 right] \
    rf_out_x rf_out_y rf_n_x rf_n_y
via $rf_out_x $rf_out_y $via_size $via_size via1
vertical $out_trunk [lindex [dict get $ota_end out] 1] [expr {$rf_out_y + $via_size / 2.0}] metal3
branch $out_trunk [expr {$rf_out_y - $via_size / 2.0}] [expr {$rf_out_y + $via_size / 2.0}] $rf_out_x
via $rf_n_x $rf_n_y $via_size $via_size via1
rect $rf_n_x [expr {$rf_n_y - $via_size / 2.0}] $n_x [expr {$rf_n_y + $via_size / 2.0}] metal2
via_stack $n_x $rf_n_y 2 4
vertical $n_trunk $n_y [expr {max($rf_n_y, $c2_tab_y)}] metal4

# vss from the ota's trunk along the band to C1's bottom plates
set vss_trunk [dict get $ota_trunk vss]
set band_y [expr {$ota_y0 - $band / 2.0}]
vertical $vss_trunk [lindex [dict get $ota_end vss] 0] [expr {$band_y - $trunk_width / 2.0}] metal3
set band_x [expr {$ota_x1 + $channel / 2.0}]
branch $vss_trunk [expr {$band_y - $trunk_width / 2.0}] [expr {$band_y + $trunk_width / 2.0}] $band_x
via_stack $band_x $band_y 2 5
rect [expr {$band_x - $stack_size / 2.0}] [expr {$band_y - $stack_size / 2.0}] [expr {$c1_x0 + $MIM_c}] \
    [expr {$c1_y0 + $MIM_c}] metal5

# Rb under Cin in bars along x, p at the lowest bar straight up to the plate, vcm at the
# highest towards the rstp gate
set rb_l [expr {[res_of rb l] * [res_of rb segments]}]
set rb_most [expr {$cin_x1 - $cin_x0 - 2 * $rb_margin}]
set rb_bars [expr {int(ceil([res_of rb l] / $rb_most)) * [res_of rb segments]}]
if {$rb_bars % 2} {
    error "Rb: $rb_bars bars would end on both sides of Cin"
}
set rb_bar [expr {round($rb_l / $rb_bars / $bar_grid) * $bar_grid}]
set rb_x1 [expr {$cin_x1 - $rb_margin / 2.0}]
set rb_y0 [expr {$cin_y0 + $resistor_rise}]
lassign [rppd_series rb [res_of rb w] $rb_bar $rb_bars [expr {$rb_x1 - $rb_bar}] $rb_y0 right] \
    rb_p_x rb_p_y rb_vcm_x rb_vcm_y
via_stack $rb_p_x $rb_p_y 1 5

# rstp and rstn gates with their inverters right of Cin: PMOS rows in a tier under C1,
# NMOS rows in a tier below, each in its own tap ring
set rstp_n [geometry_of rstp_n]
set rstn_n [geometry_of rstn_n]
set inverter_n [geometry_of inverter_n]
set inverter_p [geometry_of inverter_p]
foreach name {rstp rstn} {
    if {[dict get $devices ${name}_n finger] != [dict get $devices ${name}_p finger]} {
        error "$name: the NMOS and PMOS fingers differ"
    }
}
set vdd_y [expr {$cin_y1 + $rail_line}]
set p_tier [expr {$vdd_y - $tier_top}]

# origins of the PMOS and NMOS rows of a column under the PMOS tier's top
proc tier_rows {pmos nmos} {
    global p_tier NW_e NW_f
    set p_y0 [row_below $pmos $p_tier]
    set n_y0 [row_below $nmos [expr {$p_tier - [ring_height $pmos] - $NW_e - $NW_f}]]
    return [list $p_y0 $n_y0]
}

set rstp_rows [tier_rows $rstp_n $rstp_n]
set inverter_rows [tier_rows $inverter_p $inverter_n]
set rstn_rows [tier_rows $rstn_n $rstn_n]
set n_tier_y0 [expr {[lindex $rstn_rows 1] - $gap - $tap}]
set vss_line [expr {$n_tier_y0 - $rail_line - $gap}]

# A transmission gate: PMOS above NMOS, the side a on a trunk at the left, the side b at the
# right, the PMOS well tied to the side named well, each gate line out to the right as far as
# its x in gate_x. Returns the gate lines' heights.
proc transmission_gate {name geometry x0 rows a b well left_trunk right_trunk gate_x} {
    global tap vss_line
    lassign $rows p_y0 n_y0
    set fingers [fingers_of ${name}_n]
    set lines {}
    foreach device {pmos nmos} y0 [list $p_y0 $n_y0] line_x $gate_x {
        set rails [rail_tracks $geometry $y0 [list $a $b]]
        set right [switch_row $device ${name}_$device $geometry $x0 $y0 $fingers $rails $a $b]
        lassign [ringed $geometry $x0 $y0 $fingers $device] rx0 ry0 rx1 ry1
        set left [column_x $geometry $x0 0]
        branch $left_trunk {*}[dict get $rails $a] $left
        branch $right_trunk {*}[dict get $rails $b] $right
        lappend lines [gate_line $geometry $x0 $y0 $fingers $left $line_x]
        if {$device eq "pmos"} {
            lassign [dict get $rails $well] ya yb
            if {$well eq $a} {
                ring_tie [expr {$rx0 + $tap}] 1 $ya $yb
            } else {
                ring_tie [expr {$rx1 - $tap}] -1 $ya $yb
            }
        } else {
            strip_tie [expr {($rx0 + $rx1) / 2.0}] [expr {$ry0 + $tap / 2.0}] $vss_line
        }
    }
    return $lines
}

# An inverter: PMOS above NMOS, the input on a trunk at the left and the output on one
# further left, the PMOS ring tied up to the vdd line and the NMOS ring down to the vss line
proc inverter {name x0 rows input_trunk output_trunk} {
    global inverter_n inverter_p tap via_size vdd_y vss_line
    lassign $rows p_y0 n_y0
    foreach device {pmos nmos} geometry [list $inverter_p $inverter_n] y0 [list $p_y0 $n_y0] {
        mos_row $device ${name}_$device $geometry $x0 $y0 1 1
        single_strap $geometry $x0 $y0
        lassign [ringed $geometry $x0 $y0 1 $device] rx0 ry0 rx1 ry1
        set gate_x [finger_x $geometry $x0 0]
        set yc [line_y $geometry $y0 top]
        via $gate_x $yc $via_size $via_size via1
        branch $input_trunk [expr {$yc - $via_size / 2.0}] [expr {$yc + $via_size / 2.0}] $gate_x
        set middle [expr {$y0 + [dict get $geometry diff_bottom] + [dict get $geometry w] / 2.0}]
        via [column_x $geometry $x0 1] $middle $via_size $via_size via1
        branch $output_trunk [expr {$middle - $via_size / 2.0}] [expr {$middle + $via_size / 2.0}] \
            [column_x $geometry $x0 1]
        rect [expr {$rx0 + $tap}] [expr {$middle - $via_size / 2.0}] [column_x $geometry $x0 0] \
            [expr {$middle + $via_size / 2.0}] metal1
        if {$device eq "pmos"} {
            strip_tie [expr {($rx0 + $rx1) / 2.0}] [expr {$ry1 - $tap / 2.0}] $vdd_y
        } else {
            strip_tie [expr {($rx0 + $rx1) / 2.0}] [expr {$ry0 + $tap / 2.0}] $vss_line
        }
    }
}

# columns from the left: rstp gate, its inverter, rstn gate, its inverter
set ring_extra [expr {$gap + $tap}]
set p_column [trunk_at [expr {$cin_x1 + $region_margin}]]
set rstp_x0 [expr {[lindex $p_column 1] + $trunk_margin + $ring_extra}]
set vcm_trunk [trunk_at [expr {$rstp_x0 + [row_width $rstp_n [fingers_of rstp_n]] + $ring_extra + $trunk_margin}]]
set rstp_b_trunk [trunk_at [expr {[lindex $vcm_trunk 1] + $trunk_space}]]
set rstp_trunk [trunk_at [expr {[lindex $rstp_b_trunk 1] + $trunk_space}]]
set rstp_inverter_x0 [expr {[lindex $rstp_trunk 1] + $trunk_margin + $ring_extra}]
set n_column [trunk_at [expr {$rstp_inverter_x0 + [row_width $inverter_n 1] + $ring_extra + $trunk_margin}]]
set rstn_x0 [expr {[lindex $n_column 1] + $trunk_margin + $ring_extra}]
set reset_trunk [trunk_at [expr {$rstn_x0 + [row_width $rstn_n [fingers_of rstn_n]] + $ring_extra + $trunk_margin}]]
set rstn_b_trunk [trunk_at [expr {[lindex $reset_trunk 1] + $trunk_space}]]
set rstn_trunk [trunk_at [expr {[lindex $rstn_b_trunk 1] + $trunk_space}]]
set rstn_inverter_x0 [expr {[lindex $rstn_trunk 1] + $trunk_margin + $ring_extra}]
set vdd_trunk [trunk_at [expr {$rstn_inverter_x0 + [row_width $inverter_n 1] + $ring_extra + $trunk_margin}]]
set region_vss [trunk_at [expr {[lindex $vdd_trunk 1] + $trunk_space}]]

lassign [transmission_gate rstp $rstp_n $rstp_x0 $rstp_rows p vcm vcm $p_column $vcm_trunk \
    [list [lindex $rstp_b_trunk 1] [lindex $rstp_trunk 1]]] rstp_b_y rstp_y
inverter rstp_inverter $rstp_inverter_x0 $inverter_rows $rstp_trunk $rstp_b_trunk
via [centre $rstp_b_trunk] $rstp_b_y $trunk_width $via_size via2
via [centre $rstp_trunk] $rstp_y $trunk_width $via_size via2
lassign [transmission_gate rstn $rstn_n $rstn_x0 $rstn_rows n reset n $n_column $reset_trunk \
    [list [lindex $rstn_b_trunk 1] [lindex $rstn_trunk 1]]] rstn_b_y rstn_y
inverter rstn_inverter $rstn_inverter_x0 $inverter_rows $rstn_trunk $rstn_b_trunk
via [centre $rstn_b_trunk] $rstn_b_y $trunk_width $via_size via2
via [centre $rstn_trunk] $rstn_y $trunk_width $via_size via2

# vdd and vss lines across the columns
set region_x0 [lindex $p_column 0]
set region_x1 [lindex $region_vss 1]
rect $region_x0 [expr {$vdd_y - $rail_line / 2.0}] $region_x1 [expr {$vdd_y + $rail_line / 2.0}] metal2
rect $region_x0 [expr {$vss_line - $rail_line / 2.0}] $region_x1 [expr {$vss_line + $rail_line / 2.0}] metal2
via [centre $vdd_trunk] $vdd_y $trunk_width $rail_line via2
via [centre $region_vss] $vss_line $trunk_width $rail_line via2

# p: the rstp gate's trunk up to Cin's bottom plate on Metal5
set p_top [expr {[lindex $rstp_rows 0] + [dict get $rstp_n row_height]}]
vertical $p_column [lindex $rstp_rows 1] $p_top metal3
via_stack [centre $p_column] $p_top 3 5
rect [expr {$cin_x1 - $MIM_c}] [expr {$p_top - $stack_size / 2.0}] [expr {[centre $p_column] + $stack_size / 2.0}] \
    [expr {$p_top + $stack_size / 2.0}] metal5

# vcm from Rb's end on Metal4, under Cin
via_stack $rb_vcm_x $rb_vcm_y 1 4
rect [expr {$rb_vcm_x - $stack_size / 2.0}] [expr {$rb_vcm_y - $stack_size / 2.0}] [centre $vcm_trunk] \
    [expr {$rb_vcm_y + $stack_size / 2.0}] metal4
via [centre $vcm_trunk] $rb_vcm_y $stack_size $stack_size via3

# n from C1's top plates down to the rstn gate's trunk, below C1
set n_down [expr {$c1_y0 - $MIM_b - $TM1_a / 2.0}]
set n_col_x [centre $n_column]
rect [expr {$n_col_x - $TM1_a / 2.0}] $n_down [expr {$n_col_x + $TM1_a / 2.0}] [expr {$c1_y0 + 2 * $MIM_c + $TM1_a}] metal6
via_stack $n_col_x $n_down 3 6
vertical $n_column $n_down [lindex $rstn_rows 1] metal3

# vss from C1's bottom plates down the region's trunk
set vss_down [expr {$c1_y0 - $MIM_b - $stack_size}]
rect [expr {[centre $region_vss] - $stack_size / 2.0}] $vss_down [expr {[centre $region_vss] + $stack_size / 2.0}] \
    [expr {$c1_y0 + $MIM_c}] metal5
via_stack [centre $region_vss] $vss_down 3 5
vertical $region_vss $vss_down $vss_line metal3

# reset resistor below the vss line, from the reset trunk to out
set reset_y0 [expr {$vss_line - $rail_line - $gap - [res_of reset w]}]
set reset_x0 [expr {[centre $reset_trunk] + $res_to_endcont}]
lassign [rppd_series reset [res_of reset w] [res_of reset l] 1 $reset_x0 $reset_y0 left] \
    reset_x reset_y reset_out_x reset_out_y
via_stack $reset_x $reset_y 1 3
vertical $reset_trunk $reset_y [expr {[lindex $rstn_rows 0] + [dict get $rstn_n row_height]}] metal3
via_stack $reset_out_x $reset_out_y 1 4

# out under C1 on Metal4, from the ota's trunk to the reset resistor
set out_y [expr {[lindex [dict get $ota_end out] 0] + $band}]
via $out_x $out_y $stack_size $stack_size via3
rect [expr {$out_x - $stack_size / 2.0}] [expr {$out_y - $trunk_width / 2.0}] \
    [expr {$reset_out_x + $stack_size / 2.0}] [expr {$out_y + $trunk_width / 2.0}] metal4
rect [expr {$reset_out_x - $stack_size / 2.0}] $reset_out_y [expr {$reset_out_x + $stack_size / 2.0}] $out_y metal4

# trunks of the region's pins down to Cin's lower edge
foreach trunk [list $vcm_trunk $rstp_trunk $rstn_trunk $vdd_trunk] top [list $p_top $p_top $p_top $vdd_y] {
    vertical $trunk $cin_y0 $top metal3
}
foreach trunk [list $rstp_b_trunk $rstn_b_trunk] {
    vertical $trunk $vss_line $p_top metal3
}

write_extblocks

# pins
set pin_y1 [expr {$cin_y0 + $trunk_width * 4}]
pin in metal6 $cin_x0 [expr {$cin_y0 + 2 * $MIM_c}] [expr {$cin_x0 + $TM1_a * 2}] [expr {$cin_y0 + 2 * $MIM_c + $TM1_a}]
foreach net {out bias vss} {
    pin $net metal3 {*}[dict get $ota_pin $net]
}
pin vdda metal3 [lindex $vdda_trunk 0] $hy0 [lindex $vdda_trunk 1] $hy1
pin pd metal3 [lindex $pd_trunk 0] $hy0 [lindex $pd_trunk 1] $hy1
foreach net {vcm rstp rstn vdd} trunk [list $vcm_trunk $rstp_trunk $rstn_trunk $vdd_trunk] {
    pin $net metal3 [lindex $trunk 0] $cin_y0 [lindex $trunk 1] $pin_y1
}

select top cell
save $cell
gds write ../gds/$cell.gds
quit -noprompt
