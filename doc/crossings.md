# Crossings

The sign-off corners pair slow transistors with the cold end, the low supply and high passives (ss_m40), and fast transistors with the hot end, the high supply and low passives (ff). The specification allows 1.71 to 1.89 V and -40 to 85 °C, so a block can also meet combinations that neither corner holds. Slow transistors at 85 °C and 1.71 V give the slowest logic and the weakest switches. Fast transistors at 1.71 V have their highest currents with the least headroom. The process skews split the nfets from the pfets, and the passives can sit at the opposite extreme from the transistors. We run every block's shortest bench once at six such crossings, outside CI, and record what they print here.

## The crossings

| Corner | Process | vdd | Temperature | Passives | vref |
|---|---|---|---|---|---|
| ss_hot_lv | ss | 1.71 V | 85 °C | typical | 1.212 V |
| ff_hot_lv | ff | 1.71 V | 85 °C | typical | 1.212 V |
| sf_lv | sf | 1.71 V | 27 °C | typical | 1.212 V |
| fs_lv | fs | 1.71 V | 27 °C | typical | 1.212 V |
| ss_m40_passives_low | ss | 1.71 V | -40 °C | res and cap low | 1.212 V |
| ff_passives_high | ff | 1.89 V | 85 °C | res and cap high | 1.188 V |

vref follows the supply as at the sign-off corners, high at the low supply where the regulator has the least headroom. Note that in the kit's sf corner the nfets are fast and the pfets slow (pfet_01v8_lvt has its threshold 149 mV above typical, more than at ss), and fs is the reverse.

## Running them

`make -j2 crossings` runs the block benches (vco, bank, pump, pfd, mmd, ldo, buf and ripple) at each crossing, 48 runs with one ngspice thread each. The first set, below, had no ripple bench yet. The configuration benches/crossings.toml includes the sign-off configuration and adds the six corners, so the cells, decks and post scripts are exactly those that sign-off uses. It is kept outside signoff/ because CI signs off every configuration in that folder.

Each run writes build/crossings/BENCH_CORNER.log, which holds what `signoff sim` printed and ends with its exit status, and keeps the deck, the ngspice log and the post script's output in build/crossings/BENCH_CORNER/. A run that fails still leaves its log, the other runs go on, and the target fails once all of them are done. build/crossings/figures.txt collects every run's line of figures. `make crossings-clean` removes the lot, and a changed benches/crossings.toml runs everything again.

The pump's mismatch row takes 30 samples at the sign-off corners alone. At the crossings the pump bench runs once on nominal devices (`--samples 0`), so its mismatch_pct is the systematic part of the mismatch and no more.

The set takes about 70 minutes of CPU. The vco bench takes about 6 minutes a corner and mmd about 4, and each other bench a minute or two.

## Results

Every figure below is from the schematic (no block is drawn yet). The runs were made by `make -j2 crossings` on 2026-12-20 between 14:26 and 14:59 UTC, with the output folder moved to a scratch area, on the cells as committed in 4a97972. All 42 runs finished with exit status 0.

### Rows of the specification

| Row, figure | Limit | ss_hot_lv | ff_hot_lv | sf_lv | fs_lv | ss_m40_passives_low | ff_passives_high |
|---|---|---:|---:|---:|---:|---:|---:|
| range_low, vco.f_low_mhz | at most 2904 | 2733.3 | 2707.2 | 2732.3 | 2719.8 | 2898.9 | 2577.5 |
| range_high, vco.f_high_mhz | at least 2984 | 3251.0 | 3222.7 | 3273.5 | 3226.4 | 3423.9 | 3101.2 |
| code_overlap, vco.overlap_min_pct | at least 25 | 55.35 | 50.53 | 54.12 | 55.57 | 57.95 | 49.80 |
| kvco_flatness (stretch), vco.kvco_spread_pct | at most 10 | 3.24 | 2.90 | 2.74 | 3.01 | 4.41 | 4.52 |
| pump_mismatch, pump.mismatch_pct, nominal devices | within ±5 | -0.86 | 0.73 | -0.69 | -0.68 | -0.60 | 0.76 |
| divider_ratios, mmd.ratio_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Every row that a block bench can judge holds at every crossing. The loop rows (bandwidth, settling, lock, agreement and power) come from the model and loop benches, which were not run at the crossings, and the supply spur has no bench yet.

### Oscillator (vco)

| Figure | ss_hot_lv | ff_hot_lv | sf_lv | fs_lv | ss_m40_passives_low | ff_passives_high |
|---|---:|---:|---:|---:|---:|---:|
| f_low_mhz | 2733.3 | 2707.2 | 2732.3 | 2719.8 | 2898.9 | 2577.5 |
| f_high_mhz | 3251.0 | 3222.7 | 3273.5 | 3226.4 | 3423.9 | 3101.2 |
| overlap_min_pct | 55.35 | 50.53 | 54.12 | 55.57 | 57.95 | 49.80 |
| kvco_spread_pct | 3.242 | 2.903 | 2.743 | 3.011 | 4.405 | 4.519 |
| kvco_min_mhz_per_v | 33.11 | 30.21 | 34.24 | 31.93 | 38.43 | 27.84 |
| kvco_max_mhz_per_v | 35.33 | 32.01 | 36.17 | 33.91 | 41.99 | 30.46 |
| kvco_mid_mhz_per_v | 40.29 | 35.61 | 40.97 | 37.17 | 44.92 | 33.64 |
| code_step_mhz | 7.833 | 7.838 | 8.199 | 7.677 | 7.879 | 7.989 |
| supply_ma | 6.384 | 8.755 | 6.068 | 7.159 | 5.069 | 7.925 |

### Bank

| Figure | ss_hot_lv | ff_hot_lv | sf_lv | fs_lv | ss_m40_passives_low | ff_passives_high |
|---|---:|---:|---:|---:|---:|---:|
| c0_ff | 155.0 | 142.4 | 136.5 | 157.4 | 146.5 | 145.1 |
| unit_ff | 9.482 | 9.709 | 9.797 | 9.427 | 8.068 | 11.30 |
| lsb_ff | 8.496 | 8.658 | 8.739 | 8.456 | 6.817 | 10.65 |
| segment_ff | 76.16 | 78.00 | 78.71 | 75.71 | 64.97 | 90.54 |
| segment_ohm | 30.42 | 22.16 | 19.67 | 23.74 | 19.61 | 19.90 |
| segment_q | 23.32 | 31.29 | 34.94 | 30.08 | 42.47 | 30.01 |
| q_code0 | 38.92 | 33.70 | 32.80 | 37.70 | 35.22 | 33.94 |
| q_code63 | 25.64 | 32.21 | 35.11 | 31.85 | 41.50 | 30.98 |
| varactor_ff | 12.96 | 12.91 | 13.55 | 13.31 | 13.47 | 13.19 |

### Pump, nominal devices

| Figure | ss_hot_lv | ff_hot_lv | sf_lv | fs_lv | ss_m40_passives_low | ff_passives_high |
|---|---:|---:|---:|---:|---:|---:|
| supply_ua | 1245.0 | 1237.3 | 1389.1 | 1273.1 | 1597.4 | 1052.0 |
| mismatch_pct | -0.865 | 0.733 | -0.687 | -0.682 | -0.604 | 0.759 |
| icp_ua | 399.6 | 398.1 | 450.7 | 411.3 | 518.5 | 331.8 |
| icp_down_ua | 399.3 | 396.4 | 450.8 | 410.5 | 518.8 | 330.1 |
| bleed_ua | 70.59 | 69.71 | 79.28 | 72.32 | 91.50 | 57.99 |

### Detector (pfd)

| Figure | ss_hot_lv | ff_hot_lv | sf_lv | fs_lv | ss_m40_passives_low | ff_passives_high |
|---|---:|---:|---:|---:|---:|---:|
| up_width_ps | 351.2 | 247.5 | 263.7 | 291.2 | 306.8 | 217.8 |
| dn_width_ps | 349.8 | 246.6 | 263.0 | 290.1 | 306.0 | 217.0 |
| net_p500_ps | 510.7 | 510.3 | 513.8 | 508.7 | 511.3 | 509.5 |
| net_m500_ps | -504.5 | -505.7 | -508.1 | -503.8 | -505.5 | -505.5 |
| small_skew_gain | 1.089 | 1.130 | 1.158 | 1.092 | 1.113 | 1.134 |
| pump_gain_ua | 358.2 | 346.8 | 421.5 | 371.5 | 504.3 | 273.0 |
| charge_zero_fc | -756.3 | -738.1 | -847.5 | -771.1 | -980.5 | -609.7 |
| latched_dn_v | 1.710 | 1.710 | 1.710 | 1.710 | 1.710 | 1.890 |
| held_dn_v | 1.1e-05 | 3.9e-05 | 3.2e-06 | 4.6e-06 | 2.8e-06 | 5.0e-05 |
| cleared_dn_v | 5.5e-07 | 3.6e-05 | -1.8e-09 | 6.6e-07 | -2.1e-08 | 4.8e-05 |
| cleared_up_v | 5.8e-07 | 3.6e-05 | 2.5e-08 | 6.8e-07 | 4.9e-10 | 4.8e-05 |
| first_up_ns | 1.645 | 1.543 | 1.559 | 1.588 | 1.603 | 1.513 |
| first_dn_ns | 0.335 | 0.233 | 0.245 | 0.279 | 0.292 | 0.204 |

### Divider (mmd)

| Figure | ss_hot_lv | ff_hot_lv | sf_lv | fs_lv | ss_m40_passives_low | ff_passives_high |
|---|---:|---:|---:|---:|---:|---:|
| ratio_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| periods | 24 | 24 | 24 | 24 | 24 | 24 |
| reset_to_fdiv_ck | 1 | 1 | 1 | 1 | 1 | 1 |
| first_edge_ns | 0.974 | 0.774 | 0.808 | 0.578 | 0.682 | 0.730 |
| fdiv_high_min_ck | 3.90 | 3.96 | 3.96 | 3.96 | 3.96 | 3.98 |

### Regulator (ldo)

| Figure | ss_hot_lv | ff_hot_lv | sf_lv | fs_lv | ss_m40_passives_low | ff_passives_high |
|---|---:|---:|---:|---:|---:|---:|
| vreg_v | 1.511 | 1.509 | 1.510 | 1.510 | 1.511 | 1.479 |
| iload_ma | 7.824 | 7.798 | 8.028 | 8.027 | 9.615 | 6.729 |
| iq_ma | 0.501 | 0.487 | 0.435 | 0.448 | 0.463 | 0.420 |
| nbias_v | 0.801 | 0.760 | 0.750 | 0.812 | 0.824 | 0.741 |
| tail_ua | 24.09 | 23.44 | 20.96 | 21.43 | 22.29 | 20.14 |
| vreg_171_v | 1.511 | 1.509 | 1.510 | 1.510 | 1.511 | 1.479 |
| vreg_189_v | 1.511 | 1.508 | 1.512 | 1.510 | 1.512 | 1.479 |
| vdd_min_v | 1.530 | 1.522 | 1.578 | 1.524 | 1.538 | 1.490 |
| dropout_mv | 34.57 | 28.18 | 82.88 | 29.11 | 41.72 | 25.61 |
| line_mv_per_v | 4.883 | -6.200 | 8.544 | 1.667 | 4.372 | 1.228 |
| psrr_10mhz_db | 19.03 | 19.85 | 19.89 | 21.36 | 21.28 | 28.27 |
| psrr_1khz_db | 39.47 | 51.17 | 33.17 | 50.95 | 40.88 | 54.99 |
| psrr_min_db | 19.01 | 19.85 | 19.89 | 21.15 | 20.80 | 28.26 |
| vreg_noise_1mhz_nv | 57.07 | 57.98 | 52.51 | 54.48 | 46.58 | 61.76 |
| vreg_noise_uv | 154.8 | 157.4 | 144.6 | 147.3 | 126.6 | 170.1 |
| pm_2ma_deg | 74.89 | 74.64 | 75.16 | 73.32 | 71.87 | 75.48 |
| fc_2ma_mhz | 8.321 | 8.210 | 9.729 | 9.855 | 13.95 | 7.348 |
| pm_7ma_deg | 72.33 | 70.11 | 68.57 | 65.36 | 64.24 | 64.65 |
| fc_7ma_mhz | 19.27 | 19.63 | 22.58 | 22.64 | 29.00 | 20.14 |
| pm_10ma_deg | 74.48 | 71.06 | 68.59 | 65.18 | 64.68 | 58.82 |
| fc_10ma_mhz | 21.27 | 22.01 | 25.30 | 25.29 | 31.68 | 24.77 |
| pm_deg | 72.33 | 70.11 | 68.57 | 65.18 | 64.24 | 58.82 |
| undershoot_mv | 21.79 | 22.29 | 20.71 | 21.49 | 20.71 | 20.49 |
| overshoot_mv | 21.48 | 21.37 | 20.27 | 20.91 | 20.77 | 19.94 |
| load_reg_mv | 0.091 | 0.140 | 0.067 | 0.093 | 0.056 | 0.107 |
| startup_us | 9.960 | 9.865 | 9.690 | 9.885 | 9.760 | 10.64 |
| startup_peak_v | 1.583 | 1.575 | 1.542 | 1.579 | 1.573 | 1.538 |
| off_v | 2.1e-07 | 1.1e-05 | 7.6e-08 | 2.4e-07 | 5.7e-08 | 1.6e-05 |
| nbias_off_v | 6.1e-08 | 1.9e-06 | 1.6e-09 | 4.1e-07 | 1.2e-09 | 1.8e-06 |
| en_start_us | 2.013 | 2.767 | 1.522 | 1.978 | 0.858 | 4.008 |
| en_peak_v | 1.511 | 1.509 | 1.510 | 1.510 | 1.516 | 1.479 |

