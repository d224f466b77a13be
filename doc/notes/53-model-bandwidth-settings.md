# 53. Bandwidth settings in the model

## 53.1 Design

The bias tree scales every output (IB1 to IB4, IBUF and the PCAS feed) with the bandwidth setting BW1 BW0, by switching units in and out of its reference leg. The model takes the setting as one key of its parameter set, `bandwidth`, and characterises every block that the tree feeds at that setting's currents. Each setting is thus a characterisation of its own: the unit pairs, the main OTA, the extracted core and the output buffer give their gm, output conductance, noise and large-signal tables at the setting's currents, and the model multiplies none of them by the setting's share of IREF. The capacitor array does not depend on the setting and runs once. The settings are listed below.

| BW1 BW0 | share of IREF | nominal cutoff | active reference groups | reference units | THD tone |
|---|---|---|---|---|---|
| 00 | 1/4 | 25 Hz | xmr, xmrh, xmrq, xmrb | 32 | 6.25 Hz |
| 01 | 1/2 | 50 Hz | xmr, xmrq | 16 | 12.5 Hz |
| 10 | 1 | 100 Hz | xmr, xmrh | 8 | 25 Hz |
| 11 | 2 | 200 Hz | xmr | 4 | 50 Hz |

Every block deck of the model holds the tree powered up, PD on VSS, with BW1 and BW0 driven at the setting's levels. The filter deck includes the fixture of the filter's row benches and sets its `bw1` and `bw0` by `alterparam`, so its transistor-level cutoff is that of the ac bench at BW = 10. The decks that hold the output buffer include `ip/buffer_wells.spice` themselves. The setting of the sign-off runs in the corner's own folder, as before, and every other setting runs in a folder `bwXX` of it with its own `parameters.json` and `reference.json`.

The parameter set holds the reference current that the decks sink, `bias_tree.iref_a` (20 nA at 27 °C, PTAT). The model refuses a set in which any tree output lies more than 5 % from `iref_a` times the setting's share, so a set made at another setting, with BW1 and BW0 swapped or at twice or half the current, names the output and fails. The extracted tree holds its outputs at 0.2500 to 0.2502, 0.4985 to 0.4991, 0.9954 to 0.9969 and 1.9896 to 1.9931 of IREF at the four settings over the three corners.

The distortion tone is 25 Hz times the share, so that it keeps its place in the passband and one period of it still settles the poles (note 51). A parameter set whose every current is scaled by the share then gives the same THD at every setting to 1e-6, so the THD of a real setting moves only with the large-signal behaviour of its cells. The noise stays integrated from 0.1 Hz to 1 kHz, the band of the specification, at every setting.

The mismatch sums take the reference leg as the area-weighted mean of the errors of the setting's active groups, every unit carrying an output unit's current, IREF times the share over 8. At BW = 10 the two active groups of four units draw exactly what the former single group of eight drew, in the same order, so the Monte Carlo of BW = 10 did not change by it.

The sign-off's `model` bench characterises BW = 10 alone and makes the same block runs as before. `make model-sweep` runs the same bench with the environment variable `MODEL_BANDWIDTHS=00,01,10,11`, which adds the other three settings in the order 00, 01, 11 and prints their figures under the bench's names with `_bw00`, `_bw01` and `_bw11` appended. A list without BW = 10, or with an unknown or repeated setting, stops the bench. The sweep refuses a corner that lacks any setting. It writes the figures of BW = 10 where it wrote them before, those of every other setting in `bwXX` folders beside them, and the table `bandwidth.csv` and the plot `bandwidth.png` of every setting and corner.

## 53.2 Repair at BW = 10

The new ports of the tree and the wells cell, no longer a listed cell, had stopped the model bench. The figures of the bench at BW = 10 before and after the repair are listed below. "Before" is the sign-off run of commit 2ee64e8 (section 2 of the README), with the tree as a schematic of its former ports. "After" is the run of section 53.3 on the extracted tree. Figures are tt_27c_1v80, ss_0c_1v62 and ff_70c_1v98 in that order.

