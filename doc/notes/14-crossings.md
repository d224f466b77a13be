# 14. Crossings of the supply, temperature and corner ranges

## 14.1 Design

The three locked corners tie slow transistors to 0 °C, 1.62 V and high passives, and fast transistors to 70 °C, 1.98 V and low passives. The specification's ranges also allow the other pairings, so each block's shortest bench and the filter's two ac benches were run once, outside CI, at the eight crossings listed below. Every figure is from the schematic (every block as transistors, estimated wire loads). Passives set the MIM (cap) and resistor (res) corners of the kit together, and nominal means the typical card of both.

| crossing | name | process | temp | vdd | passives |
|---|---|---|---|---|---|
| slow and cold at high supply | ss_0c_1v98_high | ss | 0 °C | 1.98 V | high |
| fast and hot at low supply | ff_70c_1v62_low | ff | 70 °C | 1.62 V | low |
| ss with low passives | ss_0c_1v62_low | ss | 0 °C | 1.62 V | low |
| ff with high passives | ff_70c_1v98_high | ff | 70 °C | 1.98 V | high |
| fs cold at low supply | fs_0c_1v62_nom | fs | 0 °C | 1.62 V | nominal |
| sf hot at high supply | sf_70c_1v98_nom | sf | 70 °C | 1.98 V | nominal |
| tt cold at high supply | tt_0c_1v98_nom | tt | 0 °C | 1.98 V | nominal |
| tt hot at low supply | tt_70c_1v62_nom | tt | 70 °C | 1.62 V | nominal |

The crossings are kept in crossings/crossings.toml, a configuration of kind models outside signoff/ that includes no locked file, so CI does not run it. It lists the same cells as the sign-off configuration and points at the existing decks in benches/blocks/ and benches/.

## 14.2 Runs

The runs were made from the project root with `make crossings`, which runs these commands:

    signoff sim crossings/crossings.toml unit_pair headroom attenuator transconductor bias_tree output_buffer ac ac_tenth \
        --corner ss_0c_1v98_high,ff_70c_1v62_low,ss_0c_1v62_low,ff_70c_1v98_high,fs_0c_1v62_nom,sf_70c_1v98_nom,tt_0c_1v98_nom,tt_70c_1v62_nom \
        -j 2 --out build/crossings/blocks
    signoff sim crossings/crossings.toml cap_array --corner NAME -j 2 --out build/crossings/cap_array/NAME

The second command runs once for each of the eight names. The capacitor bench has no supply, and `signoff sim` refuses a deck that never reads `{vdd}` over corners of two supplies, so that bench runs one crossing at a time. The netlists were those of commit cedb46f (`git log -1 --format=%h -- ip/`), with no local change in ip/ or benches/ while the runs were made.

The next commit of ip/ (e14d4c6) removed the transconductor's estimated wire capacitors. The transconductor, ac and ac_tenth benches were repeated at the eight crossings from a clean checkout of commit 466ac11, whose ip/ is that of e14d4c6, with `--out build/crossings/repeat`. They gave the same tc_gm_ns, every cutoff within 0.01 Hz and tc_gm_f3db_hz within 0.2 % of the tables below. The other block benches take only DC figures of the transconductor's cells or do not contain them, so the capacitors cannot move their figures.

No run printed an `Error:` line. Every operating point and sweep point converged. The headroom sweeps at 0 °C and 1.98 V (ss_0c_1v98_high and tt_0c_1v98_nom) needed source stepping at 8 and 7 of their points.

## 14.3 Results

Raw measures that repeat a listed figure in other units (gm_zero, gout_zero, v_null, gm_low, ratio1_zero, ratio2_zero, cm_gain) are left out of the tables. Currents printed in amperes (i_high, i_low, i_fs) stay as printed.

### 14.3.1 unit_pair

The unit pair bench (area 50) gave the figures below.

