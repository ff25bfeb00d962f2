# wake, written by dinar from build/sizes.yaml: run in build/layout
{% import "wake/circuit.j2" as circuit with context %}
set cell wake
# name {kind finger l fingers drain gate source}
set transistors [dict create \
{% for title, transistors, delay in circuit.groups %}
{% for name, kind, drain, gate, source, size in transistors %}
    {{ name }} {kind {{ kind }} finger {{ "%g" | format(size.w_um / size.fingers) }} l {{ "%g" | format(size.l_um) }} fingers {{ size.fingers }} drain {{ drain }} gate {{ gate }} source {{ source }}} \
{% endfor %}
{% endfor %}
]
# name {side w l segments driven node}, left to right
set delays [dict create \
{% for title, transistors, delay in circuit.groups if delay %}
{% set name, found, driven, node = delay %}
    {{ name }} {side {{ "%g" | format(found.cap.side_um) }} w {{ "%g" | format(found.res.w_um) }} l {{ "%g" | format(found.res.l_um) }} segments {{ found.res.segments }} driven {{ driven }} node {{ node }}} \
{% endfor %}
]

# the ramp's plates, side by side, with a series of bars under each: the divider's upper and lower
# bars and the second stage's load, {w l segments near far}
set ramp_side {{ "%g" | format(circuit.ramp.cap.side_um) }}
set ramp_units {{ circuit.ramp.cap.units }}
set ramp_bars [list \
{% for name, resistor, near, far in circuit.series %}
    [list {{ "%g" | format(resistor.w_um) }} {{ "%g" | format(resistor.l_um) }} {{ resistor.segments }} {{ near }} {{ far }}] \
{% endfor %}
]

# columns from the left, each an NMOS under the channel and a PMOS over it ("-" for none)
set columns {
    {pd_inv_n pd_inv_p} {sp_inv_n sp_inv_p} {sp_buf_n sp_buf_p} {late_inv_n late_inv_p}
    {late_buf_n late_buf_p} {bypass_n bypass_p}
    {clear_pd_n clear_pd_p} {clear_rise_n clear_rise_p} {clear_rise_late_n clear_rise_late_p}
    {clear_fall_n clear_fall_p} {clear_fall_late_n clear_fall_late_p} {clear_inv_n clear_inv_p}
    {release switch_p} {mirror_in tail} {mirror_out pair_tap} {stage pair_ramp} {above_clamp load_switch}
    {level_inv_n level_inv_p} {level_buf_n level_buf_p} {arm_clear_n arm_clear_p} {arm_keep_n arm_keep_p}
    {keep_armed_n keep_armed_p} {keep_pd_n keep_pd_p} {fire_clear_n fire_clear_p} {fire_armed_n fire_armed_p}
    {fire_above_n fire_above_p} {fire_early_n fire_early_p} {held_p_n held_p_p} {driver_p_n driver_p_p}
    {- switch_n} {detector_n_n detector_n_p} {held_n_n held_n_p} {- keeper_n} {driver_n_n driver_n_p}
}
set ports {pd sp sink rowbias rstp rstn vdd vss}

# Every net but the supplies has a Metal2 track in the channel between the rows, and every
# terminal reaches its net's track on a Metal3 lane of its own column.
set lane 0.3
set lane_pitch 0.6
set track_pitch 0.6
# from a column's diffusion to its nearest lane
set lane_offset 0.45
set column_space 0.3
# gate vias beyond their pads, and diffusion vias shifted away from the gate, so that their
# Metal2 keeps its space (M2.b)
set gate_offset 0.15
set diff_offset 0.07
# diffusion via pads a little taller than square, for the Metal1 area (M1.d)
set pad_height 0.34
set source_drop 0.6
# Metal1 from a source column to its ring
set diff_reach 0.15
# where a transistor is first generated, clear of the rest, to read its contacts back
set trial_y -1000.0
# caps in a row above the PMOS row's well, their resistor bars inside the plates
set cap_rise 3.0
set cap_space 3.0
set bar_margin {{ "%g" | format(sizes.wake.bar_margin_um) }}
# the series' far end is brought this far along its bar, off the near end's drop
set end_jog 1.0
set vss_inset 1.5
set pin_x0 0.5
set stitch 4.0

