# 46. Bias tree: common-centroid layout

`layout/bias_tree.py` draws the bias tree as one cell of 112.00 um by 94.83 um (10,621 um², `bias_tree.area_um2`). The 76 matched pfet_01v8 units stand in one common-centroid array of four columns under the VDD rail. Below it lie the drain buses, the row of cascodes with the bandwidth switches at its left end, the small pfets of the power-down and PCAS circuits, thirteen met2 tracks and a row of nfets on the VSS rail. The cell adds 10,621 um² to the 179,454 um² of the other drawn blocks, 190,075 um² in all against the aim of 0.20 mm² for the macro.

## 46.1 Unit array

Each unit is a horizontal strip of diffusion, 20.8 um by 2 um, with its source contacted at the left end and its drain at the right end, so every unit has the same orientation. A column holds 19 units and a dummy strip at each end, at a pitch of 2.9 um, under one G gate that is 20 um long. The G gate is contacted across its whole width in the gap beside each dummy (0.33 um from the nearest unit) and reaches the G bus through a met1 spine down the middle of the column. Each dummy has a gate of its own, which is joined on li1 to its source and drain and tied to the column's VDD line, so LVS drops the eight dummies. The columns are 26.4 um apart. Right of each column a channel carries ten met2 drain lines at a pitch of 0.5 um, one for each drain net, and every unit's drain reaches its line through a met1 stub. The lines end on eleven met1 buses below the array (G and the ten drain nets).

The pattern is listed below, top row first. R and H are the units of xmr and xmrh, Q and X those of xmrq and xmrb, 1 to 4 the transconductor feeds, B the buffer feed and F the cascode-bias feed xmf.

| row | column 0 | column 1 | column 2 | column 3 |
|---|---|---|---|---|
| 18 | Q | Q | X | X |
| 17 | 2 | 1 | 1 | 2 |
| 16 | 4 | 3 | 3 | 4 |
| 15 | B | H | R | B |
| 14 | H | B | B | R |
| 13 | 3 | 4 | 4 | 3 |
| 12 | X | Q | Q | X |
| 11 | Q | X | X | Q |
| 10 | 1 | 2 | 2 | 1 |
| 9 | F | F | F | F |
| 8 | 1 | 2 | 2 | 1 |
| 7 | Q | X | X | Q |
| 6 | X | Q | Q | X |
| 5 | 3 | 4 | 4 | 3 |
| 4 | R | B | B | H |
| 3 | B | R | H | B |
| 2 | 4 | 3 | 3 | 4 |
| 1 | 2 | 1 | 1 | 2 |
| 0 | X | X | Q | Q |

The unit in column c and row r belongs to the same leg as the one in column 3 − c and row 18 − r. Every leg has an even number of units, so the pattern is symmetric about the array's centre and every leg's centroid lies on it, at (53.0 um, 62.5 um) in the cell. The feeds, the buffer feed and the BW = 10 reference (R and H together) also have two units in every column, at rows mirrored about the middle row, and the four feeds' row pairs are chosen so that their mean squared distance from the middle row is the same. A gradient that is linear in x and y therefore moves no leg against another, and a quadratic one moves the four feeds alike. The units next to the dummies belong to xmrq and xmrb, which are switched out at BW = 10 and 11. The figures of each group, measured on the unit gates of the built GDS, are listed below.

| group | units | centroid from the array's (um) | rms distance in x (um) | rms distance in y (um) |
|---|---|---|---|---|
| IB1, IB2, IB3, IB4, each | 8 | 0.000 | 29.52 | 16.53 |
| IBUF | 8 | 0.000 | 29.52 | 16.02 |
| AR and RH (BW = 10) | 8 | 0.000 | 29.52 | 16.02 |
| NF | 4 | 0.000 | 29.52 | 0 |
| RQ, RB, each | 12 | 0.000 | 29.52 | 16.23 |

## 46.2 Rest of the cell

The cascodes are vertical strips 10 um wide under one horizontal PCAS gate, every source at the top, in the order xc1, xc2, xc3, xc4, xcb and four strips of xcr. Each source rises on met2 to its bus, clear of the array's drain lines, and so does each drain of xcr to the G bus. The output drains drop on met1 to their tracks. The PCAS gate is contacted at its left end. The four bandwidth switches stand left of the cascodes, under the reference buses, as two rows of two fingers (RH | BW0 | AR | BW1 | RQ and RB | BW1 | RB2 | BW0 | AR), so RB2 is the shared column of its row. The small pfets (xpc, xoff_g with xoff_pcas, xpass_p and xinv_p) lie under the reference cascodes, below a VDD tap rail. The nfets form one row on the VSS rail: the seven power-down pull-downs as strips under one PD gate, the PCAS generator as three strips (xns_0, xnd, xns_1) under one NF gate, and the pass and inverter nfets as single fingers. Every connection between the device rows and the n row runs on one of the thirteen met2 tracks, which each met1 drop reaches with one via.