| figure | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| unit_idd_na | 23.59 | 29.2 | 23.02 | 29.81 | 23.11 | 29.7 | 23.63 | 29.13 |
| unit_vds_in_v | 0.9437 | 0.4203 | 0.5194 | 0.8444 | 0.612 | 0.7366 | 0.9214 | 0.4268 |
| unit_vgl_v | 0.7623 | 0.4798 | 0.4062 | 0.836 | 0.4643 | 0.7639 | 0.7713 | 0.4576 |
| load_gm_id | 7.174 | 6.227 | 7.174 | 6.227 | 7.599 | 5.978 | 7.593 | 5.991 |
| i_high | 1.841e-08 | 2.321e-08 | 1.837e-08 | 2.325e-08 | 1.835e-08 | 2.328e-08 | 1.845e-08 | 2.317e-08 |
| i_low | -1.804e-08 | -2.289e-08 | -1.804e-08 | -2.286e-08 | -1.801e-08 | -2.292e-08 | -1.808e-08 | -2.285e-08 |
| i_fs | 1.823e-08 | 2.282e-08 | 1.82e-08 | 2.287e-08 | 1.818e-08 | 2.289e-08 | 1.827e-08 | 2.277e-08 |
| unit_gm_ns | 268 | 273.3 | 267.4 | 274 | 267.1 | 274.3 | 269 | 272.4 |
| unit_itail_na | 18.22 | 23.05 | 18.21 | 23.05 | 18.18 | 23.1 | 18.26 | 23.01 |
| unit_gm_id | 29.41 | 23.71 | 29.37 | 23.77 | 29.39 | 23.75 | 29.46 | 23.68 |
| slope_n | 1.444 | 1.426 | 1.447 | 1.423 | 1.446 | 1.424 | 1.442 | 1.428 |
| unit_offset_mv | -1.913 | 0.08417 | 0.02081 | -1.931 | -0.3716 | -1.498 | -1.86 | 0.1151 |
| unit_tanh_fs | 1.001 | 0.9901 | 0.9992 | 0.9919 | 0.9998 | 0.9909 | 1 | 0.9899 |
| load_gm_ratio | 0.2439 | 0.2626 | 0.2443 | 0.262 | 0.2586 | 0.2517 | 0.2577 | 0.253 |
| unit_gout_ns | 1.271 | 1.383 | 1.274 | 1.377 | 1.26 | 1.394 | 1.272 | 1.379 |
| unit_gm_gout | 210.8 | 197.6 | 209.9 | 198.9 | 211.9 | 196.8 | 211.4 | 197.6 |

### 14.3.2 headroom

The headroom bench gave the least VDS and VSD below, in volts, and the tracking error of the loop.

| figure | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| min_vds_v | 0.1501 | 0.1777 | 0.1496 | 0.1794 | 0.1505 | 0.1791 | 0.1458 | 0.1822 |
| min_vds_att_v | 0.3155 | 0.2053 | 0.3124 | 0.3552 | 0.304 | 0.3457 | 0.3277 | 0.2113 |
| min_vds_main_v | 0.1501 | 0.1777 | 0.1496 | 0.1794 | 0.1505 | 0.1791 | 0.1458 | 0.1822 |
| min_vds_cascode_v | 0.2934 | 0.1254 | 0.2401 | 0.1671 | 0.3069 | 0.1592 | 0.2858 | 0.127 |
| min_vsd_feed_v | 0.5808 | 0.1969 | 0.2293 | 0.5473 | 0.2268 | 0.5497 | 0.5868 | 0.191 |
| min_vsd_load_v | 0.7794 | 0.4204 | 0.4204 | 0.7795 | 0.4201 | 0.7796 | 0.7795 | 0.4205 |
| min_vgl_v | 0.7614 | 0.4744 | 0.4012 | 0.8347 | 0.4606 | 0.7615 | 0.7704 | 0.4516 |
| track_err_mv | 1.393 | 0.4458 | 0.5573 | 1.054 | 0.6351 | 1.045 | 1.154 | 0.5178 |

### 14.3.3 attenuator

The attenuator bench gave the ratios and common-mode figures below for both input sizes.

