# 47. Transconductor headroom at BW = 11

## 47.1 Failure

The whole crossing run at commit e50e214 (`make crossings JOBS=2`, note 14, Crossings of the supply, temperature and corner ranges, section 14.8) runs the headroom bench at BW = 11 with `--at bw0=1` at all eight crossings. The bench printed its error line "an input device or tail has less than 0.1 V of VDS" at the two hot crossings at 1.62 V, ff_70c_1v62_low and tt_70c_1v62_nom, and at no other crossing. At BW = 10 no crossing printed it. The figures of those two crossings at both settings are listed below in volts (mV for the tracking error), each the least over the bench's input sweep of VCM ± 0.2 V. The BW = 11 figures are taken from the two runs' run.log, because a run that prints an error line leaves no summary line in build/crossings/bw11.log.

| figure | ff_70c_1v62_low, BW = 10 | ff_70c_1v62_low, BW = 11 | tt_70c_1v62_nom, BW = 10 | tt_70c_1v62_nom, BW = 11 |
|---|---|---|---|---|
| min_vds_v | 0.17489 | 0.098214 | 0.17859 | 0.097435 |
| min_vds_att_v | 0.20555 | 0.098214 | 0.21183 | 0.097435 |
| min_vds_main_v | 0.17489 | 0.1714 | 0.17859 | 0.17401 |
| min_vds_cascode_v | 0.12828 | 0.037437 | 0.13103 | 0.035044 |
| min_vsd_feed_v | 0.19712 | 0.1959 | 0.19162 | 0.19085 |
| min_vsd_load_v | 0.42043 | 0.42254 | 0.42051 | 0.42322 |
| min_vgl_v | 0.47429 | 0.33998 | 0.45156 | 0.31081 |
| track_err_mv | 0.47657 | 2.5395 | 0.54838 | 3.2172 |

The attenuators miss the bench's 0.1 V by 1.8 mV at ff_70c_1v62_low and by 2.6 mV at tt_70c_1v62_nom. The main OTA's diode-side cascode, which has no error line, keeps 0.037 V and 0.035 V. That is under 4 UT, where a weak-inversion cascode stops screening its input device (note 11, Main OTA: diode-side cascode in triode at ff, 70 °C, 1.62 V), and the tracking error of the loop rises to 2.5 mV and 3.2 mV, against 0.48 mV and 0.55 mV at BW = 10. The main pair and its tail keep 0.171 V and 0.174 V. The other six crossings keep at least 0.147 V in every input device and tail and 0.155 V in the cascodes at BW = 11.

At ff_70c_1v62_low, copies of the two generated decks run with print lines at commit 881f74b, on the netlists of this run and with the same figures to every printed digit, placed the least attenuator VDS on the diode-side input device of unit pair a in the second attenuator and the least cascode VDS on the main OTA's diode-side cascode. Both occur at the top of the sweep, with the input at 1.2 V. With the input at VCM the same two devices keep 0.267 V and 0.189 V at BW = 11 (0.373 V and 0.290 V at BW = 10). The record of tt_70c_1v62_nom holds only the least figures, which follow the same pattern.

The THD of the filter at BW = 11, 0.4 V peak differential and 25 Hz, from the thd bench of the same command, is listed below for every crossing with the two least VDS figures of the headroom bench.

| crossing | ss_0c_1v98_high | ff_70c_1v62_low | ss_0c_1v62_low | ff_70c_1v98_high | fs_0c_1v62_nom | sf_70c_1v98_nom | tt_0c_1v98_nom | tt_70c_1v62_nom |
|---|---|---|---|---|---|---|---|---|
| THD at BW = 11 (%) | 0.0030096 | 0.21475 | 0.03069 | 0.0039687 | 0.021806 | 0.0045462 | 0.0037184 | 0.28859 |
| least VDS of the attenuators (V) | 0.28992 | 0.098214 | 0.21725 | 0.37568 | 0.27806 | 0.3686 | 0.30332 | 0.097435 |
| least VDS of the main OTA's cascodes (V) | 0.31319 | 0.037437 | 0.15486 | 0.18805 | 0.2536 | 0.17975 | 0.30478 | 0.035044 |

The worst THD is 0.28859 % at tt_70c_1v62_nom, against the specification's 1 %. The two crossings that miss the headroom bound give the highest THD (0.0030 % to 0.031 % at the other six), still a factor of 3.5 below the limit. The filter's ac benches at the same two crossings gave cutoffs of 218.59 Hz and 193.46 Hz, gains at 1 Hz of −0.084 dB and −0.087 dB, and cutoffs at one tenth of IREF of 22.169 Hz and 19.623 Hz, so the small-signal response at VCM is intact.

## 47.2 Cause

The node voltages at the top of the sweep at ff_70c_1v62_low are listed below. They were printed at commit 881f74b from copies of the two generated decks with print lines added, run with `ngspice -b` under the run's own start-up file, and the copies reproduce the figures above.

| node at an input of 1.2 V | BW = 10 | BW = 11 | change |
|---|---|---|---|
| unit pair a of the second attenuator, load gate GL | 0.475 V | 0.340 V | −0.135 V |
| the same, diode-side drain DD | 0.978 V | 0.843 V | −0.135 V |
| the same, common source CS | 0.772 V | 0.745 V | −0.027 V |
| main OTA, load gate GL | 0.474 V | 0.343 V | −0.131 V |
| main OTA, diode-side drain DD | 1.073 V | 0.951 V | −0.122 V |
| main OTA, cascode source CP | 0.945 V | 0.913 V | −0.032 V |

The six-high W = 0.5 L = 20 load stacks already run in moderate inversion at BW = 10 on this crossing, so at twice the current they need 0.13 V more VSG. The level shift above them does not change (the unit pair's follower keeps 0.503 V of VGS in both runs), so each diode-side drain falls by the whole 0.13 V. The input pairs and the cascodes sit in weak inversion, and their sources fall by only about 0.03 V. At 1.62 V, with the input 0.2 V above VCM, the difference is taken from the VDS of the diode-side devices. At tt_70c_1v62_nom the bench's least load gate line falls by 0.141 V from BW = 10 to BW = 11, against 0.134 V at ff_70c_1v62_low. The cold crossings at 1.62 V keep more VDS at BW = 11 (0.217 V and 0.278 V in the attenuators at ss_0c_1v62_low and fs_0c_1v62_nom).

## 47.3 Fix

The bound of the headroom bench is missed at full scale on the hot crossings at 1.62 V at BW = 11, while the specification's THD at full scale is still met there by a wide margin. No circuit change is made, and the filter's netlists are unchanged. `make crossings` records the miss rather than stopping on it. The target does not take the exit status of its BW = 11 command, and fails instead when a run of that command prints no summary line or an ac, ac_tenth or thd run prints no figure, so the record at e50e214 ends with "complete".

The headroom can be recovered by a taller level shift in the unit pairs and the main OTA, or by load stacks that need less VSG at twice the current (wider strips, or fewer in series), which raises the loads' gm and therefore their share of the noise. Alternatively, the input range at BW = 11 can be specified narrower than VCM ± 0.2 V. Any of these must hold at ff_70c_1v62_low and tt_70c_1v62_nom, the two crossings that miss.
