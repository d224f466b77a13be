# Geode-lowpass

Geode-lowpass is a second-order Butterworth gm-C low-pass filter with a 100 Hz cutoff on SKY130, drawing about 1.2 uA from 1.8 V. It is the anti-alias stage of a wearable ECG and EEG front end and runs from 1.62 V to 1.98 V over 0 °C to 70 °C. The filter is pseudo-differential: two matched single-ended biquads share one bias tree and drive the outputs through source followers. Each biquad holds two reduced-gm transconductors in unity feedback with C1 = 2 C2 (72 pF and 36 pF of cap_mim_m3_1). A transconductor is two cascaded one-third attenuators of four unit pairs each, followed by a weak-inversion main pair with drain cascodes, so its Gm is one ninth of a unit pair's. Every device is nfet_01v8 or pfet_01v8, and the cutoff scales with the reference current sunk from IREF (20 nA at 27 °C, PTAT, for 100 Hz). Two static inputs, BW1 and BW0, select a cutoff of 25, 50, 100 or 200 Hz at that current, and PD powers the IP down to about 0.1 nA.

On a fresh clone, with the PDK under `$PDK_ROOT`, ngspice and `signoff` installed, these two commands do all the set-up and run the design. The first installs the pinned Python packages of `requirements.txt`, builds the sizing tables and the GDS of every drawn block, and prints the filter's figures at the typical corner. The second builds whatever is missing, runs the pytest cases and the whole sign-off, and prints the pending list. `.ci/run` runs the same two commands in this order.

```
make sim
make test
```

## 1. Block diagram

One side is drawn below. The other side is identical and shares the bias tree and the output buffer.

```
             +------+              +------+
 INP ------->|+     |      X       |+     |    OUTFP
             | TC 1 |------+------>| TC 2 |------+-----> follower -----> OUTP
         +-->|-     |      |   +-->|-     |      |
         |   +------+   C1 =   |   +------+   C2 =
         |                 |   |                 |
         |                VSS  |                VSS
         |                     |                 |
         +---------------------+-----------------+

 TC:  (+, -) ---> attenuator 1/3 ---> attenuator 1/3 ---> main OTA ---> out
 IREF, PD, BW1, BW0 ---> bias tree ---> IB1 to IB4, IBUF, PCAS
```

## 2. Results

The table below gives the figures at the three corners of the specification, at the specification's setting (PD low, BW = 10). Every leaf of the filter is simulated as its extracted layout (capacitance only): four transconductor cores, two capacitor arrays, the bias tree and the output buffer, beside the schematic-only cell of the buffer's p-well junctions. The figures were printed by `signoff run signoff/geode_lowpass.toml` on commit e50e214 (build/signoff/geode_lowpass/spec/values.csv), which ended SIGNOFF PASS. The offset is the sigma of 30 fixed-seed mismatch samples at the typical corner, and the supply current is specified at the typical corner only. The rows from output steps down are the project's own. Drawing the tree and giving it its switches lowered the cutoff by 0.34 % to 0.46 % and moved the offset sigma from 7.21 mV to 8.00 mV with new draws of the fixed seed (note 61).

| row | limit | tt 27 °C 1.80 V | ss 0 °C 1.62 V | ff 70 °C 1.98 V | unit |
|---|---|---|---|---|---|
| cutoff | 80 to 120 | 97.18 | 86.49 | 110.31 | Hz |
| passband gain at 1 Hz | −0.5 to 0.5 | −0.086 | −0.090 | −0.082 | dB |
| THD, 0.4 V peak differential, 25 Hz | at most 1 | 0.018 | 0.033 | 0.0059 | % |
| input-referred noise, 0.1 Hz to 1 kHz | at most 350 | 155.3 | 142.8 | 172.9 | uVrms |
| offset sigma, 30 samples | at most 15 | 7.99 | | | mV |
| cutoff at one tenth of IREF | 8 to 12 | 9.54 | 8.47 | 10.91 | Hz |
| supply current | at most 2 | 1.167 | | | uA |
| 1 kHz rejection against 10 Hz, from power-up | at least 34 | 41.4 | 43.5 | 39.1 | dB |
| tracking error against an ideal Butterworth | at most 5 | 1.20 | | | % |
| integrator phase margin | at least 60 | 89.5 | 89.5 | 89.5 | deg |
| biquad loop phase margin | at least 55 | 65.3 | 65.4 | 65.3 | deg |
| output steps on an ECG-like record, against an ideal 120 Hz response | at most 1.2 | 0.959 | 0.928 | 0.982 | ratio |
| settling after a 10 ms supply ramp (from 0 V at tt and ss, from 0.4 V at ff) and a 100 us ramp from 0 V | at most 10 | 2.49 | 4.45 | 0.93 | mV |
| model Gm from the cells against the extracted core's | at most 2 | 0.015 | 0.001 | 0.046 | % |
| model core current against the extracted core's, over the 1 % THD reach | at most 3 | 1.41 | 2.80 | 0.18 | % |

