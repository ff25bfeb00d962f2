amp_supply: supply current and header drop of the readout amplifier, active and powered down
{% import "amp/bench.j2" as bench with context %}
{% set design = sizes.design %}

.option rshunt=1e12

* supplies, vcm and control levels
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vcm vcm 0 dc {{ "%g" | format(design.vcm_v) }}
vpd pd 0 dc 0
vreset reset 0 dc 0

* input held at the bus level of the corner, known by its temperature
bbus bus 0 v={{ bench.by_temperature("bus_v") }}
xdut bus out vcm dut_bias pd reset reset vdda vdd 0 amp
cload out 0 {{ "%g" | format(design.cload_pf * 1e-12) }}
{{ bench.reference("dut") }}

.control
set num_threads=1

{{ bench.hold(["dut"]) }}
* active, from the last operating point
let idd_amp_ua = -i(vdda) * 1e6
let header_drop_mv = (v(vdda) - v(xdut.local)) * 1e3
echo "idd_amp_ua = $&idd_amp_ua"
echo "header_drop_mv = $&header_drop_mv"

* Powered down, rstp and rstn are held high as the wake will hold them, and the reference's
* current stops as the bias cell will clamp iref.
let high = v(vdd)
alter vpd dc = $&high
alter vreset dc = $&high
alter idut_reference dc = 0
op
let idd_pd_ua = -i(vdda) * 1e6
let idd_logic_pd_ua = -i(vdd) * 1e6
echo "idd_pd_ua = $&idd_pd_ua"
echo "idd_logic_pd_ua = $&idd_logic_pd_ua"
.endc

.end