### Divide-by-two, buffers and converter (buf)

| Figure | ss_hot_lv | ff_hot_lv | sf_lv | fs_lv | ss_m40_passives_low | ff_passives_high |
|---|---:|---:|---:|---:|---:|---:|
| div2_ratio | 0.500 | 0.500 | 0.500 | 0.500 | 0.500 | 0.500 |
| iq_phase_error_deg | 0.287 | 0.118 | 0.160 | 0.230 | 0.034 | 0.128 |
| lo_swing_mv | 505.8 | 537.6 | 485.8 | 491.4 | 435.4 | 532.8 |
| ck_duty_pct | 50.70 | 50.86 | 50.56 | 50.27 | 49.98 | 50.76 |
| div2_ma | 3.233 | 3.224 | 2.922 | 2.942 | 3.055 | 2.711 |
| buf_ma | 5.470 | 5.422 | 4.860 | 4.916 | 5.100 | 4.618 |
| c2c_ma | 0.202 | 0.237 | 0.201 | 0.203 | 0.176 | 0.292 |
| div2_fmax_mhz | 15401.8 | 15401.8 | 15401.8 | 15401.8 | 15401.8 | 14631.7 |

The decks also print intermediate measures on the way (upw, fcross, vpre and the like), which are left out of these tables. A div2_fmax_mhz of 15401.8 is the last point of the sweep below its 16 GHz ceiling, so it reads as at least that frequency.

## What the crossings show

For comparison, the same benches were run at the sign-off corners on the same cells between 15:00 and 15:17 UTC with `signoff sim signoff/skilo.toml` (schematic, pump without samples). The table gives the spread over tt, ss_m40 and ff beside the spread over the crossings, for the figures that move out of the sign-off spread.

| Figure | tt, ss_m40 and ff | Crossings | Crossing at the far end |
|---|---|---|---|
| vco.f_low_mhz | 2604.5 to 2853.7 | 2577.5 to 2898.9 | ss_m40_passives_low |
| vco.f_high_mhz | 3149.9 to 3362.6 | 3101.2 to 3423.9 | ff_passives_high |
| vco.kvco_mid_mhz_per_v | 39.17 to 41.97 | 33.64 to 44.92 | ff_passives_high, ss_m40_passives_low |
| vco.kvco_min_mhz_per_v | 32.47 to 34.04 | 27.84 to 38.43 | ff_passives_high, ss_m40_passives_low |
| bank.q_code63 | 33.06 to 39.40 | 25.64 to 41.50 | ss_hot_lv |
| bank.segment_ohm | 19.08 to 20.43 | 19.61 to 30.42 | ss_hot_lv |
| pump.icp_ua | 377.9 to 439.6 | 331.8 to 518.5 | ff_passives_high, ss_m40_passives_low |
| pfd.up_width_ps | 218.1 to 305.3 | 217.8 to 351.2 | ss_hot_lv |
| ldo.psrr_10mhz_db | 24.56 to 27.22 | 19.03 to 28.27 | ss_hot_lv |
| ldo.dropout_mv | 29.25 to 34.95 | 25.61 to 82.88 | sf_lv |
| ldo.en_start_us | 1.43 to 2.35 | 0.86 to 4.01 | ff_passives_high |

The band's low end is closest to its limit at ss_m40_passives_low. The low MIM capacitance raises every frequency, and code 63 only reaches 2904 MHz at about 0.63 V on vctrl (5.1 MHz at 38.4 MHz/V above 0.5 V). The bottom channel would therefore lock near the lower edge of the 0.6 to 1.1 V window that the loop keeps in lock. An extracted bank adds wiring capacitance and lowers the band, which widens this margin.

The band's high end is closest to its limit at ff_passives_high, 117 MHz (3.9 %) above 2984 MHz. The skilo architecture (section Risks) keeps 5 % there for the extracted bank and sets that margin at ss_m40, where it is 5.6 %. At this crossing less is left for extraction, so the vco bench must run again at ff_passives_high once the bank is extracted.

The oscillator gain moves further than at the sign-off corners, from 33.6 MHz/V at ff_passives_high to 44.9 MHz/V at ss_m40_passives_low (code 32, near 0.85 V). The pump's current is vref over a res_high_po resistor and moves with the resistor corner as designed (ff_passives_high against ff is 0.755, the ratio of the low and high resistor corners), so Icp R1 stays put and the loop bandwidth follows the oscillator gain. To see what that costs at the low end, the model bench was also run once at ff_passives_high and once at ff, beside the block set (2026-12-20 from 15:18 UTC, commit d5356a9, the model fitted to schematic block runs at each corner).

| Model figure | Limit | ff | ff_passives_high |
|---|---|---:|---:|
| bw_min_mhz | at least 1.0 | 1.257 | 1.013 |
| bw_max_mhz | at most 2.0 | 1.446 | 1.136 |
| peaking_db (stretch) | at most 1.5 | 1.077 | 0.921 |
| phase_margin_deg | | 57.9 | 56.5 |
| lock_time_us | at most 100 | 90.8 | 94.1 |
| preset_code | | 50 | 15 |

The least bandwidth falls by 19 %, close to the 17 to 18 % by which the gain falls, and keeps 1.3 % above the limit. Neither run finished. At both corners the settling run was still going when the bench's 30 minutes ran out, while other jobs loaded the machine, so signoff recorded no model figure. The table gives what the bench had printed before then, and every figure in it comes from the model.

At ss_hot_lv the bank's switches are at their weakest (slow nfets at 85 °C, gates at 1.71 V). The on-resistance of a segment rises to 30 Ω and the bank's Q at code 63 falls to 26. The coil's Q of 10 still dominates, so counting the coil and the bank alone the tank's Q drops by about 8 %, and every code oscillated in the vco bench at that crossing.

The regulator's rejection at 10 MHz is 19 to 21 dB at every crossing at 1.71 V, against 25 to 27 dB at the sign-off corners. The supply spur row has no bench yet. As a rough estimate from the pushing at tt (about -160 MHz/V, code 32), 19 dB turns a 10 mV peak at 10 MHz into about -47 dBc at the LO, against about -55 dBc at tt, so the ripple bench should also run at ss_hot_lv once it exists. The buffers sit on vdd and are not part of this estimate.

At sf_lv the regulator's dropout rises to 83 mV and its low-frequency rejection falls to 33 dB. The kit's sf corner makes the pfet_01v8_lvt loads of the first stage slow. In an operating point at a 1.60 V supply their gate-source voltage is 1.04 V (0.82 V at fs), which leaves 0.15 V across the input pair, below its 0.16 V saturation voltage. At 1.71 V the regulator still holds vreg within 1 % with 132 mV to spare.

The detector's reset pulse is widest at ss_hot_lv (351 ps), and the small-skew gain stays between 1.09 and 1.16, so there is no dead zone at any crossing. The divider counted every ratio from 12 to 19 at every crossing, including ss_hot_lv, the slowest logic. The restart from en takes 4.0 us at ff_passives_high, because the soft start's resistor and capacitor are both at their high corners.

## On the extracted bank

Once the bank was drawn, the vco and model benches ran again at ff_passives_high, now on the extracted bank, and the new ripple bench ran at all six crossings (2026-12-21, `signoff sim benches/crossings.toml`, one ngspice thread a run, on the cells of commits a0871da to c4f3c31). The vco and model figures come from the extracted bank with the other blocks as schematics. The ripple bench keeps code 33 with 0.85 V on the filter.

| Figure | Limit | ff_passives_high, schematic bank | ff_passives_high, extracted bank |
|---|---|---:|---:|
| vco.f_low_mhz | at most 2904 | 2577.5 | 2544.5 |
| vco.f_high_mhz | at least 2984 | 3101.2 | 3011.7 |
| vco.overlap_min_pct | at least 25 | 49.80 | 50.65 |
| vco.kvco_min_mhz_per_v | | 27.84 | 25.95 |
| model.bw_min_mhz | at least 1.0 | 1.013 | 0.953 |
| model.bw_max_mhz | at most 2.0 | 1.136 | 1.077 |
| model.peaking_db (stretch) | at most 1.5 | 0.921 | 0.892 |
| model.lock_time_us | at most 100 | 94.1 | 94.2 |

The band's high end keeps 27.7 MHz (0.9 %) above 2984 MHz. The least bandwidth falls below the bandwidth_low limit at this crossing, because the extracted bank lowers the oscillator gain by 7 to 8 % at every corner and this crossing had 1.3 % in hand. At the sign-off corners the model on the extracted bank gives 1.13, 1.05 and 1.16 MHz (tt, ss_m40, ff). The revised filter mends it (next section).

| Crossing | ripple.spur_dbc (limit -40) | Pushing at vreg (MHz/V) | Regulator rejection at 10 MHz (dB) | CPU (s) |
|---|---:|---:|---:|---:|
| ss_hot_lv | -51.03 | -90.7 | 20.31 | 527 |
| ff_hot_lv | -50.19 | -99.6 | 19.32 | 557 |
| sf_lv | -50.00 | -127.8 | 21.17 | 673 |
| fs_lv | -51.87 | -101.0 | 22.05 | 653 |
| ss_m40_passives_low | -50.70 | -159.6 | 24.06 | 669 |
| ff_passives_high | -58.22 | -92.6 | 28.19 | 501 |

The supply sideband holds at every crossing, with 10 dB to spare at sf_lv, where the pushing is high and the regulator's rejection low. This replaces the estimate made from the pushing before the ripple bench existed.

## The bandwidth with the revised filter

After the filter's zero moved up (R1 15 kOhm, C1 80 pF, C2 3 pF) and the bandwidth rows came to be judged at the codes the band search ends on, `make crossings-model` ran the model bench's fit and bandwidth rows at all six crossings on the extracted bank (2026-12-21 from 11:27 UTC, the tree of commit 9e9fe3a less the ripple bench, one ngspice thread a run, six crossings side by side). It leaves out the settling run and the lock from reset, which are judged at the sign-off corners. Every figure comes from the model fitted to transistor runs of the blocks at that crossing, with the bank extracted.

| Crossing | bw_min_mhz (at least 1.0) | bw_max_mhz (at most 2.0) | peaking_db (stretch, 1.5) | Phase margin (deg) | Locked vctrl (V) | Preset code | CPU (s) |
|---|---:|---:|---:|---:|---|---:|---:|
| ss_hot_lv | 1.412 | 1.593 | 1.16 | 56.2 | 0.711 to 1.053 | 25 | 1900 |
| ff_hot_lv | 1.162 | 1.501 | 1.25 | 57.7 | 0.646 to 1.071 | 21 | 2004 |
| sf_lv | 1.456 | 1.775 | 1.15 | 55.2 | 0.665 to 1.051 | 26 | 1837 |
| fs_lv | 1.333 | 1.520 | 1.19 | 58.0 | 0.647 to 1.054 | 23 | 1846 |
| ss_m40_passives_low | 1.528 | 1.763 | 1.40 | 56.7 | 0.701 to 1.018 | 49 | 2191 |
| ff_passives_high | 1.077 | 1.358 | 1.09 | 57.9 | 0.631 to 1.092 | 6 | 1831 |

