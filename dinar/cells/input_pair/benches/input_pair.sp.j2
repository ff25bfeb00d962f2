input_pair: bias, gm and input noise of the pair with ideal loads
{% set pair = sizes.input_pair %}
{% set tail_a = "%g" | format(2 * pair.id_ua * 1e-6) %}

xdut inp inn dp dn tail 0 input_pair

* tail and gates
itail tail 0 dc {{ tail_a }}
vcm cm 0 dc {{ "%g" | format(pair.vcm_v) }}
vdiff diff 0 dc 0 ac 1
ep inp cm diff 0 0.5
en inn cm diff 0 -0.5

* drains one diode drop of the 160/0.5 um PMOS load below the supply, 0.53 V at tt
vsup vdd 0 dc {vdd}
vdp vdd dp dc 0.53
vdn vdd dn dc 0.53

* differential drain current, 1 V per A
hp sense mid vdp 1
hn mid 0 vdn -1

.control
set num_threads=1

op
let id_p_ua = 1e6 * i(vdp)
let id_n_ua = 1e6 * i(vdn)
print id_p_ua id_n_ua

* gm per side from its own gate-source voltage, real part at 1 MHz
ac lin 1 1meg 1meg
let gm_p_ms = 1e3 * real(i(vdp) / (v(inp) - v(tail)))
let gm_n_ms = 1e3 * real(i(vdn) / (v(inn) - v(tail)))
print gm_p_ms gm_n_ms

noise v(sense) vdiff lin 1 1meg 1meg
setplot noise1
let vn_pair_nv = 1e9 * inoise_spectrum
print vn_pair_nv
.endc

.end
