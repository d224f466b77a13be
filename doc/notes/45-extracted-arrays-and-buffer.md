# 45. Filter rows on the extracted capacitor arrays and output buffer

## 45.1 Design

The filter's configuration gives `cap_array` and `output_buffer` their layout keys, so every row bench of the filter now simulates two extracted capacitor arrays (note 43), the extracted output buffer (note 44) and four extracted cores. The buffer's p-well junctions stay in the schematic-only cell `buffer_wells` beside it, and the bias tree stays a schematic. The crossing and mismatch configurations take the same layouts. The buffer's PD input is tied to VSS in `ip/geode_lowpass.spice` until the IP has its PD pin.

## 45.2 How the rows moved

The rows of the filter before and after the change are listed below, cutoff first. "Before" is `signoff run signoff/geode_lowpass.toml --only spec -j 2 --out build/baseline/geode_lowpass` on commit ea8f741, whose circuits are those of be107bd (core extracted, the other blocks schematic). "After" is the whole `signoff run signoff/geode_lowpass.toml -j 4` on commit 2ee64e8, which ended SIGNOFF PASS with 16 of 16 rows and both faults. Figures are tt_27c_1v80, ss_0c_1v62 and ff_70c_1v98 in that order.

| row | before | after | change |
|---|---|---|---|
| cutoff (Hz) | 97.877, 87.137, 111.094 | 97.565, 86.889, 110.690 | −0.32 %, −0.28 %, −0.36 % |
| cutoff at one tenth of IREF (Hz) | 9.6269, 8.5506, 11.0292 | 9.5969, 8.5269, 10.9897 | −0.31 %, −0.28 %, −0.36 % |
| passband gain at 1 Hz (dB) | −0.08553, −0.09036, −0.08176 | −0.08554, −0.09037, −0.08177 | below 2e−5 dB |
| THD at 0.4 V, 25 Hz (%) | 0.017431, 0.031601, 0.005577 | 0.017693, 0.031977, 0.005728 | +1.5 %, +1.2 %, +2.7 % of the figure |
| input-referred noise (uVrms) | 155.42, 142.91, 173.08 | 155.27, 142.78, 172.88 | −0.1 % |
| offset sigma, 30 samples at tt (mV) | 7.064 | 7.207 | +2.0 % |
| supply current at tt (uA) | 1.1717 | 1.1717 | none |
| 1 kHz rejection (dB) | 41.28, 43.40, 38.99 | 41.34, 43.45, 39.05 | +0.05 dB to +0.07 dB |
| tracking error at tt (%) | 1.142 | 1.165 | +0.02 |
| integrator margin (deg) | 89.50, 89.52, 89.47 | 89.50, 89.53, 89.47 | below 0.01° |
| biquad margin (deg) | 65.31, 65.36, 65.28 | 65.31, 65.35, 65.27 | below 0.01° |
| model agreement (%) | 0.969, 1.000, 0.959 | 0.964, 0.996, 0.949 | −0.01 |
| dynamic range (dB, stretch) | 74.07, 72.37, 73.86 | 74.08, 72.38, 73.87 | +0.01 |
| output steps (ratio) | 0.9605, 0.9301, 0.9827 | 0.9599, 0.9293, 0.9822 | below 0.001 |
| power-up settling (mV) | 2.299, 3.410, 0.926 | 2.336, 3.413, 0.926 | +0.04 at tt |
| cell Gm error (%) | 0.0151, 0.0011, 0.0455 | 0.0151, 0.0011, 0.0455 | none |
| core surface error (%) | 1.445, 2.839, 0.179 | 1.445, 2.839, 0.179 | none |

The cutoff moved because the arrays' wiring adds to both capacitors. The extracted array holds 72.214 pF and 36.112 pF at tt against 71.987 pF and 35.994 pF on the schematic (note 43), +0.32 % and +0.33 %, so √(C1 C2) grows 0.32 % and the cutoff falls by as much at both reference currents. Q is unchanged, because the ratio moved by 0.015 %. The model reads the same capacitors from its own block run, so its agreement with the transistors moved by 0.01 % only.

The offset sigma moved because the draws of a fixed seed changed. The extracted netlists name and number their devices in their own way, so the same seed gives each MIM unit and each buffer device another draw.

The THD moved by 1 % to 3 % of its figure, which stays 30 to 170 times below the 1 % limit. The thd bench at tt_27c_1v80 on two copies of the configuration, one with only the arrays extracted (`signoff sim build/stageA/caps_only.toml thd --corner tt_27c_1v80`) and one with only the buffer extracted (`build/stageA/buffer_only.toml`), gave 0.017691 % and 0.017432 %, so the move comes with the arrays. How their 0.3 % of added capacitance raises the distortion by 1.5 % was not traced.

## 45.3 Block rows

The two blocks' own rows were met at every corner, as listed below, from `signoff run signoff/cap_array.toml -j 1` and `signoff run signoff/output_buffer.toml -j 1` on commit 2ee64e8, both SIGNOFF PASS.

| row | limit | tt_27c_1v80 | ss_0c_1v62 | ff_70c_1v98 |
|---|---|---|---|---|
| capacitor_ratio | 1.98 to 2.02 | 1.99973 | 1.99976 | 1.99970 |
| follower_gain | at least 0.985 | 0.991997 | 0.991925 | 0.992025 |

## 45.4 Run times

The filter's whole run took 21 min 55 s of wall time at `-j 4` (79 min of CPU), with 1,259 s for the spec check and 56 s for the two faults, while other runs shared the eight cores. The core's configuration took 4 min 27 s at `-j 1`, and the capacitor array and the buffer 10 s each. The spec check of the baseline took 2,007 s at `-j 2`. A whole `.ci/run` of commit 11cc2cd on a clean clone with an empty HOME took 1,284 s on 8 cores, against 852 s for commit b275cd3 before the blocks were drawn. Its spec check of the filter took 760 s, and it printed the same values.csv as the run of section 45.2 to every digit.
