# 44. Output buffer: first drawn cut

The output buffer is drawn by `layout/output_buffer.py` as one cell of 36.20 um by 28.67 um (1,037.9 um², `output_buffer.area_um2`). Both followers sit in one deep n-well on VDD, each in its own p-well hole of the n-well ring, with the body tied to the source through a p-tap along the hole's outer edge. The sink mirror lies below them as one row of vertical strips under a common IB gate, and the power-down devices stand beside the devices that they switch. The p-well to deep n-well junctions are not part of the drawn cell. They sit in the schematic-only cell `buffer_wells`, which the level above places beside the buffer (Geode-lowpass architecture, section 8, stage A).

## 44.1 Layout

The cell is symmetric about its vertical centre line, with the P side on the left. From the bottom up it holds the VSS rail with its substrate taps, the sink row, four met2 tracks (IB, OUTN, OUTP, PD), the deep n-well with the two p-well holes, the drain switches in the n-well above the deep n-well, and the VDD rail. The n-well ring and the bar between the holes carry one n-tap frame on li1 that joins the VDD rail's taps, so met1 crosses the ring wherever a follower's source or drain leaves its hole. The sink row is ordered P N D N P, so each output's two units share the diode's centroid. The IB gate is contacted beyond both end units, and a dummy strip with a gate of its own, every terminal on VSS, closes each end. LVS drops the dummies as shorted devices.

The devices of the cell are listed below. Every drawn device is its own instance in `ip/output_buffer.spice`, with the junction areas and perimeters of its drawn diffusion (0.36 um end columns on the followers and switches, 0.40 um strip ends on the row).

| instance | device | W / L (um) | place | reason for the size |
|---|---|---|---|---|
| xfp, xfn | nfet_01v8 | 8 / 8 | one finger in each p-well hole | 40 nA at VGS 0.46 V, 64 um² for offset and flicker noise |
| xpdp, xpdn | pfet_01v8 | 1 / 1 | n-well above the deep n-well, drain column over the follower's drain | 0.71 mV drop at 40 nA at tt, 0.50 pA off at ff, 70 °C |
| xclp, xcln | nfet_01v8 | 0.42 / 8 | outer ends of the sink row | long channel, 0.43 pA off into VSS at ff, 70 °C |
| xd, xsp0, xsp1, xsn0, xsn1 | nfet_01v8 | 4 / 8 | strips of the sink row, P N D N P | 20 nA a unit, the 1:2 mirror of the schematic |
| dummies | nfet_01v8 | 4 / 8 | one strip at each end of the row | equal surroundings for the end units |

Each p-well hole is 9.86 um by 8.94 um, which holds the p-tap, the follower and its gate contact at the kit's spacings to the n-well. The layout script computes each p-well as the deep n-well less the n-well and prints it. Both p-wells have an area of 88.1484 um² and a perimeter of 37.6 um, and `buffer_wells` gives both junctions area=88.1484 and pj=37.6. Magic's extraction reports the same area and perimeter for its two p-well nodes. `tests/test_buffer_wells.py` holds the script's figures equal to the wells cell and catches a patched copy of the script in which the N-side p-well is 0.5 um wider.

## 44.2 Failure: contacts of the n-tap frame

### Failure

The first GDS failed DRC in both decks. KLayout reported licon.1, licon.2 and licon.3, and Magic reported licon.1, licon.2 and "N-tap overlap of N-tap contact < 0.12um in one direction (licon.7)", all on the n-tap frame around the deep n-well and on the VDD rail's tap row.

### Cause

Each row and each column of the frame had its own licon array, so the arrays overlapped where a column crossed a row and left cuts that were no rectangle or too close. The rail's tap row, drawn with the shared tap_row primitive, ended its licon array 0.10 um from the ends of the tap.

### Fix

The frame is drawn as three rows (bottom of the ring, top of the ring, VDD rail) and three columns (both sides and the bar), with the columns' contacts only between the rows and 0.13 um of tap beyond the rows' end contacts. The next run was clean in KLayout and in Magic.

## 44.3 Failure: the follower row met on the schematic only

### Failure