| figure | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| att_cm_offset_mv | 3.791 | -0.1665 | -0.04117 | 3.826 | 0.735 | 2.967 | 3.685 | -0.2278 |
| att_dm_offset_mv | -3.071e-08 | -1.175e-08 | 1.481e-07 | -1.521e-08 | -6.237e-10 | 6.818e-08 | -4.569e-08 | 1.909e-08 |
| out1_high | 0.06638 | 0.06641 | 0.06642 | 0.06641 | 0.06642 | 0.06641 | 0.06639 | 0.06641 |
| out1_low | -0.06638 | -0.06641 | -0.06642 | -0.06641 | -0.06642 | -0.06641 | -0.06639 | -0.06641 |
| out2_high | 0.06638 | 0.0664 | 0.06642 | 0.06641 | 0.06642 | 0.06641 | 0.06639 | 0.0664 |
| out2_low | -0.06638 | -0.0664 | -0.06642 | -0.06641 | -0.06642 | -0.06641 | -0.06639 | -0.0664 |
| att50_ratio | 0.3321 | 0.3322 | 0.3323 | 0.3321 | 0.3323 | 0.3322 | 0.3322 | 0.3322 |
| att50_ratio_err_pct | -0.3574 | -0.3397 | -0.3191 | -0.3563 | -0.3215 | -0.3521 | -0.3521 | -0.3399 |
| att50_fs_dev_pct | -0.07055 | -0.04184 | -0.04606 | -0.03339 | -0.04654 | -0.03265 | -0.06497 | -0.04401 |
| att200_ratio | 0.3322 | 0.3322 | 0.3323 | 0.3322 | 0.3323 | 0.3322 | 0.3322 | 0.3322 |
| att200_ratio_err_pct | -0.354 | -0.3434 | -0.3156 | -0.3542 | -0.3175 | -0.3503 | -0.3488 | -0.343 |
| att200_fs_dev_pct | -0.07346 | -0.05888 | -0.04924 | -0.0344 | -0.04856 | -0.03394 | -0.06768 | -0.06091 |
| cm_low | 0.8056 | 0.8018 | 0.8018 | 0.8057 | 0.8026 | 0.8049 | 0.8055 | 0.8018 |
| cm_high | 1.202 | 1.198 | 1.198 | 1.202 | 1.199 | 1.201 | 1.202 | 1.198 |
| att_cm_gain | 0.991 | 0.9898 | 0.9905 | 0.9907 | 0.9907 | 0.9906 | 0.9911 | 0.9898 |

### 14.3.4 transconductor

The transconductor bench gave the figures below. Its IB and PCAS come from ideal PTAT sources.

| figure | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| tc_idd_na | 213 | 269.7 | 212.4 | 270.3 | 212.3 | 270.3 | 213.5 | 269.1 |
| tc_current_na | 231.2 | 292.6 | 230.6 | 293.1 | 230.5 | 293.2 | 231.7 | 292 |
| tc_vcm_att_v | 1.007 | 0.9997 | 0.9999 | 1.008 | 1.001 | 1.006 | 1.007 | 0.9995 |
| tc_vpcas_v | 0.8817 | 0.6471 | 0.5217 | 1.007 | 0.5759 | 0.9535 | 0.8935 | 0.6358 |
| tc_gm_ns | 31.24 | 31.84 | 31.22 | 31.87 | 31.11 | 31.96 | 31.31 | 31.78 |
| tc_offset_mv | -0.9958 | -0.1395 | -0.1455 | -0.7831 | -0.2906 | -0.7076 | -0.8219 | -0.1493 |
| tc_gout_ns | 0.06101 | 0.05612 | 0.06588 | 0.04755 | 0.05526 | 0.0583 | 0.05206 | 0.06539 |
| tc_dc_gain | 512 | 567.4 | 473.9 | 670.2 | 563.1 | 548.1 | 601.5 | 485.9 |
| tc_dc_gain_db | 54.19 | 55.08 | 53.51 | 56.52 | 55.01 | 54.78 | 55.58 | 53.73 |
| tc_gm_f3db_hz | 1.664e+04 | 2.089e+04 | 1.934e+04 | 1.8e+04 | 1.873e+04 | 1.879e+04 | 1.866e+04 | 1.888e+04 |
| tc_phase_1khz_deg | -4.854 | -3.783 | -4.138 | -4.416 | -4.325 | -4.182 | -4.312 | -4.205 |

### 14.3.5 bias_tree

The bias tree bench gave the currents and voltages below.