The devices of the cell are listed below. Every drawn device is its own instance in `ip/bias_tree.spice` except xcr, whose four strips LVS merges into its W = 40. The schematic now gives every device the junction areas and perimeters of its drawn diffusion (0.4 um strip ends, 0.36 um finger columns, a shared column split between its two fingers), as Magic extracts them.

| instances | device | W / L (um) | drawn as |
|---|---|---|---|
| xmr, xmrh, xmrq, xmrb, xm1 to xm4, xmb, xmf | pfet_01v8 | 2 / 20 | 76 strips of the array, and 8 dummies |
| xcr | pfet_01v8 | 40 / 2 | four vertical strips of 10 um under PCAS |
| xc1 to xc4, xcb | pfet_01v8 | 10 / 2 | one vertical strip each under PCAS |
| xswh, xswq, xswbq, xswbh | pfet_01v8 | 1 / 1 | two rows of two fingers left of the cascodes |
| xpc | pfet_01v8 | 1 / 20 | one finger under the reference cascodes |
| xoff_g, xoff_pcas | pfet_01v8 | 0.42 / 8 | two fingers on a shared VDD column |
| xpass_p, xinv_p | pfet_01v8 | 1 / 1, 0.42 / 1 | one finger each |
| xoff_ref, xoff_1 to xoff_4, xoff_b, xoff_nf | nfet_01v8 | 0.42 / 8 | seven vertical strips under one PD gate |
| xnd, xns_0, xns_1 | nfet_01v8 | 4 / 8 | three vertical strips under one NF gate, xnd in the middle |
| xpass_n, xinv_n | nfet_01v8 | 1 / 1, 0.42 / 1 | one finger each |

The n-well holds every pfet. It is tied to VDD by the tap row under the VDD rail, by a vertical tap strip left of each column and beyond the last channel, which runs up into that row, and by the tap rail under the cascodes, which carries met1 only under the reference cascodes and is fed from the VDD rail down the right edge. The substrate is tied to VSS by the tap row under the VSS rail. The ports are labelled in the top cell as listed below.

| port | layer | place |
|---|---|---|
| VDD | met1 | rail along the top |
| VSS | met1 | rail along the bottom |
| IREF, IB1 to IB4, IBUF, PCAS, PD, BW0, BW1 | met2 | middle of the port's track |

## 46.3 Failure: implant spacing of the small pfets

### Failure

The first GDS failed KLayout's psdm.1 (0.38 um) at three places, between the two switch rows and between the small pfets under the cascodes.

### Cause

Each finger row drew its own psdm, 0.13 um beyond its diffusion, and the rows stood 0.42 um to 0.62 um apart, which left 0.16 um to 0.36 um between the implants.

### Fix

One psdm box covers both switch rows and one covers the four small pfets, so the implants merge. The next run was clean in KLayout.

## 46.4 Failure: n-taps too far from the units

### Failure

Magic's full rules reported 147 markers of "P-diff distance to N-tap must be < 15.0um (LU.3)" over the array and the cascodes.

### Cause

The only n-taps were the row under the VDD rail and a short rail under the reference cascodes. The array is 60 um tall and a unit strip is 20.8 um long, so most of the units and the output cascodes lay more than 15 um from a tap contact. The KLayout deck has no such rule.

### Fix

A contacted n-tap strip, 0.4 um wide, runs up each gap left of a column and beyond the last channel into the VDD rail's taps, and is joined on li1 to the sources beside it. Every point of a strip lies within 15 um of the tap on one side or the other. The tap rail under the cascodes now spans the whole cell, on li1 only where the output drops cross it. The next run was clean.

## 46.5 Failure: G contacts too close to the units

### Failure

Magic reported 696 markers of "poly contact spacing to P-diffusion < 0.235um (licon.9 + psdm.5a)", all on the G gate contacts.

### Cause

The contact rows of the G gate were centred 0.30 um from the nearest unit, so their licons lay 0.215 um from its diffusion. That passes the 0.19 um of licon.14 but not the 0.235 um that Magic asks of a poly contact next to p diffusion.

### Fix

The rows are centred 0.33 um from the unit (0.245 um from licon to diffusion). The strip pitch of 2.9 um still leaves 0.275 um between the G gate and the dummy's gate. DRC was then clean in KLayout and Magic. LVS matched at the first run, with 103 devices and 12 ports.

## 46.6 Extracted figures

Magic extracts 1,739.9 fF of wiring capacitance (`bias_tree.wiring_fF`). Most of it is on the rails, and the signal nodes carry the amounts below, as sums over each node of the extracted netlist. The 267 fF on G is about 1 % of the units' gate-oxide capacitance (76 × 40 um² at 8.2 fF/um²).