These figures are from the filter before the present one. With the present filter (R1 15 kOhm, C1 100 pF, C2 1 pF) and the pump's output capacitance on node A in the model and the linear loop, `make -j6 crossings-model` ran again at all six crossings on the extracted bank (2026-12-21 from 23:20 UTC, the tree of commit a540830, one ngspice thread a run, six crossings side by side with the output folder in a scratch area). Every figure comes from the model fitted to transistor runs of the blocks at that crossing, with the bank extracted. Each run exits with status 1, because the rows it leaves out (lock_time and model_settled) and the rows not built yet (jitter, ref_spur, frac_spur) print no value; the bandwidth rows were judged in every run.

| Crossing | bw_min_mhz (at least 1.0) | bw_max_mhz (at most 2.0) | peaking_db (stretch, 1.5) | Phase margin (deg) | Locked vctrl (V) | Preset code | CPU (s) |
|---|---:|---:|---:|---:|---|---:|---:|
| ss_hot_lv | 1.359 | 1.592 | 1.31 | 53.3 | 0.711 to 1.053 | 25 | 1646 |
| ff_hot_lv | 1.129 | 1.496 | 1.31 | 54.6 | 0.646 to 1.071 | 21 | 1667 |
| sf_lv | 1.401 | 1.785 | 1.25 | 53.5 | 0.665 to 1.051 | 26 | 1655 |
| fs_lv | 1.301 | 1.521 | 1.19 | 55.5 | 0.647 to 1.054 | 22 | 1650 |
| ss_m40_passives_low | 1.520 | 1.761 | 1.18 | 57.9 | 0.701 to 1.018 | 49 | 1839 |
| ff_passives_high | 1.051 | 1.365 | 1.11 | 55.5 | 0.631 to 1.092 | 6 | 1543 |

The bandwidth lay inside its window at every crossing, with both filters. With the present one the least was 1.051 MHz at ff_passives_high (5 % above bandwidth_low) and the greatest 1.785 MHz at sf_lv; the peaking stayed under 1.5 dB at every crossing. At the sign-off corners the same rows keep more than 10 % of margin (1.129 MHz at ss_m40, 1.632 MHz at ff; README). The ripple bench was not run again at the crossings after it came to search its own code.

## Failures

No block bench failed and no row was missed at any crossing, so no cell was changed. The thinnest margins are range_low at ss_m40_passives_low (5.1 MHz), range_high at ff_passives_high (3.9 % before extraction) and, in the model, bandwidth_low at ff_passives_high (1.3 % in the first set, 5 % with the present filter).

The model bench timed out at ff_passives_high and at ff alike, in its settling run, so the time-out belongs to the bench and not to the crossing.

On the extracted bank with the first filter the model's least bandwidth at ff_passives_high was 0.953 MHz, under the 1.0 MHz of bandwidth_low. The revised filter and the rows judged at the searched codes give 1.077 MHz there (above).

## Not run

The pump's 30 mismatch samples, the loop bench (ten cycles on transistors) and the model at the other five crossings were not run at the crossings. The block benches other than vco have not run again on the extracted bank; the bank's own bench runs on it at the sign-off corners in signoff/bank.toml.

## The corners of the box

The specification allows 1.71 to 1.89 V and -40 to 85 °C, and the kit gives five transistor corners and its passives at either end of their spread. The six crossings above were picked by hand. We now also run the block benches at every corner of that box: each process (tt, ss, ff, sf and fs) with each end of the supply, of the temperature and of the passives (res and cap both low or both high), 40 crossings in all. They are named PROCESS_SUPPLY_TEMP_PASSIVES, so ss_lv_m40_phigh is slow transistors at 1.71 V and -40 °C with res and cap high, and ff_hv_85_plow is fast transistors at 1.89 V and 85 °C with res and cap low. Two of them are the sign-off corners themselves (ss_lv_m40_phigh is ss_m40, ff_hv_85_plow is ff). vref goes with the supply as at the sign-off corners, 1.212 V at 1.71 V and 1.188 V at 1.89 V, so the bandgap's ±1 % always works against the regulator's headroom.

`make crossings` runs the pfd, buf, ldo, bank, mmd and pump benches and the oscillator's start-up run at each of the 40 crossings, 280 runs. The pump takes its nominal devices (`--samples 0`), and the start-up run is the vco bench with SKILO_VCO_RUN=startup, which runs benches/startup.sp at codes 0 and 63 and leaves out the band sweep. Such a run always ends with exit status 1, because the band rows (range_low, range_high, code_overlap and kvco_flatness) print no value, so its own rows are read from its log. The full vco bench (about 6 minutes a run) and the ripple bench (about 10) are no longer part of the target; they ran at the first six crossings. Each log now also holds the commit, the files under cells, benches and scripts that differ from it, and the run's elapsed, user and system seconds, ahead of its exit status.

The six first crossings stay in benches/crossings.toml under their old names, so `make crossings-model` runs the model's bandwidth rows at the same six as before. ss_m40_passives_low and ff_passives_high are the same corners as ss_lv_m40_plow and ff_hv_85_phigh.

`make -j4 crossings-loop` runs the whole model bench and the loop bench at four process skews at 1.71 V: sf_lv_m40_plow, fs_lv_m40_plow, sf_lv_85_phigh and fs_lv_85_phigh. Each cold run has the passives low and each hot run has them high. Low capacitance and the cold end give the highest oscillator gain, so they push the bandwidth towards bandwidth_high (ss_m40_passives_low and sf_lv gave the greatest bandwidths above). High capacitance and the hot end give the lowest gain, so they push it towards bandwidth_low and make the lock from reset slowest (ff_passives_high and ff_hot_lv gave the least). The logs go to build/crossings/whole/. These eight runs have not been made yet. From the records of runs w3 and w4 (about 3,400 s of CPU for a whole model bench and 2,300 s for a loop bench at the sign-off corners) they should take about 5,700 s of CPU a crossing, 6.3 hours in all, with two ngspice processes a run.

## Results at the corners of the box

The runs were made by `make -j2 crossings`, one block at a time (CROSSINGS_BLOCKS), with the output folder in the scratch area (run crossings/box) on 2026-12-22 between 03:57 and 06:31 UTC, two benches at a time under `nice -n 19` on a machine that other jobs shared, on commit 0268e6a with the uncommitted edits that each log lists. These include the pump with its per-code bleed slices and the vco bench's start-up run, neither committed at the time. The pfd, buf, ldo, mmd and pump figures come from the schematic. The bank bench and the start-up run hold the extracted bank. Elapsed and CPU are per run, from /usr/bin/time, so they include signoff's own work.

The rows judged at the crossings are pump_gain (icp_r1_over_vref, 4.23 to 5.73), offset_code0 to offset_code7 (1.5 to 2.5 ns, codes 1 and 3 left out of the table), startup_gain (at least 2) and divider_ratios (ratio_errors, 0). The Rows column gives their verdict. pfd, ldo, buf and bank carry no row of their own, so for them only a failed run counts. The pump's mismatch_pct is its systematic part on nominal devices, since the mismatch row is judged at the sign-off corners alone. A cell reads none where the run printed no such figure, and void where signoff voided the run because its post script failed.

### Pump, nominal devices (pump)

40 of the 40 crossings ran.

| Crossing | icp_ua | icp_down_ua | bleed_ua | icp_r1_over_vref | offset_ns_code0 | offset_ns_code7 | mismatch_pct | supply_ua | Rows | Exit | Elapsed (s) | CPU (s) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---:|---:|---:|
| tt_lv_m40_plow | 517.6 | 517.7 | 90.94 | 5.307 | 1.83 | 1.83 | -0.5848 | 1595 | all met | 0 | 23 | 23 |
| tt_lv_m40_phigh | 375.5 | 375.5 | 65.98 | 5.138 | 1.83 | 1.83 | -0.2552 | 1162 | all met | 0 | 30 | 30 |
| tt_lv_85_plow | 469.4 | 468.5 | 82.23 | 5.113 | 1.824 | 1.825 | -1.345 | 1460 | all met | 0 | 19 | 19 |
| tt_lv_85_phigh | 349.2 | 348.6 | 61.21 | 5.077 | 1.825 | 1.826 | -0.5517 | 1088 | all met | 0 | 23 | 23 |
| tt_hv_m40_plow | 473.1 | 472.7 | 83.04 | 4.948 | 1.829 | 1.829 | 0.2478 | 1489 | all met | 0 | 32 | 32 |
| tt_hv_m40_phigh | 355.4 | 355.2 | 62.42 | 4.962 | 1.829 | 1.829 | 0.1743 | 1120 | all met | 0 | 29 | 29 |
| tt_hv_85_plow | 441.9 | 440.2 | 77.27 | 4.911 | 1.821 | 1.822 | 0.7629 | 1402 | all met | 0 | 23 | 23 |
| tt_hv_85_phigh | 333.9 | 333 | 58.47 | 4.953 | 1.823 | 1.824 | 0.5118 | 1059 | all met | 0 | 37 | 37 |
| ss_lv_m40_plow | 518.5 | 518.8 | 91.24 | 5.258 | 1.833 | 1.833 | -0.6038 | 1597 | all met | 0 | 13 | 13 |
| ss_lv_m40_phigh | 377.9 | 378 | 66.49 | 5.115 | 1.833 | 1.833 | -0.2685 | 1169 | all met | 0 | 17 | 17 |
| ss_lv_85_plow | 469.5 | 469.2 | 82.45 | 5.059 | 1.829 | 1.829 | -1.369 | 1462 | all met | 0 | 5 | 5 |
| ss_lv_85_phigh | 350.7 | 350.4 | 61.6 | 5.044 | 1.83 | 1.83 | -0.595 | 1093 | all met | 0 | 16 | 16 |
| ss_hv_m40_plow | 477.2 | 477 | 83.9 | 4.938 | 1.831 | 1.831 | 0.2111 | 1500 | all met | 0 | 22 | 21 |
| ss_hv_m40_phigh | 358.7 | 358.6 | 63.08 | 4.953 | 1.832 | 1.832 | 0.148 | 1129 | all met | 0 | 20 | 20 |
| ss_hv_85_plow | 444.6 | 443.4 | 77.92 | 4.887 | 1.826 | 1.826 | 0.6584 | 1411 | all met | 0 | 21 | 21 |
| ss_hv_85_phigh | 336.4 | 335.8 | 59.04 | 4.937 | 1.828 | 1.828 | 0.4208 | 1067 | all met | 0 | 25 | 25 |
| ff_lv_m40_plow | 516.8 | 516.7 | 90.65 | 5.358 | 1.827 | 1.827 | -0.6008 | 1591 | all met | 0 | 39 | 39 |
| ff_lv_m40_phigh | 373.1 | 373 | 65.48 | 5.163 | 1.828 | 1.828 | -0.253 | 1155 | all met | 0 | 45 | 45 |
| ff_lv_85_plow | 470.1 | 468.1 | 82.07 | 5.178 | 1.816 | 1.821 | -1.254 | 1459 | all met | 0 | 16 | 16 |
| ff_lv_85_phigh | 348.4 | 346.9 | 60.85 | 5.121 | 1.816 | 1.822 | 0.6611 | 1084 | all met | 0 | 16 | 16 |
| ff_hv_m40_plow | 468.9 | 468.4 | 82.18 | 4.959 | 1.826 | 1.826 | 0.298 | 1476 | all met | 0 | 60 | 61 |
| ff_hv_m40_phigh | 352.1 | 351.8 | 61.76 | 4.971 | 1.827 | 1.827 | 0.2092 | 1110 | all met | 0 | 70 | 70 |
| ff_hv_85_plow | 439.6 | 436.9 | 76.61 | 4.94 | 1.812 | 1.817 | 1.007 | 1394 | all met | 0 | 18 | 18 |
| ff_hv_85_phigh | 331.8 | 330.1 | 57.9 | 4.977 | 1.814 | 1.82 | 0.7592 | 1052 | all met | 0 | 17 | 17 |
| sf_lv_m40_plow | 791 | 791.9 | 139.2 | 8.11 | 1.832 | 1.832 | -2.675 | 2320 | pump_gain missed | 1 | 25 | 25 |
| sf_lv_m40_phigh | 711.4 | 711.9 | 125.1 | 9.734 | 1.832 | 1.832 | -2.038 | 2042 | pump_gain missed | 1 | 27 | 27 |
| sf_lv_85_plow | 477 | 477 | 83.77 | 5.197 | 1.829 | 1.829 | -1.295 | 1486 | all met | 0 | 17 | 17 |
| sf_lv_85_phigh | 351.6 | 351.4 | 61.75 | 5.112 | 1.83 | 1.83 | -0.5488 | 1097 | all met | 0 | 7 | 7 |
| sf_hv_m40_plow | 474 | 473.9 | 83.34 | 4.958 | 1.831 | 1.831 | 0.1798 | 1495 | all met | 0 | 43 | 43 |
| sf_hv_m40_phigh | 356.3 | 356.2 | 62.67 | 4.974 | 1.832 | 1.832 | 0.1287 | 1125 | all met | 0 | 51 | 51 |
| sf_hv_85_plow | 441.6 | 440.7 | 77.41 | 4.907 | 1.826 | 1.826 | 0.5622 | 1405 | all met | 0 | 18 | 18 |
| sf_hv_85_phigh | 334 | 333.5 | 58.61 | 4.954 | 1.828 | 1.828 | 0.3611 | 1062 | all met | 0 | 18 | 18 |
| fs_lv_m40_plow | 493.2 | 492.9 | 86.5 | 5.056 | 1.827 | 1.827 | -0.6262 | 1522 | all met | 0 | 20 | 20 |
| fs_lv_m40_phigh | 367.4 | 367.2 | 64.46 | 5.028 | 1.828 | 1.828 | -0.2743 | 1136 | all met | 0 | 21 | 21 |
| fs_lv_85_plow | 475.9 | 472.9 | 82.94 | 5.185 | 1.814 | 1.816 | -1.46 | 1471 | all met | 0 | 18 | 18 |
| fs_lv_85_phigh | 352.7 | 350.5 | 61.49 | 5.128 | 1.814 | 1.817 | 0.8983 | 1092 | all met | 0 | 25 | 25 |
| fs_hv_m40_plow | 472.6 | 471.8 | 82.81 | 4.943 | 1.825 | 1.825 | 0.3571 | 1483 | all met | 0 | 29 | 29 |
| fs_hv_m40_phigh | 354.8 | 354.3 | 62.21 | 4.953 | 1.827 | 1.827 | 0.246 | 1115 | all met | 0 | 18 | 18 |
| fs_hv_85_plow | 443.7 | 440.1 | 77.19 | 4.931 | 1.81 | 1.813 | 1.256 | 1401 | all met | 0 | 16 | 16 |
| fs_hv_85_phigh | 335 | 332.6 | 58.36 | 4.97 | 1.812 | 1.816 | 0.985 | 1057 | all met | 0 | 16 | 16 |