The rows of the modes (section 3) come from the same run. Each drawn block alone meets its own rows (`signoff run signoff/BLOCK.toml`, same commit, each SIGNOFF PASS), as listed below.

| block | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| transconductor | Gm (nS) | 28.5 to 34.2 | 31.49 | 31.19 | 31.85 |
| transconductor | DC gain | at least 60 | 545 | 445 | 627 |
| cap_array | C1/C2, extracted | 1.98 to 2.02 | 1.99973 | 1.99976 | 1.99970 |
| output_buffer | follower gain | at least 0.985 | 0.99200 | 0.99192 | 0.99203 |
| bias_tree | spread of IB1 to IB4, worst of the four settings (%) | at most 0.25 | 7e−7 | 6e−7 | 1e−6 |

The datasheet, `doc/datasheet.rst`, carries the full table with the source and the run of every figure, the typical curves, the crossings and the area.

The Python model (`geode/model.py`) holds the filter's equations: Gm = a1 a2 gm_main from the cells, ω0 and Q, the noise weights 4, 4/a1² and 1/(a1 a2)², a closed-form HD3 beside the numerical THD, and the dynamic range. It takes its parameters at each corner and bandwidth setting from block simulations that its own command bench (`model`, `geode/model_bench.py`) makes through the sign-off's netlists, with the extracted blocks where they are drawn, and every parameter is required. The sign-off runs the bench at BW = 10, and `make model-sweep` at all four settings (note 53). The agreement and the dynamic range below were printed by the sign-off run of commit e50e214, the 1 % THD amplitude and the Monte Carlo by `make model-sweep`, and the checks by `make thd-amplitude`, `make mismatch` and the sign-off's offset row, all on the same commit.

