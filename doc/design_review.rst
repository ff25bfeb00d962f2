Design review findings
======================

The readout plan went through two reviews. The first, the design review of the readout plan, gave eleven findings. The second, an issue filed against the plan, gave three cases about the release from power-down, numbered here as second review cases 1 to 3. The table keeps each of them with its failing case, its severity, the fix that the design carries or the reason for none, and the test or run that covers it. Where that test belongs to a part that is not built yet, the row says so and gives the key that stands for it in the pending list.

The figures for second review cases 1 to 3 come from two behavioural studies, both run by ``python3 studies/run.py``. The release study uses the deck ``studies/release.sp`` and the wake study the deck ``studies/wake.sp``. Both are described in the row readout description, under the amplifier feedback network, the wake and the start-up testbench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - When the wake lets go of the feedback network, a sample of the 1 MHz tone on the bus is held on a capacitor. If the gates are released at full gain, the sample reaches the output about 17 times larger and decays with Rf C2, so a 2 mV tone released at its peak still leaves about 11 mV at 5 us, twice the 5.5 mV limit.
     - serious
     - Releasing rstp 0.3 us before rstn, as first planned, does not remove the error, because the fall of rstn samples the tone again (second review case 1). The fix is the scaled feedback network with Rf C2 at most 0.9 us at every corner.
     - The release study, 6.73 us with the first network and 4.06 us with the scaled one. The start-up testbench at four tone phases is not built yet (``readout:spec:startup``).
   * - 2
     - Pulling the pair drains to a rail in power-down would put the whole supply across the input pair and its tail. The tail alone then leaks several uA at ff_hot on 1.32 V, above the 1 uA limit per amplifier.
     - serious
     - Each amplifier has a PMOS header from vdda that is off in power-down, and internal nodes are pulled only on the far side of it.
     - The supply testbench at ff_hot (supply_pd row), which also prints idd_block_pd_ua. Not built yet (``readout:spec:supply_pd``).
   * - 3
     - The plain rj = n kT/(q I) leaves out the knee current that ngspice applies. It gives 698 Ohm at 27 C where the testbench diode shows 955 Ohm (2.7 dB), so every prediction that uses rj misses the 1 dB rule. A KF fitted with the plain value also makes the testbench diode noisier (11.2 nV/rtHz), which flatters the chain ratio.
     - serious
     - dinar.detector computes rj with the knee term (742, 955 and 1212 Ohm at -40, 27 and 125 C) and fits KF to a .noise run of the diode. The plain value is kept only for the comparison with the papers.
     - ``tests/test_detector.py`` holds dinar.detector's bus level, rj and noise against ngspice .op, .ac and .noise at -40, 27 and 125 C and at 10, 50 and 150 uA within 1e-4, and rj at 27 C against a hand calculation (954.9 Ohm). It gives 10.40 nV/rtHz at 125 C, where the plan has 10.2.
   * - 4
     - Gray addressing alone does not keep two select lines apart, because the one changing bit drops the old line and raises the new one from the same edge. Every step then counts as an overlap, at least 18 against a limit of 0. A plain gap between the lines lifts the bus by up to 0.25 V, because no diode takes the row current during the gap.
     - serious
     - Every address or sp edge blanks all column and AM-I enables for about two edge times, and the row current is steered into a dump branch during the blanking. Both sp edges are part of the scan.
     - The gray testbench (select_overlap row), which also prints bus_lift_mv. Not built yet (``readout:spec:select_overlap``).
   * - 5
     - The planted pd_release_open fault can pass or crash the run. A settling time judged against the run's own end calls a dead amplifier settled, and a net left with only gates on it has no operating point.
     - serious
     - t_settle_us prints the run length when the final state is not a working amplifier (amplitude outside the gain row or DC outside the output range), and the testbenches set a large rshunt. The final DC is taken from an operating point (second review case 2).
     - The fault run and a unit test of the start-up measurement on a dead waveform. Neither is built yet (``dinar:faults:pd_release_open``, ``dinar:startup_measurement``).
   * - 6
     - Shorting Rx may not break the chain ratio. Start-up caps Cfilt near 30 pF, where Rx and Cfilt cut the mirror noise only 1.5 times, so the short moves the ratio at ss_cold from about 1.19 to 1.24, under the 1.3 limit.
     - serious for the fault, not for the design
     - None to the design, because the design is not weakened to catch a fault. dinar predicts the patched figure at every corner, and a fault that is not caught stays an entry and a listed miss with both figures.
     - The fault run and the prediction table. The planted fault is not built yet (``dinar:faults:rx_shorted``).
   * - 7
     - A pair cut to a quarter of its width at the same current moves toward strong inversion, so gm falls only to about 0.7 times. The noise at ss_hot (4.0 to 4.9 nV/rtHz) may then stay under 5.0 unless flicker noise dominates.
     - major
     - None to the design, for the reason given for finding 6, with the same prediction and listing.
     - dinar predicts 5.12 nV/rtHz at ss_hot and ff_hot with the pair cut to a quarter, against the 5.0 limit and 3.95 and 4.08 nV/rtHz clean, and the channel study gives 5.15 and 5.13 nV/rtHz (row readout description, Planted fault input_pair_quarter). The fault is caught by about 2.5%. The fault run itself is not built yet (``dinar:faults:input_pair_quarter``).
   * - 8
     - During reset the negative gate is tied to the output, so the feedback factor is 1 while the OTA is compensated for about 1/17. With a 500 Ohm switch the phase margin is about 7 degrees, the wake can ring, and the release holds the ringing on C1 and C2.
     - major
     - The rstn switch is resistive and puts a pole near 0.3 MHz in the follower's feedback. That is 30 kOhm with the first network and about 12 kOhm with the scaled one.
     - dinar predicts 70 to 83 degrees in operation and 62 to 72 degrees during reset with the 12 kOhm path, and the channel study measures 69 to 84 and 61 to 72 degrees (row readout description, Sizing). The ac testbench that prints pm_deg and pm_rst_deg at every corner, held at 45 degrees by the project's own rows, is not built yet (``dinar:phase_margin``).
   * - 9
     - A vcm line fed from a 10 uA branch cannot charge the four Cin (about 10 pC) within rstp, so a vcm error is held at the release as well.
     - major
     - vcm is buffered.
     - The start-up testbench prints vcm_err_mv at the fall of rstp. Not built yet (``readout:spec:startup``).
   * - 10
     - The Rx and Cfilt branch shunts the diode above the Cfilt corner and costs 1.4 to 1.9 dB of the response from the detector to the output. An amplifier of 3 MHz then gives only about 2.2 MHz from the detector.
     - minor
     - The bandwidth budget counts the shunt, and the amplifier alone must reach 3.0 MHz at ss_hot.
     - The ac testbench (bandwidth and bandwidth_serial rows). Not built yet (``readout:spec:bandwidth``, ``readout:spec:bandwidth_serial``).
   * - 11
     - There was no time budget for CI, which must end within 60 minutes with five corners, 30 Monte Carlo samples and three faults.
     - minor
     - A budget per stage, and .ci/run prints the time of each stage.
     - Every CI run, which prints the time of each stage. The first runs take under a minute, because only the input pair is built.
   * - second review 1
     - With rstp already low, the follower makes the negative gate track the tone, and the fall of rstn holds that instant's value on C1. At full gain the sample appears about 16 times larger (about 40 mV for a 3 mV tone) and decays with Rf C2, so start-up takes 6.2 to 7.3 us against 5 us.
     - serious
     - The case is right. The release study gives 6.73 us for the first network, and 6.81 and 6.91 us when the gates are released together or in reverse order. The fix is the scaled network (C1 about 39 pF, C2 about 2.5 pF, Rf C2 at most 0.9 us at every corner, rstn about 12 kOhm), which settles in 4.06 us, or 4.28 us with the wake 0.2 us late, with Rf noise of 1.02 nV/rtHz at 125 C. The suggested fix, Rf alone cut to 0.9 MOhm, settles as fast but raises that noise to 1.61 nV/rtHz.
     - The release study. The start-up testbench is not built yet (``readout:spec:startup``).
   * - second review 2
     - The start-up testbench took the output at 15 us as the final DC, while an error left on Cin decays with Rb Cin (about 35 us). A bus that still moves 28 mV after rstp falls would then pass with a true error of over 4% at 5 us.
     - serious
     - The case is right about the measurement, and the size of the miss depends on the network. In the first network Rf (C1 + Cg- + C2) nearly matches Rb (Cin + Cg+), so the error on Cin reaches the output at less than a tenth of its size, and the output settles against the operating point in 5.71 us. In the scaled network it reaches the output at about 0.6 times its size, and the run judged against its value at 15 us reports 4.10 us while the output needs 36.6 us. The final DC is now the output of an operating point with pd low, in the same mode and corner.
     - The release study with a late bus step. The start-up testbench and the unit test of its measurement are not built yet (``readout:spec:startup``, ``dinar:startup_measurement``).
   * - second review 3
     - A plain RC one-shot charges its delay node through the resistor that sets the delay. After a pd pulse of 1 us the node stays below threshold, so the block is released without a reset. A testbench that starts from a full power-down never sees this.
     - serious
     - The case is right for a plain RC delay. The wake study gives no reset pulse at all after pd pulses from 1 us down to 30 ns. With a switch that sets the delay nodes while pd is high (time constant at most 10 ns), and a pulse of at least 0.1 us on the same switches for every sp edge, rstp and rstn keep their full 1.80 and 2.10 us after pulses down to 0.1 us, and 1.68 and 1.96 us after 30 ns. The start-up testbench adds a release after a pd pulse of 1 us from the running block.
     - The wake study. The wake and the start-up testbench are not built yet (``readout:spec:startup``).