### Oscillator start-up, extracted bank (vco, SKILO_VCO_RUN=startup)

40 of the 40 crossings ran, on a 36-unit core with the fixed capacitor 20.1 um a side. That core was taken back to 20 units afterwards, because it slowed the model's settling run (doc/failures.md), so these figures are not the present core's; the 20-unit core's runs at ten crossings are in the section on the earlier core below.

| Crossing | startup_gain | startup_gain_code0 | startup_gain_code63 | startup_q_code63 | startup_f0_mhz_code63 | startup_amplitude_v | startup_settle_ns_code63 | Rows | Exit | Elapsed (s) | CPU (s) |
|---|---:|---:|---:|---:|---:|---:|---:|---|---:|---:|---:|
| tt_lv_m40_plow | 3.685 | 4.537 | 3.685 | 5.903 | 2818 | 1.483 | 2.648 | all met | 1 | 33 | 60 |
| tt_lv_m40_phigh | 3.225 | 4.185 | 3.225 | 5.654 | 2565 | 1.43 | 3.289 | all met | 1 | 38 | 71 |
| tt_lv_85_plow | 3.579 | 4.429 | 3.579 | 5.543 | 2809 | 1.433 | 2.663 | all met | 1 | 43 | 81 |
| tt_lv_85_phigh | 3.138 | 4.103 | 3.138 | 5.315 | 2559 | 1.367 | 3.304 | all met | 1 | 41 | 73 |
| tt_hv_m40_plow | 3.521 | 4.352 | 3.521 | 6.112 | 2821 | 1.446 | 2.817 | all met | 1 | 33 | 60 |
| tt_hv_m40_phigh | 3.072 | 4.007 | 3.072 | 5.84 | 2567 | 1.392 | 3.476 | all met | 1 | 36 | 67 |
| tt_hv_85_plow | 3.497 | 4.329 | 3.497 | 5.676 | 2810 | 1.398 | 2.838 | all met | 1 | 42 | 78 |
| tt_hv_85_phigh | 3.062 | 4.004 | 3.062 | 5.44 | 2559 | 1.332 | 3.496 | all met | 1 | 44 | 79 |
| ss_lv_m40_plow | 2.802 | 3.645 | 2.802 | 7.015 | 2843 | 1.422 | 4.186 | all met | 1 | 37 | 67 |
| ss_lv_m40_phigh | 2.392 | 3.299 | 2.392 | 6.557 | 2584 | 1.357 | 5.373 | all met | 1 | 29 | 55 |
| ss_lv_85_plow | 3.173 | 4.103 | 3.173 | 6.293 | 2814 | 1.378 | 3.529 | all met | 1 | 35 | 64 |
| ss_lv_85_phigh | 2.734 | 3.754 | 2.734 | 5.918 | 2562 | 1.302 | 4.256 | all met | 1 | 31 | 56 |
| ss_hv_m40_plow | 2.565 | 3.353 | 2.565 | 7.249 | 2850 | 1.385 | 4.875 | all met | 1 | 27 | 49 |
| ss_hv_m40_phigh | 2.18 | 3.02 | 2.18 | 6.758 | 2589 | 1.318 | 6.325 | all met | 1 | 26 | 48 |
| ss_hv_85_plow | 3.065 | 3.96 | 3.065 | 6.443 | 2816 | 1.345 | 3.701 | all met | 1 | 28 | 52 |
| ss_hv_85_phigh | 2.633 | 3.613 | 2.633 | 6.059 | 2564 | 1.267 | 4.641 | all met | 1 | 25 | 46 |
| ff_lv_m40_plow | 4.062 | 4.773 | 4.062 | 4.787 | 2810 | 1.53 | 1.972 | all met | 1 | 48 | 88 |
| ff_lv_m40_phigh | 3.647 | 4.484 | 3.647 | 4.703 | 2559 | 1.484 | 2.545 | all met | 1 | 37 | 69 |
| ff_lv_85_plow | 3.703 | 4.398 | 3.703 | 4.712 | 2808 | 1.476 | 2.33 | all met | 1 | 34 | 62 |
| ff_lv_85_phigh | 3.312 | 4.128 | 3.312 | 4.613 | 2557 | 1.416 | 2.738 | all met | 1 | 37 | 69 |
| ff_hv_m40_plow | 3.972 | 4.683 | 3.972 | 4.954 | 2811 | 1.492 | 2.144 | all met | 1 | 31 | 57 |
| ff_hv_m40_phigh | 3.554 | 4.381 | 3.554 | 4.855 | 2560 | 1.446 | 2.537 | all met | 1 | 28 | 50 |
| ff_hv_85_plow | 3.649 | 4.338 | 3.649 | 4.82 | 2808 | 1.439 | 2.324 | all met | 1 | 30 | 55 |
| ff_hv_85_phigh | 3.26 | 4.066 | 3.26 | 4.718 | 2558 | 1.38 | 2.931 | all met | 1 | 28 | 51 |
| sf_lv_m40_plow | 3.284 | 4.134 | 3.284 | 6.408 | 2840 | 1.425 | 3.324 | all met | 1 | 31 | 54 |
| sf_lv_m40_phigh | 2.849 | 3.794 | 2.849 | 6.073 | 2581 | 1.364 | 4.035 | all met | 1 | 26 | 48 |
| sf_lv_85_plow | 3.425 | 4.295 | 3.425 | 5.838 | 2817 | 1.389 | 3.006 | all met | 1 | 32 | 60 |
| sf_lv_85_phigh | 2.998 | 3.977 | 2.998 | 5.555 | 2564 | 1.323 | 3.682 | all met | 1 | 31 | 58 |
| sf_hv_m40_plow | 3.085 | 3.909 | 3.085 | 6.642 | 2846 | 1.389 | 3.664 | all met | 1 | 27 | 49 |
| sf_hv_m40_phigh | 2.661 | 3.567 | 2.661 | 6.276 | 2586 | 1.325 | 4.604 | all met | 1 | 30 | 55 |
| sf_hv_85_plow | 3.343 | 4.197 | 3.343 | 5.967 | 2819 | 1.359 | 3.179 | all met | 1 | 27 | 50 |
| sf_hv_85_phigh | 2.911 | 3.863 | 2.911 | 5.687 | 2565 | 1.289 | 3.872 | all met | 1 | 26 | 49 |
| fs_lv_m40_plow | 3.907 | 4.73 | 3.907 | 5.532 | 2807 | 1.513 | 2.31 | all met | 1 | 29 | 51 |
| fs_lv_m40_phigh | 3.444 | 4.392 | 3.444 | 5.338 | 2557 | 1.463 | 2.917 | all met | 1 | 28 | 52 |
| fs_lv_85_plow | 3.584 | 4.381 | 3.584 | 5.259 | 2804 | 1.45 | 2.673 | all met | 1 | 26 | 47 |
| fs_lv_85_phigh | 3.156 | 4.076 | 3.156 | 5.071 | 2554 | 1.383 | 3.116 | all met | 1 | 28 | 50 |
| fs_hv_m40_plow | 3.777 | 4.59 | 3.777 | 5.716 | 2808 | 1.476 | 2.482 | all met | 1 | 32 | 60 |
| fs_hv_m40_phigh | 3.323 | 4.241 | 3.323 | 5.505 | 2558 | 1.426 | 3.105 | all met | 1 | 41 | 70 |
| fs_hv_85_plow | 3.512 | 4.295 | 3.512 | 5.379 | 2804 | 1.415 | 2.668 | all met | 1 | 31 | 57 |
| fs_hv_85_phigh | 3.09 | 3.983 | 3.09 | 5.187 | 2555 | 1.348 | 3.308 | all met | 1 | 35 | 62 |

### Detector (pfd)

40 of the 40 crossings ran.

