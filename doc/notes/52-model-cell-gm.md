# 52. Model Gm from the cells, and its cutoff against the transistors

## 52.1 Design

The model takes its transconductance from the cells alone, Gm = a1 a2 gm_main. Each attenuator ratio comes from its unit pair as a = gm / (3 gm + 2 go), the one-third attenuator of four equal units whose output nodes each carry two units' output conductance go. The cutoff, the noise weights 4, 4/a1² and 1/(a1 a2)², the offsets referred through a1 and a2, the Monte Carlo and the scale of the large-signal core all use this Gm and these ratios. The extracted core gives the model only what the cells cannot predict, which is its node capacitances (cin, cout), its output conductance and its large-signal surface for the surface row of note 51. The core's measured Gm is used for one check only.

That check is the project row cell_gm_error, |Gm cells / Gm core − 1| at most 2 % at every corner (figure model.cell_gm_error_pct). A main-OTA gm or a unit-pair output conductance that is characterised wrongly now moves both the model's cutoff (row model_agreement) and this row. Before, the cutoff used the core's measured Gm, so neither moved. The unit pairs' own gm cancels in the ratio, as it does in the circuit. The figures of `signoff sim signoff/geode_lowpass.toml model --corner tt_27c_1v80,ss_0c_1v62,ff_70c_1v98 -j 2 --out build/model-after` are listed below.

| corner | Gm from the cells (nS) | core Gm (nS) | cell_gm_error_pct | a1 from the unit pair | a1 measured on the core |
|---|---|---|---|---|---|
| tt_27c_1v80 | 31.150 | 31.136 | 0.045 | 0.33226 | 0.33210 |
| ss_0c_1v62 | 31.043 | 31.017 | 0.085 | 0.33228 | 0.33216 |
| ff_70c_1v98 | 31.349 | 31.344 | 0.018 | 0.33222 | 0.33203 |

## 52.2 Figures moved by the change

The runs before the change are those of commit 45082c6 (`make model-sweep`, whose model run is `signoff sim signoff/geode_lowpass.toml model --corner tt_27c_1v80,ss_0c_1v62,ff_70c_1v98 -j 3 --out build/model`), and the runs after it are `make model-sweep` and the run of section 52.1 on this revision, which print the same bench figures. The bench figures that moved are listed below (before, then after). The transistor cutoff and the core Gm did not move, and of the 1 % amplitudes only the one at ss moved, from 0.835323 V to 0.83532 V.

| figure | tt_27c_1v80 | ss_0c_1v62 | ff_70c_1v98 |
|---|---|---|---|
| model_cutoff_hz | 96.9427, 96.9864 | 86.2665, 86.3400 | 110.079, 110.099 |
| cutoff_error_pct | 0.983509, 0.93884 | 1.02562, 0.94135 | 0.946275, 0.928303 |
| model_gm_ns | 31.1299, 31.1497 | 31.0315, 31.0434 | 31.3249, 31.3493 |
| model_gain_1hz_db | −0.085711, −0.0857038 | −0.0902309, −0.0902143 | −0.0828335, −0.082831 |
| model_noise_uvrms | 154.458, 154.396 | 141.907, 141.894 | 172.067, 171.963 |
| model_thd_pct | 0.0209179, 0.0208816 | 0.030959, 0.0308514 | 0.00799115, 0.00798398 |
| dynamic_range_db | 74.0793, 74.0828 | 72.3867, 72.3874 | 73.8594, 73.8646 |
| core_surface_error_pct | 1.68179, 1.38022 | 12.6259, 2.75563 | 0.215586, 0.222202 |

The old model_gm_ns was a1 a2 gm_main with the ratios measured on the core, and the new one is the model's own Gm from the unit pairs. Most of the move of core_surface_error_pct comes from its new reach (note 51, section 51.3). With the old Gm and the new reach it reads 1.36376, 2.72771 and 0.215586.

The sweep's 100-run Monte Carlo moved as listed below (before, then after). Its draws are the same as before, one for each device in the same order. The mismatch sums now read the devices from the schematics and take each group of equal devices (a stack or parallel fingers) at its summed gate area, so the nfet_01v8 geometry factor of the kit is taken at the group's size. That changed the sigma of the draws of xns, xsp and xsn by −3.1 % and of xret by −0.35 %, which moves the Monte Carlo figures by less than 0.07 %. The rest of each move is the new Gm.

