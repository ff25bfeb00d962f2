Trip points of the wake's detector and logic inverters at {{ corner.name }}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ "%g" | format(corner.temp) }}
{% macro mos(name, drain, gate, source, body, kind, device) -%}
{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} sg13_lv_{{ kind }} w={{ "%g" | format(device.w_um) }}u l={{ "%g" | format(device.l_um) }}u ng={{ device.fingers }}
{%- endmacro %}

vdd vdd 0 dc {{ "%g" | format(corner.vdd) }}
vin in 0 dc 0

{% for name, inverter in inverters.items() %}
{{ mos("x%s_n" % name, name, "in", "0", "0", "nmos", inverter.nmos) }}
{{ mos("x%s_p" % name, name, "in", "vdd", "vdd", "pmos", inverter.pmos) }}
{% endfor %}

.control
set num_threads=1
dc vin 0 {{ "%g" | format(corner.vdd) }} 0.001
{% for name in inverters %}
meas dc {{ name }}_v when v({{ name }})={{ "%g" | format(corner.vdd / 2) }}
echo "{{ name }} = $&{{ name }}_v"
{% endfor %}
.endc

.end
