* ota: two-stage Miller OTA of the readout amplifier, from build/sizes.yaml
{% set ota = sizes.ota %}
{% macro mos(name, drain, gate, source, body, kind, device) -%}
{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} sg13_lv_{{ kind }} w={{ "%g" | format(device.w_um) }}u l={{ "%g" | format(device.l_um) }}u ng={{ device.fingers }}
{%- endmacro %}
.subckt ota inp inn out bias vdd vss

* first stage, the inp side drives the second stage
xpair inp inn x m tail vss input_pair
{{ mos("xmt", "tail", "bias", "vss", "vss", "nmos", ota.tail) }}
{{ mos("xmm", "m", "m", "vdd", "vdd", "pmos", ota.load) }}
{{ mos("xmx", "x", "m", "vdd", "vdd", "pmos", ota.load) }}

* second stage
{{ mos("xms", "out", "x", "vdd", "vdd", "pmos", ota.stage2) }}
{{ mos("xmk", "out", "bias", "vss", "vss", "nmos", ota.sink) }}

* compensation
xcc out z cap_cmim w={{ "%g" | format(ota.cc.side_um) }}u l={{ "%g" | format(ota.cc.side_um) }}u m={{ ota.cc.units }}
xrz z x vss rppd w={{ "%g" | format(ota.rz.w_um) }}u l={{ "%g" | format(ota.rz.l_um) }}u b=0
.ends
