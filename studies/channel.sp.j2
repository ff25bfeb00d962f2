Channel study at {{ corner.name }}, {{ bias_title }}, rendered by studies/channel.py from {{ source }}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.lib cornerRES.lib res_{{ corner.res }}
.lib cornerCAP.lib cap_{{ corner.cap }}
.temp {{ corner.temp }}

{% macro mos(name, drain, gate, source, body, kind, device) -%}
{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} sg13_lv_{{ kind }} w={{ device.w_um }}u l={{ device.l_um }}u ng={{ device.ng }}
{%- endmacro %}
{% macro cmim(name, plus, minus, cap) -%}
{{ name }} {{ plus }} {{ minus }} cap_cmim w={{ cap.side_um }}u l={{ cap.side_um }}u m={{ cap.units }}
{%- endmacro %}
{% macro rppd(name, one, two, resistor) -%}
{{ name }} {{ one }} {{ two }} vss rppd w={{ resistor.w_um }}u l={{ resistor.l_um }}u b=0
{%- endmacro %}
* One amplifier channel. The loop is closed outside, from the network's node n to M2's gate ng.
.subckt channel vdd vss vcm bus o n ng

* header and bias
vhead vdd hs 0
{{ mos("xmh", "local", "vss", "hs", "hs", "pmos", header) }}
{% if bias == "diode" %}
iref vdd bias {{ iref_a }}
{{ mos("xmr", "bias", "bias", "vss", "vss", "nmos", reference) }}
{% else %}
* The bias cell holds the reference's drain at the tail's drain voltage, and an ideal VCVS of
* this copy stands in for it. When rd rises above tail the VCVS lifts the gate line and the
* reference pulls rd back down.
iref vdd rd {{ iref_a }}
{{ mos("xmr", "rd", "bias", "vss", "vss", "nmos", reference) }}
ebias bias vss rd tail {{ bias_gain }}
{% endif %}

* OTA
{{ mos("xm1", "x", "p", "tail", "vss", "nmos", pair) }}
{{ mos("xm2", "m", "ng", "tail", "vss", "nmos", pair) }}
{{ mos("xmt", "tail", "bias", "vss", "vss", "nmos", tail) }}
{{ mos("xm3", "m", "m", "local", "local", "pmos", load) }}
{{ mos("xm4", "x", "m", "local", "local", "pmos", load) }}
{{ mos("xm5", "o", "x", "local", "local", "pmos", stage2) }}
{{ mos("xm6", "o", "bias", "vss", "vss", "nmos", sink) }}
{{ cmim("xcc", "o", "z", cc) }}
{{ rppd("xrz", "z", "x", rz) }}

* input
{{ cmim("xcin", "bus", "p", cin) }}
{% for segment in range(rb.segments) %}
{{ rppd("xrb%d" % segment, "p" if loop.first else "rb%d" % segment, "vcm" if loop.last else "rb%d" % (segment + 1), rb) }}
{% endfor %}

* feedback network
{{ cmim("xc1", "n", "vss", c1) }}
{{ cmim("xc2", "o", "n", c2) }}
{{ rppd("xrf", "o", "n", rf) }}
.ends channel

* reset path from n to o
.subckt reset n o vss
{{ rppd("xrr", "n", "switch", reset) }}
rswitch switch o {{ reset_switch_ohm }}
.ends reset

* supplies
vdd vdd 0 {{ corner.vdd }}
vcm vcm 0 {{ vcm_v }}
vquiet quiet 0 {{ bus_v }}

* gain and noise, source on the bus
vbus bus_gain 0 dc {{ bus_v }} ac 1
xgain vdd 0 vcm bus_gain o_gain n_gain n_gain channel
cload_gain o_gain 0 {{ cload_f }}

* bandwidth, detector through rj, the pixel switch and the bus ladder
vdet det 0 dc {{ bus_v }} ac 1
rdet det pixel {{ detector_ohm }}
cpixel pixel 0 {{ pixel_f }}
rpixel pixel tap{{ ladder.sections }} {{ switch_ohm }}
{% for section in range(ladder.sections) %}
{% set near = "bus_bw" if loop.first else "tap%d" % section %}
rbus{{ section }} {{ near }} tap{{ section + 1 }} {{ ladder.r_ohm }}
cbus{{ section }}a {{ near }} 0 {{ ladder.c_f }}
cbus{{ section }}b tap{{ section + 1 }} 0 {{ ladder.c_f }}
{% endfor %}
xbw vdd 0 vcm bus_bw o_bw n_bw n_bw channel
cload_bw o_bw 0 {{ cload_f }}

* loop gain by double injection at M2's gate, in operation and in reset
{% for case in ("", "_rst") %}
xtv{{ case }} vdd 0 vcm quiet o_tv{{ case }} n_tv{{ case }} g_tv{{ case }} channel
cload_tv{{ case }} o_tv{{ case }} 0 {{ cload_f }}
vinj_tv{{ case }} g_tv{{ case }} n_tv{{ case }} dc 0 ac 1
xti{{ case }} vdd 0 vcm quiet o_ti{{ case }} n_ti{{ case }} g_ti{{ case }} channel
cload_ti{{ case }} o_ti{{ case }} 0 {{ cload_f }}
vprobe_ti{{ case }} g_ti{{ case }} n_ti{{ case }} dc 0
iinj_ti{{ case }} 0 g_ti{{ case }} dc 0 ac 1
{% if case %}
xreset_tv n_tv{{ case }} o_tv{{ case }} 0 reset
xreset_ti n_ti{{ case }} o_ti{{ case }} 0 reset
{% endif %}
{% endfor %}
{% if nodesets %}