drc off
snap internal
cellname rename (UNNAMED) $cell
load $cell
source magic.tcl
units microns noprint
set diff_gate_space [dict get $rules diff_gate_space]

proc device_of {name key} {
    global transistors
    return [dict get $transistors $name $key]
}

proc centre {a b} {
    return [expr {($a + $b) / 2.0}]
}

proc is_supply {net} {
    return [expr {$net in {vdd vss}}]
}

# diffusion width of a transistor as the generator draws it; a finger narrower than a contact
# with its surround gets wider ends (a dogbone), which push the contacts off the gate
proc diffusion_width {name} {
    global contact_size diff_surround gate_to_diffcont diff_gate_space
    set finger [device_of $name finger]
    set head [expr {$contact_size + 2 * $diff_surround}]
    set reach $gate_to_diffcont
    if {$finger < $head - 1e-9} {
        set reach [expr {max($reach, $head / 2.0 + $diff_gate_space)}]
    }
    return [expr {$head + [device_of $name fingers] * ([device_of $name l] + 2 * $reach)}]
}

# Places a transistor from the kit's generator, its diffusion from x and its gate contacts, which
# it has on the side of the channel only, centred at gate_y. Returns its bounds, the x of each
# diffusion column and the y of its diffusion contacts.
proc device {name x gate_y} {
    global cell trial_y contact_size diff_surround
    set kind [device_of $name kind]
    set top [expr {$kind eq "nmos"}]
    box values ${x}um ${trial_y}um ${x}um ${trial_y}um
    magic::gencell sg13g2::sg13_lv_$kind $name w [device_of $name finger] l [device_of $name l] \
        nf [device_of $name fingers] m 1 guard 0 topc $top botc [expr {!$top}] full_metal 1 conn_gates 1 \
        gate_ring 0 viasrc 0 viadrn 0 viagate 0 doports 0
    load $cell

    # the generator's offsets change with width and length, so its contacts are read back
    select cell $name
    lassign [box values] bx0 by0 bx1 by1
    select clear
    box values ${bx0}um ${by0}um ${bx1}um ${by1}um
    select area pc
    lassign [select bbox] - gy0 - gy1
    select clear
    box values ${bx0}um ${by0}um ${bx1}um ${by1}um
    select area [expr {$top ? "ndc" : "pdc"}]
    lassign [select bbox] cx0 cy0 cx1 cy1
    select clear

    set half [expr {$contact_size / 2.0}]
    set dx [expr {$x + $diff_surround - $cx0}]
    set dy [expr {$gate_y - [centre $gy0 $gy1]}]
    select cell $name
    move to [expr {$bx0 + $dx}]um [expr {$by0 + $dy}]um
    select clear

    set fingers [device_of $name fingers]
    set pitch [expr {($cx1 - $cx0 - $contact_size) / $fingers}]
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [expr {$cx0 + $dx + $half + $k * $pitch}]
    }
    return [dict create bounds [list [expr {$bx0 + $dx}] [expr {$by0 + $dy}] [expr {$bx1 + $dx}] [expr {$by1 + $dy}]] \
        columns $columns pitch $pitch diff_y [expr {[centre $cy0 $cy1] + $dy}] gate_y $gate_y]
}

# the nets of a column, split into those whose lanes run left of its diffusion (gates, then
# sources) and right of it (drains); a net that is both, as in a diode, gets a lane on each side
proc column_nets {names} {
    set left {}
    set right {}
    foreach role {gate source} {
        foreach name $names {
            set net [device_of $name $role]
            if {![is_supply $net] && $net ni $left} {
                lappend left $net
            }
        }
    }
    foreach name $names {
        set net [device_of $name drain]
        if {$net ni $right} {
            lappend right $net
        }
    }
    return [list $left $right]
}

