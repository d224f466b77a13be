# 41. Planted fault: main pair tail at half width

## 41.1 The slip

The main OTA's tail mirrors the local bias line NB one to one, with the same W=2 L=20 device as the NB diode. The fault draws the tail at W=1, in `ip/main_ota.spice` and in `layout/transconductor.py` (`MAIN_TAIL_W`), so LVS still matches and only the simulated figures can catch it. It is the patch `tests/cases/fault_halved_main_tail.patch`, entered as `[[fault]] halved_main_tail` in the filter's configuration with `build = "make layout"`, so the filter simulates the patched, extracted core. The entry must fail `spec:cutoff`.

## 41.2 Runs

The patch was applied to an export of the revision that carries the drawn fingers as instances and the model's Gm from the cells, and the core was redrawn with `make layout`. The fault's figures come from `signoff sim signoff/geode_lowpass.toml ac model --corner tt_27c_1v80 -j 2` in that copy, and the clean figures from the model run of `make model-sweep` on the unpatched revision. The model's Gm is a1 a2 gm_main from its cell runs, so none of the fault's figures below reaches the model through the extracted core.

The table below compares the clean and the patched design at tt_27c_1v80.

| figure | clean | fault | ratio |
|---|---|---|---|
| main pair tail current, model's block run (nA) | 20.25 | 8.66 | 0.428 |
| main pair gm, model's block run (nS) | 282.1 | 122.4 | 0.434 |
| attenuator ratios a1, a2 from the unit pairs | 0.3322, 0.3323 | 0.3322, 0.3323 | 1.000 |
| model Gm, a1 a2 gm_main (nS) | 31.13 | 13.50 | 0.434 |
| extracted core Gm (nS) | 31.14 | 13.49 | 0.433 |
| model cutoff (Hz) | 96.93 | 42.03 | 0.434 |
| transistor-level cutoff (Hz) | 97.88 | 42.24 | 0.432 |
| cutoff_error_pct | 0.97 | 0.49 | |
| cell_gm_error_pct | 0.015 | 0.123 | |

The cutoff leaves 80 Hz to 120 Hz, so the `spec:cutoff` row fails, and the model follows the fault: its Gm and its cutoff fall by the same factor as the transistors' cutoff, within 0.5 %. The attenuators are untouched, so the whole change comes through the main pair's gm. The agreement improves under the fault because the core's excess phase, which makes the model read about 1 % low (note 52), matters less at 42 Hz.

## 41.3 Why not exactly one half

A W=1 L=20 nfet_01v8 has a higher threshold than a W=2 device (narrow-width effect of the kit's card), so at the NB voltage set by the W=2 diode the tail carries 0.43 of the diode's current, not 0.5. The cascode bias current that enters the common source is still returned by its own 1:4 sink, so the whole change reaches the pair.