| figure | tt_27c_1v80 | ss_0c_1v62 | ff_70c_1v98 |
|---|---|---|---|
| mc_cutoff_sigma_hz | 1.88216, 1.88314 | 1.85276, 1.85448 | 1.84889, 1.84932 |
| mc_offset_sigma_mv | 6.18789, 6.18208 | 6.27553, 6.27089 | 6.07102, 6.06452 |
| analytic_offset_sigma_mv | 6.78334, 6.77811 | 6.88482, 6.88090 | 6.64703, 6.64107 |

## 52.3 Cutoff reads 1 % low

The model's cutoff lies 0.93 % to 0.94 % below the transistor-level filter's at the three corners (0.95 % to 1.03 % with the core's Gm before). The cause is the core's excess phase. The model's Gm is a DC figure, while the extracted core lags by a nearly constant delay from 1 Hz to 1 kHz, from its internal nodes (the attenuator outputs and the main OTA's mirror), the poles that put the core's Gm corner near 17 kHz. A delay t of Gm in both cores raises the Butterworth's ω0 and Q by ω0 t / √2 each, so the −3 dB point rises by √2 ω0 t. The product ω0 t hardly moves over the corners, because the core's Gm and its internal poles follow the same bias current, and so the error is steady.

The model's transconductor deck prints the phase of Gm at 100 Hz from its input-capacitance run, as the delay core_delay_s, and the model bench prints core_delay_us and delayed_cutoff_error_pct, the agreement with that delay put into both cores. The figures of the run of section 52.1 are listed below. The delay brings the model within 0.17 % to 0.21 % of the transistors.

| corner | core_delay_us | phase at 100 Hz | √2 ω0 t | cutoff_error_pct | delayed_cutoff_error_pct |
|---|---|---|---|---|---|
| tt_27c_1v80 | 12.87 | −0.46° | 1.11 % | 0.939 | 0.173 |
| ss_0c_1v62 | 14.42 | −0.52° | 1.11 % | 0.941 | 0.167 |
| ff_70c_1v98 | 11.59 | −0.42° | 1.13 % | 0.928 | 0.208 |

An AC sweep of the same extracted core at tt (a copy of the model's transconductor deck of that corner, its analyses replaced by `ac dec 20 1 100k` of i(vout)) gave 12.9 us from 1 Hz to 1 kHz, and the model's cutoff with that measured complex Gm in place of a pure delay is the same to 0.001 %. Part of what is left comes from the filter bench's grid. Its ac analysis has 40 points a decade and interpolates the crossing linearly, and the filter deck of each corner (filter/run.sp in the run folder), rerun with `ngspice -b` at 400 points a decade, moves the transistor cutoff by +0.039 % at tt, −0.008 % at ss and +0.103 % at ff. Against those finer cutoffs the delayed model lies 0.13 %, 0.18 % and 0.10 % high. That remainder was not traced further.

The delay is kept out of the model's cutoff on purpose. It is measured on the extracted core, and the model's cutoff must rest on the cells alone for the agreement row to mean anything. A delay predicted from the cells would need AC runs of the unit pair and the main OTA, which the block runs do not make.

## 52.4 With the drawn fingers in the schematics

The runs above were made while the schematics still held the input devices and main cascodes as single devices. With each drawn finger an instance of its own, the unit pairs and the main OTA that the model characterises are the devices of the extracted core, and the cells' Gm meets the core's within 0.05 %. The figures of the model run of `make model-sweep` on that revision (`signoff sim signoff/geode_lowpass.toml model --corner tt_27c_1v80,ss_0c_1v62,ff_70c_1v98 -j 3 --out build/model`) are listed below.

| corner | Gm from the cells (nS) | core Gm (nS) | cell_gm_error_pct | cutoff_error_pct | core_delay_us | delayed_cutoff_error_pct | core_surface_error_pct |
|---|---|---|---|---|---|---|---|
| tt_27c_1v80 | 31.131 | 31.136 | 0.015 | 0.969 | 12.53 | 0.112 | 1.44 |
| ss_0c_1v62 | 31.017 | 31.017 | 0.001 | 1.000 | 14.06 | 0.079 | 2.84 |
| ff_70c_1v98 | 31.329 | 31.344 | 0.046 | 0.959 | 11.25 | 0.143 | 0.18 |

The cutoff now reads 0.96 % to 1.00 % low, and the delay of the core's Gm accounts for all but 0.08 % to 0.14 % of it. The surface row at ss stands at 2.84 % against its 3 % bound, set by the 1.4 V level that the 1 % amplitude of that corner just reaches.
