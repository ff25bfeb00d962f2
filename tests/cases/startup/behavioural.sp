* Behavioural start-up run in the startup testbench's file format
* Each channel's DC follows a first-order lag of 1.04 us towards vcm while pd is low, and the tone
* passes at 15.85 V/V with no lag, so only the DC settles after each release.

.param vdd=1.2 vbus=0.3 gain=15.85 tone=3m

.subckt channel bus pd out vcm
bdrive drive 0 v = v(vcm) * (1 - v(pd) / {vdd})
rlag drive lag 1.04k
clag lag 0 1n
bout out 0 v = v(lag) + (1 - v(pd) / {vdd}) * {gain} * (v(bus) - {vbus})
.ends

* pd low for the operating point and the ac analysis, the pulse for the transient
vpd pd 0 dc 0 pwl(0 {vdd} 0.9995u {vdd} 1.0005u 0 14.9995u 0 15.0005u {vdd} 15.9995u {vdd} 16.0005u 0)
vcm vcm 0 0.575

* bus noise of 6.3 nV/rtHz at 1 MHz, 100 nV/rtHz at the output, as levels held for 194 ns
vtone0 tone0 0 dc {vbus} ac 1 sin({vbus} {tone} 1meg 0 0 0)
vtone1 tone1 0 dc {vbus} ac 1 sin({vbus} {tone} 1meg 0 0 90)
vtone2 tone2 0 dc {vbus} ac 1 sin({vbus} {tone} 1meg 0 0 180)
vtone3 tone3 0 dc {vbus} ac 1 sin({vbus} {tone} 1meg 0 0 270)
vnoise0 bus0 tone0 dc 0 trrandom(2 194n 0 10.77u 0)
vnoise1 bus1 tone1 dc 0 trrandom(2 194n 0 10.77u 0)
vnoise2 bus2 tone2 dc 0 trrandom(2 194n 0 10.77u 0)
vnoise3 bus3 tone3 dc 0 trrandom(2 194n 0 10.77u 0)

x0 bus0 pd out0 vcm channel
x1 bus1 pd out1 vcm channel
x2 bus2 pd out2 vcm channel
x3 bus3 pd out3 vcm channel

.control
echo "pd_falls_us = 1 16" > startup_schedule.txt
echo "pd_rises_us = 15" >> startup_schedule.txt
echo "end_us = 30" >> startup_schedule.txt
echo "noise_step_ns = 194" >> startup_schedule.txt

tran 10n 30u 0 10n
wrdata startup_wave.txt v(pd) v(out0) v(out1) v(out2) v(out3)
wrdata startup_noise.txt v(bus0,tone0) v(bus1,tone1) v(bus2,tone2) v(bus3,tone3)

op
let vcm_v = v(vcm)
let tone_v = 3m
let dc_out0_v = v(out0)
let dc_out1_v = v(out1)
let dc_out2_v = v(out2)
let dc_out3_v = v(out3)
print vcm_v tone_v dc_out0_v dc_out1_v dc_out2_v dc_out3_v > startup_final.txt

ac dec 10 1k 100meg
let response0 = v(out0) / v(bus0)
let response1 = v(out1) / v(bus1)
let response2 = v(out2) / v(bus2)
let response3 = v(out3) / v(bus3)
let gain_out0 = mag(response0[30])
let gain_out1 = mag(response1[30])
let gain_out2 = mag(response2[30])
let gain_out3 = mag(response3[30])
print gain_out0 gain_out1 gain_out2 gain_out3 >> startup_final.txt
wrdata startup_sweep.txt response0 response1 response2 response3
.endc

.end
