# 47. Transconductor headroom at BW = 11

## 47.1 Failure

The headroom bench of the crossings (note 14, section 14.8), run alone at ff_70c_1v62_low and BW = 11 with `signoff sim crossings/crossings.toml headroom --corner ff_70c_1v62_low --at bw0=1 -j 1`, printed its error line "an input device or tail has less than 0.1 V of VDS" and exited with status 1. The same command without `--at` printed no error. Both ran at commit 881f74b on the extracted core. The figures are listed below in volts (mV for the tracking error), each the least over the bench's input sweep of VCM ± 0.2 V.

| figure | BW = 10 | BW = 11 |
|---|---|---|
| min_vds_v | 0.17489 | 0.09821 |
| min_vds_att_v | 0.20555 | 0.09821 |
| min_vds_main_v | 0.17489 | 0.17140 |
| min_vds_cascode_v | 0.12828 | 0.03744 |
| min_vsd_feed_v | 0.19712 | 0.19590 |
| min_vsd_load_v | 0.42043 | 0.42254 |
| min_vgl_v | 0.47429 | 0.33998 |
| track_err_mv | 0.4766 | 2.5395 |

The least attenuator VDS belongs to the diode-side input device of unit pair a in the second attenuator, and the least cascode VDS to the main OTA's diode-side cascode. Both occur at the top of the sweep, with the input at 1.2 V. With the input at VCM the same two devices keep 0.267 V and 0.189 V at BW = 11 (0.373 V and 0.290 V at BW = 10). The filter's ac benches at the same crossing and setting (`signoff sim crossings/crossings.toml ac ac_tenth --corner ff_70c_1v62_low --at bw0=1 -j 2`) gave a cutoff of 218.59 Hz, a gain of −0.084 dB at 1 Hz and a cutoff of 22.17 Hz at one tenth of IREF, so the small-signal response at VCM is intact.

Because the bench exits with status 1, `make crossings` stops at its BW = 11 command at this crossing and writes no "complete" line, so the datasheet refuses the record.

## 47.2 Cause

The node voltages at the top of the sweep are listed below. They were printed from copies of the two generated decks with print lines added, run with `ngspice -b` under the run's own start-up file, and the copies reproduce the figures above.

| node at an input of 1.2 V | BW = 10 | BW = 11 | change |
|---|---|---|---|
| unit pair a of the second attenuator, load gate GL | 0.475 V | 0.340 V | −0.135 V |
| the same, diode-side drain DD | 0.978 V | 0.843 V | −0.135 V |
| the same, common source CS | 0.772 V | 0.745 V | −0.027 V |
| main OTA, load gate GL | 0.474 V | 0.343 V | −0.131 V |
| main OTA, diode-side drain DD | 1.073 V | 0.951 V | −0.122 V |
| main OTA, cascode source CP | 0.945 V | 0.913 V | −0.032 V |

The six-high W = 0.5 L = 20 load stacks already run in moderate inversion at BW = 10 on this crossing, so at twice the current they need 0.13 V more VSG. The level shift above them does not change (the unit pair's follower keeps 0.503 V of VGS in both runs), so each diode-side drain falls by the whole 0.13 V. The input pairs and the cascodes sit in weak inversion, and their sources fall by only about 0.03 V. At 1.62 V, with the input 0.2 V above VCM, the difference is taken from the VDS of the diode-side devices.

## 47.3 Fix

No fix is made in this revision, and the filter's netlists are unchanged. The headroom can be recovered by a taller level shift in the unit pairs and the main OTA, or by load stacks that need less VSG at twice the current (wider strips, or fewer in series), which raises the loads' gm and therefore their share of the noise. Alternatively, the input range at BW = 11 can be specified narrower than VCM ± 0.2 V. The whole crossing run at BW = 11 (note 14, section 14.8) shows which crossings besides ff_70c_1v62_low need it.
