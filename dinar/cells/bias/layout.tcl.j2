# bias, written by dinar from build/sizes.yaml: run in build/layout
{% set bias = sizes.bias %}
{% macro mos(device) -%}
{finger {{ "%g" | format(device.w_um / device.fingers) }} l {{ "%g" | format(device.l_um) }} fingers {{ device.fingers }}}
{%- endmacro %}
{% macro rppd(resistor) -%}
{w {{ "%g" | format(resistor.w_um) }} l {{ "%g" | format(resistor.l_um) }} segments {{ resistor.segments }}}
{%- endmacro %}
set cell bias

# Device rows from the bottom up, each in its own tap ring: name, kind, size, and the nets of
# its even diffusion columns, its odd ones, its gate and its body. Every row reaches the trunks
# on its left.
set rows [list \
    [list clamp_bias nmos {{ mos(bias.clamp) }} vss bias pd vss] \
    [list clamp_vcm nmos {{ mos(bias.clamp) }} vss vcm pd vss] \
    [list clamp_copy nmos {{ mos(bias.clamp) }} vss vcm_copy pd vss] \
    [list inverter_n nmos {{ mos(bias.inverter.nmos) }} vss pd_b pd vss] \
    [list reference nmos {{ mos(bias.reference) }} vss reference bias vss] \
    [list cascode nmos {{ mos(bias.replica) }} reference iref vcm_copy vss] \
    [list follower nmos {{ mos(bias.follower) }} bias follower_supply iref vss] \
    [list diode nmos {{ mos(bias.diode) }} vss bias bias vss] \
    [list row_copy nmos {{ mos(bias.reference) }} vss row_tail bias vss] \
    [list row_cascode nmos {{ mos(bias.replica) }} row_tail row_drain vcm_copy vss] \
    [list wake_copy nmos {{ mos(bias.reference) }} vss wake_tail bias vss] \
    [list wake_cascode nmos {{ mos(bias.replica) }} wake_tail sink vcm_copy vss] \
    [list replica nmos {{ mos(bias.replica) }} tail replica replica vss] \
    [list level nmos {{ mos(bias.level) }} replica level level vss] \
    [list copy_follower nmos {{ mos(bias.copy_follower) }} vcm_copy vcm_supply level vss] \
    [list vcm_follower nmos {{ mos(bias.vcm_follower) }} vcm vcm_supply level vss] \
    [list inverter_p pmos {{ mos(bias.inverter.pmos) }} vdd pd_b pd vdd] \
    [list row_pull pmos {{ mos(bias.pull) }} vdd rowbias pd_b vdd] \
    [list startup pmos {{ mos(bias.startup) }} iref level level vdd] \
    [list follower_switch pmos {{ mos(bias.switch) }} vdd follower_supply pd vdd] \
    [list vcm_switch pmos {{ mos(bias.vcm_switch) }} vdd vcm_supply pd vdd] \
    [list row_diode pmos {{ mos(bias.row_diode) }} vdd row_drain rowbias vdd] \
    [list level_source pmos {{ mos(bias.row_diode) }} vdd level rowbias vdd] \
    [list row_link pmos {{ mos(bias.link) }} rowbias row_drain pd rowbias]]
# The iref clamp is one narrow finger, too narrow for two rails, so it is drawn apart.
set iref_clamp {{ mos(bias.iref_clamp) }}
# resistors from the top down under the rows, each a series of bars with both ends on the left
set resistors [list \
    [list rz {{ rppd(bias.rz) }} iref compensation] \
    [list tail {{ rppd(bias.tail_resistor) }} tail vss] \
    [list vcm_load {{ rppd(bias.vcm_load) }} vcm vss] \
    [list copy_load {{ rppd(bias.copy_load) }} vcm_copy vss]]
set cc_side {{ "%g" | format(bias.cc.side_um) }}

set trunk_nets {vss vdd pd pd_b iref bias vcm rowbias sink vcm_copy level replica tail reference row_tail \
    row_drain wake_tail follower_supply vcm_supply compensation}
set pins {iref pd bias vcm rowbias sink vdd vss}

# spaces between tap rings, the wider one between wells of other nets (NW.b1)
set ring_space 1.0
set well_space 2.5
set block_space 3.0
set resistor_space 2.0

drc off
snap internal
cellname rename (UNNAMED) $cell
load $cell
source magic.tcl

proc trunk_of {net} {
    global trunks
    return [dict get $trunks $net]
}

proc half_via {y} {
    global via_size
    return [list [expr {$y - $via_size / 2.0}] [expr {$y + $via_size / 2.0}]]
}

# via1 on a ring's lower left corner and Metal2 from it to the body's trunk
proc ring_body {ring body} {
    global tap via_size
    lassign $ring rx0 ry0
    set x [expr {$rx0 + $tap / 2.0}]
    set y [expr {$ry0 + $tap / 2.0}]
    via $x $y $via_size $via_size via1
    branch [trunk_of $body] {*}[half_via $y] $x
}

