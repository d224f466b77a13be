# 14. Crossings of the supply, temperature and corner ranges

## 14.1 Design

The three locked corners tie slow transistors to 0 °C, 1.62 V and high passives, and fast transistors to 70 °C, 1.98 V and low passives. The specification's ranges also allow the other pairings, so every block bench and the filter's two ac benches are run outside CI at the eight crossings listed below, at BW = 10. Section 14.8 repeats the headroom, ac, ac_tenth and thd benches at BW = 11. Every drawn block is simulated extracted with capacitance only, as in the sign-off: the four cores, the bias tree, the capacitor arrays and the output buffer. The unit pair and attenuator benches take their cells alone as schematics, and the buffer's p-well junctions stay in the schematic-only cell `buffer_wells`. Passives set the MIM (cap) and resistor (res) corners of the kit together, and nominal means the typical card of both.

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

The figures of this note come from one whole run, `make crossings JOBS=2`, made from the project root at commit e50e214 with no local change in its inputs (its record counts 0). The target ran these two commands:

    signoff sim crossings/crossings.toml unit_pair headroom attenuator transconductor bias_tree output_buffer cap_array ac ac_tenth \
        --corner ss_0c_1v98_high,ff_70c_1v62_low,ss_0c_1v62_low,ff_70c_1v98_high,fs_0c_1v62_nom,sf_70c_1v98_nom,tt_0c_1v98_nom,tt_70c_1v62_nom \
        -j 2 --out build/crossings/blocks
    signoff sim crossings/crossings.toml headroom ac ac_tenth thd \
        --corner ss_0c_1v98_high,ff_70c_1v62_low,ss_0c_1v62_low,ff_70c_1v98_high,fs_0c_1v62_nom,sf_70c_1v98_nom,tt_0c_1v98_nom,tt_70c_1v62_nom \
        --at bw0=1 -j 2 --out build/crossings/bw11

The netlists are those of ip/ and layout/ at commit 8a2fa89 (`git log -1 --format=%h -- ip/ layout/`), which drew the bias tree. The capacitor bench reads the supply since the array was drawn (note 43), so it runs in the same command as the other block benches.

No run of the first command printed an `Error:` line. In the second, the headroom bench printed its error line at ff_70c_1v62_low and tt_70c_1v62_nom (section 14.8), and no other run did. Every operating point and sweep point converged. Dynamic gmin stepping failed and true gmin stepping then converged at 8, 9 and 5 of the 21 points of the headroom sweeps at ss_0c_1v98_high, tt_0c_1v98_nom and ff_70c_1v98_high, at 3 of the 21 at ss_0c_1v98_high and tt_0c_1v98_nom at BW = 11, and at both operating points of the ac_tenth bench at ss_0c_1v98_high and tt_0c_1v98_nom.

## 14.3 Results

Raw measures that repeat a listed figure in other units (gm_zero, gout_zero, v_null, gm_low, ratio1_zero, ratio2_zero, cm_gain) are left out of the tables. Currents printed in amperes (i_high, i_low, i_fs) stay as printed. The tables give four significant digits of each run's log.

### 14.3.1 unit_pair

The unit pair bench (area 50) gave the figures below.

| figure | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| unit_idd_na | 23.64 | 29.2 | 23.02 | 29.86 | 23.11 | 29.74 | 23.68 | 29.13 |
| unit_vds_in_v | 0.9491 | 0.4227 | 0.5253 | 0.8463 | 0.618 | 0.7385 | 0.9256 | 0.4305 |
| unit_vgl_v | 0.7619 | 0.4798 | 0.4062 | 0.8357 | 0.4642 | 0.7636 | 0.7709 | 0.4576 |
| load_gm_id | 7.174 | 6.227 | 7.174 | 6.227 | 7.599 | 5.978 | 7.593 | 5.991 |
| i_high | 1.841e-08 | 2.321e-08 | 1.837e-08 | 2.325e-08 | 1.835e-08 | 2.327e-08 | 1.844e-08 | 2.316e-08 |
| i_low | -1.803e-08 | -2.288e-08 | -1.804e-08 | -2.285e-08 | -1.8e-08 | -2.292e-08 | -1.807e-08 | -2.284e-08 |
| i_fs | 1.823e-08 | 2.28e-08 | 1.819e-08 | 2.285e-08 | 1.817e-08 | 2.287e-08 | 1.826e-08 | 2.276e-08 |
| unit_gm_ns | 264.5 | 270.5 | 263.9 | 271.2 | 263.9 | 271.3 | 265.8 | 269.4 |
| unit_itail_na | 18.22 | 23.05 | 18.2 | 23.05 | 18.17 | 23.1 | 18.26 | 23 |
| unit_gm_id | 29.04 | 23.48 | 29 | 23.53 | 29.04 | 23.49 | 29.12 | 23.42 |
| slope_n | 1.463 | 1.441 | 1.465 | 1.437 | 1.463 | 1.439 | 1.459 | 1.444 |
| unit_offset_mv | -2.111 | 0.09136 | 0.02291 | -2.11 | -0.408 | -1.639 | -2.047 | 0.1252 |
| unit_tanh_fs | 1 | 0.9895 | 0.999 | 0.9915 | 0.9995 | 0.9904 | 1 | 0.9893 |
| load_gm_ratio | 0.247 | 0.2653 | 0.2474 | 0.2647 | 0.2617 | 0.2544 | 0.2608 | 0.2558 |
| unit_gout_ns | 1.38 | 1.484 | 1.382 | 1.478 | 1.366 | 1.498 | 1.379 | 1.482 |
| unit_gm_gout | 191.7 | 182.3 | 191 | 183.4 | 193.2 | 181.1 | 192.8 | 181.8 |

