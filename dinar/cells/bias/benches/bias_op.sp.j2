bias_op: the bias cell with four amplifiers on its lines, operating point, power-down and release
{% import "amp/bench.j2" as bench with context %}
{% set bias = sizes.bias %}
{% set design = sizes.design %}
{#
  A corner's figure as an expression of the temperature and the supply, which together tell the
  five corners apart.
#}
{% macro by_corner(key) -%}
{%- set found = namespace(text=none) -%}
{%- for name, corner in bias.corners | dictsort | reverse -%}
{%- set value = "%.6g" | format(corner[key]) -%}
{%- if found.text is none -%}
{%- set found.text = value -%}
{%- else -%}
{%- set found.text = "(abs(temper - (%g)) < 1 && abs(v(vdd) - %g) < 0.01 ? %s : %s)" | format(corner.temp_c, corner.vdd, value, found.text) -%}
{%- endif -%}
{%- endfor -%}
{{ found.text }}
{%- endmacro %}
{% set pd_fall_us = 0.5 %}
{% set rstp_us = 1.5 %}
{% set rstn_us = 0.3 %}
{% set stop_us = 3.0 %}

.option rshunt=1e12

* supplies: the bias cell's own, each amplifier's vdda through a probe, the amplifiers' logic,
* and the row source's
vdd vdd 0 {vdd}
vlogic logic 0 {vdd}
vdda vdda 0 {vdd}
vrow_supply row_supply 0 {vdd}
{% for amp in range(4) %}
vprobe{{ amp }} vdda supply{{ amp }} 0
{% endfor %}

* Power-down and the wake's resets, low for the operating points. The transient starts in
* power-down; pd falls at {{ pd_fall_us }} us, rstp {{ rstp_us }} us later and rstn {{ rstn_us }} us after that, as the wake will.
vpd pd 0 dc 0 pulse({vdd} 0 {{ pd_fall_us }}u 2n 2n 1 2)
vrstp rstp 0 dc 0 pulse({vdd} 0 {{ pd_fall_us + rstp_us }}u 2n 2n 1 2)
vrstn rstn 0 dc 0 pulse({vdd} 0 {{ pd_fall_us + rstp_us + rstn_us }}u 2n 2n 1 2)

* reference current, pushed into iref
iref 0 iref dc {{ "%g" | format(design.iref_ua * 1e-6) }}

xbias iref pd bias vcm rowbias sink vdd 0 bias

* the wake's ramp, held halfway down its run to the tap
vsink sink 0 dc {vdd*{{ "%g" | format((1 + sizes.wake.ramp.share.tt) / 2) }}}

* four amplifiers, their inputs held at the bus level of the corner
bbus bus 0 v={{ bench.by_temperature("bus_v") }}
{% for amp in range(4) %}
xamp{{ amp }} bus out{{ amp }} vcm bias pd rstp rstn supply{{ amp }} logic 0 amp
cload{{ amp }} out{{ amp }} 0 {{ "%g" | format(design.cload_pf * 1e-12) }}
{% endfor %}

* one row-bias source as row_bias will draw it, its drain at the bus level plus the drop across Rx
{% set source = bias.row_source %}
brow_drain row_drain 0 v={{ by_corner("row_drain_v") }}
xrow_source row_drain rowbias row_supply row_supply sg13_lv_pmos w={{ "%g" | format(source.w_um) }}u l={{ "%g" | format(source.l_um) }}u ng={{ source.fingers }}

* dinar's figures at the corner: each amplifier's tail plus sink, the vcm window that leaves the
* design's headroom to the pair and the tail, and their VDsat
bexpected expected 0 v={{ by_corner("amp_ua") }}
bvcm_low vcm_low 0 v={{ by_corner("vcm_low_v") }}
bvcm_high vcm_high 0 v={{ by_corner("vcm_high_v") }}
btail_vdsat tail_vdsat 0 v={{ by_corner("tail_vdsat_v") }}
bpair_vdsat pair_vdsat 0 v={{ by_corner("pair_vdsat_v") }}

* Every operating point starts from the state that the start-up must remove: the bias line and
* iref wound up to the supply, vcm and its stack at vss.
.nodeset v(iref)={vdd} v(bias)={vdd} v(vcm)=0 v(rowbias)={vdd} v(xbias.vcm_copy)=0 v(xbias.level)=0 v(xbias.replica)=0

.control
set num_threads=1

* active
op
let expected = v(expected)
let amp_error_pct = 0
let amp_low_ua = 1e9
let amp_high_ua = 0
{% for amp in range(4) %}
let amp{{ amp }}_ua = i(vprobe{{ amp }}) * 1e6
echo "amp{{ amp }}_ua = $&amp{{ amp }}_ua"
let error = abs(amp{{ amp }}_ua / expected - 1) * 100
if error > amp_error_pct
  let amp_error_pct = error
end
if amp{{ amp }}_ua < amp_low_ua
  let amp_low_ua = amp{{ amp }}_ua
end
if amp{{ amp }}_ua > amp_high_ua
  let amp_high_ua = amp{{ amp }}_ua
end
{% endfor %}
let amp_spread_pct = (amp_high_ua - amp_low_ua) / expected * 100
echo "amp_expected_ua = $&expected"
echo "amp_error_pct = $&amp_error_pct"
echo "amp_spread_pct = $&amp_spread_pct"

let vcm_v = v(vcm)
let vcm_room_mv = (v(vcm) - v(vcm_low)) * 1e3
if v(vcm_high) - v(vcm) < v(vcm) - v(vcm_low)
  let vcm_room_mv = (v(vcm_high) - v(vcm)) * 1e3
end
echo "vcm_v = $&vcm_v"
echo "vcm_room_mv = $&vcm_room_mv"

* margins from saturation in one amplifier, from its node voltages and dinar's VDsat
let tail_margin_mv = (v(xamp0.xota.tail) - v(tail_vdsat)) * 1e3
let drain = v(xamp0.xota.x)
if v(xamp0.xota.m) < drain
  let drain = v(xamp0.xota.m)
end
let pair_margin_mv = (drain - v(xamp0.xota.tail) - v(pair_vdsat)) * 1e3
echo "tail_margin_mv = $&tail_margin_mv"
echo "pair_margin_mv = $&pair_margin_mv"

let row_ua = -i(vrow_supply) * 1e6
let sink_ua = -i(vsink) * 1e6
echo "sink_ua = $&sink_ua"
let idd_ua = -i(vdd) * 1e6
echo "row_ua = $&row_ua"
echo "idd_ua = $&idd_ua"
let final = v(bias)
set final_bias = $&final
let final = v(vcm)
set final_vcm = $&final
let final = v(rowbias)
set final_rowbias = $&final

* powered down, with rstp and rstn high as the wake holds them
let high = v(vdd)
alter vpd dc = $&high
alter vrstp dc = $&high
alter vrstn dc = $&high
op
let idd_pd_ua = -i(vdd) * 1e6
echo "idd_pd_ua = $&idd_pd_ua"

* Release from power-down. Each line counts as settled from the last instant before rstp falls
* at which it is outside its band about the active operating point: bias within 0.3 mV (0.5% of
* the tails' current), vcm and rowbias within 1 mV. Steps of at most 10 ns time each line to
* 10 ns; at 2 ns the run took 2.3 times as long on the extracted cells, and its settling times at
* tt and ss_cold differed by at most 0.01 us.
tran 2n {{ stop_us }}u 0 10n
let before = time lt {{ pd_fall_us + rstp_us }}e-6
let t_bias_us = vecmax(time * (abs(v(bias) - $final_bias) gt 0.3e-3) * before) * 1e6 - {{ pd_fall_us }}
let t_vcm_us = vecmax(time * (abs(v(vcm) - $final_vcm) gt 1e-3) * before) * 1e6 - {{ pd_fall_us }}
let t_rowbias_us = vecmax(time * (abs(v(rowbias) - $final_rowbias) gt 1e-3) * before) * 1e6 - {{ pd_fall_us }}
let t_settle_us = 0
{% for line in ("bias", "vcm", "rowbias") %}
if t_{{ line }}_us < 0
  let t_{{ line }}_us = 0
end
if t_{{ line }}_us > t_settle_us
  let t_settle_us = t_{{ line }}_us
end
echo "t_{{ line }}_us = $&t_{{ line }}_us"
{% endfor %}
echo "t_settle_us = $&t_settle_us"

* the operating point, reached from the wound-up state, against the end of the release
let end = length(time) - 1
let start_offset_mv = abs(v(bias)[end] - $final_bias) * 1e3
if abs(v(vcm)[end] - $final_vcm) * 1e3 > start_offset_mv
  let start_offset_mv = abs(v(vcm)[end] - $final_vcm) * 1e3
end
echo "start_offset_mv = $&start_offset_mv"
.endc

.end