| Crossing | up_width_ps | dn_width_ps | net_p500_ps | net_m500_ps | small_skew_gain | pump_gain_ua | charge_zero_fc | first_dn_ns | Rows | Exit | Elapsed (s) | CPU (s) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---:|---:|---:|
| tt_lv_m40_plow | 253.1 | 252.4 | 510.8 | -506 | 1.133 | 497.3 | -972.2 | 0.24 | none judged | 0 | 161 | 160 |
| tt_lv_m40_phigh | 251.9 | 251.2 | 510.8 | -506.1 | 1.135 | 349.4 | -706.8 | 0.2384 | none judged | 0 | 152 | 150 |
| tt_lv_85_plow | 290.9 | 289.7 | 510.4 | -505.1 | 1.11 | 422.1 | -874 | 0.2759 | none judged | 0 | 146 | 147 |
| tt_lv_85_phigh | 290.4 | 289.2 | 510.4 | -505.1 | 1.11 | 303.9 | -653.6 | 0.275 | none judged | 0 | 145 | 146 |
| tt_hv_m40_plow | 218.2 | 217.7 | 509.1 | -505.3 | 1.132 | 434.2 | -886.2 | 0.207 | none judged | 0 | 155 | 155 |
| tt_hv_m40_phigh | 217.4 | 216.8 | 509.1 | -505.3 | 1.132 | 315 | -665.9 | 0.2058 | none judged | 0 | 137 | 137 |
| tt_hv_85_plow | 253.3 | 252.2 | 509.5 | -504.9 | 1.116 | 380.7 | -817.8 | 0.2394 | none judged | 0 | 141 | 141 |
| tt_hv_85_phigh | 252.9 | 251.9 | 509.5 | -504.9 | 1.117 | 277.9 | -619.7 | 0.2387 | none judged | 0 | 157 | 157 |
| ss_lv_m40_plow | 306.8 | 306 | 511.3 | -505.5 | 1.113 | 504.9 | -977.5 | 0.2924 | none judged | 0 | 207 | 158 |
| ss_lv_m40_phigh | 305.3 | 304.5 | 511.3 | -505.5 | 1.113 | 357.8 | -714.4 | 0.2905 | none judged | 0 | 173 | 139 |
| ss_lv_85_plow | 351.4 | 350 | 510.7 | -504.4 | 1.089 | 429.2 | -879.3 | 0.3355 | none judged | 0 | 186 | 143 |
| ss_lv_85_phigh | 350.9 | 349.5 | 510.7 | -504.5 | 1.09 | 310.3 | -661.2 | 0.3346 | none judged | 0 | 151 | 151 |
| ss_hv_m40_plow | 259.5 | 258.7 | 509.5 | -504.8 | 1.112 | 445 | -898.4 | 0.2476 | none judged | 0 | 300 | 203 |
| ss_hv_m40_phigh | 258.5 | 257.7 | 509.5 | -504.8 | 1.113 | 323.5 | -675.9 | 0.2462 | none judged | 0 | 260 | 207 |
| ss_hv_85_plow | 302.6 | 301.4 | 509.7 | -504.3 | 1.094 | 389.8 | -829.1 | 0.288 | none judged | 0 | 207 | 173 |
| ss_hv_85_phigh | 302.3 | 301 | 509.7 | -504.4 | 1.095 | 284.6 | -629.8 | 0.2873 | none judged | 0 | 254 | 171 |
| ff_lv_m40_plow | 221.7 | 221.3 | 510.2 | -506.3 | 1.147 | 491.9 | -966.4 | 0.2089 | none judged | 0 | 247 | 179 |
| ff_lv_m40_phigh | 220.8 | 220.4 | 510.3 | -506.3 | 1.149 | 343.3 | -698.9 | 0.2075 | none judged | 0 | 258 | 191 |
| ff_lv_85_plow | 247.8 | 246.8 | 510.2 | -505.7 | 1.128 | 418.7 | -867.4 | 0.2332 | none judged | 0 | 182 | 148 |
| ff_lv_85_phigh | 247.3 | 246.4 | 510.3 | -505.7 | 1.13 | 300.5 | -644.1 | 0.2324 | none judged | 0 | 234 | 175 |
| ff_hv_m40_plow | 194.8 | 194.5 | 508.7 | -505.4 | 1.14 | 425.8 | -872.2 | 0.1837 | none judged | 0 | 181 | 171 |
| ff_hv_m40_phigh | 194.2 | 193.8 | 508.7 | -505.5 | 1.141 | 308.3 | -654.4 | 0.1827 | none judged | 0 | 158 | 157 |
| ff_hv_85_plow | 218.1 | 217.3 | 509.5 | -505.5 | 1.134 | 374.5 | -806.4 | 0.2047 | none judged | 0 | 236 | 195 |
| ff_hv_85_phigh | 217.8 | 217 | 509.5 | -505.5 | 1.134 | 273.5 | -608.9 | 0.204 | none judged | 0 | 170 | 155 |
| sf_lv_m40_plow | 246.5 | 246.4 | 515.8 | -510.4 | 1.191 | 807.1 | -1492 | 0.2278 | none judged | 0 | 294 | 209 |
| sf_lv_m40_phigh | 244.7 | 244.6 | 515.9 | -510.5 | 1.194 | 727.5 | -1343 | 0.2255 | none judged | 0 | 314 | 209 |
| sf_lv_85_plow | 277.8 | 276.7 | 513 | -507.2 | 1.141 | 433.4 | -892.6 | 0.2593 | none judged | 0 | 240 | 179 |
| sf_lv_85_phigh | 276.9 | 275.9 | 513 | -507.2 | 1.143 | 307.4 | -660.1 | 0.258 | none judged | 0 | 290 | 206 |
| sf_hv_m40_plow | 214.8 | 214.5 | 512.3 | -508 | 1.173 | 438.8 | -890.6 | 0.2003 | none judged | 0 | 167 | 166 |
| sf_hv_m40_phigh | 213.5 | 213.2 | 512.3 | -508 | 1.175 | 317.4 | -668.8 | 0.1986 | none judged | 0 | 192 | 191 |
| sf_hv_85_plow | 244.3 | 243.4 | 511.5 | -506.6 | 1.142 | 381 | -822.3 | 0.2278 | none judged | 0 | 127 | 125 |
| sf_hv_85_phigh | 243.6 | 242.7 | 511.5 | -506.6 | 1.144 | 276.7 | -622.4 | 0.2268 | none judged | 0 | 140 | 141 |
| fs_lv_m40_plow | 266.6 | 265.8 | 508.6 | -504 | 1.102 | 465.3 | -923.1 | 0.2562 | none judged | 0 | 293 | 199 |
| fs_lv_m40_phigh | 265.9 | 265.1 | 508.6 | -504 | 1.102 | 337.6 | -690.3 | 0.2551 | none judged | 0 | 241 | 206 |
| fs_lv_85_plow | 309.3 | 308 | 509 | -503.8 | 1.088 | 427.9 | -876.3 | 0.2967 | none judged | 0 | 287 | 191 |
| fs_lv_85_phigh | 309.2 | 307.9 | 509.1 | -503.8 | 1.089 | 307.1 | -653.3 | 0.2963 | none judged | 0 | 247 | 166 |
| fs_hv_m40_plow | 226.4 | 225.7 | 507.5 | -503.7 | 1.105 | 432.1 | -881.3 | 0.2171 | none judged | 0 | 165 | 162 |
| fs_hv_m40_phigh | 225.9 | 225.2 | 507.5 | -503.7 | 1.104 | 314.3 | -662.5 | 0.2163 | none judged | 0 | 160 | 160 |
| fs_hv_85_plow | 265.7 | 264.6 | 508.3 | -503.8 | 1.095 | 383.3 | -812.4 | 0.2539 | none judged | 0 | 175 | 175 |
| fs_hv_85_phigh | 265.7 | 264.6 | 508.3 | -503.8 | 1.095 | 280.1 | -615.8 | 0.2535 | none judged | 0 | 150 | 147 |

### Regulator (ldo)

40 of the 40 crossings ran.

| Crossing | vreg_v | vdd_min_v | dropout_mv | line_mv_per_v | psrr_10mhz_db | psrr_min_db | pm_deg | undershoot_mv | startup_us | en_start_us | iq_ma | Rows | Exit | Elapsed (s) | CPU (s) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|---:|---:|---:|
| tt_lv_m40_plow | 1.512 | 1.532 | 35.61 | 2.733 | 21.9 | 21.18 | 62.81 | 20.35 | 9.77 | 0.9625 | 0.4586 | none judged | 0 | 34 | 34 |
| tt_lv_m40_phigh | 1.512 | 1.524 | 27.36 | 1.656 | 24.72 | 23.76 | 55.95 | 17.95 | 9.985 | 1.597 | 0.3087 | none judged | 0 | 38 | 38 |
| tt_lv_85_plow | 1.51 | 1.532 | 37.15 | 3.678 | 17.51 | 17.51 | 73.49 | 23.72 | 9.84 | 1.748 | 0.6252 | none judged | 0 | 35 | 35 |
| tt_lv_85_phigh | 1.51 | 1.522 | 26.81 | 0.1 | 21.13 | 21.11 | 69.07 | 20.84 | 9.995 | 2.953 | 0.4107 | none judged | 0 | 38 | 38 |
| tt_hv_m40_plow | 1.482 | 1.504 | 36.77 | 2.4 | 28.66 | 28.09 | 53.55 | 19.69 | 8.713 | 1.143 | 0.4782 | none judged | 0 | 33 | 33 |
| tt_hv_m40_phigh | 1.482 | 1.496 | 28.74 | 1.5 | 29.65 | 29.51 | 50.49 | 17.16 | 8.923 | 1.907 | 0.3213 | none judged | 0 | 36 | 36 |
| tt_hv_85_plow | 1.481 | 1.506 | 39.73 | 4.722 | 27.67 | 27.67 | 61.86 | 22.66 | 8.773 | 1.952 | 0.6552 | none judged | 0 | 33 | 33 |
| tt_hv_85_phigh | 1.481 | 1.492 | 25.98 | 2.344 | 28.8 | 28.76 | 59.33 | 20.04 | 8.878 | 3.307 | 0.4252 | none judged | 0 | 35 | 35 |
| ss_lv_m40_plow | 1.511 | 1.538 | 41.72 | 4.372 | 21.28 | 20.8 | 64.24 | 20.71 | 9.76 | 0.8575 | 0.4632 | none judged | 0 | 47 | 47 |
| ss_lv_m40_phigh | 1.512 | 1.526 | 29.25 | 2.294 | 24.56 | 23.97 | 57.56 | 18.11 | 10 | 1.427 | 0.3107 | none judged | 0 | 50 | 49 |
| ss_lv_85_plow | 1.51 | 1.56 | 65.44 | 9.6 | 16.57 | 16.57 | 73.93 | 23.89 | 9.82 | 1.518 | 0.6339 | none judged | 0 | 33 | 33 |
| ss_lv_85_phigh | 1.511 | 1.524 | 28.26 | 3.117 | 20.77 | 20.73 | 70.44 | 20.89 | 10.06 | 2.553 | 0.4157 | none judged | 0 | 35 | 35 |
| ss_hv_m40_plow | 1.482 | 1.514 | 46.58 | 3.656 | 28.99 | 28.73 | 54.56 | 19.86 | 8.703 | 1.022 | 0.4839 | none judged | 0 | 53 | 53 |
| ss_hv_m40_phigh | 1.482 | 1.498 | 30.5 | 2.017 | 30.17 | 30.15 | 51.71 | 16.94 | 8.933 | 1.708 | 0.3239 | none judged | 0 | 47 | 47 |
| ss_hv_85_plow | 1.482 | 1.544 | 77.2 | 7.878 | 27.83 | 27.83 | 62.55 | 22.64 | 8.753 | 1.692 | 0.6673 | none judged | 0 | 46 | 46 |
| ss_hv_85_phigh | 1.482 | 1.496 | 29.24 | 3.2 | 29.2 | 29.13 | 60.07 | 19.86 | 8.963 | 2.857 | 0.4311 | none judged | 0 | 47 | 47 |
| ff_lv_m40_plow | 1.511 | 1.53 | 33.8 | 2.05 | 21.98 | 20.91 | 61.07 | 20.77 | 9.75 | 1.107 | 0.4537 | none judged | 0 | 34 | 34 |
| ff_lv_m40_phigh | 1.511 | 1.522 | 25.67 | 1.356 | 24.41 | 23.02 | 54.38 | 17.88 | 9.96 | 1.837 | 0.3066 | none judged | 0 | 35 | 36 |
| ff_lv_85_plow | 1.509 | 1.528 | 34.06 | -3.65 | 17.96 | 17.96 | 72.94 | 23.6 | 9.805 | 2.077 | 0.6154 | none judged | 0 | 37 | 38 |
| ff_lv_85_phigh | 1.509 | 1.518 | 24.35 | -8.044 | 21.29 | 21.29 | 67.66 | 20.76 | 9.83 | 3.527 | 0.4058 | none judged | 0 | 35 | 36 |
| ff_hv_m40_plow | 1.482 | 1.502 | 35.1 | 1.861 | 27.76 | 26.8 | 52.49 | 19.64 | 8.698 | 1.312 | 0.4724 | none judged | 0 | 47 | 48 |
| ff_hv_m40_phigh | 1.482 | 1.494 | 27.1 | 1.261 | 28.58 | 27.9 | 49.3 | 17.3 | 8.898 | 2.188 | 0.3189 | none judged | 0 | 49 | 50 |
| ff_hv_85_plow | 1.48 | 1.5 | 34.95 | 2.989 | 27.2 | 27.19 | 61.33 | 22.84 | 8.743 | 2.353 | 0.6431 | none judged | 0 | 33 | 33 |
| ff_hv_85_phigh | 1.479 | 1.49 | 25.61 | 1.228 | 28.27 | 28.26 | 58.82 | 20.49 | 10.64 | 4.008 | 0.4196 | none judged | 0 | 42 | 42 |
| sf_lv_m40_plow | 1.51 | 1.6 | 104.9 | 9.989 | 19.6 | 19.04 | 65.44 | 20.83 | 9.14 | 0.8275 | 0.4501 | none judged | 0 | 45 | 45 |
| sf_lv_m40_phigh | 1.511 | 1.542 | 45.63 | 4.067 | 23.83 | 23.25 | 58.2 | 17.74 | 9.85 | 1.383 | 0.303 | none judged | 0 | 53 | 53 |
| sf_lv_85_plow | 1.507 | 1.624 | 132.4 | 24.49 | 14.44 | 14.42 | 76.38 | 24.25 | 9.04 | 1.532 | 0.6149 | none judged | 0 | 41 | 42 |
| sf_lv_85_phigh | 1.51 | 1.544 | 48.66 | 5.322 | 20.42 | 20.38 | 70.58 | 20.45 | 9.97 | 2.592 | 0.4041 | none judged | 0 | 50 | 50 |
| sf_hv_m40_plow | 1.482 | 1.584 | 116.7 | 7.517 | 28.34 | 28.07 | 54.97 | 19.42 | 8.133 | 1.012 | 0.4707 | none judged | 0 | 63 | 63 |
| sf_hv_m40_phigh | 1.482 | 1.522 | 54.56 | 3.356 | 29.62 | 29.61 | 52.52 | 17.02 | 8.758 | 1.692 | 0.3163 | none judged | 0 | 54 | 55 |
| sf_hv_85_plow | 1.481 | 1.62 | 153.5 | 17.76 | 27 | 27 | 62.67 | 22.09 | 8.053 | 1.738 | 0.6449 | none judged | 0 | 55 | 55 |
| sf_hv_85_phigh | 1.482 | 1.526 | 59.2 | 5.033 | 28.65 | 28.58 | 60.47 | 19.45 | 8.828 | 2.938 | 0.4188 | none judged | 0 | 55 | 56 |
| fs_lv_m40_plow | 1.511 | 1.528 | 31.86 | 1.656 | 22 | 20.78 | 61.11 | 21.27 | 9.745 | 1.103 | 0.4655 | none judged | 0 | 35 | 35 |
| fs_lv_m40_phigh | 1.511 | 1.52 | 23.84 | 1.161 | 24.62 | 22.86 | 53.73 | 18.78 | 9.945 | 1.827 | 0.3138 | none judged | 0 | 38 | 38 |
| fs_lv_85_plow | 1.508 | 1.528 | 34.61 | -1.239 | 17.79 | 17.79 | 72.73 | 23.95 | 9.815 | 1.988 | 0.6306 | none judged | 0 | 50 | 50 |
| fs_lv_85_phigh | 1.507 | 1.518 | 25.66 | -4.344 | 21.19 | 21.19 | 67.95 | 21.39 | 9.855 | 3.366 | 0.4172 | none judged | 0 | 37 | 37 |
| fs_hv_m40_plow | 1.482 | 1.5 | 33.23 | 1.539 | 28.5 | 27.27 | 51.74 | 19.91 | 8.693 | 1.282 | 0.4847 | none judged | 0 | 44 | 44 |
| fs_hv_m40_phigh | 1.482 | 1.492 | 25.31 | 1.1 | 29.32 | 28.22 | 48.15 | 17.91 | 8.888 | 2.132 | 0.326 | none judged | 0 | 46 | 47 |
| fs_hv_85_plow | 1.479 | 1.5 | 35.43 | 3.389 | 27.83 | 27.82 | 61.28 | 23.09 | 8.748 | 2.206 | 0.6644 | none judged | 0 | 49 | 50 |
| fs_hv_85_phigh | 1.478 | 1.49 | 26.82 | 2.05 | 28.7 | 28.69 | 58.43 | 21.1 | 10.38 | 3.748 | 0.4322 | none judged | 0 | 52 | 52 |

