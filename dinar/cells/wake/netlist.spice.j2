* wake: rstp and rstn one-shot from the fall of pd and either edge of sp, from build/sizes.yaml
{% import "wake/circuit.j2" as circuit with context %}
.subckt wake pd sp rstp rstn vdd vss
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
.ends