# the x of every drop from the caps, and of the pins, which no column may come near
set keep_out {}

proc clear_of {x0 x1} {
    global keep_out lane column_space
    foreach x $keep_out {
        set low [expr {$x - $lane / 2.0 - $column_space}]
        set high [expr {$x + $lane / 2.0 + $column_space}]
        if {$x1 > $low && $x0 < $high} {
            return $high
        }
    }
    return {}
}

# caps and their resistors, left to right, and the x of their drops
set plate_x [expr {$pin_x0 + [llength $ports] * $lane_pitch + 2.0}]
dict for {name delay} $delays {
    set plate [expr {[dict get $delay side] + 2 * $MIM_c}]
    set bars_x0 [expr {$plate_x + $MIM_c + $bar_margin}]
    set near_x [expr {$bars_x0 - $res_to_endcont}]
    if {[dict get $delay segments] % 2} {
        set far_x [expr {$bars_x0 + [dict get $delay l] + $res_to_endcont}]
    } else {
        set far_x [expr {$near_x + $end_jog}]
    }
    set vss_x [expr {$plate_x + $plate - $vss_inset}]
    dict set caps $name [dict create x0 $plate_x x1 [expr {$plate_x + $plate}] bars_x0 $bars_x0 near_x $near_x \
        far_x $far_x vss_x $vss_x]
    lappend keep_out $near_x $far_x $vss_x
    set plate_x [expr {$plate_x + $plate + $cap_space}]
}

# the ramp's plates: the ends of each divider series, then the top plates' drop beside the first
# series and the bottom plates' vss tab at the right
set ramp_pitch [expr {$ramp_side + 2 * $MIM_c + $MIM_b}]
set ramp_x0 $plate_x
set ramp_ends {}
set k 0
foreach bars $ramp_bars {
    lassign $bars w l segments near far
    set bars_x0 [expr {$ramp_x0 + $k * $ramp_pitch + $MIM_c + $bar_margin}]
    set near_x [expr {$bars_x0 - $res_to_endcont}]
    if {$segments % 2} {
        set far_x [expr {$bars_x0 + $l + $res_to_endcont}]
    } else {
        set far_x [expr {$near_x + $end_jog}]
    }
    lappend ramp_ends [dict create bars_x0 $bars_x0 near_x $near_x far_x $far_x]
    lappend keep_out $near_x $far_x
    incr k
}
set ramp_x1 [expr {$ramp_x0 + $ramp_units * $ramp_pitch - $MIM_b}]
set ramp_top_x [expr {[dict get [lindex $ramp_ends 0] far_x] + 2 * $end_jog}]
set ramp_vss_x [expr {$ramp_x1 - $vss_inset}]
lappend keep_out $ramp_top_x $ramp_vss_x
for {set i 0} {$i < [llength $ports]} {incr i} {
    lappend keep_out [expr {$pin_x0 + $i * $lane_pitch}]
}

# tracks: vss at the bottom on the NMOS ring, one a net, vdd at the top on the PMOS ring; each
# row's gate contacts keep a gap from its ring
set nets {}
foreach name [dict keys $transistors] {
    foreach role {drain gate source} {
        set net [device_of $name $role]
        if {![is_supply $net] && $net ni $nets} {
            lappend nets $net
        }
    }
}
set track [dict create vss 0.0]
set k 1
foreach net $nets {
    dict set track $net [expr {$k * $track_pitch}]
    incr k
}
dict set track vdd [expr {$k * $track_pitch}]
set vdd_y [dict get $track vdd]
set reach [expr {$tap / 2.0 + $gap + $via_size / 2.0 + $gate_offset}]
set gate_y [dict create nmos [expr {-$reach}] pmos [expr {$vdd_y + $reach}]]

