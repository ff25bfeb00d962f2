wake_pulse: rstp and rstn after a power-down, after pd pulses and after sp edges
{% set amp, design, ota, bias = sizes.amp, sizes.design, sizes.ota, sizes.bias %}
{% macro mos(name, drain, gate, source, body, kind, device) -%}
{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} sg13_lv_{{ kind }} w={{ "%g" | format(device.w_um) }}u l={{ "%g" | format(device.l_um) }}u ng={{ device.fingers }}
{%- endmacro %}
{#
  Each release: its name, the time of the edge that starts it (s), the edge's source, and for
  a pulse the time at which the pulse began.
#}
{% set edge = 2e-9 %}
{% set releases = [
    ("full", 2e-6, "pd", none),
    ("pd_1us", 8e-6, "pd", 7e-6),
    ("pd_30ns", 13.03e-6, "pd", 13e-6),
    ("sp_fall", 18e-6, "sp", 18e-6),
    ("sp_rise", 23e-6, "sp", 23e-6),
] %}
{% set stop = 28e-6 %}

.option rshunt=1e12

* supplies; the bias cell and the loads have their own, so that vdd carries the wake alone
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_load vdd_load 0 {vdd}
vhalf half 0 {vdd/2}
vcm vcm 0 dc {{ "%g" | format(design.vcm_v) }}

* pd: a full power-down, then pulses of 1 us and 30 ns. sp: a rising edge 50 ns before the first
* release, which the wake must not let stretch its reset, then a falling and a rising edge.
vpd pd 0 pwl(0 {vdd} 2u {vdd} {{ "%g" | format(2e-6 + edge) }} 0
+ 7u 0 {{ "%g" | format(7e-6 + edge) }} {vdd} 8u {vdd} {{ "%g" | format(8e-6 + edge) }} 0
+ 13u 0 {{ "%g" | format(13e-6 + edge) }} {vdd} 13.03u {vdd} {{ "%g" | format(13.03e-6 + edge) }} 0)
vsp sp 0 pwl(0 0 1.95u 0 {{ "%g" | format(1.95e-6 + edge) }} {vdd}
+ 18u {vdd} {{ "%g" | format(18e-6 + edge) }} 0 23u 0 {{ "%g" | format(23e-6 + edge) }} {vdd})

* the bias cell with the reference current, its copy into the ramp through a probe
iref 0 iref dc {{ "%g" | format(design.iref_ua * 1e-6) }}
xbias iref pd bias_line vcm_line rowbias copy vdd_bias 0 bias
vcopy sink copy 0
xwake pd sp sink rowbias rstp rstn vdd 0 wake

* The copy's current is read in operating points at each supply, with the ramp held at the
* middle of its run through 1 Ohm that the transient opens.
vhold hold 0 dc 0
vclose close 0 dc 0
bhold sink hold i = v(close) * v(sink, hold)

* the bias line carries the tails and sinks of four amplifiers, and rowbias four row sources
{% for channel in range(4) %}
{{ mos("xtail%d" % channel, "half", "bias_line", "0", "0", "nmos", ota.tail) }}
{{ mos("xsink%d" % channel, "half", "bias_line", "0", "0", "nmos", ota.sink) }}
{{ mos("xrow%d" % channel, "half", "rowbias", "vdd_load", "vdd_load", "pmos", bias.row_source) }}
{% endfor %}

* each line drives the reset gates of four amplifiers and the inverters of their complements
{% for channel in range(4) %}
{{ mos("xrstp_gate%d" % channel, "vcm", "rstp", "vcm", "0", "nmos", amp.rstp.nmos) }}
{{ mos("xrstp_inv%d_n" % channel, "rstp_b%d" % channel, "rstp", "0", "0", "nmos", amp.inverter.nmos) }}
{{ mos("xrstp_inv%d_p" % channel, "rstp_b%d" % channel, "rstp", "vdd_load", "vdd_load", "pmos", amp.inverter.pmos) }}
{{ mos("xrstn_gate%d" % channel, "vcm", "rstn", "vcm", "0", "nmos", amp.rstn.nmos) }}
{{ mos("xrstn_inv%d_n" % channel, "rstn_b%d" % channel, "rstn", "0", "0", "nmos", amp.inverter.nmos) }}
{{ mos("xrstn_inv%d_p" % channel, "rstn_b%d" % channel, "rstn", "vdd_load", "vdd_load", "pmos", amp.inverter.pmos) }}
{% endfor %}

.control
set num_threads=1

* powered down, pd high at the start
op
let idd_pd_ua = -i(vdd) * 1e6
echo "idd_pd_ua = $&idd_pd_ua"
let found = v(vdd)
set nominal = $&found
let found = v(vdd) / 2
set middle = $&found

* the copy at the low and the high supply, pd low and the ramp held halfway to the tap
alter vpd dc = 0
alter vclose dc = 1
{% for name, supply in (("low", 1.08), ("high", 1.32)) %}
{% for source in ("vdd", "vdd_bias", "vdd_load") %}
alter {{ source }} dc = {{ supply }}
{% endfor %}
alter vhalf dc = {{ supply / 2 }}
alter vhold dc = {{ "%g" | format(supply * (1 + sizes.wake.ramp.share.tt) / 2) }}
op
let found = i(vcopy) * 1e6
set i_copy_{{ name }}_ua = $&found
echo "i_copy_{{ name }}_ua = $i_copy_{{ name }}_ua"
{% endfor %}
let copy_spread = $i_copy_high_ua / $i_copy_low_ua
echo "copy_spread = $&copy_spread"

* back to the corner's supply, the hold opened
{% for source in ("vdd", "vdd_bias", "vdd_load") %}
alter {{ source }} dc = $nominal
{% endfor %}
alter vhalf dc = $middle
alter vclose dc = 0

tran 1n {{ "%g" | format(stop) }} 0 2n
{% for name, start, source, began in releases %}
{% set middle = "%g" | format(start + edge / 2) %}

* {{ name }}: falls of rstp and rstn after the {{ source }} edge at {{ "%g" | format(start * 1e6) }} us
meas tran {{ name }}_p when v(rstp)=v(half) fall=1 from={{ "%g" | format(start) }}
meas tran {{ name }}_n when v(rstn)=v(half) fall=1 from={{ "%g" | format(start) }}
let t_rstp_us = ({{ name }}_p - {{ middle }}) * 1e6
let t_rstn_us = ({{ name }}_n - {{ middle }}) * 1e6
let t_gap_us = t_rstn_us - t_rstp_us
echo "t_rstp_us = $&t_rstp_us"
echo "t_rstn_us = $&t_rstn_us"
echo "t_gap_us = $&t_gap_us"
{% if loop.first %}
let full_us = t_rstp_us
{% endif %}
{% if name == "pd_30ns" %}
let t_short_ratio = t_rstp_us / full_us
echo "t_short_ratio = $&t_short_ratio"
{% endif %}
{% if began is not none %}
meas tran {{ name }}_p_up when v(rstp)=v(half) rise=1 from={{ "%g" | format(began - edge) }}
meas tran {{ name }}_n_up when v(rstn)=v(half) rise=1 from={{ "%g" | format(began - edge) }}
let w_rstp_us = ({{ name }}_p - {{ name }}_p_up) * 1e6
let w_rstn_us = ({{ name }}_n - {{ name }}_n_up) * 1e6
echo "w_rstp_us = $&w_rstp_us"
echo "w_rstn_us = $&w_rstn_us"
{% endif %}
{% if source == "sp" %}
meas tran {{ name }}_clear when v(xwake.clear_n)=v(half) fall=1 from={{ "%g" | format(began - edge) }}
meas tran {{ name }}_clear_end when v(xwake.clear_n)=v(half) rise=1 from={{ "%g" | format(began - edge) }}
let sp_clear_us = ({{ name }}_clear_end - {{ name }}_clear) * 1e6
echo "sp_clear_us = $&sp_clear_us"
{% endif %}
{% endfor %}
.endc

.end
