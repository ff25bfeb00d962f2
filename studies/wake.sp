* Wake one-shot after power-down pulses of several widths, behavioural with ideal elements: ideal comparators, RC delays and switches

.param vdd=1.2 rp=260k rn=303k cdelay=10p clear_on=1k

* a full power-down, then pulses of 1 us, 0.3 us, 0.1 us and 30 ns
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.005u 0
+ 10u 0 10.005u {vdd} 11u {vdd} 11.005u 0
+ 20u 0 20.005u {vdd} 20.3u {vdd} 20.305u 0
+ 30u 0 30.005u {vdd} 30.1u {vdd} 30.105u 0
+ 40u 0 40.005u {vdd} 40.03u {vdd} 40.035u 0)
vsupply supply 0 {vdd}

* delay nodes
rp pd delayp {rp}
cp delayp 0 {cdelay}
rn pd delayn {rn}
cn delayn 0 {cdelay}

* pd high sets both delay nodes at once
sclearp supply delayp pd 0 clear
sclearn supply delayn pd 0 clear
.model clear sw vt={vdd/2} vh=0.05 ron={clear_on} roff=1e12

* each reset is asserted while pd is high and until its delay node falls through mid-supply
brstp rstp 0 v = {vdd} * max(u(v(pd)-{vdd/2}), u(v(delayp)-{vdd/2}))
brstn rstn 0 v = {vdd} * max(u(v(pd)-{vdd/2}), u(v(delayn)-{vdd/2}))

.control
set noaskquit
tran 5n 50u 0 5n

let k = 1
while k <= 5
  meas tran rstp_us trig v(pd) val=0.6 fall=$&k targ v(rstp) val=0.6 fall=$&k
  meas tran rstn_us trig v(pd) val=0.6 fall=$&k targ v(rstn) val=0.6 fall=$&k
  let rstp_us = rstp_us * 1e6
  let rstn_us = rstn_us * 1e6
  echo "rstp_us_$&k = $&rstp_us"
  echo "rstn_us_$&k = $&rstn_us"
  if k > 1
    let j = k - 1
    meas tran pulse_us trig v(pd) val=0.6 rise=$&j targ v(pd) val=0.6 fall=$&k
    let pulse_us = pulse_us * 1e6
    echo "pulse_us_$&k = $&pulse_us"
  end
  let k = k + 1
end
quit
.endc

.end