| figure | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| iref_na | 18.2 | 22.87 | 18.2 | 22.87 | 18.2 | 22.87 | 18.2 | 22.87 |
| ib1_na | 18.2 | 22.87 | 18.2 | 22.87 | 18.2 | 22.87 | 18.2 | 22.87 |
| ib2_na | 18.2 | 22.87 | 18.2 | 22.87 | 18.2 | 22.87 | 18.2 | 22.87 |
| ib3_na | 18.2 | 22.87 | 18.2 | 22.87 | 18.2 | 22.87 | 18.2 | 22.87 |
| ib4_na | 18.2 | 22.87 | 18.2 | 22.87 | 18.2 | 22.87 | 18.2 | 22.87 |
| ibuf_na | 18.2 | 22.87 | 18.2 | 22.87 | 18.2 | 22.87 | 18.2 | 22.87 |
| ib_spread_pct | 2.097e-07 | 2.352e-07 | 1.144e-07 | 7.586e-08 | 5.718e-08 | 1.062e-07 | 1.525e-07 | 1.441e-07 |
| vdd_minus_pcas_v | 1.103 | 0.9762 | 1.1 | 0.9791 | 1.046 | 1.032 | 1.091 | 0.9873 |
| ipcas_na | 19.43 | 23.77 | 18.62 | 24.58 | 18.71 | 24.5 | 19.5 | 23.71 |
| idd_tree_na | 137.9 | 172.6 | 137.1 | 173.4 | 137.2 | 173.3 | 138 | 172.5 |
| vload_v | 0.5668 | 0.4903 | 0.5668 | 0.4903 | 0.5787 | 0.4787 | 0.5494 | 0.5079 |
| mirror_vsd_min_v | 0.1534 | 0.1787 | 0.1511 | 0.181 | 0.1485 | 0.1829 | 0.1531 | 0.1785 |
| compliance_pct | 0.005277 | 0.005308 | 0.006164 | 0.004537 | 0.006192 | 0.004573 | 0.005568 | 0.005112 |
| vout_high_v | 0.9 | 0.9 | 0.9 | 0.9 | 0.9 | 0.9 | 0.9 | 0.9 |

### 14.3.6 output_buffer

The output buffer bench gave the figures below.

| figure | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| shift_v | 0.4927 | 0.3978 | 0.4941 | 0.3963 | 0.5057 | 0.3848 | 0.4777 | 0.4128 |
| shift_n_v | 0.4927 | 0.3978 | 0.4941 | 0.3963 | 0.5057 | 0.3848 | 0.4777 | 0.4128 |
| ibuf_total_na | 100 | 101.4 | 100 | 101.4 | 99.83 | 101.6 | 100.3 | 101.2 |
| sink_p_na | 40.02 | 40.71 | 40.01 | 40.71 | 39.92 | 40.79 | 40.15 | 40.59 |
| vnb_v | 0.5021 | 0.4021 | 0.5021 | 0.4021 | 0.5139 | 0.3906 | 0.4862 | 0.4182 |
| well_current_pa | 1.98 | 2.128 | 1.62 | 2.488 | 1.62 | 2.488 | 1.98 | 2.128 |
| follower_gain | 0.992 | 0.9919 | 0.9919 | 0.992 | 0.9919 | 0.9921 | 0.992 | 0.992 |
| follower_gain_n | 0.992 | 0.9919 | 0.9919 | 0.992 | 0.9919 | 0.9921 | 0.992 | 0.992 |
| gain_error_db | 0.06949 | 0.07032 | 0.0704 | 0.06952 | 0.07069 | 0.06925 | 0.06962 | 0.07016 |
| follower_gain_low | 0.9917 | 0.9918 | 0.9916 | 0.9918 | 0.9915 | 0.9919 | 0.9917 | 0.9918 |
| follower_gain_high | 0.9921 | 0.992 | 0.992 | 0.9921 | 0.992 | 0.9921 | 0.9921 | 0.992 |

### 14.3.7 cap_array

The capacitor bench gave the values below, which follow the passive corner alone.

| figure | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| c1_pf | 80.59 | 63.81 | 63.81 | 80.59 | 71.99 | 71.99 | 71.99 | 71.99 |
| c2_pf | 40.29 | 31.91 | 31.91 | 40.29 | 35.99 | 35.99 | 35.99 | 35.99 |
| c_ratio | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |

### 14.3.8 ac

The ac bench of the whole filter gave the cutoff and passband gain below.

| figure | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| gain_1hz_db | -0.08688 | -0.08447 | -0.08914 | -0.0807 | -0.08642 | -0.08327 | -0.08419 | -0.08708 |
| cutoff_hz | 86.46 | 112 | 110.2 | 88.03 | 97.24 | 98.94 | 96.94 | 99.13 |

### 14.3.9 ac_tenth

The ac_tenth bench gave the cutoff at one tenth of IREF below.

| figure | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| gain_low | -0.1103 | -0.1002 | -0.1115 | -0.09883 | -0.1047 | -0.1054 | -0.1032 | -0.1067 |
| cutoff_hz | 8.441 | 11.19 | 10.81 | 8.759 | 9.515 | 9.862 | 9.463 | 9.903 |