The first `signoff/output_buffer.toml` listed `buffer_wells` as a second cell with a schematic and no layout. DRC, LVS and extraction passed, but the spec check failed follower_gain with "buffer_wells has no layout yet; met on the schematic".

### Cause

The sign-off takes a listed cell without a layout as a block still to be drawn, so a row whose bench holds that cell is judged as a schematic figure, however the other cells are simulated.

### Fix

`buffer_wells` is not listed in the buffer's configuration. The bench includes `ip/buffer_wells.spice` itself, and the sign-off keeps an include that names no listed cell as part of the deck, so the junctions stand beside the extracted buffer as part of the fixture. The row is then met on the extracted netlist. A `[spice] include` of the same file worked too, but it defined the cell a second time beside the bench's own include ("redefinition of .subckt buffer_wells, ignored"). The filter's configuration and the crossing and mismatch configurations list `buffer_wells` beside `output_buffer`, because every cell there is still simulated as a schematic.

## 44.4 Failure: two decks on the old ports

### Failure

With the new ports, two benches of the filter's configuration stopped at tt_27c_1v80. The loop bench printed "Too few parameters for subcircuit type output_buffer", and the model bench printed "unknown subckt: xwells vdd outp outn buffer_wells".

### Cause

The loop bench builds its own filter around the buffer and still instantiated it with seven ports. The model bench's `cell` list sets the cells that `$SIGNOFF_NETLIST` holds, and it did not name `buffer_wells`.

### Fix

`benches/loop.sp` ties the buffer's PD to VSS, includes `ip/buffer_wells.spice` and places the wells cell on VDD, OUTP and OUTN, and the model bench lists `buffer_wells` among its cells. The loop bench then gave margins of 89.50° and 65.31° at tt_27c_1v80, the same as with the previous buffer, and the model bench met its four rows (section 44.6).

## 44.5 Results

The buffer bench (`benches/blocks/output_buffer.sp`) feeds IB with 20 nA, holds PD low, loads each output with 10 pF and places `buffer_wells` beside the buffer. It no longer reads device currents, because the extracted buffer renumbers its devices, so the follower current is the supply current less the ideal feed, shared by the two followers. The follower figures are listed below, on the schematic (`signoff sim signoff/geode_lowpass.toml output_buffer`) and on the extracted buffer (`signoff run signoff/output_buffer.toml -j 2`).

| corner | follower_gain, schematic | follower_gain, extracted | level shift (V) | supply current (nA) | current a follower (nA) |
|---|---|---|---|---|---|
| tt_27c_1v80 | 0.991997 | 0.991997 | 0.45264 | 100.70 | 40.348 |
| ss_0c_1v62 | 0.991925 | 0.991925 | 0.49415 | 100.03 | 40.017 |
| ff_70c_1v98 | 0.992025 | 0.992025 | 0.39633 | 101.43 | 40.717 |

The shift and currents agree between the two netlists to better than 1 ppm, and they equal those of the buffer before it was drawn (0.4526 V, 0.992 and 100.7 nA at tt, note 22). The row follower_gain (at least 0.985 at every corner) is met with 0.99192 at ss_0c_1v62.

The bench places a kit device of each power-down size at the bias that it sees in the buffer: the pull-down with PD low at the output's level, and the drain switch with PD high across the whole supply. The currents below are less the simulator's gmin across the drain junction. The switch drop is read on the buffer itself.

| corner | pull-down off, PD low (pA) | drain switch off, PD high (pA) | drain switch drop, PD low (mV) |
|---|---|---|---|
| tt_27c_1v80 | 0.0197 | 0.147 | 0.713 |
| ss_0c_1v62 | 0.0017 | 0.046 | 0.911 |
| ff_70c_1v98 | 0.428 | 0.501 | 0.620 |

The two pull-downs together take about 0.9 pA from the followers' 81 nA at ff, 70 °C. The bench prints an error line where either device leaks more than 40 pA (0.1 % of a follower's current). At the eight crossings of `crossings/crossings.toml` the largest figures are 0.624 pA and 0.551 pA (sf_70c_1v98_nom), and the gain stays between 0.99189 and 0.99206.

The junctions of `buffer_wells` equal the kit's device at every corner, as the bench checks to 1 %. The figures are listed below.

