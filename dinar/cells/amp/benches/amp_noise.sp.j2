amp_noise: input-referred noise of the readout amplifier at 1 MHz, by contributor
{% import "amp/bench.j2" as bench with context %}
{% set design = sizes.design %}

.option rshunt=1e12 keepopinfo

* supplies and control levels
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vlow low 0 dc 0

{{ bench.bias_cell() }}

* input held at the bus level of the corner, known by its temperature
bbus bus_dc 0 v={{ bench.by_temperature("bus_v") }}
vbus bus bus_dc dc 0 ac 1
xdut bus out vcm bias low low low vdda vdd 0 amp
cload out 0 {{ "%g" | format(design.cload_pf * 1e-12) }}

.control
set num_threads=1

noise v(out) vbus lin 1 1e6 1e6 1
let vn_in_nv = inoise_spectrum * 1e9
echo "vn_in_nv = $&vn_in_nv"

* Every contributor goes to a file, which noise_groups.py sums by group. The devices are named
* only in the schematic, so the deck itself asks for none of them by name.
print all > noise_parts.txt

{{ bench.print_vcm() }}
.endc

.end