## 14.4 Assessment

The figures were checked against the limits below, which are the bench's own error lines, the 0.1 V rule of the headroom budget, the locked range of the transconductor row and the two cutoff rows.

| check | limit | worst figure | crossing |
|---|---|---|---|
| error lines of every bench | none | none in 72 runs | |
| unit pair input VDS (unit_vds_in_v) | at least 0.1 V | 0.420 V | ff_70c_1v62_low |
| least VDS of the transconductor (min_vds_v) | at least 0.1 V | 0.146 V | tt_0c_1v98_nom |
| tc_gm_ns | 28.5 nS to 34.2 nS | 31.11 nS and 31.96 nS | fs_0c_1v62_nom, sf_70c_1v98_nom |
| cutoff | 80 Hz to 120 Hz | 86.46 Hz and 112.03 Hz | ss_0c_1v98_high, ff_70c_1v62_low |
| cutoff at one tenth of IREF | 8 Hz to 12 Hz | 8.441 Hz and 11.19 Hz | ss_0c_1v98_high, ff_70c_1v62_low |

No block stops working and no figure is missed at the crossings, so nothing was mended. The transconductor bench holds no passive that moves Gm, so its figures at the four crossings with nominal passives stand for the others too, and Gm stays within 31.11 nS to 31.96 nS at all eight. The cutoff follows the MIM corner because Gm moves by only 2.7 % over the transistor corners. With passives against the transistors it reads 110.24 Hz at ss_0c_1v62_low and 88.03 Hz at ff_70c_1v98_high, both inside the cutoff row.

The tightest figure is the cutoff at one tenth of IREF at ss_0c_1v98_high, 8.441 Hz against the 8 Hz limit. It lies below the 8.554 Hz of the locked ss_0c_1v62 corner, whose passives are the same, because of the supply term of section 14.5. The highest cutoffs (112.03 Hz and 11.19 Hz at ff_70c_1v62_low) lie above those of the locked ff_70c_1v98 corner (111.22 Hz and 11.065 Hz) for the same reason.

## 14.5 Supply term of the cutoff

The cutoff falls by about 1 % from 1.62 V to 1.98 V at equal transistor and passive corners, while the transconductor bench shows no such change. The pairs are listed below. The 1.62 V figure of the high passives and the 1.98 V figure of the low passives are from the locked corners, run at the same commit with `signoff sim signoff/geode_lowpass.toml ac ac_tenth --corner tt_27c_1v80,ss_0c_1v62,ff_70c_1v98 -j 2 --out build/crossings/locked`.

| transistors and passives | figure | 1.62 V | 1.98 V | change |
|---|---|---|---|---|
| ss, 0 °C, high | cutoff_hz | 87.25 | 86.46 | −0.9 % |
| ss, 0 °C, high | ac_tenth cutoff_hz | 8.554 | 8.441 | −1.3 % |
| ff, 70 °C, low | cutoff_hz | 112.03 | 111.22 | −0.7 % |
| ff, 70 °C, low | ac_tenth cutoff_hz | 11.19 | 11.065 | −1.2 % |
| ss, 0 °C, transconductor bench (no passive enters) | tc_gm_ns | 31.22 | 31.24 | +0.1 % |

The cause is the main OTA's cascode bias. Its bias diode is fed from PCAS through a 1:4 pfet_01v8 mirror, and a nominally equal current is returned from the common source through a 1:4 nfet_01v8 mirror of NB, so any excess of the feed over the return is taken from the main pair. PCAS is set by the tree's uncascoded feed leg, whose current grows with the supply by drain-induced barrier lowering (note 21). The transconductor bench draws PCAS from an ideal 20 nA PTAT sink instead, so it does not see the effect. The operating points below were printed from copies of the generated ac deck of ss_0c_1v98_high (build/crossings/blocks/spec/ac/ss_0c_1v98_high/run.sp) with `.param vdd` set to 1.62 and 1.98 and print lines added, run with `ngspice -b` under the run's own start-up file (`SPICE_USERINIT_DIR=build/crossings/blocks/spice`). The copy at 1.98 V reproduces the 86.46 Hz of the sign-off run and the copy at 1.62 V the 87.25 Hz of the locked corner. The figures are for the first transconductor of the positive side.