### 14.3.2 headroom

The headroom bench gave the least VDS and VSD below, in volts, and the tracking error of the loop.

| figure | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| min_vds_v | 0.1446 | 0.1749 | 0.1438 | 0.1766 | 0.1446 | 0.1764 | 0.141 | 0.1786 |
| min_vds_att_v | 0.3101 | 0.2055 | 0.3075 | 0.3554 | 0.2982 | 0.3458 | 0.3234 | 0.2118 |
| min_vds_main_v | 0.1446 | 0.1749 | 0.1438 | 0.1766 | 0.1446 | 0.1764 | 0.141 | 0.1786 |
| min_vds_cascode_v | 0.2991 | 0.1283 | 0.2466 | 0.1696 | 0.3131 | 0.1615 | 0.2905 | 0.131 |
| min_vsd_feed_v | 0.5814 | 0.1971 | 0.2303 | 0.5472 | 0.2278 | 0.5496 | 0.587 | 0.1916 |
| min_vsd_load_v | 0.7794 | 0.4204 | 0.4204 | 0.7795 | 0.4201 | 0.7796 | 0.7795 | 0.4205 |
| min_vgl_v | 0.761 | 0.4743 | 0.4011 | 0.8346 | 0.4604 | 0.7615 | 0.7702 | 0.4516 |
| track_err_mv | 1.489 | 0.4766 | 0.5944 | 1.135 | 0.6838 | 1.114 | 1.247 | 0.5484 |

### 14.3.3 attenuator

The attenuator bench gave the ratios and common-mode figures below for both input sizes.

| figure | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| att_cm_offset_mv | 4.179 | -0.1806 | -0.04528 | 4.177 | 0.8063 | 3.242 | 4.053 | -0.2474 |
| att_dm_offset_mv | 2.117e-07 | -2.721e-08 | 1.058e-07 | -2.294e-08 | -4.646e-08 | 2.656e-08 | 1.796e-08 | -6.101e-08 |
| out1_high | 0.06635 | 0.06639 | 0.0664 | 0.06638 | 0.0664 | 0.06639 | 0.06636 | 0.06639 |
| out1_low | -0.06635 | -0.06639 | -0.0664 | -0.06638 | -0.0664 | -0.06639 | -0.06636 | -0.06639 |
| out2_high | 0.06638 | 0.0664 | 0.06642 | 0.06641 | 0.06642 | 0.06641 | 0.06639 | 0.0664 |
| out2_low | -0.06638 | -0.0664 | -0.06642 | -0.06641 | -0.06642 | -0.06641 | -0.06639 | -0.0664 |
| att50_ratio | 0.332 | 0.3321 | 0.3322 | 0.332 | 0.3322 | 0.332 | 0.332 | 0.3321 |
| att50_ratio_err_pct | -0.3972 | -0.3677 | -0.3507 | -0.3923 | -0.3537 | -0.3877 | -0.3903 | -0.3687 |
| att50_fs_dev_pct | -0.07418 | -0.04145 | -0.04707 | -0.03509 | -0.0482 | -0.03397 | -0.06853 | -0.04339 |
| att200_ratio | 0.3321 | 0.3322 | 0.3323 | 0.3321 | 0.3323 | 0.3322 | 0.3322 | 0.3322 |
| att200_ratio_err_pct | -0.3555 | -0.3441 | -0.3164 | -0.3554 | -0.3182 | -0.3514 | -0.3503 | -0.3437 |
| att200_fs_dev_pct | -0.07601 | -0.05952 | -0.05032 | -0.03558 | -0.04996 | -0.03495 | -0.07018 | -0.06134 |
| cm_low | 0.8062 | 0.802 | 0.802 | 0.8062 | 0.8028 | 0.8053 | 0.806 | 0.8019 |
| cm_high | 1.202 | 1.197 | 1.198 | 1.202 | 1.199 | 1.201 | 1.202 | 1.197 |
| att_cm_gain | 0.9901 | 0.989 | 0.9895 | 0.9899 | 0.9898 | 0.9897 | 0.9902 | 0.9889 |

