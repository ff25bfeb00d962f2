* wake: rstp and rstn one-shot from the fall of pd and either edge of sp, from build/sizes.yaml
{% import "wake/circuit.j2" as circuit with context %}
.subckt wake pd sp sink rowbias rstp rstn vdd vss
{% for title, transistors, delay in circuit.groups %}

* {{ title }}
{% for name, kind, drain, gate, source, size in transistors %}
{% for line in circuit.notes.get(name, []) %}
* {{ line }}
{% endfor %}
x{{ name }} {{ drain }} {{ gate }} {{ source }} {{ "vss" if kind == "nmos" else "vdd" }} sg13_lv_{{ kind }} w={{ "%g" | format(size.w_um) }}u l={{ "%g" | format(size.l_um) }}u ng={{ size.fingers }}
{% endfor %}
{% if delay %}
{% set name, found, driven, node = delay %}
{% for segment in range(found.res.segments) %}
xres_{{ name }}{{ segment }} {{ driven if loop.first else "%s_%d" % (node, segment) }} {{ node if loop.last else "%s_%d" % (node, segment + 1) }} vss rppd w={{ "%g" | format(found.res.w_um) }}u l={{ "%g" | format(found.res.l_um) }}u b=0
{% endfor %}
xcap_{{ name }} {{ node }} vss cap_cmim w={{ "%g" | format(found.cap.side_um) }}u l={{ "%g" | format(found.cap.side_um) }}u m={{ found.cap.units }}
{% endif %}
{% endfor %}

* the ramp's capacitor, the divider that sets its trip as a share of vdd, and the second stage's load
{% for name, resistor, near, far in circuit.series %}
{% for segment in range(resistor.segments) %}
xres_{{ name }}{{ segment }} {{ near if loop.first else "%s_%d" % (name, segment) }} {{ far if loop.last else "%s_%d" % (name, segment + 1) }} vss rppd w={{ "%g" | format(resistor.w_um) }}u l={{ "%g" | format(resistor.l_um) }}u b=0
{% endfor %}
{% endfor %}
xcap_ramp ramp vss cap_cmim w={{ "%g" | format(circuit.ramp.cap.side_um) }}u l={{ "%g" | format(circuit.ramp.cap.side_um) }}u m={{ circuit.ramp.cap.units }}
.ends