| figure | before | after |
|---|---|---|
| transistor_cutoff_hz | 97.5654, 86.8892, 110.690 | 97.1843, 86.4889, 110.308 |
| model_cutoff_hz | 96.6246, 86.0242, 109.640 | 96.2487, 85.6332, 109.260 |
| cutoff_error_pct | 0.964193, 0.99557, 0.948588 | 0.962763, 0.989364, 0.950567 |
| dynamic_range_db | 74.0797, 72.3814, 73.8725 | 74.0886, 72.3877, 73.8723 |
| cell_gm_error_pct | 0.0150939, 0.00111162, 0.0455232 | 0.0151651, 0.00125232, 0.0455982 |
| core_surface_error_pct | 1.44468, 2.83923, 0.179318 | 1.41199, 2.79505, 0.178574 |
| model_noise_uvrms | 154.374, 141.994, 171.807 | 154.372, 141.989, 171.810 |
| amplitude_1pct_v | 1.10426, 0.835324, 1.2 (bound) | 1.10538, 0.835900, 1.2 (bound) |

The transistor cutoff moved by −0.39 %, −0.46 % and −0.35 %, and the model's within 0.01 % of that. On the tree's schematic at commit a5456ad, before it was drawn, the same run gave −0.36 %, −0.43 % and −0.32 %, so the drawn tree adds −0.03 % to the transistor cutoff. The reference cascode grew from W = 10 to W = 40, and the tree's outputs fell from 1.0001 to 0.9961 of IREF at tt (0.9954 at ss, 0.9968 at ff), so the cutoff falls with them. The model reads the same currents through its cells, so its agreement with the transistors moved by less than 0.01 %. At tt the 100-run Monte Carlo now gives 1.926 Hz of cutoff sigma and 6.59 mV of offset sigma (1.93 Hz and 6.58 mV before).

## 53.3 Figures of every setting

The figures below were made by the two commands of `make model-sweep`, run with two jobs on a copy of commit 881f74b, whose bias tree is drawn and extracted, with the model's changes described here:

```
MODEL_BANDWIDTHS=00,01,10,11 signoff sim signoff/geode_lowpass.toml model --corner tt_27c_1v80,ss_0c_1v62,ff_70c_1v98 -j 2 --out build/model
python3 -m geode.model_sweep --runs build/model/spec/model --out build/model-sweep
```

The bench took 12.7 min for the three corners with two jobs, and the sweep 57 s. The transistor cutoff is the bench's filter deck of each setting. It agrees to every printed digit with the filter's modes bench, whose noise is the transistor noise of the table (`signoff sim signoff/geode_lowpass.toml modes --corner tt_27c_1v80,ss_0c_1v62,ff_70c_1v98 -j 2` on the same copy). The cutoff sigma is the analytic sum of variances of the mismatch sums. A dynamic range marked "at least" is a bound, because the model's THD stays under 1 % up to 1.2 V.

| corner | BW | model cutoff (Hz) | transistor cutoff (Hz) | error (%) | model noise (uVrms) | transistor noise (uVrms) | 1 % THD amplitude (V) | dynamic range (dB) | cutoff sigma (Hz) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27c_1v80 | 00 | 24.18 | 24.33 | 0.58 | 154.8 | 155.4 | above 1.2 | at least 74.8 | 0.538 |
| tt_27c_1v80 | 01 | 48.43 | 48.80 | 0.74 | 154.3 | 155.1 | 1.182 | 74.7 | 1.032 |
| tt_27c_1v80 | 10 | 96.25 | 97.18 | 0.96 | 154.4 | 155.3 | 1.105 | 74.1 | 1.923 |
| tt_27c_1v80 | 11 | 189.69 | 192.00 | 1.21 | 154.5 | 155.5 | 1.000 | 73.2 | 3.519 |
| ss_0c_1v62 | 00 | 21.51 | 21.63 | 0.54 | 141.7 | 142.2 | 0.981 | 73.8 | 0.526 |
| ss_0c_1v62 | 01 | 43.05 | 43.40 | 0.82 | 141.5 | 142.1 | 0.928 | 73.3 | 1.009 |
| ss_0c_1v62 | 10 | 85.63 | 86.49 | 0.99 | 142.0 | 142.8 | 0.836 | 72.4 | 1.892 |
| ss_0c_1v62 | 11 | 168.89 | 170.95 | 1.20 | 142.9 | 143.8 | 0.687 | 70.6 | 3.479 |
| ff_70c_1v98 | 00 | 27.58 | 27.73 | 0.56 | 173.1 | 173.9 | above 1.2 | at least 73.8 | 0.538 |
| ff_70c_1v98 | 01 | 55.13 | 55.50 | 0.67 | 172.4 | 173.3 | above 1.2 | at least 73.8 | 1.025 |
| ff_70c_1v98 | 10 | 109.26 | 110.31 | 0.95 | 171.8 | 172.9 | above 1.2 | at least 73.9 | 1.891 |
| ff_70c_1v98 | 11 | 214.94 | 217.52 | 1.19 | 170.9 | 172.1 | 1.148 | 73.5 | 3.430 |