### 14.3.4 transconductor

The transconductor bench gave the figures below. Its IB and PCAS come from ideal PTAT sources.

| figure | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| tc_idd_na | 213.1 | 269.7 | 212.5 | 270.3 | 212.4 | 270.4 | 213.6 | 269.1 |
| tc_current_na | 231.3 | 292.6 | 230.7 | 293.2 | 230.6 | 293.2 | 231.8 | 292 |
| tc_vcm_att_v | 1.008 | 0.9996 | 0.9999 | 1.008 | 1.002 | 1.006 | 1.008 | 0.9995 |
| tc_vpcas_v | 0.8817 | 0.6471 | 0.5217 | 1.007 | 0.5759 | 0.9535 | 0.8935 | 0.6358 |
| tc_gm_ns | 31.21 | 31.82 | 31.19 | 31.85 | 31.09 | 31.93 | 31.29 | 31.75 |
| tc_offset_mv | -1.063 | -0.1474 | -0.1544 | -0.8399 | -0.3111 | -0.7528 | -0.8872 | -0.1568 |
| tc_gout_ns | 0.06521 | 0.05936 | 0.0701 | 0.05076 | 0.05949 | 0.06155 | 0.05625 | 0.06869 |
| tc_dc_gain | 478.6 | 536.1 | 444.9 | 627.5 | 522.6 | 518.8 | 556.2 | 462.2 |
| tc_dc_gain_db | 53.6 | 54.58 | 52.97 | 55.95 | 54.36 | 54.3 | 54.91 | 53.3 |
| tc_gm_f3db_hz | 1.56e+04 | 1.954e+04 | 1.813e+04 | 1.686e+04 | 1.754e+04 | 1.766e+04 | 1.748e+04 | 1.772e+04 |
| tc_phase_1khz_deg | -5.106 | -4.017 | -4.384 | -4.655 | -4.566 | -4.424 | -4.557 | -4.443 |

### 14.3.5 bias_tree

The bias tree bench runs the tree alone into diode loads like the transconductor's, at each of the four settings. It prints three figures, each the worst over the settings: the largest spread of IB1 to IB4, the ratio error of their mean against IREF times the setting's ratio that is largest in magnitude, and the largest shift of any output when every output is lifted to 0.9 V. They are listed below in percent.

| figure | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| spread_pct | 9.149e-07 | 5.766e-07 | 5.719e-07 | 1.001e-06 | 6.1e-07 | 8.496e-07 | 9.911e-07 | 7.283e-07 |
| ratio_error_pct | -0.4905 | -0.3881 | -0.5229 | -0.3673 | -0.5417 | -0.3615 | -0.4937 | -0.3891 |
| compliance_pct | 0.02127 | 0.02199 | 0.02227 | 0.02086 | 0.02192 | 0.02149 | 0.02217 | 0.02122 |

The ratio error of each setting, from the bench's line for that setting, is listed below in percent. Its magnitude grows from BW = 00 to BW = 11 at every crossing, so the worst figure above is always that of BW = 11.

| BW1 BW0 | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| 00 | 0.012 | 0.001 | -0.006 | 0.015 | -0.003 | 0.010 | 0.014 | 0.002 |
| 01 | -0.270 | -0.240 | -0.296 | -0.221 | -0.304 | -0.220 | -0.268 | -0.244 |
| 10 | -0.432 | -0.355 | -0.462 | -0.334 | -0.476 | -0.330 | -0.431 | -0.358 |
| 11 | -0.491 | -0.388 | -0.523 | -0.367 | -0.542 | -0.361 | -0.494 | -0.389 |

