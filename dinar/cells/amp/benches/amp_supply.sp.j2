amp_supply: supply current and header drop of the readout amplifier, active and powered down
{% import "amp/bench.j2" as bench with context %}
{% set design = sizes.design %}

.option rshunt=1e12

* supplies and control levels; the bias cell has a supply of its own, so that its current
* stays out of the amplifier's vdda and vdd figures
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
vpd pd 0 dc 0
vreset reset 0 dc 0

{{ bench.bias_cell(supply="bias_supply", pd="pd") }}

* input held at the bus level of the corner, known by its temperature
bbus bus 0 v={{ bench.by_temperature("bus_v") }}
xdut bus out vcm bias pd reset reset vdda vdd 0 amp
cload out 0 {{ "%g" | format(design.cload_pf * 1e-12) }}

.control
set num_threads=1

* active
op
let idd_amp_ua = -i(vdda) * 1e6
let header_drop_mv = (v(vdda) - v(xdut.local)) * 1e3
let idd_bias_ua = -i(vbias_supply) * 1e6
echo "idd_amp_ua = $&idd_amp_ua"
echo "header_drop_mv = $&header_drop_mv"
echo "idd_bias_ua = $&idd_bias_ua"
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"

* Powered down, rstp and rstn are held high as the wake will hold them, and the bias cell clamps
* iref and pulls the tail bias and vcm down.
let high = v(vdd)
alter vpd dc = $&high
alter vreset dc = $&high
op
let idd_pd_ua = -i(vdda) * 1e6
let idd_logic_pd_ua = -i(vdd) * 1e6
echo "idd_pd_ua = $&idd_pd_ua"
echo "idd_logic_pd_ua = $&idd_logic_pd_ua"
.endc

.end