# transistors column by column, each with the x of its lanes
set cursor [expr {$pin_x0 + [llength $ports] * $lane_pitch}]
set placed [dict create]
foreach pair $columns {
    set names [lsearch -all -inline -not -exact $pair -]
    lassign [column_nets $names] left right
    set width [tcl::mathfunc::max {*}[lmap name $names {diffusion_width $name}]]
    while 1 {
        set x0 [expr {$cursor + $lane / 2.0 + ([llength $left] - 1) * $lane_pitch + $lane_offset}]
        set x1 [expr {$x0 + $width + $lane_offset + ([llength $right] - 1) * $lane_pitch + $lane / 2.0}]
        set past [clear_of $cursor $x1]
        if {$past eq ""} {
            break
        }
        set cursor $past
    }
    set left_x [dict create]
    set i 0
    foreach net $left {
        dict set left_x $net [expr {$x0 - $lane_offset - $i * $lane_pitch}]
        incr i
    }
    set right_x [dict create]
    set i 0
    foreach net $right {
        dict set right_x $net [expr {$x0 + $width + $lane_offset + $i * $lane_pitch}]
        incr i
    }
    foreach name $names {
        set kind [device_of $name kind]
        dict set placed $name [dict merge [device $name $x0 [dict get $gate_y $kind]] \
            [dict create left_x $left_x right_x $right_x]]
    }
    set cursor [expr {$x1 + $column_space}]
}

# NMOS ring and PMOS ring with its well
proc ring {x0 y0 x1 y1 layer} {
    global tap
    rect [expr {$x0 - $tap}] [expr {$y0 - $tap}] [expr {$x1 + $tap}] $y0 $layer
    rect [expr {$x0 - $tap}] $y1 [expr {$x1 + $tap}] [expr {$y1 + $tap}] $layer
    rect [expr {$x0 - $tap}] $y0 $x0 $y1 $layer
    rect $x1 $y0 [expr {$x1 + $tap}] $y1 $layer
}

foreach kind {nmos pmos} {
    set bounds [lmap name [dict keys $placed] {
        expr {[device_of $name kind] eq $kind ? [dict get $placed $name bounds] : [continue]}
    }]
    set box_x0($kind) [expr {[tcl::mathfunc::min {*}[lmap b $bounds {lindex $b 0}]] - $gap}]
    set box_x1($kind) [expr {[tcl::mathfunc::max {*}[lmap b $bounds {lindex $b 2}]] + $gap}]
    set box_y0($kind) [expr {[tcl::mathfunc::min {*}[lmap b $bounds {lindex $b 1}]] - $gap}]
    set box_y1($kind) [expr {[tcl::mathfunc::max {*}[lmap b $bounds {lindex $b 3}]] + $gap}]
}
set box_y1(nmos) [expr {-$tap / 2.0}]
set box_y0(pmos) [expr {$vdd_y + $tap / 2.0}]
ring $box_x0(nmos) $box_y0(nmos) $box_x1(nmos) $box_y1(nmos) psc
ring $box_x0(pmos) $box_y0(pmos) $box_x1(pmos) $box_y1(pmos) nsc
set well_y1 [expr {$box_y1(pmos) + $tap + $NW_e}]
rect [expr {$box_x0(pmos) - $tap - $NW_e}] [expr {$box_y0(pmos) - $tap - $NW_e}] \
    [expr {$box_x1(pmos) + $tap + $NW_e}] $well_y1 nwell
set rail_y [dict create nmos [expr {$box_y0(nmos) - $tap / 2.0}] pmos [expr {$box_y1(pmos) + $tap / 2.0}]]

# terminals: supplies on Metal1 to their ring, the rest on Metal2 to their lane; reached holds
# the heights that each lane must span
set reached [dict create]
proc reach {net x y} {
    global reached
    dict lappend reached "$net $x" $y
}

