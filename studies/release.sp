* Release of one readout amplifier after power-down, behavioural with ideal elements: single-pole OTA, ideal switches and sources

.param vcm=0.55 vbus=0.29 tone=3m phase=0
.param cin=10p cgp=1p c1=15p cgn=1p c2=1p rb=3.2Meg rf=2.2Meg
.param gm=1m gain=1e4 gbw=75Meg
.param rstp_on=1k rstn_on=30k settle_on=1e15
.param tpd=1u trstp=2.8u trstn=3.1u tsettle=4.6u rstp_ramp=1n rstn_ramp=1n settle_ramp=1n
.param step=0 tstep=2.81u
.param tstop=20u released=0
.csparam tstop={tstop}

* bus level, tone and a late step
vbus bus0 0 dc {vbus} ac {tone} sin({vbus} {tone} 1Meg 0 0 {phase})
vstep bus bus0 pwl(0 0 {tstep} 0 {tstep+100n} {step})
vvcm vcm 0 {vcm}

* input network
cin bus inp {cin}
cgp inp 0 {cgp}
rb inp vcm {rb} noisy=0

* feedback network
c1 inn 0 {c1}
cgn inn 0 {cgn}
c2 inn out {c2}
rf inn out {rf}

* OTA
gota vcm x inp inn {gm}
rota x vcm {gain/gm}
cota x vcm {gm/(6.2832*gbw)}
eout out 0 x 0 1

* Each reset switch is a conductance that falls exponentially from its on value after its release time.
* A ramp of 1 ns is an abrupt release, and a ramp of a few hundred ns is a soft release.
brstp inp vcm i = v(inp,vcm) * {(1-released)/rstp_on} * (time < {trstp} ? 1 : exp(-(time-{trstp})/{rstp_ramp}))
brstn inn out i = v(inn,out) * {(1-released)/rstn_on} * (time < {trstn} ? 1 : exp(-(time-{trstn})/{rstn_ramp}))

* settle switch across C2, a third release step that is absent unless settle_on is lowered
bsettle inn out i = v(inn,out) * {(1-released)/settle_on} * (time < {tsettle} ? 1 : exp(-(time-{tsettle})/{settle_ramp}))

.control
set noaskquit
set wr_singlescale
set wr_vecnames

tran 5n $&tstop 0 5n
wrdata release.dat v(out) v(inp) v(inn)

* settled state, both resets off
alterparam released=1
reset
op
echo "out_dc_v = $&v(out)"
ac lin 1 1Meg 1Meg
let out_ac = mag(v(out))
echo "out_ac_v = $&out_ac"

* Rf alone, because Rb is noiseless in this deck
noise v(out) vbus lin 2 1Meg 1.001Meg
let rf_noise = noise1.inoise_spectrum[0] * 1e9
echo "rf_noise_27c_nv = $&rf_noise"
option temp=125
noise v(out) vbus lin 2 1Meg 1.001Meg
let rf_noise = noise3.inoise_spectrum[0] * 1e9
echo "rf_noise_125c_nv = $&rf_noise"
quit
.endc

.end
