amp_match: gain of two readout amplifiers on one bus, the second against the first
{% import "amp/bench.j2" as bench with context %}
{% set design = sizes.design %}
{% set cload = "%g" | format(design.cload_pf * 1e-12) %}
{% set channels = ["first", "second"] %}

.option rshunt=1e12 keepopinfo

* supplies and control levels
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vlow low 0 dc 0

* Both channels share one bias cell, as the readout's amplifiers do, so its own mismatch is
* common to both.
{{ bench.bias_cell() }}

* bus at the level of the corner, known by its temperature
bbus bus_dc 0 v={{ bench.by_temperature("bus_v") }}
vbus bus bus_dc dc 0 ac 1
{% for channel in channels %}

* channel {{ loop.index0 }}
x{{ channel }} bus out_{{ channel }} vcm bias low low low vdda vdd 0 amp
cload_{{ channel }} out_{{ channel }} 0 {{ cload }}
{% endfor %}

.control
set num_threads=1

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

{{ bench.print_vcm() }}
.endc

.end
