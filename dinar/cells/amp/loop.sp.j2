amp_loop: loop phase margins of the readout amplifier, by double injection at the OTA's negative input
{% import "amp/bench.j2" as bench with context %}
{% set design = sizes.design %}
{% set cload = "%g" | format(design.cload_pf * 1e-12) %}
.include {{ header }}
.include {{ netlist }}
.include {{ opened }}

.option rshunt=1e12 keepopinfo

* supplies and control levels
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vlow low 0 dc 0
vhigh high 0 dc {vdd}
vquiet quiet 0 dc {{ "%g" | format(bus_v) }}
{% for case, rstn in (("", "low"), ("_rst", "high")) %}

* {{ "with rstn high" if case else "in operation" }}
{{ bench.bias_cell("voltage" ~ case) }}
xvoltage{{ case }} quiet out_voltage{{ case }} voltage{{ case }}_vcm voltage{{ case }}_bias low low {{ rstn }} vdda vdd 0 n_voltage{{ case }} inn_voltage{{ case }} amp_loop
cload_voltage{{ case }} out_voltage{{ case }} 0 {{ cload }}
vinject_voltage{{ case }} inn_voltage{{ case }} n_voltage{{ case }} dc 0 ac 1

{{ bench.bias_cell("current" ~ case) }}
xcurrent{{ case }} quiet out_current{{ case }} current{{ case }}_vcm current{{ case }}_bias low low {{ rstn }} vdda vdd 0 n_current{{ case }} inn_current{{ case }} amp_loop
cload_current{{ case }} out_current{{ case }} 0 {{ cload }}
vprobe_current{{ case }} inn_current{{ case }} n_current{{ case }} dc 0
iinject_current{{ case }} 0 inn_current{{ case }} dc 0 ac 1
{% endfor %}

.control
set num_threads=1

ac dec 50 100k 300meg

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

{% for name in ("pm_deg", "pm_rst_deg", "crossing_mhz", "crossing_rst_mhz", "loop_gain_1mhz") %}
echo "{{ name }} = $&{{ name }}"
{% endfor %}

{{ bench.print_vcm("voltage_vcm") }}
quit
.endc

.end