| figure (ss, 0 °C, high passives) | 1.62 V | 1.98 V | change |
|---|---|---|---|
| IB1 into the transconductor's diode | 18.201 nA | 18.203 nA | 0.0 % |
| PCAS diode current of the tree | 18.62 nA | 19.43 nA | +4.3 % |
| main OTA cascode bias diode (feed) | 4.741 nA | 4.937 nA | +4.1 % |
| main OTA return (xret) | 4.957 nA | 4.958 nA | 0.0 % |
| main pair, both devices | 18.348 nA | 18.164 nA | −1.0 % |
| Gm in the filter at 85 Hz, first transconductor | 31.02 nS | 30.73 nS | −0.9 % |
| frequency of −90° phase | 85.82 Hz | 85.02 Hz | −0.9 % |

The Gm in the filter was taken as ω C1 |v(X)| / |v(INP) − v(OUTFP)| with C1 = 80.59 pF from the capacitor bench. Shunting IB1 to IB4 and PCAS with 1 F in the same copies changed no cutoff, so the bias lines carry no signal that matters. Copies of the transconductor bench at both supplies gave an input capacitance of 90 fF and an output capacitance of 16 fF at either supply, and a common-mode Gm below 4 pS, none of which can account for it. Note that the transconductor bench therefore reads Gm 0.6 % (1.62 V) to 1.6 % (1.98 V) above the transconductor in the filter at ss, 0 °C, which the model must take into account.

No limit is missed, so no change was made. The term can be removed by making the cascode bias feed and its return track each other, either by returning a current mirrored from PCAS in the main OTA, or by giving the tree's PCAS feed leg a cascode of its own that still conducts while PCAS sits at VDD at power-up.

## 14.6 Recorded run

The figures above were taken by hand from the run of section 14.2, on the schematic core, and were later typed into the datasheet's generator, where they outlived two revisions of the netlists. The configuration now simulates the drawn core extracted (capacitance only), as the sign-off does, and lists unit_pair, attenuator and main_ota as cells of their own for the benches that take them alone. It carries four stretch rows with no bound, which gate nothing and leave the figure of every crossing in spec/values.csv:

| row | figure | unit |
|---|---|---|
| crossing_cutoff | ac.cutoff_hz | Hz |
| crossing_cutoff_tenth | ac_tenth.cutoff_hz | Hz |
| crossing_gm | transconductor.tc_gm_ns | nS |
| crossing_dc_gain | transconductor.tc_dc_gain | V/V |

`make crossings` runs the same commands as before, with the output below build/crossings/ (blocks and cap_array/NAME), and writes build/crossings/run.txt. That record holds the commit, the inputs that the run simulates with the count of local changes among them, every command once it has ended, and a last line "complete". The datasheet reads the figures from spec/values.csv through that record, names the netlists from each bench's cells.spice, and refuses a run that is missing, unfinished, garbled or made from other inputs than its own tree. A run over fewer than the eight crossings is taken only for a draft (`--draft`).

The whole run was not repeated here. A shortened run, `make crossings CROSSINGS="ss_0c_1v98_high ff_70c_1v62_low"` at commit 1a08038 with no local change, gave the figures below on the extracted core. Its record and outputs are the fixture of the datasheet's tests.

| figure | ss_0c_1v98_high | ff_70c_1v62_low |
|---|---|---|
| cutoff_hz | 86.38 | 111.94 |
| ac_tenth cutoff_hz | 8.437 | 11.162 |
| tc_gm_ns | 31.21 | 31.82 |
| tc_dc_gain | 478.4 | 536.0 |

Against the schematic core of section 14.3 the cutoffs moved by less than 0.3 %, and the transconductor's DC gain fell by about 6 %, which leaves it eight times the budget of 60.

## 14.7 Run on the extracted arrays and buffer

The whole run was made with `make crossings JOBS=2` at commit 2ee64e8, with no local change in its inputs, once the capacitor array and the output buffer were drawn. The configuration then simulates the extracted core, arrays and buffer, and the bias tree and the buffer's wells cell as schematics. The capacitor bench reads the supply since it was drawn (note 43), so `cap_array` runs in the same command as the other block benches, and the record holds that one command. No run printed an `Error:` line. The recorded figures are listed below.

