# 40. Transconductor core: rule failures of the first draw

## 40.1 Failure

The first GDS from `layout/transconductor.py` was checked cell by cell (one unit pair of each size and the main OTA, each alone) with Magic's full rules and the kit's KLayout deck before the cells were assembled. Three kinds of error came up.

- Magic reported "N-well overlap of N-tap < 0.18um (diff/tap.10)" at both side edges of every unit pair.
- Magic reported "P-diff distance to N-tap must be < 15.0um (LU.3)" on the cascode bias feed of the main OTA.
- KLayout reported nsdm.1 (nsdm spacing below 0.38 um) between the dummy fingers of the main pair and the pair itself.

## 40.2 Cause

The n-tap row under the VDD rail ran to the cell edge, where the n-well also ends, so a cell alone and both ends of a row had no well margin around the tap. The feed stack lies in the n-well several micrometres below the load stacks, and its nearest n-tap was the row under the VDD rail, about 20 um away. The dummy fingers sit on diffusion of their own, 0.27 um from the pair, and each diffusion carried its own nsdm with a 0.13 um margin, which left a 10 nm gap between the two implants.

## 40.3 Fix

The n-tap row's tap is drawn 0.315 um inside each cell edge, with its nsdm across the whole cell, so the taps of abutting cells stay 0.63 um apart and their implants merge. A second n-tap row, tied to VDD through the spine on the left, lies in the well just above the feed stack. Each row of the main pair gets one nsdm over both dummies and the pair. The assembled core then passed DRC at its first run, and LVS once the estimated wire capacitors had left the schematics.

## 40.4 Extracted figures

The drawn core is 123.9 um by 96.28 um (11,929 um², the `transconductor.area_um2` of the sign-off run). Each damping MIM lies wholly over its own cell (22.6 um by 38.8 um for a 50 um² unit pair, 22.6 um by 57.55 um for a 200 um² one, 29.4 um by 96.35 um for the main OTA), so the nine capacitors take no area of their own. Its top plate is reached through three via3 at the plate's edge under one met4 strap, because met4 over the capm extracts as false capacitance (note 42). Magic extracts 1,568 fF of wiring capacitance in all (`transconductor.wiring_fF`). The nodes that matter are listed below, as sums of the capacitors on each node of the extracted netlist.

| node | wiring capacitance (fF) |
|---|---|
| attenuator outputs A1P, A1N, A2P, A2N | 133.8, 131.6, 138.1, 137.0 |
| OUT | 16.4 |
| diode-side drain DD, first attenuator | 17.7 each |
| diode-side drain DD, second attenuator | 23.6 each |
| diode-side drain DD, main OTA | 23.0 |

The schematics hold every finger that is drawn: four fingers of W = 3.125 um or 12.5 um for each input device of the unit pairs, four of W = 12.5 um for each device of the main pair, and four of W = 5 um for each drain cascode, each with the junction areas and perimeters of its own source and drain columns. The kit's models are binned by width, so the earlier single devices of W = 12.5 um, 50 um and 20 um gave a DC gain of 583.9 at tt against 544.9 extracted, and the model characterised devices that are not drawn. The strip devices (tails, sinks, returns, loads, the feed, the bias diode, the main OTA's follower and the NB diode) kept junctions of 0.29 um of diffusion (ad = 0.29 W, pd = 2 W + 0.58) where the layout draws 0.40 um, and the unit pair's follower kept 0.29 um where its columns are 0.36 um wide, so the schematic still differed from the extracted netlist by these junctions as well as by the wiring. Note 48 gives every device the junctions that are drawn. The two netlists then differ by the wiring and by the dummies, whose terminals all lie on one supply net.

The table below gives the row figures of the schematic and of the extracted netlist.

| figure | schematic, tt | extracted, tt | schematic, ss | extracted, ss | schematic, ff | extracted, ff |
|---|---|---|---|---|---|---|
| tc_gm_ns (28.5 to 34.2) | 31.491 | 31.491 | 31.189 | 31.189 | 31.847 | 31.847 |
| tc_dc_gain | 544.6 | 544.7 | 445.1 | 444.9 | 627.0 | 627.5 |
| tc_gm_f3db_hz | 18,631 | 17,628 | 16,482 | 15,643 | 20,789 | 19,574 |

The wiring lowers the Gm corner from 18.6 kHz to 17.6 kHz at tt. With a full met4 plate over each MIM it was 17.1 kHz. The filter's ac bench on the extracted core gives a cutoff of 97.88 Hz, 87.14 Hz and 111.09 Hz at tt, ss and ff, against 97.91 Hz, 87.16 Hz and 111.13 Hz with the single schematic devices and the full plates.