At every setting and crossing the five outputs print the same current to six digits, because the run draws no mismatch. Every mirror unit keeps at least 0.138 V of VSD (fs_0c_1v62_nom at BW = 00), and VDD − PCAS lies within 0.875 V (ff_70c_1v62_low at BW = 00) and 1.155 V (ss_0c_1v98_high at BW = 11), inside the bench's 0.8 V to 1.4 V.

### 14.3.6 output_buffer

The output buffer bench gave the figures below. The follower gain lies within 0.99189 and 0.99206 at the eight crossings.

| figure | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| shift_v | 0.4927 | 0.3978 | 0.4942 | 0.3963 | 0.5057 | 0.3849 | 0.4777 | 0.4128 |
| shift_n_v | 0.4927 | 0.3978 | 0.4942 | 0.3963 | 0.5057 | 0.3849 | 0.4777 | 0.4128 |
| ibuf_total_na | 100 | 101.4 | 100 | 101.4 | 99.83 | 101.6 | 100.3 | 101.2 |
| follower_na | 40.02 | 40.71 | 40.02 | 40.72 | 39.92 | 40.79 | 40.16 | 40.6 |
| vnb_v | 0.5021 | 0.4021 | 0.5021 | 0.4021 | 0.5139 | 0.3906 | 0.4862 | 0.4182 |
| switch_drop_mv | 0.6017 | 0.8708 | 0.9111 | 0.62 | 0.7778 | 0.7002 | 0.5667 | 0.9327 |
| well_current_pa | 1.473 | 1.323 | 1.114 | 1.682 | 1.126 | 1.67 | 1.458 | 1.338 |
| clamp_off_pa | 0.001666 | 0.4281 | 0.001666 | 0.4281 | 0.0008833 | 0.6244 | 0.002916 | 0.2947 |
| switch_off_pa | 0.4964 | 0.1481 | 0.04598 | 0.5014 | 0.03964 | 0.5508 | 0.4375 | 0.1532 |
| well_bias_v | 1.473 | 1.018 | 1.114 | 1.376 | 1.126 | 1.365 | 1.458 | 1.033 |
| well_cap_ff | 38.57 | 28.06 | 40.84 | 26.27 | 43.87 | 23.45 | 31.92 | 35.48 |
| kit_cap_ff | 38.57 | 28.06 | 40.84 | 26.27 | 43.87 | 23.45 | 31.92 | 35.48 |
| well_leakage_fa | 0.01165 | 305.5 | 0.01165 | 305.5 | 0.01165 | 305.5 | 0.01165 | 305.5 |
| kit_leakage_fa | 0.01165 | 305.5 | 0.01165 | 305.5 | 0.01165 | 305.5 | 0.01165 | 305.5 |
| follower_gain | 0.992 | 0.9919 | 0.9919 | 0.992 | 0.9919 | 0.9921 | 0.992 | 0.992 |
| follower_gain_n | 0.992 | 0.9919 | 0.9919 | 0.992 | 0.9919 | 0.9921 | 0.992 | 0.992 |
| gain_error_db | 0.06951 | 0.07035 | 0.07043 | 0.06954 | 0.07071 | 0.06927 | 0.06964 | 0.07019 |
| follower_gain_low | 0.9917 | 0.9918 | 0.9916 | 0.9918 | 0.9915 | 0.9919 | 0.9917 | 0.9918 |
| follower_gain_high | 0.9921 | 0.992 | 0.992 | 0.9921 | 0.992 | 0.9921 | 0.9921 | 0.992 |

### 14.3.7 cap_array

The capacitor bench gave the values below, which follow the passive corner alone. The ratio is given with six digits.

| figure | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| c1_pf | 80.81 | 64.04 | 64.04 | 80.81 | 72.21 | 72.21 | 72.21 | 72.21 |
| c2_pf | 40.41 | 32.02 | 32.02 | 40.41 | 36.11 | 36.11 | 36.11 | 36.11 |
| c_ratio | 1.99976 | 1.99970 | 1.99970 | 1.99976 | 1.99973 | 1.99973 | 1.99973 | 1.99973 |

### 14.3.8 ac

The ac bench of the whole filter gave the cutoff and passband gain below.

| figure | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| gain_1hz_db | -0.08817 | -0.08548 | -0.09041 | -0.0818 | -0.08769 | -0.08436 | -0.08546 | -0.08811 |
| cutoff_hz | 85.74 | 111.1 | 109.2 | 87.38 | 96.35 | 98.18 | 96.1 | 98.33 |

