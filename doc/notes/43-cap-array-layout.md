# 43. Capacitor array: common-centroid layout

## 43.1 Design

`layout/cap_array.py` draws one side's integrating capacitors as a grid of six columns by four rows of cap_mim_m3_1 units, 47.28 um square and 2 um apart. Every row reads ABAABA (A is a C1 unit, B a C2 unit), so each row is symmetric about the array's vertical axis and the rows are equal. The centroids of the 16 C1 units and the 8 C2 units therefore coincide exactly. A ring of four capm strips, 4 um wide, lies one gap outside the outer units, so every unit sees a capm edge 2 um away on each side (Geode-lowpass design review, DR22). Both plates of every strip are on VSS.

All bottom plates and the strips sit on one met3 sheet on VSS. Because the sheet surrounds every capm, no capm sees unrelated met3. The top plates are routed on met4 in the gaps between the columns. Gap k lies left of column k, and the gaps carry, from left to right, C1, C2 and C1 buses, an empty centre gap, then C1, C2 and C1. Each unit reaches the bus of its own net in one of its two neighbouring gaps through a tab of four via3 at mid-height of its side, so every unit carries the same met4 (0.8 um by 1.0 um over the capm), mirrored on half of them. Magic extracts met4 over a capm as capacitance to the bottom plate (note 42), and with equal tabs that false capacitance stays in proportion to the unit count. The C1 buses cross the top strip to a C1 trunk above the sheet and the C2 buses cross the bottom strip to a C2 trunk below it. Each strip's top plate is tied to the sheet at both of its ends by a met4 pad from four via3 on the strip to four via3 on the met3 beyond its outer edge.

The ports are labelled in the top cell as listed below.

| port | layer | place |
|---|---|---|
| C1 | met4 | centre of the C1 trunk, above the array |
| C2 | met4 | centre of the C2 trunk, below the array |
| VSS | met3 | left margin of the sheet |

The cell is 308.08 um by 212.12 um, 65,350 um² (`cap_array.area_um2`), of which the 24 units take 53,650 um².

## 43.2 Rules and LVS

The kit's rules that set the drawing are the capm width of 1.0 um and spacing of 0.84 um, the met3 enclosure of the capm of 0.14 um, the capm enclosure of via3 and capm to via3 spacing of 0.14 um (Magic asks 0.08 um), and Magic's 1.34 um between a capm and unrelated met3 unless the met3 surrounds it. Every via3 lies 0.3 um to 0.9 um from the capm edge that it sits at. Magic accepts rectangular capm only, so the ring is four separate rectangles.

The first draw passed DRC in the KLayout deck and in Magic's full rules, and LVS, at its first run. No ratio miss occurred. Magic extracts the four strips as cap_mim_m3_1 devices with both plates on VSS (4 um by 195.12 um and 4 um by 305.68 um), and the sign-off drops them as shorted dummies, so `ip/cap_array.spice` keeps its 24 units.

## 43.3 Testbench

`benches/blocks/cap_array.sp` drives each top plate at VCM with 1 V of AC at 1 kHz while the other plate is held at AC ground, in two AC runs, so that any coupling between C1 and C2 counts in both values, as it does in the filter. With the deck as it stood, which read no supply, `signoff sim` refused the three corners of `signoff/cap_array.toml` with "the deck of bench cap_array never uses {vdd}", because they set two supplies. The array has no supply pin and the kit's MIM model has neither a voltage nor a temperature term. The deck therefore reads `{vdd}` only in a bias check (VCM plus the 0.2 V full-scale swing must lie below the supply), which prints an error line that voids the run where it fails. The deck now runs over any set of corners, and the crossings configuration runs it unchanged on the schematic.

## 43.4 Extracted figures

Magic extracts 1,186.5 fF of wiring capacitance (`cap_array.wiring_fF`), of which 841.7 fF is the met3 sheet to the substrate, on VSS and outside the signal path. The capacitance on each top plate is given below.

| capacitor in build/extracted/cap_array.spice | value (fF) |
|---|---|
| C1 to VSS | 182.3 |
| C1 to substrate | 44.3 |
| C2 to VSS | 93.7 |
| C2 to substrate | 24.5 |
| C1 to C2 | 0.036 |
| VSS to substrate | 841.7 |

C1 carries 226.7 fF and C2 118.2 fF of wiring, a ratio of 1.92. The tabs and the buses over the sheet are at 2:1, but the trunks are not, because the C1 trunk spans six column pitches and the C2 trunk four. The ratio of the extracted array is therefore 0.015 % below that of the schematic.

The values of the schematic and of the extracted array at the three corners are listed below.

| corner | C1 schematic (pF) | C2 schematic (pF) | ratio schematic | C1 extracted (pF) | C2 extracted (pF) | ratio extracted |
|---|---|---|---|---|---|---|
| tt_27c_1v80 | 71.987 | 35.994 | 2.00000 | 72.214 | 36.112 | 1.99973 |
| ss_0c_1v62 | 80.588 | 40.294 | 2.00000 | 80.814 | 40.412 | 1.99976 |
| ff_70c_1v98 | 63.812 | 31.906 | 2.00000 | 64.039 | 32.024 | 1.99970 |

## 43.5 Placement test

`tests/test_cap_array_layout.py` reads the built GDS and traces met3, via3, met4 and the capm from the port labels. A via3 inside a capm joins met4 to that top plate, and any other via3 joins met4 to met3. The test checks that 16 units on C1 and 8 on C2 have the schematic's W and L, that their centroids lie within 0.1 um (the built array gives 0), that every unit carries the same met4 area and has its bottom plate on VSS, and that four strips with both plates on VSS frame the units. The patch `tests/cases/cap_array_swap.patch` exchanges the first two units of the bottom row (BAAABA). Each still reaches a bus of its own net and the patched array still matches in LVS, but the centroids lie 9.24 um apart and the test reports it. A missing or truncated GDS raises an error.

## 43.6 Runs

The figures above come from the runs listed below, made from the project root.

| command | result |
|---|---|
| `python3 layout/cap_array.py --out build/gds/cap_array.gds` | 308.08 um x 212.12 um |
| `signoff extract signoff/cap_array.toml cap_array` | match, 2 s, build/extracted/cap_array.spice as in section 43.4 |
| `signoff sim signoff/cap_array.toml cap_array --schematic --corner tt_27c_1v80,ss_0c_1v62,ff_70c_1v98 -j 2 --out build/cap_array_work/schematic` | schematic columns of section 43.4 |
| `signoff run signoff/cap_array.toml -j 2` | SIGNOFF PASS in 6 s: DRC clean in KLayout and Magic, LVS 24 devices and 3 ports match, `cap_array.wiring_fF` 1186.5, `cap_array.area_um2` 65,350, capacitor_ratio 1.9997 to 1.9998, extracted columns of section 43.4 |
| `signoff extract` on a copy of the configuration that names the patched GDS | match, 8 C2 units |
| `python3 -m pytest -q tests/test_cap_array_layout.py tests/test_netlist.py tests/test_mismatch.py` | 62 passed |

Mismatch was not simulated, because the row has no samples.