### Divide-by-two, buffers and converter (buf)

3 of the 40 crossings ran.

| Crossing | div2_ratio | iq_phase_error_deg | lo_swing_mv | ck_duty_pct | div2_ma | buf_ma | c2c_ma | div2_fmax_mhz | Rows | Exit | Elapsed (s) | CPU (s) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---:|---:|---:|
| ss_lv_m40_plow | 0.5 | 0.0344 | 435.4 | 49.98 | 3.055 | 5.1 | 0.1756 | 1.54e+04 | none judged | 0 | 130 | 130 |
| ss_lv_85_plow | 0.5 | 0.4048 | 508.5 | 50.85 | 3.929 | 6.787 | 0.2025 | 1.54e+04 | none judged | 0 | 117 | 117 |
| ss_lv_85_phigh | 0.5 | 0.2448 | 500.4 | 50.64 | 2.719 | 4.559 | 0.2016 | 1.386e+04 | none judged | 0 | 140 | 140 |

On the mended divide-by-two, with its clock gates at 0.65 of vreg, the buf bench ran again at the three crossings where the mmd bench had no divider clock (run f9/crossings, 2026-12-22 at 23:32 UTC).

| Crossing | div2_ratio | iq_phase_error_deg | lo_swing_mv | ck_duty_pct | div2_ma | buf_ma | c2c_ma | div2_fmax_mhz | Rows | Exit | Elapsed (s) | CPU (s) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---:|---:|---:|
| ss_lv_85_plow | 0.5 | 0.3453 | 522.48 | 50.455 | 3.4668 | 7.0022 | 0.20259 | 14632 | none judged | 0 | 88 | 88 |
| fs_lv_85_plow | 0.5 | 0.29768 | 547.26 | 50.65 | 3.4727 | 6.9772 | 0.21824 | 15402 | none judged | 0 | 73 | 74 |
| ff_lv_85_plow | 0.5 | 0.092612 | 591.38 | 50.947 | 3.8832 | 6.9317 | 0.23759 | 15402 | none judged | 0 | 74 | 75 |

At ss_lv_85_plow the mended cell draws 3.47 mA against 3.93 mA before, because the lower clock bias leaves its tails less headroom (0.13 V against 0.24 V at the balanced operating point), and the LO swing reads 522 mV against 509 mV.

### Divider (mmd)

15 of the 40 crossings ran.

| Crossing | ratio_errors | periods | reset_to_fdiv_ck | first_edge_ns | fdiv_high_min_ck | load_ns | load_lead_ns | Rows | Exit | Elapsed (s) | CPU (s) |
|---|---:|---:|---:|---:|---:|---:|---:|---|---:|---:|---:|
| ss_lv_m40_plow | 0 | 24 | 1 | 0.682 | 3.96 | 7.786 | 0.251 | all met | 0 | 178 | 179 |
| ss_lv_m40_phigh | 0 | 24 | 1 | 0.723 | 3.97 | 7.789 | 0.251 | all met | 0 | 174 | 175 |
| ss_lv_85_plow | void | void | void | void | void | void | void | divider_ratios not measured | 1 | 166 | 166 |
| ss_lv_85_phigh | 0 | 24 | 1 | 0.99 | 3.95 | 7.784 | 0.259 | all met | 0 | 180 | 181 |
| ff_lv_m40_plow | 0 | 24 | 1 | 0.418 | 3.98 | 7.865 | 0.173 | all met | 0 | 273 | 272 |
| ff_lv_m40_phigh | 0 | 24 | 1 | 0.443 | 3.98 | 7.865 | 0.173 | all met | 0 | 284 | 280 |
| ff_lv_85_plow | void | void | void | void | void | void | void | divider_ratios not measured | 1 | 139 | 140 |
| ff_lv_85_phigh | 0 | 24 | 1 | 0.785 | 3.97 | 7.864 | 0.178 | all met | 0 | 169 | 169 |
| sf_lv_m40_plow | 0 | 24 | 2 | 1.072 | 3.98 | 7.84 | 0.202 | all met | 0 | 182 | 182 |
| sf_lv_m40_phigh | 0 | 24 | 1 | 0.498 | 3.97 | 7.836 | 0.202 | all met | 0 | 180 | 180 |
| sf_lv_85_plow | 0 | 24 | 1 | 0.942 | 3.91 | 7.835 | 0.201 | all met | 0 | 190 | 187 |
| sf_lv_85_phigh | 0 | 24 | 1 | 0.829 | 3.96 | 7.842 | 0.201 | all met | 0 | 195 | 192 |
| fs_lv_m40_plow | 0 | 24 | 1 | 0.564 | 3.96 | 7.82 | 0.216 | all met | 0 | 259 | 255 |
| fs_lv_85_plow | void | void | void | void | void | void | void | divider_ratios not measured | 1 | 197 | 196 |
| fs_lv_85_phigh | 0 | 24 | 1 | 0.926 | 3.96 | 7.815 | 0.228 | all met | 0 | 227 | 226 |

### Divider (mmd) on the mended divide-by-two

40 of the 40 crossings ran, with the clock gates of the divide-by-two at 0.65 of vreg (see the failure below). The runs were made by the crossings target's rules, three at a time, with the output folder in the scratch area (run f9/crossings) on 2026-12-22 between 22:56 and 23:31 UTC, on commit d30bf30 with the uncommitted edits that each log lists.

The bench now also runs each ratio 12 to 19 once at the band search's highest oscillator frequency, with the tank's least settled swing on the divide-by-two. search_top_mhz is that frequency as read from the divider clock, and search_top_drive_v the drive's peak between tp and tn, 1 to 2 % under the swing because of the stand-in's 150 ohm. The deck tells the corners apart by their temperature and supply, so the crossings at 85 °C and 1.89 V take ff's figures (3007.9 MHz, 1.224 V), those at -40 °C and 1.71 V take ss_m40's, and every other crossing takes the highest frequency and the least swing of the three (3011.5 MHz, 1.042 V).