### 14.3.9 ac_tenth

The ac_tenth bench gave the cutoff at one tenth of IREF below.

| figure | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| gain_low | -0.1211 | -0.1095 | -0.1215 | -0.1089 | -0.1148 | -0.1153 | -0.1138 | -0.1162 |
| cutoff_hz | 8.356 | 11.03 | 10.69 | 8.642 | 9.414 | 9.726 | 9.365 | 9.757 |

## 14.4 Assessment

The figures at BW = 10 were checked against the limits below, which are the benches' own error lines, the 0.1 V rule of the headroom budget, and the rows of the sign-off configurations of the transconductor, bias tree, output buffer, capacitor array and filter. The tightest figure of each bench is listed.

| bench | check | limit | tightest figure | crossing |
|---|---|---|---|---|
| every bench | error lines | none | none in 72 runs | |
| unit_pair | input VDS (unit_vds_in_v) | at least 0.1 V | 0.423 V | ff_70c_1v62_low |
| unit_pair | load gm against input gm (load_gm_ratio) | at most 0.3 | 0.265 | ff_70c_1v62_low |
| headroom | least VDS of the transconductor (min_vds_v) | at least 0.1 V | 0.141 V | tt_0c_1v98_nom |
| headroom | least VDS of the main OTA's cascodes (min_vds_cascode_v) | at least 0.1 V | 0.128 V | ff_70c_1v62_low |
| attenuator | ratio error (att50_ratio_err_pct) | within 5 % | −0.397 % | ss_0c_1v98_high |
| transconductor | tc_gm_ns | 28.5 nS to 34.2 nS | 31.09 nS and 31.93 nS | fs_0c_1v62_nom, sf_70c_1v98_nom |
| transconductor | tc_dc_gain | at least 60 (budget) | 444.9 | ss_0c_1v62_low |
| bias_tree | spread_pct | at most 0.25 % | 1.0e-6 % | ff_70c_1v98_high |
| bias_tree | compliance_pct | at most 1 % | 0.0223 % | ss_0c_1v62_low |
| bias_tree | least VSD of a mirror unit | at least 0.1 V | 0.138 V | fs_0c_1v62_nom, BW = 00 |
| output_buffer | follower_gain | at least 0.985 | 0.99189 | fs_0c_1v62_nom |
| cap_array | c_ratio | 1.98 to 2.02 | 1.99970 | ff_70c_1v62_low, ss_0c_1v62_low |
| ac | cutoff | 80 Hz to 120 Hz | 85.74 Hz and 111.08 Hz | ss_0c_1v98_high, ff_70c_1v62_low |
| ac_tenth | cutoff at one tenth of IREF | 8 Hz to 12 Hz | 8.356 Hz and 11.026 Hz | ss_0c_1v98_high, ff_70c_1v62_low |

No block stops working and no figure is missed at the crossings at BW = 10, so nothing was mended. The transconductor bench holds no passive that moves Gm, so its figures at the four crossings with nominal passives stand for the others too, and Gm stays within 31.09 nS to 31.93 nS at all eight. The cutoff follows the MIM corner because Gm moves by only 2.7 % over the transistor corners. With passives against the transistors it reads 109.18 Hz at ss_0c_1v62_low and 87.38 Hz at ff_70c_1v98_high, both inside the cutoff row.

The tightest figure is the cutoff at one tenth of IREF at ss_0c_1v98_high, 8.356 Hz against the 8 Hz limit. It lies below the 8.467 Hz of the locked ss_0c_1v62 corner, whose passives are the same, because of the supply term of section 14.5. The highest cutoffs (111.08 Hz and 11.026 Hz at ff_70c_1v62_low) lie above those of the locked ff_70c_1v98 corner (110.31 Hz and 10.907 Hz) for the same reason. At BW = 11 the headroom bench's bound is missed at the two hot crossings at 1.62 V, while the cutoff rows and the THD row are met (section 14.8).

## 14.5 Supply term of the cutoff

The cutoff falls by about 1 % from 1.62 V to 1.98 V at equal transistor and passive corners, while the transconductor bench shows no such change. The pairs are listed below. The 1.62 V figures of the high passives and the 1.98 V figures of the low passives are those of the locked corners in the sign-off run of the same commit (note 60, Power-down and bandwidth select, section 60.3).

