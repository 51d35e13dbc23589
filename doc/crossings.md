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