dict for {name found} $placed {
    set kind [device_of $name kind]
    set toward [expr {$kind eq "nmos" ? 1 : -1}]
    set columns [dict get $found columns]
    set lanes [dict create source [dict get $found left_x] gate [dict get $found left_x] drain [dict get $found right_x]]
    set diff_y [expr {[dict get $found diff_y] - $toward * $diff_offset}]
    set pad_top [expr {$diff_y + $toward * $pad_height / 2.0}]
    set gate_pad [expr {[dict get $found gate_y] - $toward * $contact_size / 2.0}]
    if {$toward * ($gate_pad - $pad_top) < $M1_b} {
        error "$name: its diffusion vias come within [expr {abs($gate_pad - $pad_top)}] um of its gate contacts"
    }
    foreach role {source drain} first {0 1} {
        set net [device_of $name $role]
        set picked {}
        for {set k $first} {$k < [llength $columns]} {incr k 2} {
            lappend picked [lindex $columns $k]
        }
        if {[is_supply $net]} {
            foreach x $picked {
                rect [expr {$x - $diff_reach}] [expr {min($diff_y, [dict get $rail_y $kind])}] \
                    [expr {$x + $diff_reach}] [expr {max($diff_y, [dict get $rail_y $kind])}] metal1
            }
            continue
        }
        # Where both the source and the drain have several columns, their straps would overlap,
        # so the source's strap runs lower on the fingers, away from the gate.
        set y $diff_y
        if {$role eq "source" && [device_of $name fingers] > 1} {
            set y [expr {$diff_y - $toward * $source_drop}]
        }
        set x [dict get $lanes $role $net]
        foreach column $picked {
            via $column $y $via_size $pad_height via1
        }
        set ends [concat $picked $x]
        rect [tcl::mathfunc::min {*}$ends] [expr {$y - $lane / 2.0}] [tcl::mathfunc::max {*}$ends] \
            [expr {$y + $lane / 2.0}] metal2
        via $x $y $lane $lane via2
        reach $net $x $y
    }
    set net [device_of $name gate]
    set x [dict get $lanes gate $net]
    set y [expr {[dict get $found gate_y] + $toward * $gate_offset}]
    set finger [expr {[lindex $columns 0] + [dict get $found pitch] / 2.0}]
    via $finger $y $via_size $via_size via1
    rect [expr {min($x, $finger)}] [expr {$y - $lane / 2.0}] [expr {max($x, $finger)}] [expr {$y + $lane / 2.0}] metal2
    via $x $y $lane $lane via2
    reach $net $x $y
}

# caps above the PMOS row's well, each over its resistor: the near end of the series is the
# node, which also meets the top plate, and the far end is driven
set plate_y0 [expr {$well_y1 + $cap_rise}]
set top_y [expr {$plate_y0 - $MIM_b - $TM1_a / 2.0}]
set vss_tab_y [expr {$plate_y0 - $MIM_b - $stack_size}]
dict for {name delay} $delays {
    set cap [dict get $caps $name]
    set side [dict get $delay side]
    cmim_array cap_$name $side 1 1 [dict get $cap x0] $plate_y0
    set bars_y0 [expr {$plate_y0 + $MIM_c + $bar_margin}]
    lassign [rppd_series res_$name [dict get $delay w] [dict get $delay l] [dict get $delay segments] \
        [dict get $cap bars_x0] $bars_y0 left] near_x near_y far_x far_y
    via_stack $near_x $near_y 1 3
    reach [dict get $delay node] $near_x $near_y
    if {[dict get $delay segments] % 2 == 0} {
        set jogged [dict get $cap far_x]
        rect $far_x [expr {$far_y - $lane / 2.0}] [expr {$jogged + $stack_size / 2.0}] [expr {$far_y + $lane / 2.0}] metal1
        set far_x $jogged
    }
    via_stack $far_x $far_y 1 3
    reach [dict get $delay driven] $far_x $far_y

    # top plate down to the node's drop
    rect [expr {$near_x - $TM1_a / 2.0}] $top_y [expr {$near_x + $TM1_a / 2.0}] \
        [expr {$plate_y0 + 2 * $MIM_c + $TM1_a}] metal6
    via_stack $near_x $top_y 3 6

    # bottom plate down to vss
    set vss_x [dict get $cap vss_x]
    rect [expr {$vss_x - $stack_size / 2.0}] $vss_tab_y [expr {$vss_x + $stack_size / 2.0}] \
        [expr {$plate_y0 + $MIM_c}] metal5
    via_stack $vss_x $vss_tab_y 3 5
    reach vss $vss_x $vss_tab_y
}