| transistors and passives | figure | 1.62 V | 1.98 V | change |
|---|---|---|---|---|
| ss, 0 °C, high | cutoff_hz | 86.49 | 85.74 | −0.9 % |
| ss, 0 °C, high | ac_tenth cutoff_hz | 8.467 | 8.356 | −1.3 % |
| ff, 70 °C, low | cutoff_hz | 111.08 | 110.31 | −0.7 % |
| ff, 70 °C, low | ac_tenth cutoff_hz | 11.026 | 10.907 | −1.1 % |
| ss, 0 °C, transconductor bench (no passive enters) | tc_gm_ns | 31.19 | 31.21 | +0.1 % |

The cause is the main OTA's cascode bias. Its bias diode is fed from PCAS through a 1:4 pfet_01v8 mirror, and a nominally equal current is returned from the common source through a 1:4 nfet_01v8 mirror of NB, so any excess of the feed over the return is taken from the main pair. PCAS is set by the tree's uncascoded feed leg, whose current grows with the supply by drain-induced barrier lowering (note 21). The transconductor bench draws PCAS from an ideal 20 nA PTAT sink instead, so it does not see the effect.

The operating points below are those of an older run, at commit cedb46f on the schematic core, and were not repeated on the extracted netlists. They were printed from copies of the generated ac deck of ss_0c_1v98_high with `.param vdd` set to 1.62 and 1.98 and print lines added, run with `ngspice -b` under the run's own start-up file. In that run the copy at 1.98 V reproduced the crossing's 86.46 Hz and the copy at 1.62 V the 87.25 Hz of the locked corner. The figures are for the first transconductor of the positive side.

| figure (ss, 0 °C, high passives, cedb46f) | 1.62 V | 1.98 V | change |
|---|---|---|---|
| IB1 into the transconductor's diode | 18.201 nA | 18.203 nA | 0.0 % |
| PCAS diode current of the tree | 18.62 nA | 19.43 nA | +4.3 % |
| main OTA cascode bias diode (feed) | 4.741 nA | 4.937 nA | +4.1 % |
| main OTA return (xret) | 4.957 nA | 4.958 nA | 0.0 % |
| main pair, both devices | 18.348 nA | 18.164 nA | −1.0 % |
| Gm in the filter at 85 Hz, first transconductor | 31.02 nS | 30.73 nS | −0.9 % |
| frequency of −90° phase | 85.82 Hz | 85.02 Hz | −0.9 % |

The Gm in the filter was taken as ω C1 |v(X)| / |v(INP) − v(OUTFP)| with C1 = 80.59 pF from the capacitor bench of that run. Shunting IB1 to IB4 and PCAS with 1 F in the same copies changed no cutoff, so the bias lines carry no signal that matters. Copies of the transconductor bench at both supplies gave an input capacitance of 90 fF and an output capacitance of 16 fF at either supply, and a common-mode Gm below 4 pS, none of which can account for it. Note that in that run the transconductor bench read Gm 0.6 % (1.62 V) to 1.6 % (1.98 V) above the transconductor in the filter at ss, 0 °C, which the model must take into account.

No limit is missed, so no change was made. The term can be removed by making the cascode bias feed and its return track each other, either by returning a current mirrored from PCAS in the main OTA, or by giving the tree's PCAS feed leg a cascode of its own that still conducts while PCAS sits at VDD at power-up.

## 14.6 Recorded run

The first figures of this note were taken by hand from a run at commit cedb46f on the schematic core, and were later typed into the datasheet's generator, where they outlived two revisions of the netlists. The configuration now simulates the drawn blocks extracted, as the sign-off does, and lists unit_pair, attenuator and main_ota as cells of their own for the benches that take them alone. It carries four stretch rows with no bound, which gate nothing and leave the figure of every crossing in spec/values.csv:

| row | figure | unit |
|---|---|---|
| crossing_cutoff | ac.cutoff_hz | Hz |
| crossing_cutoff_tenth | ac_tenth.cutoff_hz | Hz |
| crossing_gm | transconductor.tc_gm_ns | nS |
| crossing_dc_gain | transconductor.tc_dc_gain | V/V |

`make crossings` writes the first command's output below build/crossings/blocks/ and the second's below build/crossings/bw11/, with the second command's printout in build/crossings/bw11.log. Its record, build/crossings/run.txt, holds the commit, the inputs that the run simulates with the count of local changes among them, every command once it has ended, and a last line "complete". The exit status of the BW = 11 command is not taken (section 14.8). Its line is written once every run of it has printed a summary line and every ac, ac_tenth and thd run its figure. The datasheet reads the figures from spec/values.csv through that record, names the netlists from each bench's cells.spice, and refuses a run that is missing, unfinished, garbled or made from other inputs than its own tree. It judges the cutoff at BW = 11 by the 200 Hz row. A run over fewer than the eight crossings is taken only for a draft (`--draft`). The record and outputs of the trial of section 14.8.1 are the fixture of the datasheet's tests.

