Design review findings
======================

The readout plan went through four reviews. The first, the design review of the readout plan, gave eleven findings. The second, an issue filed against the plan, gave three cases about the release from power-down, numbered here as second review cases 1 to 3. The third, the review of the revised plan in the same design review, gave eight findings, numbered 12 to 19 there and here. The fourth, the review after the amplifier was signed off, gave fifteen findings, numbered 20 to 34. The table keeps each of them with its failing case, its severity, the fix that the design carries or the reason for none, and the test or run that covers it. Where that test belongs to a part that is not built yet, the row says so and gives the key that stands for it in the pending list.

The figures for second review cases 1 to 3 come from two behavioural studies, both run by ``python3 studies/run.py``. The release study uses the deck ``studies/release.sp`` and the wake study the deck ``studies/wake.sp``. Both are described in the row readout description, under the amplifier feedback network, the wake and the start-up testbench.

The measured figures of the amplifier come from the signoff run signoff/readout.toml at commit ffa180f, on the extracted layout of amp, and its sizes and the reset gates' on-resistances from ``dinar size`` at the same commit. The noise by group of devices comes from ``signoff sim signoff/readout.toml amp_noise --schematic`` at commit 4a8d0cc, because the extracted run cannot split it. The row readout description gives them in full, under Amplifier and Amplifier testbenches.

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
     - Each amplifier has a PMOS header from vdda that is off in power-down, and internal nodes are pulled only on the far side of it. In the amplifier as built, only the output is pulled, by an NMOS to vss.
     - The amp_supply testbench at every corner (amp_supply_pd row, see finding 13). The readout's supply testbench, which also prints idd_block_pd_ua, is not built yet (``readout:spec:supply_pd``).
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
     - The planted fault pd_release_open, a [[fault]] entry that must fail spec:amp_startup, and the unit tests of the start-up measurement on a dead amplifier (``tests/test_startup.py``). Under the fault rstp never falls, the deck prints no figure taken at its fall, and every output prints its release's length, 14 us, against 4.5 us without the fault (schematic run at tt, row readout description, Planted fault pd_release_open).
   * - 6
     - Shorting Rx may not break the chain ratio. Start-up caps Cfilt near 30 pF, where Rx and Cfilt cut the mirror noise only 1.5 times, so the short moves the ratio at ss_cold from about 1.19 to 1.24, under the 1.3 limit.
     - serious for the fault, not for the design
     - None to the design, because the design is not weakened to catch a fault. dinar predicts the patched figure at every corner, and a fault that is not caught stays an entry and a listed miss with both figures.
     - The fault run and the prediction table. The planted fault is not built yet (``dinar:faults:rx_shorted``).
   * - 7
     - A pair cut to a quarter of its width at the same current moves toward strong inversion, so gm falls only to about 0.7 times. The noise at ss_hot (4.0 to 4.9 nV/rtHz) may then stay under 5.0 unless flicker noise dominates.
     - major
     - None to the design, for the reason given for finding 6, with the same prediction and listing.
     - dinar predicts 5.12 nV/rtHz at ss_hot and ff_hot with the pair cut to a quarter, against the 5.0 limit and 3.95 and 4.08 nV/rtHz clean, and the channel study gives 5.15 and 5.13 nV/rtHz (row readout description, Planted fault input_pair_quarter), so the predictions catch the fault by about 2.5%. The fault run of the signoff run at commit ffa180f fails spec:amp_noise on the extracted amp with 5.21 nV/rtHz at ss_hot and 5.19 nV/rtHz at ff_hot, the two corners outside the limit.
   * - 8
     - During reset the negative gate is tied to the output, so the feedback factor is 1 while the OTA is compensated for about 1/17. With a 500 Ohm switch the phase margin is about 7 degrees, the wake can ring, and the release holds the ringing on C1 and C2.
     - major
     - The rstn switch is resistive and puts a pole near 0.3 MHz in the follower's feedback. That is 30 kOhm with the first network. With the scaled one it is a 12 kOhm rppd in series with the rstn transmission gate (finding 12).
     - The amp_pm and amp_pm_rst rows of the amp_loop testbench, by double injection at the pair's gates on n inside the extracted amp, give 70.4 to 84.4 degrees in operation and 61.3 to 71.2 degrees with rstn high, against 45 degrees at every corner (signoff run at commit ffa180f). dinar predicts 70 to 83 and 62 to 72 degrees, and the channel study measures 69 to 84 and 61 to 72 degrees (row readout description, Sizing).
   * - 9
     - A vcm line fed from a 10 uA branch cannot charge the four Cin (about 10 pC) within rstp, so a vcm error is held at the release as well.
     - major
     - vcm is buffered. In the bias cell a 160/0.5 um source follower at about 40 uA drives the vcm line of the four amplifiers.
     - The bias cell's testbench (bias_op) with four amplifiers on its lines gives vcm and the bias line settled within 0.54 to 0.92 us of pd falling over the corners, against the 1.0 us budget (stretch row bias_settle, signoff run at commit 14c5048). The amplifiers' start-up testbench prints vcm_err_mv at the fall of rstp: -0.06 to 1.44 mV over the corners in ``signoff sim signoff/readout.toml amp_startup`` at commit 996b0c2, on the extracted cells. The readout's start-up testbench is not built yet (``readout:spec:startup``).
   * - 10
     - The Rx and Cfilt branch shunts the diode above the Cfilt corner and costs 1.4 to 1.9 dB of the response from the detector to the output. An amplifier of 3 MHz then gives only about 2.2 MHz from the detector.
     - minor
     - The bandwidth budget counts the shunt, and the amplifier alone must reach 3.0 MHz at ss_hot.
     - The amp_bandwidth_budget stretch row of the amp_ac testbench gives 10.27 MHz at ss_hot from the detector through rj, the pixel switch and the bus ladder, without the Rx and Cfilt shunt (signoff run at commit ffa180f, extracted amp). The readout's ac testbench with the row bias in place (bandwidth and bandwidth_serial rows) is not built yet (``readout:spec:bandwidth``, ``readout:spec:bandwidth_serial``).
   * - 11
     - There was no time budget for CI, which must end within 60 minutes with five corners, 30 Monte Carlo samples and three faults.
     - minor
     - A budget per stage, and .ci/run prints the time of each stage.
     - Every CI run, which prints the time of each stage (see finding 16).
   * - second review 1
     - With rstp already low, the follower makes the negative gate track the tone, and the fall of rstn holds that instant's value on C1. At full gain the sample appears about 16 times larger (about 40 mV for a 3 mV tone) and decays with Rf C2, so start-up takes 6.2 to 7.3 us against 5 us.
     - serious
     - The case is right. The release study gives 6.73 us for the first network, and 6.81 and 6.91 us when the gates are released together or in reverse order. The fix is the scaled network (C1 about 39 pF, C2 about 2.5 pF, Rf C2 at most 0.9 us at every corner, rstn about 12 kOhm), which settles in 4.06 us, or 4.28 us with the wake 0.2 us late, with Rf noise of 1.02 nV/rtHz at 125 C. The suggested fix, Rf alone cut to 0.9 MOhm, settles as fast but raises that noise to 1.61 nV/rtHz.
     - The release study, and the amplifiers' start-up testbench (row amp_startup), which gives 4.5 to 5.0 us over the corners in ``signoff sim signoff/readout.toml amp_startup`` at commit 996b0c2, on the extracted cells. The readout's start-up testbench is not built yet (``readout:spec:startup``).
   * - second review 2
     - The start-up testbench took the output at 15 us as the final DC, while an error left on Cin decays with Rb Cin (about 35 us). A bus that still moves 28 mV after rstp falls would then pass with a true error of over 4% at 5 us.
     - serious
     - The case is right about the measurement, and the size of the miss depends on the network. In the first network Rf (C1 + Cg- + C2) nearly matches Rb (Cin + Cg+), so the error on Cin reaches the output at less than a tenth of its size, and the output settles against the operating point in 5.71 us. In the scaled network it reaches the output at about 0.6 times its size, and the run judged against its value at 15 us reports 4.10 us while the output needs 36.6 us. The final DC is now the output of an operating point with pd low, in the same mode and corner.
     - The release study with a late bus step. The start-up measurement takes the final DC from an operating point and the final amplitude from an ac analysis at it, and its unit tests hold both (``tests/test_startup.py``). The readout's start-up testbench is not built yet (``readout:spec:startup``).
   * - second review 3
     - A plain RC one-shot charges its delay node through the resistor that sets the delay. After a pd pulse of 1 us the node stays below threshold, so the block is released without a reset. A testbench that starts from a full power-down never sees this.
     - serious
     - The case is right for a plain RC delay. The wake study gives no reset pulse at all after pd pulses from 1 us down to 30 ns. With a switch that sets the delay nodes while pd is high (time constant at most 10 ns), and a pulse of at least 0.1 us on the same switches for every sp edge, rstp and rstn keep their full 1.80 and 2.10 us after pulses down to 0.1 us, and 1.68 and 1.96 us after 30 ns. The start-up testbench adds a release after a pd pulse of 1 us from the running block.
     - The wake study, and the wake's own testbench (wake_pulse), which releases the drawn wake after a full power-down and after pd pulses of 1 us and 30 ns at every corner. In ``signoff sim signoff/readout.toml wake_pulse`` at commit 3aa421c rstp falls after the 30 ns pulse at 0.991 to 1.000 times its fall after a full power-down (row wake_short, 0.9 to 1.1). The amplifiers' start-up testbench releases them again after a 1 us pulse, and that second release takes 4.5 to 4.75 us over the corners in ``signoff sim signoff/readout.toml amp_startup`` at commit 996b0c2, on the extracted cells.
   * - 12
     - An NMOS rstp switch driven from vdd has almost no gate drive at vcm. With vcm at 0.60 to 0.64 V at ss_cold, a 1/0.13 um switch is 2.9 to 16 MOhm against 6.3 kOhm at tt. Sized for tt, it leaves about 0.26 V on Cin and the output about 150 mV off at 5 us. Sized for ss_cold, its release injects 9 to 12 mV onto the positive gate. A bare rstn switch spreads from 4.7 kOhm at ff_cold to 70 to 165 kOhm at ss_cold.
     - serious
     - Both resets are transmission gates with equal NMOS and PMOS widths, each PMOS in its own well at the gate's level. dinar takes each gate as the narrowest whose on-resistance at vcm stays under its limit at every corner, which ss_cold decides. The rstp gate (15/0.13 um) has 2757 Ohm at ss_cold against its limit of 3000 Ohm. The rstn path is a 12 kOhm rppd in series with a gate (85/0.13 um) of 487 Ohm at ss_cold, under its limit of 500 Ohm.
     - The amp netlist carries both gates and the amp layout draws them, right of Cin. The amp_pm_rst row of the amp_loop testbench runs the reset loop through the extracted rstn gate and the 12 kOhm rppd at every corner (finding 14). The gates are sized with vcm at 0.575 V, while the bias cell gives 0.434 to 0.587 V over the corners (``dinar:vcm``). The start-up testbench prints the residual on Cin at the fall of rstp, -3.40 to -0.42 mV, and the step that the gate's release puts on the positive gate, -1.61 to 1.49 mV, over the corners in ``signoff sim signoff/readout.toml amp_startup`` at commit 996b0c2, on the extracted cells.
   * - 13
     - The header cannot both drop under 10 mV at 1 mA and leak under 1 uA. A 100/0.5 um PMOS leaks 0.12 uA at ff_hot but drops 112 mV at 0.95 mA at ss_hot. A 100/0.13 um one drops 29 mV but leaks 1.21 uA, and a 10 mV drop at the best length needs about 1030 um, which leaks 1.27 uA.
     - serious
     - The header is 250/0.5 um with its gate on pd, for at most 0.5 uA at ff_hot. Its drop at ss_hot, up to 45 mV, is carried in the pair and load headroom, and the stretch row amp_header_drop holds it there.
     - ``tests/test_amp_cell.py`` checks that only the header, with its gate on pd, touches vdda in the rendered netlist. The amp_supply testbench at every corner (signoff run at commit ffa180f, extracted amp). The amp_supply_pd row gives idd_pd_ua from 0.0000043 uA at ss_cold to 0.31 uA at ff_hot, against the 1 uA limit. The amp_header_drop stretch row gives 18.8 to 37.0 mV, the most at ss_hot. The readout's supply_pd row waits for the readout (``readout:spec:supply_pd``).
   * - 14
     - The 12 kOhm rstn path with C2 of 2.5 pF puts a zero at 5.3 MHz, close to the reset loop's crossover. A two-pole model gives 42 degrees during reset with a second pole at 40 MHz, and 26 degrees at ff_cold if the switch falls to 4.7 kOhm.
     - major, partly right
     - The reset resistance is a 12 kOhm rppd with the rstn gate in series under 500 Ohm (finding 12), so it does not follow the spread of a bare switch. dinar sizes Cc and Rz (1.0 pF and 1.0 kOhm) for 55 degrees at every corner, during reset as well as in operation.
     - The amp_pm_rst row of the amp_loop testbench, on the extracted amp, gives 61.3 degrees at ff_cold to 71.2 degrees at ss_hot, against 45 degrees (signoff run at commit ffa180f).
   * - 15
     - With trnoise, the 1% amplitude test stands only about three sigma above the scatter of its own two-cycle fits. In a Monte Carlo of the fit alone, 2.9% of releases with no settling error were judged unsettled, and one of 16 releases reported about 14 us in 38% of CI runs.
     - major
     - The readout architecture (Benches) takes the final amplitude from an ac analysis with pd low, as the final DC comes from an operating point, fits over four cycles, and tests the measurement on noise alone with no settling error. The row readout description (Start-up testbench) gives these rules as built.
     - The start-up measurement (``dinar/startup.py``) fits four cycles and takes the final amplitude from an ac analysis; its unit tests include noise alone with no settling error, judged settled from the first window, and the scatter of a fitted amplitude, 0.105% (``tests/test_startup.py``). The start-up testbench draws its bus noise from the run's seed (trrandom), so a run repeats its figure. The readout's startup row is not built yet (``readout:spec:startup``).
   * - 16
     - CI cannot end within 60 minutes on 2 cores. The stage budgets were written for 8 cores and hold about 200 core-minutes of ngspice, and the revision adds cell-level start-up runs and fault entries.
     - serious
     - The CI budget is counted in core-minutes, at most 100 for the whole run (readout architecture, Build and CI). One start-up run is to be timed before the run count is fixed, and the four tone phases are to run on the four channels of one transient.
     - .ci/run prints each stage's time, exit status and cores, and closes with the whole run's time and its core-minutes, counted as if every stage kept all cores busy. The run does not check the 100 core-minutes. One start-up run on the extracted cells takes 172 to 216 s on one core over the corners in ``signoff sim signoff/readout.toml amp_startup`` at commit 2eced3d, and the settings that bring it there are in the row readout description (Start-up testbench). In the signoff run at commit ffa180f on 8 cores, the spec check took 141 s, the faults check 40 s and DRC 11 s.
   * - 17
     - An RC delay spreads about 1.54 times between ff_cold and ss_hot, against the 1.33 times of a 1.5 to 2.0 us window, so rstp falls near 2.3 us at ss_hot and start-up nears 4.6 us.
     - minor
     - The start-up budget is 4.6 us (readout architecture, Budgets), and the wake's delays are kept as short as the settling of the bias lines allows.
     - The wake's own rows (wake_rstp, 1.5 to 2.3 us at every corner, and the stretch row wake_rstp_typical, at most 2.0 us at tt) in ``signoff sim signoff/readout.toml wake_pulse`` at commit 3aa421c. After a full power-down rstp falls 1.559 us after pd at ff_cold and 2.035 us at ss_hot, a spread of 1.31 times, with a skewed detector whose trip moves with the supply. Timed from an sp edge it falls as late as 2.218 us at ss_hot. The amplifiers' start-up row, with the drawn wake, gives 4.5 us at tt and both cold corners, 4.75 us at ff_hot and 5.0 us at ss_hot in ``signoff sim signoff/readout.toml amp_startup`` at commit 996b0c2, on the extracted cells, so the 4.6 us budget is missed at the two hot corners while the 5 us limit is met. The readout's startup row is not built yet (``readout:spec:startup``).
   * - 18
     - Rb is about 6 mm of rppd with 0.6 pF spread along it. At 1 MHz the spread capacitance makes it as noisy as a much smaller resistor, which the kit's model, with its capacitance lumped at the ends, does not show.
     - minor
     - Rb is netlisted as design.rb_segments rppd devices in series, eight of 0.5 by 787.42 um, and dinar's model spreads the capacitance over the same eight segments. The amp layout draws Rb beneath Cin as 40 bars of 157.48 um, five to a segment, and the extracted netlist holds them as 40 rppd devices in series, so the kit's model spreads the capacitance over 40 pieces there.
     - ``tests/test_amp_cell.py`` checks that the rendered netlist holds at least eight rppd devices in series from p to vcm. The amp_noise testbench at every corner, whose contributors on the schematic give Rb 0.87 nV/rtHz at ss_cold to 1.44 nV/rtHz at ff_hot (``signoff sim signoff/readout.toml amp_noise --schematic`` at commit 4a8d0cc). That is above the 0.8 nV/rtHz that the budget gives a lumped Rb. The extracted run does not split the noise by group, and its total stays within the 4.3 nV/rtHz budget (amp_noise_budget row, at most 4.17 nV/rtHz at ff_hot in the signoff run at commit ffa180f).
   * - 19
     - The chain-ratio budget used the diode's open-circuit noise, but the Rx and Cfilt branch passes only 0.92 of it to the bus at 1 MHz at ss_cold, so the ratio with the rest at 4.5 nV/rtHz is 1.26, not 1.23.
     - minor
     - The chain-ratio budget is 1.26 (readout architecture, Budgets).
     - Not built yet. The chain_noise rows need the readout's noise testbench, the row bias and the pixel (``readout:spec:chain_noise``, ``readout:spec:chain_noise_serial``).
   * - 20
     - The start-up figure was set by the measurement's window. A four-cycle window reported at its centre cannot pass before rstn falls plus 2 us, so with rstn near 2.4 us at ss_hot even a perfect amplifier reports 4.5 us. On the schematic at ss_hot the windows gave 4.75 us where the DC error of a noiseless run stays within 1% from 4.17 us, and on the extracted cells ss_hot sat at the 5.0 us limit.
     - serious
     - Two-cycle windows stepped by a quarter cycle, each with a constant, a slope, a sine and a cosine.
     - The start-up measurement's tests (``tests/test_startup.py``) hold a noiseless recorded release at ss_hot, made by ``tests/cases/startup/noiseless/record.py``: the windowed figure of every release and channel must be no earlier than the time after which every point stays within the 1% bounds of the settled waveform, and no more than 1 us later. The row amp_startup at five corners on the extracted cells (readout description, Start-up results).
   * - 21
     - The wake's delay spread 1.31 times over the corners (rstp 1.55 us at ff_cold, 2.02 us at ss_hot), mostly because its inverter detector trips lower when hot, so rstn fell near 2.4 us at ss_hot.
     - major
     - rstp is timed by a cascoded copy of iref that runs a cap_cmim down from vdd to an rppd tap at about 0.37 of vdd, with a comparator, so its delay is C (1 - k) vdd / I, which the kit's corners hold within 1%.
     - The wake_pulse testbench at five corners on the extracted wake and bias cell: rstp falls 1.526 to 1.731 us after pd or an sp edge, a spread of 1.134, against 1.558 to 2.218 us before. The project's row wake_rstp_late (at most 1.75 us) and the wake's other rows, and the start-up row at five corners (readout description, Wake and Start-up results).
   * - 22
     - The amplifier's start-up testbench drives ideal buses, so the row bias's own release is missing. In power-down the bus sits at vss and must rise 0.15 to 0.39 V through Rx into Cfilt, and a bus still moving when rstp falls leaves its error on Cin.
     - major
     - The row bias's settling is to end before rstp falls, and the readout's start-up testbench is to hold the row biases, the pixels and the diode models.
     - Not built yet (``dinar:cell:row_bias``, ``readout:spec:startup``).
   * - 23
     - Extraction with capacitance only holds no resistance of the supply rails. Four amplifiers draw about 3.4 mA, and at ss_hot the header takes 37 of its 45 mV, so about 2.4 Ohm of shared rail would use the rest of the pair's headroom.
     - major
     - The readout is to be extracted with resistance and its rails drawn for at most 5 mV of drop.
     - Not built yet (``dinar:cell:readout``).
   * - 24
     - The noise testbench had ideal references and no AM-I. AM-I's 0.9 nV/rtHz share would take the worst corner from 4.17 to about 4.27 nV/rtHz, and the bias cell's lines are shared by the four amplifiers, so their noise does not fall in serial mode.
     - major
     - The amplifier's testbenches take vcm and the tail bias from the real bias cell. AM-I and the readout's noise testbench, with dinar's serial drop that counts the shared parts apart, are still to come.
     - Partly built. ``amp_noise`` holds the bias cell, and ``dinar/cells/amp/noise_groups.py`` sums its devices as the group bias. AM-I and the readout's noise testbench are not built yet (``dinar:cell:amux_in``, ``readout:spec:noise``).
   * - 25
     - A spec with another detector went through ``dinar size`` with the row bias still at five times iref and no warning, ``dinar compare`` matched pending rows by figure and corner alone, and five bandwidth predictions missed the extracted amplifier by more than 1 dB.
     - serious
     - Every detector figure is to come from the spec, one spec through the whole make, listed misses that carry their figures, and predictions of the extracted cells.
     - Not built yet. The five bandwidth misses stand in the pending list (``dinar:compare:amp_ac.f3db_mhz:*``).
   * - 26
     - CI measured 82 core-minutes and 51 minutes of wall time on 2 cores with only the amplifier's testbenches, because the planted fault in the wake ran five 30 us transients in a row on one core.
     - serious
     - A faulted start-up run in which rstp has not fallen 4 us after pd ends there. The stand-ins amp_startup and amp_match are to give way to the readout's rows once those exist.
     - The faulted start-up run under pd_release_open stops at 5.004 us and prints 14 us for every output. At tt it took 25 s of ngspice against about 130 s for a full run (``signoff sim signoff/readout.toml amp_startup --corner tt`` on a copy with the patch, rebuilt by ``make layouts``). .ci/run prints each stage's time (readout description, Start-up results).
   * - 27
     - A fit of a constant, a sine and a cosine reads a DC still decaying with Rf C2 as amplitude, and on quarter-cycle steps it lines up with the tone on every second window. A test that only forbids early figures would not notice.
     - serious
     - Each fit carries a slope term, and the noiseless recorded release bounds the windowed figure from both sides.
     - The fits of ``dinar/startup.py`` carry a slope, and the noiseless recorded release in ``tests/test_startup.py`` holds the windowed figure between the sample-by-sample figure and 1 us after it.
   * - 28
     - A run that ends early and prints its own length prints about 3 us after pd and passes the 5 us row, so the planted fault in the wake and any wake that never releases would pass.
     - serious
     - An unsettled or dead release prints its scheduled length (14 us), never the time at which the run stopped.
     - ``tests/test_startup.py`` cuts a run 4 us after pd and holds that its figure, the scheduled 14 us, fails the row amp_startup as the sign-off configuration gives it. The faults check of the sign-off runs pd_release_open on the row at five corners.
   * - 29
     - With the whole chain's noise on the bus (about 10.6 nV/rtHz at ss_hot), a two-cycle fit of the tone scatters by 0.27 to 0.31%, and in a model of eight releases per corner 3.5 to 17.5% of corner runs reported a settled release late.
     - major
     - The settled response to the bench's own recorded noise, filtered by an ac sweep at the final operating point, is subtracted before the fits.
     - ``tests/test_startup.py`` holds noise alone at 10.6 nV/rtHz at the bus through a transfer with Rb Cin's high pass and a 10 MHz pole, judged settled from the first window. The subtraction takes the amplitude scatter there from 0.24% to under 0.001%. In the five start-up runs on the extracted cells, the late windows' amplitude scatter fell from 0.04 to 0.22% rms to 0.006 to 0.13% rms (readout description, Start-up testbench).
   * - 30
     - A plain mirror's copy of iref ran 13.3 uA at ff_cold and 10.8 uA at ss_cold, so an iref ramp into cap_cmim spread 1.23 times, and the four tails on a shared line slowed it by 0.15 to 0.18 us more.
     - major
     - The copy is cascoded, on a branch of the bias cell's own (port sink) that no tail loads, and the wake testbench prints its current at 1.08 and 1.32 V.
     - The wake_pulse testbench prints i_copy_low_ua and i_copy_high_ua at each corner: 9.98 to 10.10 uA, moving by 1.003 to 1.004 times between the supplies (readout description, Wake).
   * - 31
     - In serial mode the selected bus carries four Cin while rstp holds them at vcm, and with one row current it needs 1.55 us at ss_cold to settle within 1 mV, so it is still about 4 mV off when rstp falls.
     - major
     - The bus is to be helped during rstp in serial mode, and the start-up testbench's second release is to be in serial mode.
     - Not built yet (``dinar:cell:amux_in``, ``readout:spec:startup``).
   * - 32
     - The plan's own measured column of the CI budget added up to 102 of 100 core-minutes, and each fault entry rebuilds and extracts the readout with resistance before it runs.
     - major
     - The faulted start-up run ends at 4 us after pd, and a fault moves to the readout's row rather than gaining an entry.
     - The same faulted run as for finding 26. The readout's rows and its fault entries are not built yet (``readout:spec:startup``).
   * - 33
     - A listed miss re-checked to 0.1 dB fails on a one-window move of a settling time, and a prediction that reads wiring from the previous build differs between CI's clean build and a working tree.
     - minor
     - Figures read on a grid are to be re-checked to one step, and predictions are to read only committed inputs.
     - Not built yet. The listed misses stand under ``dinar:compare:`` in the pending list.
   * - 34
     - Extraction with capacitance only hides the wiring's resistance. With resistance the amplifier is 6 to 8% noisier (4.42 against 4.17 nV/rtHz at ff_hot) and 1.0 to 1.3 dB narrower, nearly all from a few wire pieces of 29 to 384 Ohm in vss and in p and n.
     - major
     - Small-signal and operating-point rows are to be judged on an extraction with resistance, and the low-noise path redrawn so that wiring adds at most 0.5 nV/rtHz.
     - Not built yet. The amplifier's rows are still judged on the extraction with capacitance only.
