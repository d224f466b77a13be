# 61. Rows with every leaf extracted

## 61.1 Design

With the bias tree drawn (note 46), every leaf of the filter has a layout, and its configuration names all four: the core, the capacitor array, the bias tree and the output buffer. Every bench of the filter therefore simulates four extracted cores, two extracted arrays, the extracted tree and the extracted buffer, beside the schematic-only cell of the buffer's p-well junctions, which the top level includes itself and which is no listed cell. `signoff sim signoff/geode_lowpass.toml ac --corner tt_27c_1v80` prints "Configured netlists" and names no schematic cell, and every row of the filter's table reads "met". The rows of the model (model_agreement, dynamic_range, cell_gm_error, core_surface_error) still read "met on the schematic", because the model bench also simulates the core's children alone from their schematics.

## 61.2 How the rows moved

The rows of the stage before (commit 2ee64e8, the tree a schematic of its former ports) and of `signoff run signoff/geode_lowpass.toml -j 3` on commit e50e214 are listed below, the figures at tt_27c_1v80, ss_0c_1v62 and ff_70c_1v98 in that order. Between them the tree gained its switches, its reference cascode grew from W = 10 um to W = 40 um (note 60, section 60.5), its estimated wire capacitors left the schematic, and it was drawn.

| row | before | after | change |
|---|---|---|---|
| cutoff (Hz) | 97.565, 86.889, 110.690 | 97.184, 86.489, 110.309 | −0.39 %, −0.46 %, −0.34 % |
| cutoff at one tenth of IREF (Hz) | 9.5969, 8.5269, 10.9897 | 9.5378, 8.4668, 10.9069 | −0.62 %, −0.70 %, −0.75 % |
| passband gain at 1 Hz (dB) | −0.08554, −0.09037, −0.08177 | −0.08558, −0.09041, −0.08180 | below 5e−5 dB |
| THD at 0.4 V, 25 Hz (%) | 0.017693, 0.031977, 0.005728 | 0.018027, 0.032647, 0.005877 | +1.9 %, +2.1 %, +2.6 % of the figure |
| input-referred noise (uVrms) | 155.27, 142.78, 172.88 | 155.27, 142.78, 172.88 | none |
| offset sigma, 30 samples at tt (mV) | 7.207 | 7.995 | +10.9 % |
| supply current at tt (uA) | 1.1717 | 1.1672 | −0.4 % |
| 1 kHz rejection (dB) | 41.34, 43.45, 39.05 | 41.41, 43.53, 39.12 | +0.07 dB to +0.09 dB |
| tracking error at tt (%) | 1.165 | 1.197 | +0.03 |
| integrator margin (deg) | 89.50, 89.53, 89.47 | 89.50, 89.53, 89.47 | none |
| biquad margin (deg) | 65.31, 65.35, 65.27 | 65.31, 65.35, 65.27 | none |
| model agreement (%) | 0.964, 0.996, 0.949 | 0.963, 0.989, 0.951 | below 0.01 |
| dynamic range (dB, stretch) | 74.08, 72.38, 73.87 | 74.09, 72.39, 73.87 | +0.01 |
| output steps (ratio) | 0.9599, 0.9293, 0.9822 | 0.9591, 0.9279, 0.9817 | below 0.002 |
| power-up settling (mV) | 2.336, 3.413, 0.926 | 2.493, 4.450, 0.928 | +0.16 at tt, +1.04 at ss |
| cell Gm error (%) | 0.0151, 0.0011, 0.0455 | 0.0152, 0.0013, 0.0456 | below 0.001 |
| core surface error (%) | 1.445, 2.839, 0.179 | 1.412, 2.795, 0.179 | −0.03, −0.04 |

The cutoff fell with the tree's outputs. The wider reference cascode leaves the reference units more VSD than the output units at BW = 10, so the outputs sit 0.35 % to 0.43 % below IREF on the schematic and 0.33 % to 0.46 % below it on the extracted tree (`signoff run signoff/bias_tree.toml`, BW = 10), against 0.003 % before. At one tenth of IREF the tree's bench gives 0.57 % to 0.68 % below IREF on the extracted tree (`signoff sim signoff/geode_lowpass.toml bias_tree --corner NAME --at iref=2n`, each corner), which is the larger fall of that row. The supply current fell with the outputs.

The offset sigma moved because the draws of a fixed seed changed. The extracted tree names and numbers its 103 devices in its own way and holds 24 units more than the former tree, so the same seed gives most devices of the filter another draw. A change of 11 % lies within the spread of a sigma estimated from 30 samples (about 13 % at one standard error). The model's analytic offset sigma, which takes no draw, stays at 6.78 mV at tt.

The power-up settling at ss grew by 1.0 mV, to 4.45 mV against the 10 mV limit. The tree's gate line now carries 76 units and the wider reference cascode instead of 52 units, so the bias reaches its level later after the 10 ms ramp, and X and OUTF are a little further from VCM in the window from 14.9 ms to 19.9 ms. This was not traced further than the capacitance of the gate line. The THD moved by 2 % to 3 % of its figure, which stays 30 to 170 times under the 1 % limit. Every other row moved by 0.2 % of its figure or less.

## 61.3 CI time

A whole `.ci/run` of commit b71c60e, whose circuits, benches and configurations are those of e50e214, on a clean clone with an empty HOME, took 1,421 s on 8 cores against 1,284 s at commit 11cc2cd. Its spec check of the filter took 751 s (760 s before), because the new benches run beside the old ones. The longest of them is the power-down bench, about six minutes a corner at gmin 1 fS. 528 pytest cases passed, all five configurations ended SIGNOFF PASS, and the filter's values.csv equals that of section 61.2 to every digit.

## 61.4 Runs

| command | result |
|---|---|
| `signoff run signoff/geode_lowpass.toml -j 3` on e50e214 | spec 29 of 29 items, 1,503 s of the spec check |
| `signoff sim signoff/geode_lowpass.toml bias_tree --corner NAME --at iref=2n` on e50e214 | ratio error at IREF/10 and BW = 10: −0.567 %, −0.680 %, −0.678 % |
