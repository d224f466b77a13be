# 40. Transconductor core: rule failures of the first draw

## Failure

The first GDS from `layout/transconductor.py` was checked cell by cell (one unit pair of each size and the main OTA, each alone) with Magic's full rules and the kit's KLayout deck before the cells were assembled. Three kinds of error came up.

- Magic reported "N-well overlap of N-tap < 0.18um (diff/tap.10)" at both side edges of every unit pair.
- Magic reported "P-diff distance to N-tap must be < 15.0um (LU.3)" on the cascode bias feed of the main OTA.
- KLayout reported nsdm.1 (nsdm spacing below 0.38 um) between the dummy fingers of the main pair and the pair itself.

## Cause

The n-tap row under the VDD rail ran to the cell edge, where the n-well also ends, so a cell alone and both ends of a row had no well margin around the tap. The feed stack lies in the n-well several micrometres below the load stacks, and its nearest n-tap was the row under the VDD rail, about 20 um away. The dummy fingers sit on diffusion of their own, 0.27 um from the pair, and each diffusion carried its own nsdm with a 0.13 um margin, which left a 10 nm gap between the two implants.

## Fix

The n-tap row is drawn 0.18 um inside each cell edge, with its nsdm across the whole cell, so the taps of abutting cells stay 0.36 um apart and their implants merge. A second n-tap row, tied to VDD through the spine on the left, lies in the well just above the feed stack. Each row of the main pair gets one nsdm over both dummies and the pair. The assembled core then passed DRC at its first run, and LVS once the estimated wire capacitors had left the schematics.

## Extracted figures

The drawn core is 123.9 um by 96.28 um (11,929 um², the `transconductor.area_um2` of the sign-off run). Each damping MIM lies wholly over its own cell (22.6 um by 38.8 um for a 50 um² unit pair, 22.6 um by 57.55 um for a 200 um² one, 29.4 um by 96.35 um for the main OTA), so the nine capacitors take no area of their own. Magic extracts 1907 fF of wiring capacitance in all (`transconductor.wiring_fF`), of which 132 fF to 139 fF sit on each attenuator output (A1P, A1N, A2P, A2N) and 16 fF on OUT.

The row on the extracted netlist is listed below.

| figure | tt 27 °C 1.80 V | ss 0 °C 1.62 V | ff 70 °C 1.98 V |
|---|---|---|---|
| tc_gm_ns (28.5 to 34.2) | 31.491 | 31.189 | 31.847 |
| tc_dc_gain | 544.9 | 445.1 | 628.0 |
| tc_gm_f3db_hz | 17,112 | 15,211 | 18,981 |

At tt the schematic gives 31.511 nS and a DC gain of 583.9. The difference comes from the kit's width bins and not from the wiring. The core draws the input devices as fingers of W = 3.125 um and 12.5 um and the cascodes as fingers of W = 5 um, where the schematic has single devices of W = 12.5 um, 50 um and 20 um. A scratch copy of the schematic with the devices split into the drawn fingers gives 31.491 nS, a DC gain of 544.7 and an offset of −0.528 mV at tt, the figures of the extracted netlist. The wiring capacitance lowers the Gm corner from 18.8 kHz to 17.1 kHz at tt.

## Runs

| command | result |
|---|---|
| `signoff sim signoff/geode_lowpass.toml transconductor --corner tt_27c_1v80 --out build/layout/tc_before` (schematic with the estimated wire capacitors) | tc_gm_ns 31.511, tc_dc_gain 583.86, tc_offset_mv −0.493 |
| the same with `--out build/layout/tc`, after the wire capacitors were removed | tc_gm_ns 31.511, tc_dc_gain 583.86, tc_offset_mv −0.493 |
| `make layout` | build/gds/transconductor.gds, 123.90 um x 96.35 um |
| `signoff extract signoff/transconductor.toml transconductor` | match, 2 s |
| `signoff run signoff/transconductor.toml -j 2` | SIGNOFF PASS in 1 min 51 s: DRC clean in KLayout and Magic, LVS match, the row met at the three corners, the planted layout fault caught by LVS |
| scratch schematic with the drawn fingers, `signoff sim ... transconductor --corner tt_27c_1v80` | tc_gm_ns 31.491, tc_dc_gain 544.7 |

Mismatch was not simulated on the drawn core in its own configuration, because its row has no samples. The filter's configuration names the same layout, so every bench of the filter, the offset row's 30 samples among them, simulates four copies of the extracted core. At the time of this note the ac bench on the extracted core gave a cutoff of 97.91 Hz, 87.16 Hz and 111.13 Hz at tt, ss and ff (`signoff sim signoff/geode_lowpass.toml ac --corner tt_27c_1v80,ss_0c_1v62,ff_70c_1v98`), against 97.98 Hz, 87.25 Hz and 111.22 Hz on the schematic.