A shortened run at commit 1a08038, `make crossings CROSSINGS="ss_0c_1v98_high ff_70c_1v62_low"`, first showed the extracted core against the schematic core of cedb46f. The cutoffs moved by less than 0.3 %, and the transconductor's DC gain fell by about 6 %.

## 14.7 Run on the extracted arrays and buffer

The previous whole run was made with `make crossings JOBS=2` at commit 2ee64e8, with no local change in its inputs, once the capacitor array and the output buffer were drawn and while the bias tree was still a schematic without bandwidth select. Its figures are listed below for comparison.

| figure (2ee64e8) | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| cutoff (Hz) | 86.11 | 111.49 | 109.69 | 87.69 | 96.81 | 98.51 | 96.52 | 98.69 |
| cutoff at one tenth of IREF (Hz) | 8.413 | 11.119 | 10.762 | 8.707 | 9.481 | 9.800 | 9.428 | 9.840 |
| tc_gm_ns | 31.21 | 31.82 | 31.19 | 31.85 | 31.09 | 31.93 | 31.29 | 31.75 |
| tc_dc_gain | 478.6 | 536.1 | 444.9 | 627.5 | 522.6 | 518.8 | 556.2 | 462.2 |

Only the bias tree and the top level changed in ip/ and layout/ between the two runs. The transconductor's figures, which take ideal bias sources, are the same at e50e214 to every digit given. The cutoffs of e50e214 lie 0.34 % to 0.48 % below those above, each within 0.02 % of the tree's ratio error at BW = 10 at its crossing (section 14.3.5), and the cutoffs at one tenth of IREF lie 0.67 % to 0.85 % below.

## 14.8 BW = 11

At BW = 11 the bias tree doubles every current of the filter but that of its own reference leg. Every VGS and VSG of the transconductor grows with it, and the long pfet_01v8 load stacks of the unit pairs and of the main OTA grow most, so the diode-side drains that they set move down towards the common sources below them. The question is whether the transconductor keeps the 0.1 V of VDS of the headroom budget at every crossing, and whether the filter still meets its cutoff and distortion rows there.

`make crossings` therefore runs the headroom, ac, ac_tenth and thd benches a second time, at BW = 11, at the same eight crossings and in the same record (the second command of section 14.2). The filter's decks take BW1 and BW0 from their fixture as the parameters `bw1` and `bw0`, in units of VDD. The headroom bench takes the same two parameters with the same defaults (1 and 0) and scales its ideal IB and PCAS currents by the setting's ratio of 1/4, 1/2, 1 or 2, so one `--at bw0=1` sets every deck of the command. At the defaults the bench is unchanged. The bench's own error line judges the input devices and tails against 0.1 V. The cascodes have no error line, so min_vds_cascode_v is compared with the same 0.1 V below. The 0.1 V bound was set for the BW = 10 design, so the target does not take the exit status of this command (section 14.6).

The figures of the whole run at BW = 11 are listed below, with the digits of the command's summary lines in build/crossings/bw11.log. The headroom bench printed its error line at ff_70c_1v62_low and tt_70c_1v62_nom and no summary there, so the headroom figures of those two columns are taken from the runs' own run.log and rounded to the same five digits. The THD is that of the thd bench at 0.4 V peak differential and 25 Hz.