| Crossing | ratio_errors | periods | reset_to_fdiv_ck | first_edge_ns | fdiv_high_min_ck | load_ns | load_lead_ns | search_top_mhz | search_top_drive_v | search_top_errors | Rows | Exit | Elapsed (s) | CPU (s) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|---:|---:|---:|
| tt_lv_m40_plow | 0 | 24 | 1 | 0.509 | 3.97 | 7.83 | 0.206 | 3011.4 | 1.0313 | 0 | all met | 0 | 131 | 131 |
| tt_lv_m40_phigh | 0 | 24 | 1 | 0.87 | 3.97 | 7.836 | 0.206 | 3011.4 | 1.0339 | 0 | all met | 0 | 130 | 130 |
| tt_lv_85_plow | 0 | 24 | 1 | 0.851 | 3.97 | 7.83 | 0.212 | 3011.5 | 1.0242 | 0 | all met | 0 | 130 | 130 |
| tt_lv_85_phigh | 0 | 24 | 1 | 0.871 | 3.97 | 7.83 | 0.212 | 3011.5 | 1.0283 | 0 | all met | 0 | 122 | 122 |
| tt_hv_m40_plow | 0 | 24 | 1 | 0.739 | 3.98 | 7.871 | 0.172 | 3011.5 | 1.0305 | 0 | all met | 0 | 129 | 129 |
| tt_hv_m40_phigh | 0 | 24 | 1 | 0.764 | 3.98 | 7.871 | 0.171 | 3011.4 | 1.0335 | 0 | all met | 0 | 135 | 136 |
| tt_hv_85_plow | 0 | 24 | 1 | 0.78 | 3.97 | 7.859 | 0.183 | 3007.9 | 1.2036 | 0 | all met | 0 | 130 | 131 |
| tt_hv_85_phigh | 0 | 24 | 1 | 0.799 | 3.97 | 7.859 | 0.183 | 3007.9 | 1.2078 | 0 | all met | 0 | 116 | 116 |
| ss_lv_m40_plow | 0 | 24 | 1 | 0.677 | 3.96 | 7.787 | 0.251 | 3011.2 | 1.0296 | 0 | all met | 0 | 124 | 125 |
| ss_lv_m40_phigh | 0 | 24 | 1 | 0.716 | 3.97 | 7.789 | 0.251 | 3011.3 | 1.033 | 0 | all met | 0 | 117 | 118 |
| ss_lv_85_plow | 0 | 24 | 1 | 0.639 | 3.96 | 7.778 | 0.259 | 3011.5 | 1.0241 | 0 | all met | 0 | 122 | 122 |
| ss_lv_85_phigh | 0 | 24 | 1 | 0.66 | 3.96 | 7.778 | 0.259 | 3011.5 | 1.0273 | 0 | all met | 0 | 120 | 121 |
| ss_hv_m40_plow | 0 | 24 | 1 | 0.831 | 3.97 | 7.837 | 0.205 | 3011.4 | 1.0287 | 0 | all met | 0 | 115 | 116 |
| ss_hv_m40_phigh | 0 | 24 | 1 | 0.862 | 3.97 | 7.837 | 0.205 | 3011.4 | 1.0326 | 0 | all met | 0 | 127 | 128 |
| ss_hv_85_plow | 0 | 24 | 1 | 0.87 | 3.98 | 7.822 | 0.22 | 3007.9 | 1.2036 | 0 | all met | 0 | 118 | 119 |
| ss_hv_85_phigh | 0 | 24 | 1 | 0.889 | 3.97 | 7.822 | 0.22 | 3007.9 | 1.2068 | 0 | all met | 0 | 123 | 124 |
| ff_lv_m40_plow | 0 | 24 | 1 | 0.743 | 3.98 | 7.87 | 0.173 | 3011.5 | 1.0327 | 0 | all met | 0 | 124 | 125 |
| ff_lv_m40_phigh | 0 | 24 | 1 | 0.769 | 3.98 | 7.87 | 0.173 | 3011.4 | 1.0347 | 0 | all met | 0 | 124 | 124 |
| ff_lv_85_plow | 0 | 24 | 1 | 0.763 | 3.98 | 7.864 | 0.178 | 3011.5 | 1.0249 | 0 | all met | 0 | 119 | 119 |
| ff_lv_85_phigh | 0 | 24 | 1 | 0.782 | 3.98 | 7.865 | 0.178 | 3011.5 | 1.0291 | 0 | all met | 0 | 122 | 122 |
| ff_hv_m40_plow | 0 | 24 | 1 | 0.672 | 3.99 | 7.897 | 0.146 | 3011.5 | 1.0321 | 0 | all met | 0 | 124 | 124 |
| ff_hv_m40_phigh | 0 | 24 | 1 | 0.694 | 3.99 | 7.897 | 0.146 | 3011.5 | 1.0344 | 0 | all met | 0 | 134 | 135 |
| ff_hv_85_plow | 0 | 24 | 1 | 0.708 | 3.97 | 7.887 | 0.155 | 3007.9 | 1.2042 | 0 | all met | 0 | 134 | 134 |
| ff_hv_85_phigh | 0 | 24 | 1 | 0.726 | 3.98 | 7.887 | 0.155 | 3007.9 | 1.2086 | 0 | all met | 0 | 132 | 133 |
| sf_lv_m40_plow | 0 | 24 | 2 | 1.12 | 3.98 | 7.84 | 0.202 | 3011.4 | 1.0323 | 0 | all met | 0 | 133 | 134 |
| sf_lv_m40_phigh | 0 | 24 | 1 | 0.491 | 3.97 | 7.836 | 0.202 | 3011.4 | 1.0346 | 0 | all met | 0 | 129 | 130 |
| sf_lv_85_plow | 0 | 24 | 1 | 0.803 | 3.97 | 7.841 | 0.201 | 3011.5 | 1.0244 | 0 | all met | 0 | 122 | 123 |
| sf_lv_85_phigh | 0 | 24 | 1 | 0.824 | 3.97 | 7.842 | 0.201 | 3011.5 | 1.0286 | 0 | all met | 0 | 115 | 115 |
| sf_hv_m40_plow | 0 | 24 | 1 | 0.7 | 3.98 | 7.875 | 0.167 | 3011.5 | 1.0318 | 0 | all met | 0 | 124 | 124 |
| sf_hv_m40_phigh | 0 | 24 | 1 | 0.725 | 3.98 | 7.875 | 0.167 | 3011.4 | 1.0342 | 0 | all met | 0 | 130 | 130 |
| sf_hv_85_plow | 0 | 24 | 1 | 0.742 | 3.98 | 7.869 | 0.173 | 3007.9 | 1.2038 | 0 | all met | 0 | 124 | 125 |
| sf_hv_85_phigh | 0 | 24 | 1 | 0.761 | 3.98 | 7.869 | 0.173 | 3007.9 | 1.2082 | 0 | all met | 0 | 125 | 125 |
| fs_lv_m40_plow | 0 | 24 | 1 | 0.89 | 3.97 | 7.826 | 0.216 | 3011.4 | 1.03 | 0 | all met | 0 | 124 | 124 |
| fs_lv_m40_phigh | 0 | 24 | 1 | 0.922 | 3.97 | 7.826 | 0.216 | 3011.4 | 1.0332 | 0 | all met | 0 | 117 | 118 |
| fs_lv_85_plow | 0 | 24 | 1 | 0.906 | 3.97 | 7.815 | 0.229 | 3011.5 | 1.0244 | 0 | all met | 0 | 120 | 121 |
| fs_lv_85_phigh | 0 | 24 | 1 | 0.925 | 3.97 | 7.815 | 0.228 | 3011.5 | 1.0278 | 0 | all met | 0 | 114 | 114 |
| fs_hv_m40_plow | 0 | 24 | 1 | 0.78 | 3.97 | 7.863 | 0.179 | 3011.4 | 1.0291 | 0 | all met | 0 | 122 | 122 |
| fs_hv_m40_phigh | 0 | 24 | 1 | 0.804 | 3.97 | 7.864 | 0.179 | 3011.4 | 1.0327 | 0 | all met | 0 | 123 | 124 |
| fs_hv_85_plow | 0 | 24 | 1 | 0.822 | 3.97 | 7.848 | 0.195 | 3007.9 | 1.2039 | 0 | all met | 0 | 141 | 142 |
| fs_hv_85_phigh | 0 | 24 | 1 | 0.841 | 3.97 | 7.848 | 0.195 | 3007.9 | 1.2072 | 0 | all met | 0 | 140 | 141 |

Every ratio counts at every crossing, at 2984 MHz and at the search's top, and the three crossings that had no divider clock before now count as the others do.

The table's swings need not be a crossing's own. The start-up runs of the present core (runs f9/crossings/startup_*) give a least swing of 1.10 V at ss_lv_85_plow, above the 1.042 V it was driven with, but 0.90 V at ss_hv_85_phigh (code 63), which took ff's 1.224 V. A copy of the deck with 0.90 V at 3011.5 MHz (runs f9/mmdlow_*, 0.886 V at the divide-by-two) counted every ratio at ss_hv_85_phigh and at ss_lv_85_phigh, with search_top_errors 0.

### Bank, extracted (bank)

40 of the 40 crossings ran.

| Crossing | c0_ff | unit_ff | lsb_ff | segment_ohm | segment_q | q_code0 | q_code63 | varactor_ff | Rows | Exit | Elapsed (s) | CPU (s) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---:|---:|---:|
| tt_lv_m40_plow | 229.7 | 7.751 | 6.786 | 22.29 | 39.02 | 67.73 | 45.76 | 11.2 | none judged | 0 | 5 | 5 |
| tt_lv_m40_phigh | 243.5 | 10.7 | 10.42 | 20.61 | 30.72 | 68.65 | 36.2 | 12.08 | none judged | 0 | 5 | 5 |
| tt_lv_85_plow | 233.1 | 7.729 | 6.753 | 34.68 | 25.13 | 71.43 | 31.98 | 10.47 | none judged | 0 | 5 | 6 |
| tt_lv_85_phigh | 247.2 | 10.66 | 10.37 | 31.5 | 20.14 | 71.87 | 24.95 | 11.29 | none judged | 0 | 5 | 5 |
| tt_hv_m40_plow | 229.7 | 7.752 | 6.788 | 19.99 | 43.51 | 67.73 | 49.91 | 11.2 | none judged | 0 | 8 | 8 |
| tt_hv_m40_phigh | 243.5 | 10.7 | 10.42 | 18.59 | 34.07 | 68.65 | 39.6 | 12.08 | none judged | 0 | 7 | 8 |
| tt_hv_85_plow | 233.1 | 7.732 | 6.756 | 31.46 | 27.7 | 71.43 | 34.79 | 10.47 | none judged | 0 | 5 | 5 |
| tt_hv_85_phigh | 247.2 | 10.67 | 10.37 | 28.66 | 22.13 | 71.87 | 27.2 | 11.29 | none judged | 0 | 5 | 6 |
| ss_lv_m40_plow | 232.6 | 7.694 | 6.751 | 25.71 | 34.08 | 70 | 41.3 | 11.15 | none judged | 0 | 6 | 6 |
| ss_lv_m40_phigh | 246.8 | 10.63 | 10.37 | 23.53 | 27.08 | 71.4 | 32.61 | 12.02 | none judged | 0 | 6 | 6 |
| ss_lv_85_plow | 236.2 | 7.668 | 6.713 | 40.11 | 21.89 | 74.04 | 28.56 | 10.48 | none judged | 0 | 6 | 6 |
| ss_lv_85_phigh | 250.7 | 10.59 | 10.31 | 36.15 | 17.66 | 74.92 | 22.26 | 11.29 | none judged | 0 | 6 | 6 |
| ss_hv_m40_plow | 232.6 | 7.696 | 6.752 | 22.98 | 38.13 | 70 | 45.28 | 11.15 | none judged | 0 | 5 | 6 |
| ss_hv_m40_phigh | 246.8 | 10.63 | 10.38 | 21.13 | 30.15 | 71.4 | 35.87 | 12.02 | none judged | 0 | 7 | 7 |
| ss_hv_85_plow | 236.2 | 7.671 | 6.717 | 36.3 | 24.19 | 74.04 | 31.18 | 10.48 | none judged | 0 | 6 | 6 |
| ss_hv_85_phigh | 250.7 | 10.6 | 10.32 | 32.8 | 19.46 | 74.92 | 24.35 | 11.29 | none judged | 0 | 7 | 7 |
| ff_lv_m40_plow | 226.4 | 7.816 | 6.83 | 19.21 | 44.91 | 65.35 | 50.7 | 11.24 | none judged | 0 | 7 | 7 |
| ff_lv_m40_phigh | 239.7 | 10.77 | 10.48 | 17.99 | 34.97 | 65.85 | 40.18 | 12.13 | none judged | 0 | 7 | 7 |
| ff_lv_85_plow | 229.4 | 7.798 | 6.801 | 29.8 | 29 | 68.74 | 35.84 | 10.44 | none judged | 0 | 5 | 6 |
| ff_lv_85_phigh | 243 | 10.74 | 10.43 | 27.31 | 23.06 | 68.82 | 28.02 | 11.26 | none judged | 0 | 6 | 6 |
| ff_hv_m40_plow | 226.4 | 7.817 | 6.831 | 17.28 | 49.93 | 65.35 | 55.02 | 11.24 | none judged | 0 | 7 | 7 |
| ff_hv_m40_phigh | 239.7 | 10.77 | 10.48 | 16.28 | 38.63 | 65.85 | 43.75 | 12.13 | none judged | 0 | 8 | 8 |
| ff_hv_85_plow | 229.4 | 7.8 | 6.803 | 27.06 | 31.93 | 68.74 | 38.88 | 10.44 | none judged | 0 | 7 | 7 |
| ff_hv_85_phigh | 243 | 10.75 | 10.44 | 24.9 | 25.29 | 68.82 | 30.45 | 11.26 | none judged | 0 | 5 | 6 |
| sf_lv_m40_plow | 223.8 | 7.864 | 6.87 | 20.61 | 41.6 | 66.86 | 47.83 | 11.32 | none judged | 0 | 5 | 5 |
| sf_lv_m40_phigh | 236.7 | 10.82 | 10.53 | 19.2 | 32.59 | 67.79 | 37.85 | 12.21 | none judged | 0 | 5 | 5 |
| sf_lv_85_plow | 226.6 | 7.845 | 6.838 | 31.92 | 26.9 | 69.68 | 33.55 | 10.46 | none judged | 0 | 5 | 5 |
| sf_lv_85_phigh | 239.8 | 10.8 | 10.48 | 29.2 | 21.46 | 70.14 | 26.2 | 11.28 | none judged | 0 | 5 | 5 |
| sf_hv_m40_plow | 223.8 | 7.865 | 6.872 | 18.62 | 46.05 | 66.86 | 51.83 | 11.32 | none judged | 0 | 7 | 7 |
| sf_hv_m40_phigh | 236.7 | 10.83 | 10.53 | 17.44 | 35.89 | 67.79 | 41.15 | 12.21 | none judged | 0 | 7 | 7 |
| sf_hv_85_plow | 226.6 | 7.847 | 6.84 | 29.12 | 29.49 | 69.68 | 36.3 | 10.46 | none judged | 0 | 5 | 5 |
| sf_hv_85_phigh | 239.8 | 10.8 | 10.48 | 26.72 | 23.45 | 70.14 | 28.4 | 11.28 | none judged | 0 | 5 | 5 |
| fs_lv_m40_plow | 235.1 | 7.649 | 6.71 | 24.14 | 36.51 | 68.47 | 43.66 | 11.05 | none judged | 0 | 6 | 6 |
| fs_lv_m40_phigh | 249.8 | 10.58 | 10.32 | 22.17 | 28.88 | 69.37 | 34.51 | 11.91 | none judged | 0 | 5 | 5 |
| fs_lv_85_plow | 238.8 | 7.624 | 6.676 | 37.7 | 23.43 | 72.9 | 30.39 | 10.41 | none judged | 0 | 5 | 6 |
| fs_lv_85_phigh | 253.8 | 10.54 | 10.27 | 34.02 | 18.86 | 73.33 | 23.7 | 11.23 | none judged | 0 | 5 | 5 |
| fs_hv_m40_plow | 235.1 | 7.65 | 6.712 | 21.48 | 41.04 | 68.47 | 47.97 | 11.05 | none judged | 0 | 7 | 7 |
| fs_hv_m40_phigh | 249.8 | 10.58 | 10.33 | 19.83 | 32.28 | 69.37 | 38.04 | 11.91 | none judged | 0 | 7 | 8 |
| fs_hv_85_plow | 238.8 | 7.627 | 6.68 | 33.97 | 26 | 72.9 | 33.27 | 10.41 | none judged | 0 | 6 | 7 |
| fs_hv_85_phigh | 253.8 | 10.55 | 10.28 | 30.75 | 20.86 | 73.33 | 26 | 11.23 | none judged | 0 | 6 | 6 |

