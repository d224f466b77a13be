# Geode-lowpass

Geode-lowpass is a second-order Butterworth gm-C low-pass filter with a 100 Hz cutoff on SKY130, drawing about 1.2 uA from 1.8 V. It is the anti-alias stage of a wearable ECG and EEG front end and runs from 1.62 V to 1.98 V over 0 °C to 70 °C. The filter is pseudo-differential: two matched single-ended biquads share one bias tree and drive the outputs through source followers. Each biquad holds two reduced-gm transconductors in unity feedback with C1 = 2 C2 (72 pF and 36 pF of cap_mim_m3_1). A transconductor is two cascaded one-third attenuators of four unit pairs each, followed by a weak-inversion main pair with drain cascodes, so its Gm is one ninth of a unit pair's. Every device is nfet_01v8 or pfet_01v8, and the cutoff scales with the reference current sunk from IREF (20 nA at 27 °C, PTAT, for 100 Hz).

On a fresh clone, with the PDK under `$PDK_ROOT`, ngspice and `signoff` installed, these two commands do all the set-up and run the design. The first installs the pinned Python packages of `requirements.txt` and prints the filter's figures at the typical corner, and the second builds everything from source, runs the pytest cases and the whole sign-off, and prints the pending list.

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

The table below gives the figures of the schematic (every analog block as transistors, estimated wire loads, no layout yet) at the three corners of the specification. They were printed by `signoff run signoff/geode_lowpass.toml` in `.ci/run` on this revision (build/signoff/geode_lowpass/spec/table.md). The offset is the sigma of 30 fixed-seed mismatch samples at the typical corner, and the supply current is specified at the typical corner only.

| row | limit | tt 27 °C 1.80 V | ss 0 °C 1.62 V | ff 70 °C 1.98 V | unit |
|---|---|---|---|---|---|
| cutoff | 80 to 120 | 97.98 | 87.25 | 111.22 | Hz |
| passband gain at 1 Hz | −0.5 to 0.5 | −0.084 | −0.089 | −0.081 | dB |
| THD, 0.4 V peak differential, 25 Hz | at most 1 | 0.018 | 0.032 | 0.0057 | % |
| input-referred noise, 0.1 Hz to 1 kHz | at most 350 | 155.3 | 142.7 | 173.1 | uVrms |
| offset sigma, 30 samples | at most 15 | 8.31 | | | mV |
| cutoff at one tenth of IREF | 8 to 12 | 9.63 | 8.55 | 11.06 | Hz |
| supply current | at most 2 | 1.171 | | | uA |
| 1 kHz rejection against 10 Hz, from power-up | at least 34 | 41.0 | 43.1 | 38.7 | dB |
| tracking error against an ideal Butterworth | at most 5 | 0.76 | 2.42 | 1.38 | % |
| integrator phase margin | at least 60 | 89.5 | 89.5 | 89.5 | deg |
| biquad loop phase margin | at least 55 | 65.3 | 65.4 | 65.3 | deg |

The cutoff row is to be judged with the core drawn and extracted, which is not done yet. The model rows (agreement with the transistors and the dynamic range) have no model yet. Both stand in `signoff/pending` with the other parts still to be built.

## 3. Usage

`make sim` runs the ac and transient benches at the typical corner and prints the cutoff, the passband gain, the rejection and the tracking error. `make test` runs the pytest cases, then `signoff run` on every configuration in `signoff/`, then prints the pending list. `.ci/run` installs what it needs and calls `make build` and `make test` from a clean clone.

| target | what it does |
|---|---|
| `make build` | sweeps nfet_01v8 and pfet_01v8 into `build/tables/` |
| `make tables` | rewrites the committed sizing tables in `sizing/tables/` |
| `make sim` | ac and transient benches at tt_27c_1v80 |
| `make test` | pytest, sign-off, pending list |
| `make headroom` | unit-pair headroom bench at ss 0 °C 1.62 V and ff 70 °C 1.62 V |

## 4. Required tools

The project needs ngspice, Python 3 with pytest and numpy, GNU make, patch, the sky130A PDK under `$PDK_ROOT` and the `signoff` command. `signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## 5. Layout of the repository

| path | contents |
|---|---|
| `ip/` | one subcircuit a file: unit_pair, attenuator, main_ota, transconductor, bias_tree, cap_array, output_buffer, biquad, geode_lowpass |
| `benches/` | row benches of the whole filter |
| `benches/blocks/` | block benches, with no locked row |
| `sizing/` | the gm/ID sweep and its generated tables |
| `geode/` | measurement code run after the thd, transient and loop benches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/design_review.rst` | findings of the design review with their fixes and covering runs |
| `doc/notes/` | design failures met on the way, with cause and fix |
| `tests/` | pytest cases, and `tests/cases/` for the inputs that they write |