| node | wiring (fF) |
|---|---|
| G | 266.9 |
| A1 to A4, AB | 72.7 to 79.3 |
| AR, RH, RQ, RB | 54.0 to 75.3 |
| NF | 63.1 |
| PCAS | 40.6 |
| IB1 to IB4, IBUF | 4.0 to 9.5 |

The bench `benches/blocks/bias_tree.sp` prints the spread of IB1 to IB4, the ratio error of their mean against IREF times the setting's ratio, and the compliance shift at 0.9 V, each the worst over the four BW settings. The figures of the schematic (`signoff sim signoff/bias_tree.toml bias_tree --schematic`) and of the extracted tree (`signoff run signoff/bias_tree.toml`) are listed below.

| corner | spread, schematic (%) | spread, extracted (%) | ratio error, schematic (%) | ratio error, extracted (%) | compliance, extracted (%) |
|---|---|---|---|---|---|
| tt_27c_1v80 | 1.4e-7 | 6.6e-7 | −0.408 | −0.436 | 0.0216 |
| ss_0c_1v62 | 2.7e-7 | 5.7e-7 | −0.492 | −0.523 | 0.0223 |
| ff_70c_1v98 | 2.4e-7 | 1.0e-6 | −0.344 | −0.367 | 0.0209 |

The row spread (at most 0.25 %) is met with 1.0e-6 % at ff_70c_1v98. With capacitance only extracted and no mismatch simulated, the extracted spread departs from zero only where the drawn feeds differ in their units or cascodes, as under the planted fault of section 46.7. The worst ratio error of the extracted tree is 0.024 % to 0.031 % below the schematic's. A schematic that writes xcr as four W = 10 instances gives the extracted figure (−0.43608 % at tt_27c_1v80) to every printed digit, so the difference is the model's response to the strip width and not the wiring. Every unit keeps at least 0.140 V of VSD, the least being at ss_0c_1v62 and BW = 00.

## 46.7 Tests and planted fault

`tests/test_bias_tree_layout.py` reads the built GDS, finds every gate where poly crosses diffusion in either direction and traces the nets on diffusion, poly, li1, met1 and met2 from the port labels. A unit is a gate of 20 um by 2 um with its source on VDD. Each unit's leg is named by what its drain reaches through one more device (an output or the G line through a PCAS cascode, AR through a BW0 or a BW1 switch, the node between a BW1 and a BW0 switch, or a gate for NF), and the same rule names the schematic's legs. The test checks that the legs hold the schematic's units (AR 4, RH 4, RQ 12, RB 12, every output 8 and NF 4), that the nine groups of section 46.1 lie within 0.1 um of the array's centroid (the built tree gives 0), and that every column ends in a dummy with every terminal on VDD at both ends. The patch `tests/cases/tree_swap.patch` exchanges an IB1 and an IB2 unit between the first two columns of one row. LVS still matches, and the test reports both centroids 3.300 um from the array's. Known-answer cases check the centroid offset and the leg names. A missing, truncated or unlabelled GDS raises an error, and so does a missing schematic or one with a switch or cascode on the wrong gate.

The configuration plants `tests/cases/fault_tree_unit_on_wrong_leg.patch`, which moves one unit of feed 3 to A4 in both the schematic and the layout. LVS still matches, and the spread row fails with 24.886 % to 24.923 % at the three corners.

## 46.8 Runs

The figures above come from the runs listed below, made from the project root.

| command | result |
|---|---|
| `python3 layout/bias_tree.py --out build/gds/bias_tree.gds` | 112.00 um x 94.83 um |
| `signoff run signoff/bias_tree.toml --only drc,lvs,pex -v`, first GDS | LVS match, DRC failed as in sections 46.3 to 46.5 |
| the same after the fixes | DRC clean in KLayout and Magic, LVS 103 devices and 12 ports match |
| `signoff sim signoff/bias_tree.toml bias_tree --schematic --corner tt_27c_1v80,ss_0c_1v62,ff_70c_1v98 -j 2` | schematic columns of section 46.6 |
| the same on a scratch copy of the schematic with xcr written as four W = 10 instances, at tt_27c_1v80 | ratio error −0.43608 % |
| `signoff sim signoff/geode_lowpass.toml bias_tree --corner tt_27c_1v80` | the schematic's tt figures |
| `signoff sim crossings/crossings.toml bias_tree --corner ff_70c_1v62_low,ss_0c_1v98_high -j 2` | spread 3.3e-7 % and 1.9e-7 %, ratio error −0.364 % and −0.460 % |
| `signoff run signoff/bias_tree.toml -j 2` | SIGNOFF PASS in 16 s: `bias_tree.wiring_fF` 1739.9, `bias_tree.area_um2` 10,621, spread met at the three corners, fault caught by spec:spread |
| `python3 -m pytest -q tests/test_bias_tree_layout.py` | 16 passed |

The GDS of the other three blocks, drawn again after the contact row and side contact were added to `layout/drawing.py`, is unchanged polygon for polygon.