## Failures at the corners of the box

### Pump current at sf_lv_m40

The pump_gain row fails at sf_lv_m40_plow (8.11) and at sf_lv_m40_phigh (9.73), against its window of 4.23 to 5.73. Every pump current there is 1.5 to 1.9 times its value at the neighbouring crossings (icp_ua 791 and 711 against 477 and 352 at sf_lv_85), and the bleed grows with it, so the offset rows still hold at 1.83 ns. The detector bench shows the same (pump_gain_ua 807 and 728). At 1.89 V (sf_hv_m40) and at 85 °C (sf_lv_85) the pump holds its current.

An operating point of the pump deck at sf_lv_m40_plow and sf_lv_m40_phigh (run crossings/diag) gives the cause. The reference amplifier's pfet_01v8 mirror load (4/1 at 10 uA) needs 1.30 V between source and gate at sf and -40 °C, which leaves its drains at 0.40 V. The input pair's tail sits at 0.40 V as well, 9 mV below the drain of the feedback device, so with vref at 1.212 V on the other gate the pair runs in triode and the amplifier has no gain left. xref settles at 1.46 V (1.52 V with high passives) instead of at vref, gref falls to 0.43 V, and xmref keeps only 0.25 V across it against a saturation voltage of 0.44 V. The copies into the nfet master have 0.87 V across them and stay saturated, so they carry 101 uA (90 uA) where the slices are scaled to 50 uA. At ss_lv_m40_plow the same amplifier already holds xref 50 mV high (1.262 V), and the row still passes there (5.26). The mend belongs in the pump cell, with an amplifier whose input range reaches 1.212 V at 1.71 V and -40 °C with slow pfets. No cell was changed here, so the case stays listed.

The amplifier's mirror load is now a low-threshold pfet. On the mended pump (runs pumpamp/*, nominal devices) pump_gain reads 5.20 at sf_lv_m40_plow, 5.22 at sf_lv_m40_phigh and 5.20 at ss_lv_m40_plow, and the offset rows hold at 1.83 ns. The pump bench's other crossings have not been run again on the mended cell.

### Divider clock at 85 °C, 1.71 V and low res

The mmd bench stops working at ss_lv_85_plow. Its post script finds no fdiv edge (`mmd_post: fdiv never rises`), so signoff voids the run, divider_ratios has no value and the run exits with status 1. ss_lv_85_phigh, with the same transistors, supply and temperature, counts every ratio. A 30 ns copy of the deck with the inner nodes saved (run crossings/diag) shows that the divide-by-two never toggles there. Its outputs ip and in stay between 1.23 and 1.27 V, 40 mV of swing against 1.03 to 1.51 V at ss_lv_85_phigh, so the converter's cross-coupled stage settles with ck high from 8 ns on and the divider gets no clock. The bench drives the divide-by-two with its oscillator stand-in, 0.45 V a side through 150 ohm (0.88 V peak differential at tp and tn). In the buf bench at the same crossing, driven with 1 V peak differential through 50 ohm, it still divides (div2_ratio 0.500). The start-up run gives the tank 1.38 V (code 63) to 1.49 V (code 0) of settled swing at this crossing, more than the stand-in, so the loop itself may well divide here. That has not been run. fs_lv_85_plow fails in the same way (`fdiv never rises`), and ff_lv_85_plow nearly so, with fast transistors. Its post script stops with `divider: the clock record does not span the divider edges`, and the saved record shows ck between 0.73 and 1.73 V for the first 20 ns and then never below 1.43 V, with no fdiv edge until 240 ns. No copy of those two decks was run with the inner nodes saved, so the idle divide-by-two is inferred there from the same pattern and not shown. sf_lv_85_plow counts every ratio. The three failures are at 85 °C, 1.71 V and low res, so the divide-by-two at the hot end with low load resistors has lost its sensitivity at 2984 MHz for a 0.88 V drive, which it keeps at the other crossings run so far. No cell or bench was changed.

The divide-by-two had lost its start rather than its sensitivity. With the clock gates at 0.8 of vreg and both latches balanced, as the bench's operating point leaves them, the clock pairs sat in triode under the data pairs' sources, and that balanced state held. A 1 fC kick between ip and in died away on 0.88 and 1.02 V of drive at 2984 and 3011.5 MHz, while a 100 fC kick started a division that held (Design failures). The buf bench starts its latches off balance, which is why it divided at ss_lv_85_plow. The clock gates now sit at 0.65 of vreg, and the mmd bench counts every ratio at all three crossings and at the other 37 (above).

### Start-up runs on the earlier core

The first ten start-up runs (every ss_lv and ff_lv crossing, and sf_lv_85) simulated the core before it grew from 20 to 36 units a side, and four of them missed startup_gain (1.42 at ss_lv_m40_phigh, 1.67 at ss_lv_85_phigh, 1.71 at ss_lv_m40_plow and 1.89 at sf_lv_85_phigh, against at least 2). Those ten were run again on the 36-unit core, and the table gives the new runs; the old ones are kept in run crossings/box_superseded. On the 36-unit core startup_gain held at every crossing, least 2.18 at ss_hv_m40_phigh, where code 63 settles to 1.32 V in 6.3 ns. The core is 20 units again, so the ten runs above are the present core's, and its other thirty crossings have not run.

### Detector runs on the earlier pump

The first seven detector runs (ss_lv_85_plow, ss_lv_85_phigh, ss_lv_m40_plow, ss_lv_m40_phigh, ff_lv_85_plow, ff_lv_85_phigh and ff_lv_m40_plow) held the pump before its bleed slices got their own switches and aids, so their pump_gain_ua and charge_zero_fc belong to that pump. Their pulse widths and gains do not depend on it. They were not run again.

### Thin margins

The regulator held vreg at every crossing, but the sf crossings with low passives have the least headroom. At sf_lv_85_plow the dropout is 132 mV (vreg holds down to 1.624 V) and the rejection at 10 MHz falls to 14.4 dB, against 19 to 24 dB at the five first crossings at 1.71 V, where the ripple bench gave -50.0 to -51.9 dBc. If the pushing stayed as it was there, 7 dB less rejection would leave about 3 dB of the -40 dBc row. That is an estimate and not a run, so the ripple bench should run at sf_lv_85_plow and ss_lv_85_plow (16.6 dB) before the corners count as closed.

### Supply sideband at the two low-rejection crossings

The ripple bench with the detector, the pump at code 1 and the filter in lock on the rippled rail, node A free, ran at sf_lv_85_plow and ss_lv_85_plow (`signoff sim benches/crossings.toml ripple --corner C`, runs f7b/sf_lv_85_plow_8 and f7b/ss_lv_85_plow_8, on commit c9266ac with the ripple bench's three decks uncommitted, 2026-12-23). Both hold supply_spur. The path columns are each path's share, estimated from its node's ripple in the sideband run times a static gain (vctrl times the oscillator's gain from a run with node A 10 mV higher, vreg times the pushing); the two work partly against each other, so the whole sideband lies below the regulator's share.

| Crossing | Code | Node A (V) | spur_dbc (limit -40) | Pump path (dBc) | Regulator path (dBc) | vctrl ripple over vdd (V/V) | Elapsed (s) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| sf_lv_85_plow | 45 | 0.767 | -48.55 | -57.56 | -44.15 | 0.145 | 369 | 364 |
| ss_lv_85_plow | 46 | 0.804 | -54.37 | -57.50 | -48.67 | 0.134 | 363 | 359 |

At sf_lv_85_plow the regulator's share lies 13 dB above the pump's, so the margin there is the regulator's, as the estimate above expected; the row keeps 8.5 dB.

### Start-up on a 34-unit core, not taken

The start-up run ran at all 40 crossings and the six named ones on a 34-unit core with the base varactors at 16 units and the fixed capacitor 19.63 um a side (runs su/x/*, 2026-12-23). startup_gain was at least 2.115 everywhere (least at ss_hv_m40_phigh, where the 20-unit core never settled within 30 ns), and the least settled swing 1.247 V (ss_hv_85_phigh). The core was not taken, because the loop bench's transistor run at ff drifted past its bound on it (Design failures), so these runs do not describe the present core.

## Not run at the corners of the box

Of the 280 runs of `make crossings`, 218 were made. pfd, ldo, bank, pump and the start-up run ran at all 40 crossings. buf ran at 3 and mmd at 15, because the machine was shared with other jobs and the runs were held to two benches at a time. The rest of buf would take about 4,771 s of CPU (129 s a run) and the rest of mmd about 4,962 s (198 s a run), so the whole target takes about 25,191 s (7.0 hours) of CPU (pfd 169, buf 129, ldo 43, bank 6, mmd 198, pump 25 and start-up 59 s a run, the start-up run on two ngspice processes). mmd should run first, because it has already failed at three crossings.

mmd has since run at all 40 crossings on the mended divide-by-two and buf at three of them (above). The start-up runs, which hold the divide-by-two on the tank, have not run again at the crossings.

`make crossings-loop` (eight runs) was not run. The full vco bench, the ripple bench beyond the two crossings above, the pump's 30 mismatch samples and the model bench have not run at the corners of the box. The ripple bench has run at sf_lv_85_plow and ss_lv_85_plow (above). The vco bench should run again at ss_lv_m40_plow and ff_hv_85_phigh (the same corners as ss_m40_passives_low and ff_passives_high), where the band came closest to its ends at the first six crossings, because the core has grown since.
