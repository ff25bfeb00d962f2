# Deliberate bad input for the spec loader's tests: noise max 5.01 against the locked 5.0
kit: ihp-sg13g2

supply:
  vdd_v: 1.2
  vdda_v: 1.2

corners:
  - {name: tt, process: tt, vdd: 1.2, temp: 27}
  - {name: ss_cold, process: ss, vdd: 1.08, temp: -40, res: wcs, cap: wcs}
  - {name: ss_hot, process: ss, vdd: 1.08, temp: 125, res: wcs, cap: wcs}
  - {name: ff_cold, process: ff, vdd: 1.32, temp: -40, res: bcs, cap: bcs}
  - {name: ff_hot, process: ff, vdd: 1.32, temp: 125, res: bcs, cap: bcs}

rows:
  - {name: gain, figure: ac.gain_db, min: 22.5, max: 25.5, unit: dB}
  - {name: gain_serial, figure: ac.gain_serial_db, min: 22.5, max: 25.5, unit: dB}
  - {name: bandwidth, figure: ac.f3db_mhz, min: 2.0, unit: MHz}
  - {name: bandwidth_serial, figure: ac.f3db_serial_mhz, min: 2.0, unit: MHz}
  - {name: noise, figure: noise.vn_in_nv, max: 5.01, unit: nV/rtHz}
  - {name: noise_serial, figure: noise.vn_serial_nv, max: 5.0, unit: nV/rtHz}
  - {name: serial_drop, figure: noise.serial_drop_db, min: 5.02, max: 7.02, unit: dB}
  - {name: chain_noise, figure: noise.chain_ratio, max: 1.3, unit: ratio}
  - {name: chain_noise_serial, figure: noise.chain_ratio_serial, max: 1.3, unit: ratio}
  - {name: supply, figure: supply.idd_amp_ua, max: 1200.0, unit: uA}
  - {name: supply_pd, figure: supply.idd_pd_ua, max: 1.0, unit: uA}
  - {name: startup, figure: startup.t_settle_us, max: 5.0, unit: us}
  - {name: select_overlap, figure: gray.overlaps, max: 0, unit: count}
  - {name: noise_stretch, figure: noise.vn_in_nv, max: 3.5, unit: nV/rtHz, stretch: true}
  - {name: gain_match, figure: ac.gain_delta_db, max: 0.5, unit: dB, stretch: true, samples: 30, statistic: 3sigma}
  - {name: bias_match, figure: bias.ibias_ua, max: 0.02, unit: ratio, stretch: true, samples: 30, statistic: sigma/mean}

# The 8-cell diode of the papers, with the customary Schottky temperature terms
detector:
  is_na: 25.0
  n: 1.35
  rs_ohm: 16.0
  ikf_ua: 80.0
  bias_ua: 50.0
  eg_ev: 0.69
  xti: 2.0
  noise_nv: 8.2
  noise_mhz: 1.0
  noise_temp_c: 27.0

# 2 mm of 5 um Metal3 across four pixels, with four switch drains
bus:
  c_pf: 1.0
  r_ohm: 40.0
  sections: 4

# Choices that the sizing keeps
design:
  vcm_v: 0.575
  iref_ua: 10.0
  cload_pf: 2.0
  bias_share_ua: 20.0
  tail_spread: 0.08
  sink_ratio: 8
  headroom_mv: 50.0
  pm_margin_deg: 10.0
  noise_margin: 0.05
  pixel_cap_ff: 300.0
  amux_ohm: 40.0
  reset_kohm: 12.0
  reset_switch_ohm: 500.0
  rb_segments: 8
  rb_w_um: 0.5

# Budgets of the readout architecture, each for the worst corner
budgets:
  gain_db: 24.0
  noise_nv: 4.3
  supply_ua: 950.0
  pm_deg: 45.0
  rf_c2_us: 0.9
  rf_noise_nv: 1.0
  header_leak_ua: 0.5

# The channel study's sizes, which the sizing must reach or beat
start:
  input_pair:
    w_um: 800.0
    l_um: 0.5
    finger_um: 5.0
    rows: 4
    id_ua: 390.0
    vcm_v: 0.575
  ota:
    load_w_um: 320.0
    load_l_um: 1.0
    stage2_w_um: 80.0
    stage2_l_um: 1.0
    sink_w_um: 40.0
    sink_l_um: 1.0
    tail_w_um: 390.0
    tail_l_um: 1.0
    reference_w_um: 5.0
    cc_pf: 5.0
    rz_kohm: 3.0
  amp:
    cin_pf: 15.0
    c1_pf: 42.2
    c2_pf: 2.5
    rb_mohm: 3.2
    rf_mohm: 0.36
    header_w_um: 250.0
    header_l_um: 0.5