The noise hardly moves with the setting, because the noise density of each core rises as its gm falls, as fast as the bandwidth that carries it narrows. The model lies 0.4 uVrms to 1.2 uVrms below the transistors at every setting and corner, as it does at BW = 10 (README, section 2). The dynamic range therefore follows the 1 % amplitude, which falls as the current rises, from 0.981 V to 0.687 V at ss. The cutoff error grows with the setting because the core's delay shrinks more slowly than the period, from 35.8 us at BW = 00 to 7.9 us at BW = 11 at tt, and with that delay put into both cores the model lies within 0.07 % to 0.26 % of the transistors at every setting and corner (delayed_cutoff_error_pct). The cutoff sigma is 2.2 %, 2.1 %, 2.0 % and 1.9 % of the cutoff from BW = 00 to 11 at tt.

The model's THD was checked against the transistor-level filter at the settings where its 1 % amplitude moved most, as listed below. Each transistor figure comes from a copy of the bench's filter deck of that setting with the stimulus and transient of the thd bench, at the setting's tone. The same copy at BW = 10, tt and 0.4 V gave 0.0180 % (0.0214 % in the model).

| corner | BW | amplitude (V) | model THD (%) | transistor THD (%) |
|---|---|---|---|---|
| tt_27c_1v80 | 11 | 1.0 | 0.997 | 1.005 |
| tt_27c_1v80 | 11 | 1.1 | 2.767 | 2.805 |
| ss_0c_1v62 | 11 | 0.6 | 0.370 | 0.388 |
| ss_0c_1v62 | 11 | 0.7 | 1.131 | 1.168 |
| ss_0c_1v62 | 00 | 1.0 | 1.171 | 1.121 |

## 53.4 Node equations that did not converge at BW = 11

The first run of every setting, on the tree's schematic at commit a5456ad, stopped at BW = 11, tt_27c_1v80, with "node equations did not converge". The core table (note 51) solves both attenuators at each point of its grid, and 40 of its points, at input levels from 1.72 V to 1.8 V with one input held at the top of the table, failed in the first attenuator. There the units' tails collapse near VDD, which the doubled current of BW = 11 makes steeper, and the two-node Newton took full steps of its 20 mV limit that went back and forth between the same two states, (1.746 V, 1.693 V) and (1.726 V, 1.713 V), with both residuals between −32 nA and −43 nA. A root lies near 1.60 V. These points lie beyond the reach of a 1.2 V input, but the table is built whole.

A first fix halved every step that raised a point's residual, and it stopped the table of BW = 10 from converging. The kept fix halves a point's step limit each time its clipped step reverses the last step in both nodes, which leaves every point that converged before on its former path. The figures of BW = 10 at all three corners, and of BW = 00 and 01 at tt, are the same to the six printed digits with and without it.

## 53.5 Limits

The surface error of the core (core_surface_error_pct), which the project row holds to 3 % at BW = 10, is larger at the other settings, as listed below. The model's THD still meets the transistors' within 5 % at the amplitudes of section 53.3, so the error does not move the 1 % amplitudes of the table there by much. Where on the surface it sits was not traced.

| corner | BW = 00 | BW = 01 | BW = 10 | BW = 11 |
|---|---|---|---|---|
| tt_27c_1v80 | 3.74 | 1.69 | 1.41 | 7.56 |
| ss_0c_1v62 | 6.07 | 3.79 | 2.80 | 8.39 |
| ff_70c_1v98 | 0.27 | 0.19 | 0.18 | 2.95 |

The distortion tone in proportion to the setting is the model's own choice. The specification states its THD at 25 Hz and at BW = 10 only.
