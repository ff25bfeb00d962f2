amp_match: gain of two readout amplifiers on one bus, the second against the first
{% import "amp/bench.j2" as bench with context %}
{% set design = sizes.design %}
{% set cload = "%g" | format(design.cload_pf * 1e-12) %}
{% set channels = ["first", "second"] %}

.option rshunt=1e12

* supplies, vcm and control levels
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vcm vcm 0 dc {{ "%g" | format(design.vcm_v) }}
vlow low 0 dc 0

* bus at the level of the corner, known by its temperature
bbus bus_dc 0 v={{ bench.by_temperature("bus_v") }}
vbus bus bus_dc dc 0 ac 1
{% for channel in channels %}

* channel {{ loop.index0 }}
x{{ channel }} bus out_{{ channel }} vcm {{ channel }}_bias low low low vdda vdd 0 amp
cload_{{ channel }} out_{{ channel }} 0 {{ cload }}
{{ bench.reference(channel) }}
{% endfor %}

.control
set num_threads=1

{# One round of the tail hold leaves a few mV between each reference's drain and its tail, the
   same in both channels, and the difference of their gains does not see it: in this testbench at
   tt with seed 1 on the extracted amplifiers, one round left 2.84 mV and gave -0.009328 dB, and
   four rounds left 0.0007 mV and gave -0.009354 dB. #}
{{ bench.hold(channels, rounds=1) }}
ac lin 1 1meg 1meg

* gain of each channel at 1 MHz, and their difference as a vector of its own, because a
* measure keeps only seven digits and the two gains would lose most of them in the subtraction
{% for channel in channels %}
let gain_{{ channel }} = db(v(out_{{ channel }}) / v(bus))
let gain_{{ channel }}_db = gain_{{ channel }}
{% endfor %}
let delta = gain_second - gain_first
let gain_delta_db = delta

{% for name in ("gain_first_db", "gain_second_db", "gain_delta_db") %}
echo "{{ name }} = $&{{ name }}"
{% endfor %}
.endc

.end
