* bias: tail reference, vcm and row-bias line of the readout, from build/sizes.yaml
{% macro mos(name, drain, gate, source, body, kind, device) -%}
{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} sg13_lv_{{ kind }} w={{ "%g" | format(device.w_um) }}u l={{ "%g" | format(device.l_um) }}u ng={{ device.fingers }}
{%- endmacro %}
{% macro series(name, one, two, resistor) -%}
{% for segment in range(resistor.segments) -%}
x{{ name }}{{ segment }} {{ one if loop.first else "%s%d" % (name, segment) }} {{ two if loop.last else "%s%d" % (name, segment + 1) }} vss rppd w={{ "%g" | format(resistor.w_um) }}u l={{ "%g" | format(resistor.l_um) }}u b=0{{ "\n" if not loop.last }}
{%- endfor %}
{%- endmacro %}
{% set bias = sizes.bias %}
.subckt bias iref pd bias vcm rowbias sink vdd vss

* Held reference: iref runs through a replica of one input device into the 5/1 reference, so the
* reference's drain sits where the amplifiers' tails sit, one gate-source voltage below vcm.
{{ mos("xcascode", "iref", "vcm_copy", "reference", "vss", "nmos", bias.replica) }}
{{ mos("xreference", "reference", "bias", "vss", "vss", "nmos", bias.reference) }}

* bias line: follower from iref, diode beside it
{{ mos("xfollower_switch", "follower_supply", "pd", "vdd", "vdd", "pmos", bias.switch) }}
{{ mos("xfollower", "follower_supply", "iref", "bias", "vss", "nmos", bias.follower) }}
{{ mos("xdiode", "bias", "bias", "vss", "vss", "nmos", bias.diode) }}

* held loop compensation
{{ series("rz", "iref", "compensation", bias.rz) }}
xcc compensation vss cap_cmim w={{ "%g" | format(bias.cc.side_um) }}u l={{ "%g" | format(bias.cc.side_um) }}u m={{ bias.cc.units }}

* row-bias reference, a cascoded copy of iref into a PMOS diode; the diode's gate reaches its
* drain through a PMOS that opens in power-down, so the pull-up meets no NMOS path
{{ mos("xrow_copy", "row_tail", "bias", "vss", "vss", "nmos", bias.reference) }}
{{ mos("xrow_cascode", "row_drain", "vcm_copy", "row_tail", "vss", "nmos", bias.replica) }}
{{ mos("xrow_diode", "row_drain", "rowbias", "vdd", "vdd", "pmos", bias.row_diode) }}
{{ mos("xrow_link", "row_drain", "pd", "rowbias", "rowbias", "pmos", bias.link) }}
{{ mos("xrow_pull", "rowbias", "pd_b", "vdd", "vdd", "pmos", bias.pull) }}

* the wake's copy of iref, on a branch of its own and cascoded like the reference, so that it
* holds iref while the wake's ramp runs from vdd down to its tap
{{ mos("xwake_copy", "wake_tail", "bias", "vss", "vss", "nmos", bias.reference) }}
{{ mos("xwake_cascode", "sink", "vcm_copy", "wake_tail", "vss", "nmos", bias.replica) }}

* vcm stack: source, the followers' diode, the replica and the resistor that sets the tails' drain
{{ mos("xlevel_source", "level", "rowbias", "vdd", "vdd", "pmos", bias.row_diode) }}
{{ mos("xlevel", "level", "level", "replica", "vss", "nmos", bias.level) }}
{{ mos("xreplica", "replica", "replica", "tail", "vss", "nmos", bias.replica) }}
{{ series("tail", "tail", "vss", bias.tail_resistor) }}

* vcm follower, and its light copy for the cascodes' gates
{{ mos("xvcm_switch", "vcm_supply", "pd", "vdd", "vdd", "pmos", bias.vcm_switch) }}
{{ mos("xvcm_follower", "vcm_supply", "level", "vcm", "vss", "nmos", bias.vcm_follower) }}
{{ series("vcm_load", "vcm", "vss", bias.vcm_load) }}
{{ mos("xcopy_follower", "vcm_supply", "level", "vcm_copy", "vss", "nmos", bias.copy_follower) }}
{{ series("copy_load", "vcm_copy", "vss", bias.copy_load) }}

* Start-up: with vcm low the cascode cannot take iref, which would wind the bias line up with
* the tails and the reference in triode. This PMOS then passes iref into the vcm stack until vcm
* comes up; in operation iref sits below the stack's top and it is off.
{{ mos("xstartup", "level", "level", "iref", "vdd", "pmos", bias.startup) }}

* power-down: iref clamped, bias, vcm and its copy pulled down, rowbias pulled up
{{ mos("xclamp_iref", "iref", "pd", "vss", "vss", "nmos", bias.iref_clamp) }}
{{ mos("xclamp_bias", "bias", "pd", "vss", "vss", "nmos", bias.clamp) }}
{{ mos("xclamp_vcm", "vcm", "pd", "vss", "vss", "nmos", bias.clamp) }}
{{ mos("xclamp_copy", "vcm_copy", "pd", "vss", "vss", "nmos", bias.clamp) }}
{{ mos("xinverter_n", "pd_b", "pd", "vss", "vss", "nmos", bias.inverter.nmos) }}
{{ mos("xinverter_p", "pd_b", "pd", "vdd", "vdd", "pmos", bias.inverter.pmos) }}
.ends