| figure | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| cutoff (Hz) | 86.11 | 111.49 | 109.69 | 87.69 | 96.81 | 98.51 | 96.52 | 98.69 |
| cutoff at one tenth of IREF (Hz) | 8.413 | 11.119 | 10.762 | 8.707 | 9.481 | 9.800 | 9.428 | 9.840 |
| tc_gm_ns | 31.21 | 31.82 | 31.19 | 31.85 | 31.09 | 31.93 | 31.29 | 31.75 |
| tc_dc_gain | 478.6 | 536.1 | 444.9 | 627.5 | 522.6 | 518.8 | 556.2 | 462.2 |

The cutoffs lie 0.2 % to 0.4 % below those of the extracted core alone (section 14.6), as at the three corners (note 45). The capacitor bench gave C1/C2 of 1.99970 to 1.99976 and the follower bench a gain of 0.99189 to 0.99206 at the eight crossings, read from each run's log.

## 14.8 BW = 11

At BW = 11 the bias tree doubles every current of the filter but that of its own reference leg. Every VGS and VSG of the transconductor grows with it, and the long pfet_01v8 load stacks of the unit pairs and of the main OTA grow most, so the diode-side drains that they set move down towards the common sources below them. The question is whether the transconductor keeps the 0.1 V of VDS of the headroom budget at every crossing, and in particular whether the main OTA's diode-side cascode does at ff_70c_1v62_low, the crossing with the least headroom at BW = 10 (section 14.3.2).

`make crossings` therefore runs the headroom bench and the filter's two ac benches a second time, at BW = 11, at the same eight crossings and in the same record:

    signoff sim crossings/crossings.toml headroom ac ac_tenth \
        --corner ss_0c_1v98_high,ff_70c_1v62_low,ss_0c_1v62_low,ff_70c_1v98_high,fs_0c_1v62_nom,sf_70c_1v98_nom,tt_0c_1v98_nom,tt_70c_1v62_nom \
        --at bw0=1 -j 2 --out build/crossings/bw11

The filter's decks take BW1 and BW0 from their fixture as the parameters `bw1` and `bw0`, in units of VDD. The headroom bench takes the same two parameters with the same defaults (1 and 0) and scales its ideal IB and PCAS currents by the setting's ratio of 1/4, 1/2, 1 or 2, so one `--at bw0=1` sets every deck of the command. At the defaults the bench is unchanged. The bench's own error line judges the input devices and tails against 0.1 V. The cascodes have no error line, so min_vds_cascode_v is compared with the same 0.1 V in the table below.

The figures of the whole run at BW = 11 are to be entered in the table below.

| figure | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| min_vds_v | | | | | | | | |
| min_vds_att_v | | | | | | | | |
| min_vds_main_v | | | | | | | | |
| min_vds_cascode_v | | | | | | | | |
| min_vsd_feed_v | | | | | | | | |
| track_err_mv | | | | | | | | |
| cutoff (Hz) | | | | | | | | |
| cutoff at one tenth of IREF (Hz) | | | | | | | | |

### 14.8.1 Trial of one crossing

A trial of one crossing was made with `make crossings CROSSINGS=tt_0c_1v98_nom JOBS=2` at commit 881f74b. Its record counts local changes in six of its inputs: the headroom bench's new parameters, and five deck templates of the model's bench, which no crossing bench reads. Make was told to keep the built GDS of the transconductor, capacitor array and output buffer (`-o`), because only the shared drawing module had changed since they were drawn, by two helpers that the bias tree alone uses. No run printed an `Error:` line. The figures of the trial are listed below beside those of the same record at BW = 10.

| figure (tt_0c_1v98_nom) | BW = 10 | BW = 11 |
|---|---|---|
| min_vds_v | 0.14102 | 0.14671 |
| min_vds_att_v | 0.32344 | 0.30332 |
| min_vds_main_v | 0.14102 | 0.14671 |
| min_vds_cascode_v | 0.29047 | 0.30478 |
| min_vsd_feed_v | 0.58704 | 0.58176 |
| min_vsd_load_v | 0.77947 | 0.77971 |
| min_vgl_v | 0.77015 | 0.66283 |
| track_err_mv | 1.2474 | 0.8585 |
| cutoff (Hz) | 96.102 | 190.21 |
| cutoff at one tenth of IREF (Hz) | 9.3652 | 18.965 |

The trial crossing is cold and at the high supply, where the cascodes have far more VDS than at ff_70c_1v62_low (section 14.3.2), so it cannot answer the question. The headroom bench run alone at ff_70c_1v62_low and BW = 11 is described in note 47.