# the ramp: its plates joined by the generator, a series of bars under each, the top plates down
# to the ramp's drop and the bottom plates to vss
cmim_array cap_ramp $ramp_side $ramp_units 1 $ramp_x0 $plate_y0
set bars_y0 [expr {$plate_y0 + $MIM_c + $bar_margin}]
set k 0
foreach bars $ramp_bars ends $ramp_ends {
    lassign $bars w l segments near far
    lassign [rppd_series res_ramp$k $w $l $segments [dict get $ends bars_x0] $bars_y0 left] near_x near_y far_x far_y
    via_stack $near_x $near_y 1 3
    reach $near $near_x $near_y
    if {$segments % 2 == 0} {
        set jogged [dict get $ends far_x]
        rect $far_x [expr {$far_y - $lane / 2.0}] [expr {$jogged + $stack_size / 2.0}] [expr {$far_y + $lane / 2.0}] metal1
        set far_x $jogged
    }
    via_stack $far_x $far_y 1 3
    reach $far $far_x $far_y
    incr k
}
rect [expr {$ramp_top_x - $TM1_a / 2.0}] $top_y [expr {$ramp_top_x + $TM1_a / 2.0}] \
    [expr {$plate_y0 + 2 * $MIM_c + $TM1_a}] metal6
via_stack $ramp_top_x $top_y 3 6
reach ramp $ramp_top_x $top_y
rect [expr {$ramp_vss_x - $stack_size / 2.0}] $vss_tab_y [expr {$ramp_vss_x + $stack_size / 2.0}] \
    [expr {$plate_y0 + $MIM_c}] metal5
via_stack $ramp_vss_x $vss_tab_y 3 5
reach vss $ramp_vss_x $vss_tab_y

# pins at the channel's left end
set i 0
foreach net $ports {
    set x [expr {$pin_x0 + $i * $lane_pitch}]
    set y [dict get $track $net]
    reach $net $x $y
    pin $net metal3 [expr {$x - $lane / 2.0}] [expr {$y - $lane}] [expr {$x + $lane / 2.0}] [expr {$y + $lane}]
    incr i
}

# lanes down or up to their tracks, and the tracks from their first lane to their last
set extent [dict create]
dict for {key heights} $reached {
    lassign $key net x
    set y [dict get $track $net]
    set low [tcl::mathfunc::min $y {*}$heights]
    set high [tcl::mathfunc::max $y {*}$heights]
    rect [expr {$x - $lane / 2.0}] [expr {$low - $lane / 2.0}] [expr {$x + $lane / 2.0}] [expr {$high + $lane / 2.0}] metal3
    via $x $y $lane $lane via2
    dict lappend extent $net $x
}
foreach net {vss vdd} kind {nmos pmos} {
    dict lappend extent $net $box_x0($kind) $box_x1($kind)
}
# A net whose lanes all stand in one column gets a track long enough for the Metal2 area (M2.d).
set track_least [expr {ceil($M2_d / $lane / 0.01) * 0.01}]
dict for {net xs} $extent {
    set y [dict get $track $net]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - $lane / 2.0}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + $lane / 2.0}]
    set short [expr {$track_least - ($x1 - $x0)}]
    if {$short > 0} {
        set x0 [expr {$x0 - $short / 2.0}]
        set x1 [expr {$x1 + $short / 2.0}]
    }
    rect $x0 [expr {$y - $lane / 2.0}] $x1 [expr {$y + $lane / 2.0}] metal2
}

# vss and vdd tracks stitched to the ring segments under them
foreach net {vss vdd} kind {nmos pmos} {
    set y [dict get $track $net]
    for {set x [expr {$box_x0($kind) + $stitch / 2.0}]} {$x < $box_x1($kind)} {set x [expr {$x + $stitch}]} {
        via $x $y $via_size $via_size via1
    }
}

write_extblocks

select top cell
save $cell
gds write ../gds/$cell.gds
quit -noprompt
