amp_ac: gain and bandwidth from the detector of the readout amplifier
{% import "amp/bench.j2" as bench with context %}
{% set design, bus = sizes.design, sizes.bus %}
{% set cload = "%g" | format(design.cload_pf * 1e-12) %}

.option rshunt=1e12 keepopinfo

* supplies and control levels
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vlow low 0 dc 0

* A deck knows its corner only by the temperature, so the bus level and the detector's
* resistances are expressions of temper, and the level comes from a behavioural source.
bbus bus_dc 0 v={{ bench.by_temperature("bus_v") }}

* gain from the bus
vbus bus bus_dc dc 0 ac 1
{{ bench.bias_cell("gain") }}
xgain bus out_gain gain_vcm gain_bias low low low vdda vdd 0 amp
cload_gain out_gain 0 {{ cload }}

* bandwidth from the detector source through rj, the pixel switch and the bus ladder
vdetector detector bus_dc dc 0 ac 1
rdetector detector pixel r={{ bench.by_temperature("detector_ohm") }}
cpixel pixel 0 {{ "%g" | format(design.pixel_cap_ff * 1e-15) }}
rswitch pixel tap{{ bus.sections }} r={{ bench.by_temperature("switch_ohm") }}
{% for section in range(bus.sections) %}
{% set near = "bus_band" if loop.first else "tap%d" % section %}
rbus{{ section }} {{ near }} tap{{ section + 1 }} {{ "%g" | format(bus.r_ohm / bus.sections) }}
cbus{{ section }}_near {{ near }} 0 {{ "%g" | format(bus.c_pf * 1e-12 / bus.sections / 2) }}
cbus{{ section }}_far tap{{ section + 1 }} 0 {{ "%g" | format(bus.c_pf * 1e-12 / bus.sections / 2) }}
{% endfor %}
{{ bench.bias_cell("band") }}
xband bus_band out_band band_vcm band_bias low low low vdda vdd 0 amp
cload_band out_band 0 {{ cload }}

.control
set num_threads=1

ac dec 50 10k 1g

* gain at 1 MHz
let gain = db(v(out_gain) / v(bus))
meas ac gain_signal find gain at=1e6
let gain_db = gain_signal

* upper -3 dB edge of the detector response, 3 dB under its peak
let response = mag(v(out_band))
meas ac peak max response
meas ac peak_hz max_at response
let edge = peak / sqrt(2)
meas ac edge_hz when response=$&edge fall=1 from=$&peak_hz
let f3db_mhz = edge_hz / 1e6

{% for name in ("gain_db", "f3db_mhz") %}
echo "{{ name }} = $&{{ name }}"
{% endfor %}

{{ bench.print_vcm("gain_vcm") }}
.endc

.end