| figure | tt | ss | ff | check |
|---|---|---|---|---|
| model cutoff against the transistor-level filter, at most 5 % (model_agreement) | 0.96 % | 0.99 % | 0.95 % | the core's Gm lags by 11 us to 14 us, which raises the transistors' cutoff by about 1.1 % (note 52) |
| 1 % THD amplitude at 25 Hz, V peak differential | 1.105 | 0.836 | above 1.2 (not reached) | transistors give 0.91 % at 1.1 V and 2.71 % at 1.2 V at tt, 0.64 % at 0.8 V and 3.20 % at 1.0 V at ss, and 0.67 % at 1.2 V at ff |
| dynamic range, at least 64 dB (stretch) | 74.1 | 72.4 | at least 73.9 (taken at 1.2 V) | |
| Monte Carlo cutoff sigma, 100 runs, Hz | 1.93 | 1.89 | 1.89 | 1.31 Hz in 30 transistor samples at tt (`make mismatch`) |
| Monte Carlo offset sigma, 100 runs, mV | 6.59 | 6.70 | 6.44 | 7.99 mV, 7.80 mV and 8.10 mV in 30 transistor samples at tt, ss and ff (`make mismatch`; at tt the same samples as the sign-off's offset row) |

The model's noise lies within 1.1 uVrms of the transistors' at every corner (154.4, 142.0 and 171.8 uVrms against 155.3, 142.8 and 172.9 uVrms), and within 0.4 uVrms to 1.2 uVrms at every setting (note 53). At ff the model's THD stays under 1 % up to 1.2 V, the top of the amplitude range that the model characterises, so that corner's dynamic range is taken at 1.2 V and is a lower bound. The transistor-level sigmas of 30 samples moved from the last revision (7.21 mV to 7.99 mV of offset and 1.73 Hz to 1.31 Hz of cutoff at tt) because the extracted tree names and adds devices, which changes the draws of a fixed seed (note 15). The model's analytic sigmas, which take no draw, are 6.79 mV of offset and 1.92 Hz of cutoff at tt.

## 3. Modes

The IP has three static CMOS inputs beside its analog ports, driven to 0 V or VDD. They are decoded by transistor switches in the bias tree and the output buffer, so the IP has no clocked logic. The ports of `geode_lowpass` are listed below.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, and ground (substrate and the bottom plates of C1 and C2) |
| INP, INN | input | differential input at VCM = 1.0 V, 0.4 V peak differential at full scale |
| OUTP, OUTN | output | buffered outputs, rated load 10 pF each |
| IREF | input | reference current sunk from the pin, 20 nA at 27 °C, PTAT |
| PD | input | high powers the IP down: IREF is clamped to VSS, both outputs rest at 0 V, C1 and C2 keep their levels |
| BW1, BW0 | input | cutoff at the nominal IREF: 00 for 25 Hz, 01 for 50 Hz, 10 for 100 Hz, 11 for 200 Hz |

The tree switches its reference leg alone (32, 16, 8 or 4 units), so every current of the IP but the reference's scales with the setting and every output keeps its matched area (note 60). The specification's rows hold at BW = 10, and the 2 uA supply limit is that setting's. The cutoff, supply current and input-referred noise of each setting are listed below, from the modes bench of the same sign-off run (build/signoff/geode_lowpass/spec/modes/). The cutoff rows of BW = 00, 01 and 11 hold each setting to 80 % to 120 % of its nominal cutoff at every corner.

| BW1 BW0 | cutoff tt / ss / ff (Hz) | supply current tt / ss / ff (uA) | noise tt / ss / ff (uVrms) |
|---|---|---|---|
| 00 | 24.33 / 21.63 / 27.73 | 0.314 / 0.284 / 0.363 | 155.4 / 142.2 / 173.9 |
| 01 | 48.80 / 43.40 / 55.50 | 0.601 / 0.543 / 0.693 | 155.1 / 142.1 / 173.3 |
| 10 | 97.18 / 86.49 / 110.31 | 1.167 / 1.055 / 1.343 | 155.3 / 142.8 / 172.9 |
| 11 | 192.00 / 170.95 / 217.52 | 2.284 / 2.067 / 2.623 | 155.5 / 143.8 / 172.1 |

The noise hardly moves with the setting, because each core's noise density rises as its gm falls, as fast as the bandwidth narrows. The other figures of the modes, from the same run, are listed below with their limits.

| figure | limit | tt | ss | ff | unit |
|---|---|---|---|---|---|
| supply current with PD high, gmin's share subtracted | at most 100 (10 at tt) | 0.108 | 0.031 | 0.810 | nA |
| largest output level with PD high | | 0.00004 | 0.00001 | 0.00017 | mV |
| wake-up, PD falling to the differential output within 1 mV | at most 30 | 8.12 | 9.35 | 8.57 | ms |
| settling after BW = 10 to 00, each output and the difference within 1 mV | at most 100 | 7.47 | 8.23 | 6.99 | ms |
| settling after BW = 00 to 10 | at most 100 | 2.01 | 2.20 | 1.89 | ms |
| sigma of each tree output's own error, 30 samples, IB1 to IBUF | at most 1 | 0.46 to 0.59 | | | % |

At BW = 11 the main OTA's diode-side cascode keeps the least headroom. `make crossings` runs the filter at BW = 11 at the eight crossings of the ranges as well. Every cutoff stays within 80 % to 120 % of the setting's, and THD at 0.4 V peak differential is 0.29 % at worst, but the headroom bench's 0.1 V bound, set for the BW = 10 design, is missed at full scale on the two hot crossings at 1.62 V (0.097 V on an attenuator input device, 0.035 V on the cascode). No circuit change is made for it (notes 14 and 47).

## 4. Drawn blocks

Every leaf cell of the filter is drawn, each by a short gdstk script of its own in `layout/` and checked as an analog block by its own configuration in `signoff/`: zero DRC errors in KLayout and in Magic's full rules (the sign-off runs no antenna rules), an LVS match in netgen, and capacitance-only extraction. The filter's configuration names the same layouts. The blocks are listed below with the size of their top cell, the area that their LVS reports and the wiring capacitance that Magic extracts, from `signoff run signoff/BLOCK.toml` on commit e50e214.

| block | script | size | area | wiring | copies in the filter |
|---|---|---|---|---|---|
| transconductor | `layout/transconductor.py` | 123.9 um × 96.3 um | 11,929 um² | 1,568 fF | 4 |
| cap_array | `layout/cap_array.py` | 308.1 um × 212.1 um | 65,350 um² | 1,187 fF | 2 |
| bias_tree | `layout/bias_tree.py` | 112.0 um × 94.8 um | 10,621 um² | 1,740 fF | 1 |
| output_buffer | `layout/output_buffer.py` | 36.2 um × 28.7 um | 1,038 um² | 115 fF | 1 |

The drawn blocks add up to 190,075 um² (0.190 mm²) before the wiring between them, against the aim of 0.20 mm² for the whole macro (Geode-lowpass architecture, section 8).

The matching patterns are listed below.

| devices | pattern |
|---|---|
| input pair of every unit pair and the main pair | two rows of four fingers, ABBA over BAAB, so the two devices share one centroid in x and y |
| main pair | the same quad, with a dummy finger at each end of both rows, every terminal on VSS |
| four unit pairs of an attenuator | one row in the order a, c, d, b, so the input-position pairs (a, b) and the feedback-position pairs (c, d) share the row's centroid |
| load stacks of a pair | six W=0.5 L=20 strips a side under one gate line, diode side beside output side in the same orientation |
| damping capacitors | one 20 um by 20 um cap_mim_m3_1 over each of the nine cells of a core, whose wiring under it stays on li1, met1 and met2, so they take no area of their own; the top plate is reached by one met4 strap over a single via3 column |
| C1 and C2 units | six columns by four rows of 47.28 um units, every row C1 C2 C1 C1 C2 C1, so the two centroids coincide; one met3 sheet on VSS under every unit, equal met4 tabs to buses between the columns, and a ring of four 4 um capm strips with both plates on VSS |
| followers | one deep n-well on VDD with a p-well hole for each follower, body tied to source by a p-tap in the hole, the two sides mirrored about the cell's centre line |
| sink mirror | one row of strips under a common IB gate, P N D N P, with a dummy strip at each end on VSS |
| bias tree units | four columns of 19 units, every leg placed symmetric about the array's centre so that all nine groups share its centroid, two units of every output and of the BW = 10 reference in each column, and a dummy strip at both ends of every column |
| bias tree cascodes and switches | one row of strips under a common PCAS gate, every source at the top, with the bandwidth switches at the row's end under the reference buses |

The core's schematics write each drawn finger of the input pairs and the main cascodes as an instance of its own, so the schematic, LVS and the extraction simulate the same widths. `tests/test_placement.py` measures the core's pattern from the built GDS (pair centroids within 0.1 um, the a, c, d, b order, the dummies on VSS, the fingers against the schematic's instances) and fails on copies with the order, a quad or the dummies broken. `tests/test_cap_array_layout.py` traces the array's plates from its port labels and holds the C1 and C2 centroids within 0.1 um, and fails on a copy with one C1 and one C2 unit exchanged. `tests/test_bias_tree_layout.py` traces the tree's legs from its port labels, holds each group's centroid within 0.1 um of the array's and fails on a copy with an IB1 and an IB2 unit exchanged.

The output buffer holds its power-down devices, driven from the PD pin: each follower's drain is opened by a pfet_01v8 on PD and each output is pulled to VSS by a long nfet_01v8 on PD. Magic's sky130A extraction has no p-well to deep n-well junction, so the two junctions sit in the schematic-only cell `buffer_wells`, which the top level places beside the buffer, with the area and perimeter of the drawn p-wells (88.15 um² and 37.6 um each). `tests/test_buffer_wells.py` holds the cell to the layout script's figures.

The pictures `doc/transconductor.png`, `doc/cap_array.png`, `doc/bias_tree.png` and `doc/output_buffer.png` are generated from the GDS by `layout/render.py` (`make picture`).

## 5. Usage

`make sim` runs the ac and transient benches at the typical corner and prints the cutoff, the passband gain, the rejection and the tracking error. `make test` runs the pytest cases, then `signoff run` on every configuration in `signoff/`, then prints the pending list. Every target that simulates first builds what it simulates. `.ci/run` installs what it needs and calls `make sim` and `make test` from a clean clone. A whole `.ci/run` of commit b71c60e, on a clean clone with an empty HOME, took 1,421 s on 8 cores (1,284 s before the tree was drawn and the modes added): 528 pytest cases passed and all five configurations ended SIGNOFF PASS, with the figures of section 2 to every digit. The targets are listed below.

| target | what it does |
|---|---|
| `make build` | sweeps nfet_01v8 and pfet_01v8 into `build/tables/` and draws every drawn block into `build/gds/` where its script has changed |
| `make layout` | draws every drawn block into `build/gds/` every time |
| `make picture` | renders `doc/BLOCK.png` of every drawn block from its GDS |
| `make tables` | rewrites the committed sizing tables in `sizing/tables/` |
| `make sim` | ac and transient benches at tt_27c_1v80 |
| `make test` | pytest, sign-off, pending list |
| `make headroom` | unit-pair headroom bench at ss 0 °C 1.62 V and ff 70 °C 1.62 V |
| `make crossings` | block benches and the filter's ac benches at the eight crossings of the ranges, then the headroom, ac and THD benches there at BW = 11, on the extracted blocks, into `build/crossings/` with its record `run.txt`, outside CI (`JOBS=N` sets the cores of this run, of `make mismatch` and of `make thd-amplitude`, 2 by default) |
| `make mismatch` | 30 fixed-seed samples of the cutoff at tt and of the offset at tt, ss and ff, on the extracted blocks, into `build/mismatch/` with its record, outside CI |
| `make model-sweep` | the model's bench at tt, ss and ff and the four bandwidth settings, then its full THD-against-amplitude sweep, 100-run Monte Carlo and table of the settings into `build/model-sweep/` |
| `make thd-amplitude` | the transistor-level THD bench at 0.4 V to 1.2 V peak differential at tt, ss and ff, into `build/thd-amplitude/` with its record, outside CI |
| `make datasheet` | regenerates `doc/datasheet.rst` and `doc/plots/` from the last `signoff run` of every configuration, the model sweep and the three recorded runs above, and stops on a missing, unfinished or stale one |

## 6. Required tools

The project needs ngspice, Python 3 with the packages pinned in `requirements.txt` (pytest, numpy, gdstk, matplotlib), GNU make, patch, the sky130A PDK under `$PDK_ROOT`, KLayout, Magic and netgen (run by `signoff` for DRC, LVS and extraction) and the `signoff` command. The make targets install the pinned packages themselves. `signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## 7. Layout of the repository

The folders of the repository are listed below.

| path | contents |
|---|---|
| `ip/` | one subcircuit a file: unit_pair, attenuator, main_ota, transconductor, bias_tree, cap_array, output_buffer, buffer_wells, biquad, geode_lowpass |
| `layout/` | one gdstk script a drawn block, the kit layers and drawing primitives that they share, and the script that renders their pictures |
| `benches/` | row benches of the whole filter, the fixture that they share (`filter_fixture.spice`: reference sink, source resistors, load, mode inputs), and `benches/records/` with the generated ECG-like record and its generator |
| `benches/blocks/` | block benches, with no locked row |
| `sizing/` | the gm/ID sweep and its generated tables |
| `geode/` | measurement code run after the thd, transient, loop and record benches; the model's equations (`model.py`) with its parameter set, numerics, large-signal core, mismatch sums and schematic reader in files of their own, its characterisation, command bench and sweep (`model_sweep.py`); and the datasheet generator with its plots |
| `benches/model/` | deck templates that the model's command bench fills in and runs at each corner |
| `doc/datasheet.rst`, `doc/plots/` | the generated datasheet and its curves |
| `signoff/` | sign-off configurations of the filter and of every drawn block, the locked limits and the pending list |
| `crossings/` | configurations of the crossing and mismatch runs, outside CI |
| `doc/design_review.rst` | findings of the design review with their fixes and covering runs |
| `doc/notes/` | design failures met on the way, with cause and fix, and the records of the runs outside CI |
| `tests/` | pytest cases, and `tests/cases/` for the inputs that they write and the planted faults |