* Gmin and source stepping both wind the gate line up and settle with the tail and the reference
* in triode, so they are off. Newton starts from the diode-connected reference's operating point.
.option gminsteps=0 srcsteps=0
{% for node, volts in nodesets %}
.nodeset v({{ node }})={{ volts }}
{% endfor %}
{% endif %}

.control
set num_threads=1
set noaskquit
{% if start_only %}

* operating point to start the held reference from
op
print all > {{ start_file }}
quit
.endc

.end
{% else %}

* operating point of the gain copy
op
let idd_amp_ua = i(v.xgain.vhead) * 1e6
let header_drop_mv = (v(vdd) - v(xgain.local)) * 1e3
let vtail_v = v(xgain.tail)
let vx_v = v(xgain.x)
let vm_v = v(xgain.m)
let vo_v = v(o_gain)
let vn_v = v(n_gain)
let vbias_v = v(xgain.bias)
let vref_v = v(xgain.{{ "bias" if bias == "diode" else "rd" }})
let m1_margin_mv = (v(xgain.x) - v(xgain.tail) - @n.xgain.xm1.nsg13_lv_nmos[vdss]) * 1e3
let m2_margin_mv = (v(xgain.m) - v(xgain.tail) - @n.xgain.xm2.nsg13_lv_nmos[vdss]) * 1e3
let pair_margin_mv = m1_margin_mv
if m2_margin_mv < m1_margin_mv
  let pair_margin_mv = m2_margin_mv
end
let tail_margin_mv = (v(xgain.tail) - @n.xgain.xmt.nsg13_lv_nmos[vdss]) * 1e3
let stage2_margin_mv = (v(xgain.local) - v(o_gain) - abs(@n.xgain.xm5.nsg13_lv_pmos[vdss])) * 1e3
let sink_margin_mv = (v(o_gain) - @n.xgain.xm6.nsg13_lv_nmos[vdss]) * 1e3
let pair_id_ua = @n.xgain.xm1.nsg13_lv_nmos[ids] * 1e6
let tail_id_ua = @n.xgain.xmt.nsg13_lv_nmos[ids] * 1e6
let sink_id_ua = @n.xgain.xm6.nsg13_lv_nmos[ids] * 1e6
let pair_gm_ms = @n.xgain.xm1.nsg13_lv_nmos[gm] * 1e3
{% for name in op_figures %}
echo "{{ name }} = $&{{ name }}"
{% endfor %}

* gain, bandwidth and loop gain
ac dec {{ points_per_decade }} {{ f_low }} {{ f_high }}
let gain = db(v(o_gain) / v(bus_gain))
meas ac m_gain find gain at={{ f_signal }}
let gain_db = m_gain

let response = mag(v(o_bw))
meas ac m_peak max response
meas ac m_fpeak max_at response
let edge = m_peak / sqrt(2)
meas ac m_f3db when response=$&edge fall=1 from=$&m_fpeak
let f3db_mhz = m_f3db / 1e6

{% for case in ("", "_rst") %}
let tv = -v(n_tv{{ case }}) / v(g_tv{{ case }})
let ib = i(vprobe_ti{{ case }})
let ti = ib / (1 - ib)
let loop_gain{{ case }} = (tv * ti - 1) / (tv + ti + 2)
let loop_mag{{ case }} = mag(loop_gain{{ case }})
let loop_phase{{ case }} = cph(loop_gain{{ case }}) * 180 / pi
meas ac m_fc_first{{ case }} when loop_mag{{ case }}=1 fall=1
meas ac m_fc_last{{ case }} when loop_mag{{ case }}=1 fall=last
meas ac m_ph_first{{ case }} find loop_phase{{ case }} at=$&m_fc_first{{ case }}
meas ac m_ph_last{{ case }} find loop_phase{{ case }} at=$&m_fc_last{{ case }}
{% endfor %}
let pm_deg = 180 + m_ph_first
if m_ph_last < m_ph_first
  let pm_deg = 180 + m_ph_last
end
let pm_rst_deg = 180 + m_ph_first_rst
if m_ph_last_rst < m_ph_first_rst
  let pm_rst_deg = 180 + m_ph_last_rst
end
let crossing_mhz = m_fc_last / 1e6
let crossing_rst_mhz = m_fc_last_rst / 1e6
meas ac m_loop_1mhz find loop_mag at={{ f_signal }}
let loop_gain_1mhz = m_loop_1mhz
{% for name in ac_figures %}
echo "{{ name }} = $&{{ name }}"
{% endfor %}

* input-referred noise at the signal frequency
noise v(o_gain) vbus lin 1 {{ f_signal }} {{ f_signal }} 1
let vn_in_nv = inoise_spectrum * 1e9
echo "vn_in_nv = $&vn_in_nv"

* contributions referred to the bus, by group of devices
let referred = inoise_spectrum / onoise_spectrum * 1e9
{% for group, devices in noise_groups.items() %}
let noise_{{ group }}_nv = sqrt({% for device in devices %}{{ "" if loop.first else " + " }}onoise_{{ device }} * onoise_{{ device }}{% endfor %}) * referred
echo "noise_{{ group }}_nv = $&noise_{{ group }}_nv"
{% endfor %}
quit
.endc

.end
{% endif %}