## 40.5 Runs

The runs of the first draw are listed below.

| command | result |
|---|---|
| `signoff sim signoff/geode_lowpass.toml transconductor --corner tt_27c_1v80 --out build/layout/tc_before` (schematic with the estimated wire capacitors) | tc_gm_ns 31.511, tc_dc_gain 583.86, tc_offset_mv −0.493 |
| the same with `--out build/layout/tc`, after the wire capacitors were removed | tc_gm_ns 31.511, tc_dc_gain 583.86, tc_offset_mv −0.493 |
| `make layout` | build/gds/transconductor.gds, 123.90 um x 96.35 um |
| `signoff extract signoff/transconductor.toml transconductor` | match, 2 s |
| `signoff run signoff/transconductor.toml -j 2` | SIGNOFF PASS in 1 min 51 s: DRC clean in KLayout and Magic, LVS match, the row met at the three corners, the planted layout fault caught by LVS |

The runs after the fingers were written into the schematics and the met4 plates were cut back are listed below.

| command | result |
|---|---|
| `signoff sim signoff/geode_lowpass.toml transconductor --corner tt_27c_1v80,ss_0c_1v62,ff_70c_1v98 --schematic -j 2 --out build/dr15/before_schematic`, single devices | tc_gm_ns 31.511, 31.217, 31.869; tc_dc_gain 583.86, 473.88, 670.21; tc_gm_f3db_hz 18,783, 16,646, 20,928 |
| the same without `--schematic`, `--out build/dr15/before_extracted`, full met4 plates | tc_gm_ns 31.491, 31.189, 31.847; tc_dc_gain 544.85, 445.06, 628.02; tc_gm_f3db_hz 17,112, 15,211, 18,981 |
| `signoff sim signoff/geode_lowpass.toml ac --corner tt_27c_1v80,ss_0c_1v62,ff_70c_1v98 -j 2 --out build/dr15/ac_before` | cutoff 97.906 Hz, 87.160 Hz, 111.13 Hz |
| `signoff extract signoff/transconductor.toml transconductor`, full met4 plates | 1,907 fF of wiring, 39.9 fF to 40.4 fF from each DD to VDD |
| `signoff sim signoff/geode_lowpass.toml transconductor --corner tt_27c_1v80,ss_0c_1v62,ff_70c_1v98 --schematic -j 2 --out build/dr15/after_schematic`, drawn fingers | tc_gm_ns 31.491, 31.189, 31.847; tc_dc_gain 544.56, 445.11, 627.00; tc_gm_f3db_hz 18,631, 16,482, 20,789 |
| `signoff extract signoff/transconductor.toml transconductor`, one met4 strap | match; 1,568 fF of wiring, 4.7 fF to 5.2 fF from each DD to VDD |
| `signoff run signoff/transconductor.toml -j 2` | SIGNOFF PASS in 1 min 57 s, `transconductor.wiring_fF` 1568.2; tc_gm_ns 31.491, 31.189, 31.847; tc_dc_gain 544.67, 444.94, 627.47; tc_gm_f3db_hz 17,628, 15,643, 19,574 |
| `signoff sim signoff/geode_lowpass.toml ac --corner tt_27c_1v80,ss_0c_1v62,ff_70c_1v98 -j 2 --out build/dr15/ac` | cutoff 97.877 Hz, 87.137 Hz, 111.09 Hz |

Mismatch was not simulated on the drawn core in its own configuration, because its row has no samples. The filter's configuration names the same layout, so every bench of the filter, the offset row's 30 samples among them, simulates four copies of the extracted core.

## 40.6 Placement

LVS compares devices and nets only, so `tests/test_placement.py` measures the matching pattern of the README (section 3, Drawn core) on the built GDS. It finds each gate as poly over diffusion, traces the nets through li1, met1 and met2 from the port labels, and checks that the two devices of every input pair have centroids within 0.1 um, that both attenuators are placed a, c, d, b, and that the main pair has a dummy finger on VSS at each end of both rows. On the built core every centroid offset is below 1 nm. Patched copies of the layout script with the attenuators placed a, b, c, d, with the unit pairs' quads drawn AABB in both rows (8.72 um between centroids) and with floating dummy gates are reported. The first two still match in LVS (`signoff extract` on a scratch copy). The test compared the fingers of one device of each pair with the schematic and left out the main cascodes. Note 48 extends it to both devices of every pair and to the cascodes, and adds the junctions.