| figure | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| min_vds_v | 0.15058 | 0.098214 | 0.14916 | 0.18314 | 0.14986 | 0.18335 | 0.14671 | 0.097435 |
| min_vds_att_v | 0.28992 | 0.098214 | 0.21725 | 0.37568 | 0.27806 | 0.3686 | 0.30332 | 0.097435 |
| min_vds_main_v | 0.15058 | 0.1714 | 0.14916 | 0.18314 | 0.14986 | 0.18335 | 0.14671 | 0.17401 |
| min_vds_cascode_v | 0.31319 | 0.037437 | 0.15486 | 0.18805 | 0.2536 | 0.17975 | 0.30478 | 0.035044 |
| min_vsd_feed_v | 0.57591 | 0.1959 | 0.22554 | 0.54172 | 0.22299 | 0.54395 | 0.58176 | 0.19085 |
| min_vsd_load_v | 0.77966 | 0.42254 | 0.4208 | 0.77971 | 0.42048 | 0.77987 | 0.77971 | 0.42322 |
| min_vgl_v | 0.64735 | 0.33998 | 0.28573 | 0.70432 | 0.35303 | 0.6253 | 0.66283 | 0.31081 |
| track_err_mv | 1.0071 | 2.5395 | 0.80438 | 0.7745 | 0.47617 | 0.71536 | 0.8585 | 3.2172 |
| gain at 1 Hz (dB) | -0.081694 | -0.084309 | -0.085458 | -0.075581 | -0.083007 | -0.077465 | -0.079676 | -0.087256 |
| cutoff (Hz) | 169.66 | 218.59 | 215.82 | 172.31 | 190.64 | 193.45 | 190.21 | 193.46 |
| gain at one tenth of IREF (dB) | -0.10707 | -0.098891 | -0.1082 | -0.097277 | -0.10298 | -0.10241 | -0.10148 | -0.10408 |
| cutoff at one tenth of IREF (Hz) | 16.922 | 22.169 | 21.593 | 17.4 | 19.03 | 19.578 | 18.965 | 19.623 |
| THD (%) | 0.0030096 | 0.21475 | 0.03069 | 0.0039687 | 0.021806 | 0.0045462 | 0.0037184 | 0.28859 |

The results against the limits are listed below. The cutoff at BW = 11 is judged by the 200 Hz row (80 % to 120 % of 200 Hz), and the cutoff at one tenth of IREF by 80 % to 120 % of 20 Hz.

| check | limit | figures at BW = 11 | result |
|---|---|---|---|
| cutoff | 160 Hz to 240 Hz | 169.66 Hz (ss_0c_1v98_high) to 218.59 Hz (ff_70c_1v62_low) | met at every crossing |
| cutoff at one tenth of IREF | 16 Hz to 24 Hz | 16.922 Hz (ss_0c_1v98_high) to 22.169 Hz (ff_70c_1v62_low) | met at every crossing |
| THD at 0.4 V peak differential | at most 1 % | 0.28859 % (tt_70c_1v62_nom) | met at every crossing |
| least VDS of an input device or tail (min_vds_v) | at least 0.1 V | 0.097435 V (tt_70c_1v62_nom) and 0.098214 V (ff_70c_1v62_low) | missed at those two crossings |
| least VDS of the main OTA's cascodes (min_vds_cascode_v) | at least 0.1 V | 0.035044 V (tt_70c_1v62_nom) and 0.037437 V (ff_70c_1v62_low) | missed at those two crossings |

The headroom bench's bound is missed at full scale on the two hot crossings at 1.62 V, ff_70c_1v62_low and tt_70c_1v62_nom, where the attenuators keep 1.8 mV and 2.6 mV less than 0.1 V and the main OTA's diode-side cascode keeps 0.037 V and 0.035 V. The other six crossings keep at least 0.147 V in the input devices and tails (tt_0c_1v98_nom) and 0.155 V in the cascodes (ss_0c_1v62_low). The cutoff rows are met at every crossing. The specification's THD at full scale is met at every crossing as well. The two crossings that miss the headroom bound give the highest THD, 0.21475 % and 0.28859 %, against 0.0030 % to 0.031 % at the other six, which still leaves a factor of 3.5 to the 1 % limit. Note 47 (Transconductor headroom at BW = 11) gives the cause and the ways to recover the headroom. No circuit change is made.

The cutoff at BW = 11 is 1.967 to 1.979 times that of BW = 10 at the same crossing, and the cutoff at one tenth of IREF 2.011 to 2.025 times.

### 14.8.1 Trial of one crossing

A trial of one crossing was made with `make crossings CROSSINGS=tt_0c_1v98_nom JOBS=2` at commit 881f74b, before the thd bench joined the second command. Its record counts local changes in six of its inputs: the headroom bench's new parameters, and five deck templates of the model's bench, which no crossing bench reads. Make was told to keep the built GDS of the transconductor, capacitor array and output buffer (`-o`), because only the shared drawing module had changed since they were drawn, by two drawing functions that only the bias tree uses. No run printed an `Error:` line. The trial simulated the same netlists as the whole run. Its recorded cutoffs, Gm and DC gain, and the headroom figures that it printed at both settings, equal those of tt_0c_1v98_nom in sections 14.3 and 14.8 to every digit given.
