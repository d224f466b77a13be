# Geode-lowpass

Geode-lowpass is a second-order Butterworth gm-C low-pass filter with a 100 Hz cutoff on SKY130, drawing about 1.2 uA from 1.8 V. It is the anti-alias stage of a wearable ECG and EEG front end and runs from 1.62 V to 1.98 V over 0 °C to 70 °C. The filter is pseudo-differential: two matched single-ended biquads share one bias tree and drive the outputs through source followers. Each biquad holds two reduced-gm transconductors in unity feedback with C1 = 2 C2 (72 pF and 36 pF of cap_mim_m3_1). A transconductor is two cascaded one-third attenuators of four unit pairs each, followed by a weak-inversion main pair with drain cascodes, so its Gm is one ninth of a unit pair's. Every device is nfet_01v8 or pfet_01v8, and the cutoff scales with the reference current sunk from IREF (20 nA at 27 °C, PTAT, for 100 Hz).

On a fresh clone, with the PDK under `$PDK_ROOT`, ngspice and `signoff` installed, these two commands do all the set-up and run the design. The first installs the pinned Python packages of `requirements.txt`, builds the sizing tables and the core's GDS, and prints the filter's figures at the typical corner. The second builds whatever is missing, runs the pytest cases and the whole sign-off, and prints the pending list. `.ci/run` runs the same two commands in this order.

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
 IREF ---> bias tree ---> IB1 to IB4, IBUF, PCAS
