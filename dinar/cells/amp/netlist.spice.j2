* amp: readout amplifier with its header, feedback network and reset gates, from build/sizes.yaml
{% macro mos(name, drain, gate, source, body, kind, device) -%}
{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} sg13_lv_{{ kind }} w={{ "%g" | format(device.w_um) }}u l={{ "%g" | format(device.l_um) }}u ng={{ device.fingers }}
{%- endmacro %}
{% macro cmim(name, top, bottom, cap) -%}
{{ name }} {{ top }} {{ bottom }} cap_cmim w={{ "%g" | format(cap.side_um) }}u l={{ "%g" | format(cap.side_um) }}u m={{ cap.units }}
{%- endmacro %}
{% macro rppd(name, one, two, resistor) -%}
{{ name }} {{ one }} {{ two }} vss rppd w={{ "%g" | format(resistor.w_um) }}u l={{ "%g" | format(resistor.l_um) }}u b=0
{%- endmacro %}
{% set amp = sizes.amp %}
.subckt amp in out vcm bias pd rstp rstn vdda vdd vss

* header, off while pd is high
{{ mos("xheader", "local", "pd", "vdda", "vdda", "pmos", amp.header) }}

* OTA on the local supply
xota p n out bias local vss ota

* input coupling and the positive gate's bias
{{ cmim("xcin", "in", "p", amp.cin) }}
{% for segment in range(amp.rb.segments) %}
{{ rppd("xrb%d" % segment, "p" if loop.first else "rb%d" % segment, "vcm" if loop.last else "rb%d" % (segment + 1), amp.rb) }}
{% endfor %}

* feedback network
{{ cmim("xc1", "n", "vss", amp.c1) }}
{{ cmim("xc2", "out", "n", amp.c2) }}
{{ rppd("xrf", "out", "n", amp.rf) }}

* Each reset gate's PMOS sits in its own well, tied to a side at the gate's level, because
* with its well at vdd it would barely conduct at vcm at ss_cold.
{{ mos("xrstp_n", "p", "rstp", "vcm", "vss", "nmos", amp.rstp.nmos) }}
{{ mos("xrstp_p", "p", "rstp_b", "vcm", "vcm", "pmos", amp.rstp.pmos) }}

* negative gate to the output through the reset resistor, the gate on the side of C1, whose
* node its parasitics don't disturb
{{ mos("xrstn_n", "n", "rstn", "reset", "vss", "nmos", amp.rstn.nmos) }}
{{ mos("xrstn_p", "n", "rstn_b", "reset", "n", "pmos", amp.rstn.pmos) }}
{{ rppd("xreset", "reset", "out", amp.reset) }}

* complements of rstp and rstn
{% for line in ("rstp", "rstn") %}
{{ mos("x%s_inv_n" % line, line ~ "_b", line, "vss", "vss", "nmos", amp.inverter.nmos) }}
{{ mos("x%s_inv_p" % line, line ~ "_b", line, "vdd", "vdd", "pmos", amp.inverter.pmos) }}
{% endfor %}

* output to vss in power-down, behind the header
{{ mos("xpull", "out", "pd", "vss", "vss", "nmos", amp.pull) }}
.ends