# A row of fingers with joined gates, its rails, gate line and body on their trunks. Returns
# the ring's outer box.
proc device_row {name kind size x0 y0 even odd gate body} {
    set geometry [mos_geometry [dict get $size finger] [dict get $size l]]
    set fingers [dict get $size fingers]
    set rails [rail_tracks $geometry $y0 [list $even $odd]]
    set right [switch_row $kind $name $geometry $x0 $y0 $fingers $rails $even $odd]
    if {$fingers == 1} {
        single_strap $geometry $x0 $y0
    }
    set ring [ringed $geometry $x0 $y0 $fingers $kind]
    set left [column_x $geometry $x0 0]
    foreach net [list $even $odd] {
        branch [trunk_of $net] {*}[dict get $rails $net] $left
    }
    set yc [gate_line $geometry $x0 $y0 $fingers $left $right]
    branch [trunk_of $gate] {*}[half_via $yc] $left
    ring_body $ring $body
    return $ring
}

# trunks left of the rows
set trunks [trunk_columns [lreverse $trunk_nets] 0 -1]
set ring_extra [expr {$gap + $tap}]
set x0 [expr {$trunk_margin + $ring_extra}]

# iref clamp at the bottom: iref from its drain and pd from its gate to their trunks, its
# source to the ring
set geometry [mos_geometry [dict get $iref_clamp finger] [dict get $iref_clamp l]]
set y0 $ring_extra
mos_row nmos clamp_iref $geometry $x0 $y0 1 1
single_strap $geometry $x0 $y0
set ring [ringed $geometry $x0 $y0 1 nmos]
set middle [expr {$y0 + [dict get $geometry diff_bottom] + [dict get $geometry w] / 2.0}]
via [column_x $geometry $x0 1] $middle $via_size $via_size via1
branch [trunk_of iref] {*}[half_via $middle] [column_x $geometry $x0 1]
rect [expr {[lindex $ring 0] + $tap}] [expr {$middle - $via_size / 2.0}] [column_x $geometry $x0 0] \
    [expr {$middle + $via_size / 2.0}] metal1
set yc [line_y $geometry $y0 top]
via [finger_x $geometry $x0 0] $yc $via_size $via_size via1
branch [trunk_of pd] {*}[half_via $yc] [finger_x $geometry $x0 0]
ring_body $ring vss
set top [lindex $ring 3]
set kind nmos

# the rows, upwards
foreach row $rows {
    lassign $row name row_kind size even odd gate body
    set geometry [mos_geometry [dict get $size finger] [dict get $size l]]
    set space [expr {$row_kind eq "pmos" ? $well_space : $ring_space}]
    if {$row_kind ne $kind} {
        set space $block_space
    }
    set y0 [expr {$top + $space + $ring_extra}]
    set ring [device_row $name $row_kind $size $x0 $y0 $even $odd $gate $body]
    set top [lindex $ring 3]
    set kind $row_kind
}
set rows_top [expr {$top + $NW_e}]

# resistors below the clamp, both ends to their trunks
set bar_x0 [expr {$x0 + $res_to_endcont + $contact_size}]
set y [expr {-$block_space}]
foreach resistor $resistors {
    lassign $resistor name size one two
    set count [dict get $size segments]
    set pitch [expr {[dict get $size w] + $res_spacing}]
    set y [expr {$y - $count * $pitch}]
    lassign [rppd_series $name [dict get $size w] [dict get $size l] $count $bar_x0 $y left] \
        one_x one_y two_x two_y
    foreach net [list $one $two] xt [list $one_x $two_x] yt [list $one_y $two_y] {
        via $xt $yt $via_size $via_size via1
        branch [trunk_of $net] {*}[half_via $yt] $xt
    }
    set y [expr {$y - $resistor_space}]
}

# Cc below the resistors, its bottom plate to vss on Metal5 and its top plate to the
# compensation trunk on TopMetal1
set cc_y1 [expr {$y - $resistor_space}]
set cc_y0 [expr {$cc_y1 - $cc_side - 2 * $MIM_c}]
lassign [cmim_array cc $cc_side 1 1 $x0 $cc_y0] cc_x0 - cc_x1 -
set vss_x [centre [trunk_of vss]]
set vss_y [expr {$cc_y0 + $MIM_c + $stack_size / 2.0}]
via_stack $vss_x $vss_y 3 5
rect [expr {$vss_x - $stack_size / 2.0}] [expr {$vss_y - $stack_size / 2.0}] [expr {$cc_x0 + $MIM_c}] \
    [expr {$vss_y + $stack_size / 2.0}] metal5
set top_x [centre [trunk_of compensation]]
set top_y [expr {($cc_y0 + $cc_y1) / 2.0}]
via_stack $top_x $top_y 3 6
rect $top_x [expr {$top_y - $TM1_a / 2.0}] [expr {$cc_x0 + 2 * $MIM_c + $TM1_a}] [expr {$top_y + $TM1_a / 2.0}] metal6

# trunks from the capacitor up to the last row
set band_y0 [expr {$cc_y0 - $trunk_margin}]
foreach net $trunk_nets {
    vertical [trunk_of $net] $band_y0 $rows_top metal3
}

write_extblocks

# pins on the trunks, along the rows
foreach net $pins {
    lassign [trunk_of $net] xa xb
    pin $net metal3 $xa 0 $xb $rows_top
}

select top cell
save $cell
gds write ../gds/$cell.gds
quit -noprompt
