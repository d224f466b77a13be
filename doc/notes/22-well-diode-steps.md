# 22. Output buffer: numerical steps from the p-well junction

## Failure

A transient of the whole filter driven by a piecewise-linear record with a breakpoint every 0.25 ms put steps of tens of millivolts on the differential output, at places that moved with the time step. The record bench of this note, run on the buffer of note 20 (each p-well junction behind a 0 V source), gave a largest change of 55 mV between 10 us samples at tt_27c_1v80, against 0.58 mV for an ideal 120 Hz Butterworth low-pass on the same record. Steps above 2 mV fell on 399 of the 12000 samples from 15 ms on, most of them at breakpoints of the record. With the two junctions removed the same run gave 0.562 mV, the figure of the fixed buffer below.

## Cause

The combined model card of sky130_fd_pr__model__parasitic__diode_pw2dn in the kit gives rs = 900e-12 and divides it by the instance area. The area must be in um² for the card's cj, cjsw, js and jsw to give the right junction (52.5 fF at 1.5 V reverse bias and 156 um², 50 um), so the series resistance is about 6 pΩ and its conductance near 1.7e11 S. The 0 V source of note 20 keeps that conductance off the follower's source node, but it still sets the current in the source's branch. A rounding error of one part in 10^16 of the junction voltage then stands for tens of microamperes, which charge the 10 pF load by millivolts in one step. The same card in the kit's ngspice library gives rs = 900, which is 5.8 Ω at 156 um².

The ill-conditioning was visible in the operating point too. The buffer bench read 1.80 pA through the 0 V source, where the junction and gmin together carry 1.25 pA at that bias.

## Fix

Each junction is now a diode element with its own model card in the cell, which repeats the combined card of the kit line by line with rs = 900, the value of the kit's ngspice card. The capacitance and leakage terms keep the kit's corner parameters (sw_pw_dnw_cj, sw_func_pw_dnw_cj). The junctions connect straight to the outputs, and the 0 V sources are gone.

The buffer bench now also biases the kit's own device at the junction's bias and compares the two. The results at the three corners are listed below. The leakage is the junction current less the simulator's gmin (1e-12 S) times the bias, and the bench prints an error line where either figure differs from the kit's device by more than 1 %.

| corner | reverse bias | capacitance, cell | capacitance, kit's device | leakage, cell | leakage, kit's device |
|---|---|---|---|---|---|
| tt_27c_1v80 | 1.253 V | 54.59 fF | 54.59 fF | 1.702 fA | 1.702 fA |
| ss_0c_1v62 | 1.114 V | 66.56 fF | 66.56 fF | 0.0200 fA | 0.0200 fA |
| ff_70c_1v98 | 1.376 V | 42.83 fF | 42.83 fF | 507.8 fA | 507.8 fA |

The follower is unchanged by the fix: level shift 0.4526 V, gain 0.992 and 100.7 nA at tt, as in note 20.

## Figure and bound

The record bench (`benches/record.sp`) drives the whole filter from a seeded ECG-like record (`benches/records/ecg.py`, 120 ms, 0.3 V R wave, 1 mV of noise at every 0.25 ms breakpoint) through 10 kΩ per side, with 10 pF loads. It starts from the operating point and writes input and output on a 10 us grid. The post code computes the response of an ideal second-order Butterworth low-pass at 120 Hz, the top of the cutoff row, to the same input (exact for an input that is linear between samples), and prints step_ratio, the largest change of the differential output between samples over the largest change of that ideal response (0.585 mV).

Ideal filters within the rows' limits stay well inside the bound of 1.2, as the ratios below show. They were computed with the bench's own code on the record.

| cutoff | Q 0.6 | Q 0.707 | Q 0.8 | Q 0.9 |
|---|---|---|---|---|
| 80 Hz | 0.804 | 0.913 | 0.998 | 1.082 |
| 100 Hz | 0.882 | 0.973 | 1.041 | 1.103 |
| 120 Hz | 0.926 | 1.000 | 1.051 | 1.096 |

A passband gain of +0.5 dB raises each entry by 6 %, so the worst filter allowed by the rows with a Q 27 % above Butterworth gives 1.16. A numerical step adds its whole height, so the bound catches any step above about 0.7 mV.

The row output_steps (figure record.step_ratio, at most 1.2, every corner) gave the results below. The runs before the fix and without the junctions used the buffer of note 20, and that buffer with its two junctions and 0 V sources deleted, on copies of the project taken before the transconductor lost its estimated wire loads. The fixed buffer gave the same figure on both transconductors at tt (0.9606 and 0.9605).

| run | step_ratio | largest step | CPU time |
|---|---|---|---|
| before the fix, tt_27c_1v80 | 94.0 | 54.96 mV | 145 s |
| junctions removed, tt_27c_1v80 | 0.961 | 0.562 mV | 89 s |
| tt_27c_1v80 | 0.961 | 0.562 mV | 85 s |
| ss_0c_1v62 | 0.930 | 0.544 mV | 103 s |
| ff_70c_1v98 | 0.983 | 0.575 mV | 94 s |

## Effect on the tracking row

The repair moved the function_typical row (tracking error against an ideal Butterworth response) from 0.79 % to 1.14 % at tt_27c_1v80, both on the extracted core (`signoff sim signoff/geode_lowpass.toml transient --corner tt_27c_1v80`, with the previous buffer and with this one). The 10 Hz tone of the output against the ideal response is 0.9949 with the previous buffer and 0.9902 with this one. The filter's passband gain from the ac bench is −0.0855 dB (0.9902) with either buffer, so the transient now agrees with the ac response, and the previous junction's numerical current had raised the transient gain by 0.5 %. The same deck with the step limit cut from 20 us to 5 us gave 1.144 %, so the figure is not an integration error. The rest of the tracking error is the tail of the power-up settling inside the window (a linear drift of about 2 mV over the 100 ms record).

## Runs

`signoff sim signoff/geode_lowpass.toml record --corner CORNER --out build/repairs/rec2_CORNER` for each corner (on the transconductor without its estimated wire loads), the same at tt_27c_1v80 in the two copies of the project, and `signoff sim signoff/geode_lowpass.toml output_buffer --corner CORNER --out build/repairs/buffer_after` for the junction figures. The 52.5 fF at 1.5 V came from an operating point of the kit's device alone at tt.
