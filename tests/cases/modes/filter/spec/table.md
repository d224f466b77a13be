| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB cutoff of the differential response at the nominal reference current, extracted core in the transistor-level filter | at least 80, at most 120 | 86.489 | Hz | ss_0c_1v62 | 86.489 | 110.31 | met |
| differential gain at 1 Hz, output buffer included | at least -0.5, at most 0.5 | -0.090408 | dB | ss_0c_1v62 | -0.090408 | -0.081802 | met |
| -3 dB cutoff at BW = 00 and the nominal reference current, 80 % to 120 % of 25 Hz | at least 20, at most 30 | 21.629 | Hz | ss_0c_1v62 | 21.629 | 27.732 | met |
| -3 dB cutoff at BW = 01 and the nominal reference current, 80 % to 120 % of 50 Hz | at least 40, at most 60 | 43.401 | Hz | ss_0c_1v62 | 43.401 | 55.5 | met |
| -3 dB cutoff at BW = 11 and the nominal reference current, 80 % to 120 % of 200 Hz | at least 160, at most 240 | 170.95 | Hz | ss_0c_1v62 | 170.95 | 217.52 | met |
| VDD current over the last 2 ms of 12 ms with PD high, in a run settled before PD rose, less gmin's share (the rise of the same reading with gmin doubled) | at most 100 | 0.80956 | nA | ff_70c_1v98 | 0.030792 | 0.80956 | met |
| as power_down_current, at the typical corner | at most 10 | 0.80956 | nA | ff_70c_1v98 | 0.030792 | 0.80956 | met |
| from PD falling to the differential output within 1 mV of its settled value, BW = 10, 0.2 V differential input held at DC through power-down | at most 30 | 9.3546 | ms | ss_0c_1v62 | 8.1158 | 9.3546 | met |
| from BW = 10 to 00 until each output and their difference stay within 1 mV of their new settled values, 0.2 V differential input at DC | at most 100 | 8.2269 | ms | ss_0c_1v62 | 6.992 | 8.2269 | met |
| as bandwidth_step_down, from BW = 00 back to 10 | at most 100 | 2.2025 | ms | ss_0c_1v62 | 1.8884 | 2.2025 | met |