```

## 2. Results

The table below gives the figures at the three corners of the specification. Every analog block is simulated as transistors: the transconductors, capacitor arrays and output buffer as their extracted layouts (capacitance only), and the bias tree and the buffer's wells cell as schematics. The sign-off table calls each row "met on the schematic" because those two cells stay schematic. The figures were printed by `signoff run signoff/geode_lowpass.toml` on commit 2ee64e8 (build/signoff/geode_lowpass/spec/values.csv), whose circuits, benches and layouts no later commit changes. The offset is the sigma of 30 fixed-seed mismatch samples at the typical corner, and the supply current is specified at the typical corner only. The last four rows are the project's own. Drawing the arrays and the buffer lowered the cutoff by 0.28 % to 0.36 %, because the arrays' wiring adds 0.32 % to both capacitors, and moved no other row by more than 3 % of its figure (note 45).

| row | limit | tt 27 °C 1.80 V | ss 0 °C 1.62 V | ff 70 °C 1.98 V | unit |
|---|---|---|---|---|---|
| cutoff | 80 to 120 | 97.57 | 86.89 | 110.69 | Hz |
| passband gain at 1 Hz | −0.5 to 0.5 | −0.086 | −0.090 | −0.082 | dB |
| THD, 0.4 V peak differential, 25 Hz | at most 1 | 0.018 | 0.032 | 0.0057 | % |
| input-referred noise, 0.1 Hz to 1 kHz | at most 350 | 155.3 | 142.8 | 172.9 | uVrms |
| offset sigma, 30 samples | at most 15 | 7.21 | | | mV |
| cutoff at one tenth of IREF | 8 to 12 | 9.60 | 8.53 | 10.99 | Hz |
| supply current | at most 2 | 1.172 | | | uA |
| 1 kHz rejection against 10 Hz, from power-up | at least 34 | 41.3 | 43.5 | 39.1 | dB |
| tracking error against an ideal Butterworth | at most 5 | 1.17 | | | % |
| integrator phase margin | at least 60 | 89.5 | 89.5 | 89.5 | deg |
| biquad loop phase margin | at least 55 | 65.3 | 65.4 | 65.3 | deg |
| output steps on an ECG-like record, against an ideal 120 Hz response | at most 1.2 | 0.960 | 0.929 | 0.982 | ratio |
| settling after a 10 ms supply ramp (from 0 V at tt and ss, from 0.4 V at ff) and a 100 us ramp from 0 V | at most 10 | 2.34 | 3.41 | 0.93 | mV |
| model Gm from the cells against the extracted core's | at most 2 | 0.015 | 0.001 | 0.046 | % |
| model core current against the extracted core's, over the 1 % THD reach | at most 3 | 1.44 | 2.84 | 0.18 | % |

Each drawn block alone meets its own rows (`signoff run signoff/BLOCK.toml`, same commit), as listed below.

| block | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| transconductor | Gm (nS) | 28.5 to 34.2 | 31.49 | 31.19 | 31.85 |
| transconductor | DC gain | at least 60 | 545 | 445 | 627 |
| cap_array | C1/C2, extracted | 1.98 to 2.02 | 1.99973 | 1.99976 | 1.99970 |
| output_buffer | follower gain | at least 0.985 | 0.99200 | 0.99193 | 0.99203 |

The datasheet, `doc/datasheet.rst`, carries the full table with the source and the run of every figure, the typical curves, the crossings and the area.

The Python model (`geode/model.py`) holds the filter's equations: Gm = a1 a2 gm_main from the cells, ω0 and Q, the noise weights 4, 4/a1² and 1/(a1 a2)², a closed-form HD3 beside the numerical THD, and the dynamic range. It takes its parameters at each corner from block simulations that its own command bench (`model`, `geode/model_bench.py`) makes through the sign-off's netlists, with the extracted core where it is drawn, and every parameter is required. The agreement and the dynamic range below were printed by that sign-off run, the 1 % THD amplitude and the Monte Carlo by `make model-sweep`, and the checks by `make thd-amplitude`, `make mismatch` and the sign-off's offset row, all on the same circuits.

| figure | tt | ss | ff | check |
|---|---|---|---|---|
| model cutoff against the transistor-level filter, at most 5 % (model_agreement) | 0.96 % | 1.00 % | 0.95 % | the core's Gm lags by 11 us to 14 us, which raises the transistors' cutoff by about 1.1 % (note 52) |
| 1 % THD amplitude at 25 Hz, V peak differential | 1.104 | 0.835 | above 1.2 (not reached) | transistors give 0.92 % at 1.1 V and 2.73 % at 1.2 V at tt, 0.65 % at 0.8 V and 3.22 % at 1.0 V at ss, and 0.67 % at 1.2 V at ff |
| dynamic range, at least 64 dB (stretch) | 74.1 | 72.4 | at least 73.9 (taken at 1.2 V) | |
| Monte Carlo cutoff sigma, 100 runs, Hz | 1.93 | 1.90 | 1.90 | 1.73 Hz in 30 transistor samples at tt (`make mismatch`) |
| Monte Carlo offset sigma, 100 runs, mV | 6.58 | 6.69 | 6.44 | 7.21 mV, 6.97 mV and 7.36 mV in 30 transistor samples at tt, ss and ff (`make mismatch`; at tt the same samples as the sign-off's offset row) |

The model's noise lies within 1.1 uVrms of the transistors' at every corner (154.4, 142.0 and 171.8 uVrms against 155.3, 142.8 and 172.9 uVrms). At ff the model's THD stays under 1 % up to 1.2 V, the top of the amplitude range that the model characterises, so that corner's dynamic range is taken at 1.2 V and is a lower bound. The transistor-level sigmas of 30 samples moved from the last revision (7.06 mV to 7.21 mV of offset and 1.98 Hz to 1.73 Hz of cutoff at tt) because the extracted arrays and buffer name their devices in their own way, which changes the draws of a fixed seed. The model's analytic offset sigma did not move (6.782 mV at tt), and its analytic cutoff sigma fell from 1.936 Hz to 1.930 Hz with the larger extracted capacitors.

## 3. Drawn blocks

Three of the filter's four leaf cells are drawn, each by a short gdstk script of its own in `layout/` and checked as an analog block by its own configuration in `signoff/`: zero DRC errors in KLayout and in Magic's full rules (the sign-off runs no antenna rules), an LVS match in netgen, and capacitance-only extraction. The filter's configuration names the same layouts, so every row bench of the filter simulates four copies of the extracted core, two extracted capacitor arrays and the extracted output buffer. The bias tree stays a schematic, as does the buffer's wells cell (below). The blocks are listed below with the size of their top cell, the area that their LVS reports and the wiring capacitance that Magic extracts, from `signoff run signoff/BLOCK.toml`.

| block | script | size | area | wiring | copies in the filter |
|---|---|---|---|---|---|
| transconductor | `layout/transconductor.py` | 123.9 um × 96.3 um | 11,929 um² | 1,568 fF | 4 |
| cap_array | `layout/cap_array.py` | 308.1 um × 212.1 um | 65,350 um² | 1,187 fF | 2 |
| output_buffer | `layout/output_buffer.py` | 36.2 um × 28.7 um | 1,038 um² | 115 fF | 1 |

The drawn blocks add up to 179,454 um² (0.179 mm²) before the bias tree and the wiring between the blocks, against the aim of 0.20 mm² for the whole macro (Geode-lowpass architecture, section 8).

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

The core's schematics write each drawn finger of the input pairs and the main cascodes as an instance of its own, so the schematic, LVS and the extraction simulate the same widths. `tests/test_placement.py` measures the core's pattern from the built GDS (pair centroids within 0.1 um, the a, c, d, b order, the dummies on VSS, the fingers against the schematic's instances) and fails on copies with the order, a quad or the dummies broken. `tests/test_cap_array_layout.py` traces the array's plates from its port labels and holds the C1 and C2 centroids within 0.1 um, and fails on a copy with one C1 and one C2 unit exchanged.

The output buffer already holds its power-down devices: each follower's drain is opened by a pfet_01v8 on PD and each output is pulled to VSS by a long nfet_01v8 on PD. The IP has no PD pin yet, so the top level ties the buffer's PD low. Magic's sky130A extraction has no p-well to deep n-well junction, so the two junctions sit in the schematic-only cell `buffer_wells`, which the top level places beside the buffer, with the area and perimeter of the drawn p-wells (88.15 um² and 37.6 um each). `tests/test_buffer_wells.py` holds the cell to the layout script's figures.

The pictures `doc/transconductor.png`, `doc/cap_array.png` and `doc/output_buffer.png` are generated from the GDS by `layout/render.py` (`make picture`).

## 4. Usage

`make sim` runs the ac and transient benches at the typical corner and prints the cutoff, the passband gain, the rejection and the tracking error. `make test` runs the pytest cases, then `signoff run` on every configuration in `signoff/`, then prints the pending list. Every target that simulates first builds what it simulates. `.ci/run` installs what it needs and calls `make sim` and `make test` from a clean clone. A whole `.ci/run` of commit 11cc2cd, on a clean clone with an empty HOME, took 1,284 s on 8 cores: 398 pytest cases passed and all four configurations ended SIGNOFF PASS, with the figures of section 2 to every digit. The targets are listed below.

| target | what it does |
|---|---|
| `make build` | sweeps nfet_01v8 and pfet_01v8 into `build/tables/` and draws every drawn block into `build/gds/` where its script has changed |
| `make layout` | draws every drawn block into `build/gds/` every time |
| `make picture` | renders `doc/BLOCK.png` of every drawn block from its GDS |
| `make tables` | rewrites the committed sizing tables in `sizing/tables/` |
| `make sim` | ac and transient benches at tt_27c_1v80 |
| `make test` | pytest, sign-off, pending list |
| `make headroom` | unit-pair headroom bench at ss 0 °C 1.62 V and ff 70 °C 1.62 V |
| `make crossings` | block benches and the filter's ac benches at the eight crossings of the ranges, on the extracted blocks, into `build/crossings/` with its record `run.txt`, outside CI (`JOBS=N` sets the cores of this run, of `make mismatch` and of `make thd-amplitude`, 2 by default) |
| `make mismatch` | 30 fixed-seed samples of the cutoff at tt and of the offset at tt, ss and ff, on the extracted blocks, into `build/mismatch/` with its record, outside CI |
| `make model-sweep` | the model's bench at tt, ss and ff, then its full THD-against-amplitude sweep and 100-run Monte Carlo into `build/model-sweep/` |
| `make thd-amplitude` | the transistor-level THD bench at 0.4 V to 1.2 V peak differential at tt, ss and ff, into `build/thd-amplitude/` with its record, outside CI |
| `make datasheet` | regenerates `doc/datasheet.rst` and `doc/plots/` from the last `signoff run` of both configurations, the model sweep and the three recorded runs above, and stops on a missing, unfinished or stale one |

## 5. Required tools

The project needs ngspice, Python 3 with the packages pinned in `requirements.txt` (pytest, numpy, gdstk, matplotlib), GNU make, patch, the sky130A PDK under `$PDK_ROOT`, KLayout, Magic and netgen (run by `signoff` for DRC, LVS and extraction) and the `signoff` command. The make targets install the pinned packages themselves. `signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## 6. Layout of the repository

The folders of the repository are listed below.

| path | contents |
|---|---|
| `ip/` | one subcircuit a file: unit_pair, attenuator, main_ota, transconductor, bias_tree, cap_array, output_buffer, buffer_wells, biquad, geode_lowpass |
| `layout/` | one gdstk script a drawn block, the kit layers and drawing primitives that they share, and the script that renders their pictures |
| `benches/` | row benches of the whole filter, and `benches/records/` with the generated ECG-like record and its generator |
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
