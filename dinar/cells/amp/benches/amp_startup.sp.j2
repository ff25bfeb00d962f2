amp_startup: release of four amplifiers from power-down, with the bias cell and the wake
{% import "amp/bench.j2" as bench with context %}
{% set design = sizes.design %}
{% set cload = "%g" | format(design.cload_pf * 1e-12) %}
{% set tone_v = 3e-3 %}
{% set tone_hz = 1e6 %}
{# pd's corners in us: high until 1 us and again from 15 us to 16 us, with 10 ns edges #}
{% set pd_corners_us = [1.0, 1.01, 15.0, 15.01, 16.0, 16.01] %}
{% set stop_us = 30.0 %}
{# A wake that has not dropped rstp 4 us after pd's first fall gets no further run #}
{% set halt_us = pd_corners_us[0] + 4.0 %}
{# The bus noise is a random level held for noise_step, drawn from the run's seed (trrandom),
   so that a run repeats: trnoise draws anew in every run, and its figure moved by a window
   between runs. Held levels have the density 2 sigma^2 step sinc^2(f step), and sigma is set so
   that it meets the budget at the 1 MHz of the tone, where the amplitude fits look; towards DC,
   where the DC fits look, it is 6.5% denser. Each change of level costs the run a few steps:
   with a step of 97 ns they made over half of the extracted run's points at tt, and with 10 ns
   the run took nearly three times as long. The step is kept at least 5 ns off pd's corners,
   which a test holds, because a noise breakpoint on a corner of pd stopped runs at tt and
   ss_cold on a too small step at 1 us. #}
{% set noise_step = 194e-9 %}
{% set noise_x = 3.141592653589793 * tone_hz * noise_step %}
{% set noise_sigma = sizes.budgets.noise_nv * 1e-9 / (2 * noise_step) ** 0.5 * noise_x / (noise_x | sin) %}
{# The fits read the waveform by cubic interpolation, which allows points up to 40 ns apart #}
{% set largest_step = 40e-9 %}
{# The sweep for the noise's transfer spans the Rb Cin corner near 4.5 kHz, the held noise's
   band and the amplifier's, and it passes through the tone's frequency for the final gain #}
{% set sweep_points, decades_below, decades_above = 10, 3, 2 %}
{% set sweep = {"points": sweep_points, "start": tone_hz / 10 ** decades_below, "stop": tone_hz * 10 ** decades_above} %}
{% set tone_index = sweep_points * decades_below %}

* Trapezoidal integration stopped on a too small step at the fall of pd at ss_cold. With gear and
* the default abstol of 1 pA, runs at tt and ss_cold, on the schematic and on the extracted cells,
* still stopped there, and 100 pA ran them through. On the schematic at tt with no bus noise, it
* moved the fitted DC by at most 0.04 mV and the amplitude by under 0.001%.
.option rshunt=1e12 method=gear abstol=1e-10
* the ac analysis at the end keeps its operating point as a plot of its own, so that one
* operating point serves both the final DC and the final gain
.option keepopinfo

* supplies and control
* pd is high until 1 us and again from 15 us to 16 us; its dc value is the settled state
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
{% set c = pd_corners_us %}
vpd pd 0 dc 0 pwl(0 {vdd} {{ c[0] }}u {vdd} {{ c[1] }}u 0 {{ c[2] }}u 0 {{ c[3] }}u {vdd} {{ c[4] }}u {vdd} {{ c[5] }}u 0)
vsp sp 0 dc {vdd}
iref 0 iref dc {{ "%g" | format(design.iref_ua * 1e-6) }}

xbias iref pd bias vcm rowbias sink vdd 0 bias
xwake pd sp sink rowbias rstp rstn vdd 0 wake

* The bus noise has the density of the amplifier's noise budget, a little above what the noise
* testbench measures at its worst corner: Gaussian levels held for the step, of
* sigma = density / sqrt(2 step) / sinc(1 MHz step). The deck records the levels, and the
* measurement takes their settled response off each output before it fits the windows.
{% for channel in range(4) %}

* channel {{ channel }}, tone at {{ 90 * channel }} degrees
bbus{{ channel }} level{{ channel }} 0 v={{ bench.by_temperature("bus_v") }}
vtone{{ channel }} tone{{ channel }} level{{ channel }} dc 0 ac 1 sin(0 {{ "%g" | format(tone_v) }} {{ "%g" | format(tone_hz) }} 0 0 {{ 90 * channel }})
vnoise{{ channel }} bus{{ channel }} tone{{ channel }} dc 0 trrandom(2 {{ "%g" | format(noise_step) }} 0 {{ "%g" | format(noise_sigma) }} 0)
xamp{{ channel }} bus{{ channel }} out{{ channel }} vcm bias pd rstp rstn vdda vdd 0 amp
cload{{ channel }} out{{ channel }} 0 {{ cload }}
{% endfor %}

.control
set num_threads=1

* the schedule, written first so that a cut run still has it
{% set c = pd_corners_us %}
echo "pd_falls_us = {{ '%g' | format((c[0] + c[1]) / 2) }} {{ '%g' | format((c[4] + c[5]) / 2) }}" > startup_schedule.txt
echo "pd_rises_us = {{ '%g' | format((c[2] + c[3]) / 2) }}" >> startup_schedule.txt
echo "end_us = {{ '%g' | format(stop_us) }}" >> startup_schedule.txt
echo "noise_step_ns = {{ '%g' | format(noise_step * 1e9) }}" >> startup_schedule.txt

* The transient halts at {{ '%g' | format(halt_us) }} us and goes on only if rstp has fallen by then. A wake
* that gives no pulse, as under the planted fault pd_release_open, would otherwise cost the whole
* 30 us at every corner, and its releases are judged unsettled either way.
stop when time > {{ '%g' | format(halt_us) }}u
tran 10n {{ '%g' | format(stop_us) }}u 0 {{ "%g" | format(largest_step) }}
let half = v(vdd)[0] / 2
let rstp_fall = 0
meas tran rstp_fall when v(rstp)=$&half fall=1
if rstp_fall > 0
  delete all
  resume
else
  let stopped_us = time[length(time) - 1] * 1e6
  echo "stopped_us = $&stopped_us" >> startup_schedule.txt
end
wrdata startup_wave.txt v(pd) v(out0) v(out1) v(out2) v(out3)
wrdata startup_noise.txt{% for channel in range(4) %} v(bus{{ channel }},tone{{ channel }}){% endfor %}


* Levels at the first fall of rstp. A run in which rstp never falls prints none of them, and it
* ends here, because its outputs are judged from the schedule alone.
if rstp_fall > 0
  meas tran vcm_release find v(vcm) at=$&rstp_fall
  meas tran bus_release find v(bus0) at=$&rstp_fall
  meas tran p_release find v(xamp0.p) at=$&rstp_fall
  let before = rstp_fall - 20n
  let after = rstp_fall + 100n
  meas tran p_before find v(xamp0.p) at=$&before
  meas tran p_after find v(xamp0.p) at=$&after
  let t_rstp_us = (rstp_fall - 1u) * 1e6
  let step_mv = (p_after - p_before) * 1e3
  echo "t_rstp_us = $&t_rstp_us"
  echo "step_mv = $&step_mv"
  * kept as text, because the analyses below start plots of their own
  set vcm_release = "$&vcm_release"
  set cin_release = "$&bus_release - $&p_release"

  * Settled state with pd low: the sweep gives the noise's transfer to each output and the gain
  * at 1 MHz, and the operating point that it solves first, kept as the plot op1, gives the DC.
  * The noise source sits in series with the tone's, so both see the same transfer.
  ac dec {{ sweep.points }} {{ "%g" | format(sweep.start) }} {{ "%g" | format(sweep.stop) }}
{% for channel in range(4) %}
  let response{{ channel }} = v(out{{ channel }}) / v(bus{{ channel }})
  let gain_out{{ channel }} = mag(response{{ channel }}[{{ tone_index }}])
{% endfor %}
  wrdata startup_sweep.txt{% for channel in range(4) %} response{{ channel }}{% endfor %}

  print {% for channel in range(4) %}gain_out{{ channel }} {% endfor %}> startup_final.txt
  setplot op1
  let vcm_v = v(vcm)
  let tone_v = {{ "%g" | format(tone_v) }}
{% for channel in range(4) %}
  let dc_out{{ channel }}_v = v(out{{ channel }})
{% endfor %}
  print vcm_v tone_v {% for channel in range(4) %}dc_out{{ channel }}_v {% endfor %}>> startup_final.txt
  let vcm_err_mv = ($vcm_release - vcm_v) * 1e3
  let cin_err_mv = ($cin_release - (v(level0) - v(xamp0.p))) * 1e3
  echo "vcm_err_mv = $&vcm_err_mv"
  echo "cin_err_mv = $&cin_err_mv"
else
  echo "rstp never falls"
end
.endc

.end
