amp_ac: gain, bandwidth from the detector and loop phase margins of the readout amplifier
{% from "amp/netlist.spice.j2" import amplifier with context %}
{% import "amp/bench.j2" as bench with context %}
{% set design, bus = sizes.design, sizes.bus %}
{% set cload = "%g" | format(design.cload_pf * 1e-12) %}
{% set copies = ["gain", "band", "voltage", "current", "voltage_rst", "current_rst"] %}

* The amplifier once more with the OTA's negative input on its own port, inn, and the
* network's node n beside it, so the loop can be broken exactly there.
{{ amplifier("amp_loop", opened=true) }}

.option rshunt=1e12

* supplies, vcm and control levels
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vcm vcm 0 dc {{ "%g" | format(design.vcm_v) }}
vlow low 0 dc 0
vhigh high 0 dc {vdd}

* A deck knows its corner only by the temperature, so the bus level and the detector's
* resistances are expressions of temper, and the level comes from a behavioural source.
bbus bus_dc 0 v={{ bench.by_temperature("bus_v") }}

* gain from the bus
vbus bus bus_dc dc 0 ac 1
xgain bus out_gain vcm gain_bias low low low vdda vdd 0 amp
cload_gain out_gain 0 {{ cload }}
{{ bench.reference("gain") }}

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
xband bus_band out_band vcm band_bias low low low vdda vdd 0 amp
cload_band out_band 0 {{ cload }}
{{ bench.reference("band") }}

* loop gain by double injection at the OTA's negative input, in operation and with rstn high
vquiet quiet bus_dc dc 0
{% for case, rstn in (("", "low"), ("_rst", "high")) %}

* {{ "with rstn high" if case else "in operation" }}
xvoltage{{ case }} quiet out_voltage{{ case }} vcm voltage{{ case }}_bias low low {{ rstn }} vdda vdd 0 n_voltage{{ case }} inn_voltage{{ case }} amp_loop
cload_voltage{{ case }} out_voltage{{ case }} 0 {{ cload }}
vinject_voltage{{ case }} inn_voltage{{ case }} n_voltage{{ case }} dc 0 ac 1
{{ bench.reference("voltage" ~ case) }}

xcurrent{{ case }} quiet out_current{{ case }} vcm current{{ case }}_bias low low {{ rstn }} vdda vdd 0 n_current{{ case }} inn_current{{ case }} amp_loop
cload_current{{ case }} out_current{{ case }} 0 {{ cload }}
vprobe_current{{ case }} inn_current{{ case }} n_current{{ case }} dc 0
iinject_current{{ case }} 0 inn_current{{ case }} dc 0 ac 1
{{ bench.reference("current" ~ case) }}
{% endfor %}

.control
set num_threads=1

{{ bench.hold(copies) }}
ac dec 100 1k 1g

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

* Middlebrook's voltage and current ratios, combined into the loop gain
{% for case in ("", "_rst") %}
let voltage_ratio = -v(n_voltage{{ case }}) / v(inn_voltage{{ case }})
let through = i(vprobe_current{{ case }})
let current_ratio = through / (1 - through)
let loop{{ case }} = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_mag{{ case }} = mag(loop{{ case }})
let loop_phase{{ case }} = cph(loop{{ case }}) * 180 / pi
meas ac first_hz{{ case }} when loop_mag{{ case }}=1 fall=1
meas ac last_hz{{ case }} when loop_mag{{ case }}=1 fall=last
meas ac first_phase{{ case }} find loop_phase{{ case }} at=$&first_hz{{ case }}
meas ac last_phase{{ case }} find loop_phase{{ case }} at=$&last_hz{{ case }}
{% endfor %}

* the worse margin of the first and the last unity crossing
let pm_deg = 180 + first_phase
if last_phase < first_phase
  let pm_deg = 180 + last_phase
end
let pm_rst_deg = 180 + first_phase_rst
if last_phase_rst < first_phase_rst
  let pm_rst_deg = 180 + last_phase_rst
end
let crossing_mhz = last_hz / 1e6
let crossing_rst_mhz = last_hz_rst / 1e6
meas ac loop_signal find loop_mag at=1e6
let loop_gain_1mhz = loop_signal

{% for name in ("gain_db", "f3db_mhz", "pm_deg", "pm_rst_deg", "crossing_mhz", "crossing_rst_mhz", "loop_gain_1mhz") %}
echo "{{ name }} = $&{{ name }}"
{% endfor %}
.endc

.end