| corner | reverse bias (V) | capacitance (fF) | leakage (fA) |
|---|---|---|---|
| tt_27c_1v80 | 1.253 | 33.49 | 1.005 |
| ss_0c_1v62 | 1.114 | 40.84 | 0.0116 |
| ff_70c_1v98 | 1.376 | 26.27 | 305.5 |

Magic extracts 115.2 fF of wiring capacitance in all (`output_buffer.wiring_fF`): 19.50 fF on OUTP, 18.65 fF on OUTN, 14.95 fF on PD, 11.97 fF on IB, 4.07 fF on each input and 2.24 fF on each follower drain, as sums over each node of the extracted netlist. Of the 11.6 fF from each output to VDD, 10.6 fF is Magic's area capacitance of the p-well over the deep n-well (120 aF/um² on 88.15 um²). It is counted once more by the junction of `buffer_wells`, which adds about 0.1 % to a 10 pF load.

The filter was run on the new schematics at tt_27c_1v80, with the buffer still simulated as its schematic in the filter's configuration. Its figures are listed below against those of the previous buffer, whose model figures are those of the recorded parameter set in `tests/cases/model_parameters.json`.

| figure | previous buffer | this buffer |
|---|---|---|
| cutoff (Hz) | 97.877 | 97.877 |
| passband gain at 1 Hz (dB) | −0.08553 | −0.08554 |
| record.step_ratio | 0.9605 | 0.9605 |
| largest step of the record (mV) | 0.562 | 0.562 |
| model: buffer gain | 0.991999 | 0.991997 |
| model: OUT at an input of 1.0 V (V) | 0.547355 | 0.547352 |

## 44.6 Runs

The runs of this note are listed below.

| command | result |
|---|---|
| `signoff sim signoff/geode_lowpass.toml output_buffer --corner tt_27c_1v80,ss_0c_1v62,ff_70c_1v98 -j 2 --out build/buffer_work/before`, previous buffer | gain 0.992, shift 0.45264 V, 100.69 nA at tt |
| `python3 layout/output_buffer.py --out build/gds/output_buffer.gds` | 36.20 um x 28.67 um, both p-wells 88.1484 um² and 37.6 um |
| `signoff run signoff/output_buffer.toml --only drc,lvs,pex -j 2`, first GDS | DRC failed on the n-tap frame (section 44.2), LVS match |
| the same after the fix | DRC clean in KLayout and Magic, LVS match |
| `signoff run signoff/output_buffer.toml -j 2`, wells cell listed | spec failed, met on the schematic only (section 44.3) |
| `signoff sim signoff/geode_lowpass.toml output_buffer --corner tt_27c_1v80,ss_0c_1v62,ff_70c_1v98 -j 2 --out build/buffer_work/sch` | schematic figures of section 44.5 |
| `signoff sim crossings/crossings.toml output_buffer --corner` (the eight crossings) `-j 2 --out build/buffer_work/crossings` | no error line, gain 0.99189 to 0.99206 |
| `signoff sim signoff/geode_lowpass.toml ac --corner tt_27c_1v80 --out build/buffer_work/ac` | cutoff 97.877 Hz, gain −0.08554 dB |
| `signoff sim signoff/geode_lowpass.toml record --corner tt_27c_1v80 --out build/buffer_work/record` | step_ratio 0.9605, largest step 0.5616 mV |
| `signoff sim signoff/geode_lowpass.toml model --corner tt_27c_1v80 --out build/buffer_work/model` | unknown subckt buffer_wells (section 44.4) |
| `signoff sim signoff/geode_lowpass.toml loop --corner tt_27c_1v80 --out build/buffer_work/loop` | too few parameters for output_buffer (section 44.4) |
| the loop and model benches with the fix of section 44.4 | cutoff error 0.97 %, dynamic range 74.07 dB, cell Gm error 0.015 %, surface error 1.44 % |
| `signoff run signoff/output_buffer.toml -j 2` | SIGNOFF PASS: DRC clean, LVS match, 115.2 fF of wiring, follower_gain met at the three corners |
| `python3 -m pytest -q tests/test_buffer_wells.py` | 9 passed |
