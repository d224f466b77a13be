# 15. Mismatch spread of the cutoff and the offset

## 15.1 Design

The cutoff is Gm / (2π √(C1 C2)), so its mismatch spread comes from the transistors that set Gm: the tree's mirror legs, the local diode and tails of each transconductor, and the attenuation ratios. The MIM units add almost nothing, because the kit's coefficient (4.7e-3 over the square root of the area in um²) gives 0.01 % for one 47.28 um unit. The differential offset is the first transconductor's input offset on each side plus the follower pair, about 8.5 mV sigma by the budget of the architecture. These figures are recorded here so that the model's Monte Carlo can be compared with them.

## 15.2 Runs

The sign-off configuration gives its ac rows no samples, so `signoff sim ... ac --samples 30` there runs no mismatch. The spread is therefore run from crossings/mismatch.toml, a configuration of kind models outside signoff/ that repeats the three locked corners and the cells and includes no locked file. It holds one stretch row for each of ac.cutoff_hz, ac_tenth.cutoff_hz and offset.offset_mv, with `samples = 30`, no bound and no statistic. A row with a statistic leaves only that statistic in spec/values.csv, while a row without one writes a line for every sample (columns row, where, value, unit and netlist, with where reading "tt_27c_1v80 sample 7"). The locked offset row is not changed.

The runs were made from the project root with `make mismatch`, which runs these commands:

    signoff sim crossings/mismatch.toml ac       --corner tt_27c_1v80 --samples 30 -j 2 --out build/crossings/cutoff_tt
    signoff sim crossings/mismatch.toml ac_tenth --corner tt_27c_1v80 --samples 30 -j 2 --out build/crossings/cutoff_tenth_tt
    signoff sim crossings/mismatch.toml offset   --corner tt_27c_1v80 --samples 30 -j 2 --out build/crossings/offset_tt
    signoff sim crossings/mismatch.toml offset   --corner ss_0c_1v62  --samples 30 -j 2 --out build/crossings/offset_ss
    signoff sim crossings/mismatch.toml offset   --corner ff_70c_1v98 --samples 30 -j 2 --out build/crossings/offset_ff

Every run simulated the netlists of commit cedb46f (`git log -1 --format=%h -- ip/`). The two cutoff runs were made in the project with no local change in ip/ or benches/. The three offset runs were made in a clean checkout of commit 906de2a, whose ip/ is that of cedb46f, so that they simulate committed netlists only. No run printed an `Error:` line.

## 15.3 Results

The spread of each figure over its 30 samples, read from spec/values.csv, is listed below. Sigma is the sample standard deviation (N − 1), as `signoff` prints it.

| figure | corner | mean | sigma | min | max | unit |
|---|---|---|---|---|---|---|
| cutoff | tt_27c_1v80 | 97.90 | 1.81 | 94.18 | 101.49 | Hz |
| cutoff at one tenth of IREF | tt_27c_1v80 | 9.625 | 0.242 | 9.106 | 10.013 | Hz |
| differential output offset | tt_27c_1v80 | 0.039 | 8.31 | −19.39 | 19.24 | mV |
| differential output offset | ss_0c_1v62 | 0.026 | 8.15 | −18.95 | 18.77 | mV |
| differential output offset | ff_70c_1v98 | 0.043 | 8.41 | −19.63 | 19.55 | mV |

The tt offset sigma equals the 8.31 mV of the last sign-off run, so this configuration draws the same samples as the locked offset row. The offset hardly moves with the corner. Sample by sample, the ss and ff offsets lie within 0.52 mV and 0.35 mV of the tt offset (correlation above 0.999), and the sigma stays within 2 % of the tt figure. Without mismatch the cutoff is 97.98 Hz at tt_27c_1v80 (`signoff sim signoff/geode_lowpass.toml ac ac_tenth --corner tt_27c_1v80,ss_0c_1v62,ff_70c_1v98 -j 2 --out build/crossings/locked`, same commit), and 9.630 Hz at one tenth of IREF.

## 15.4 Cutoff spread against the corners

The relative sigma of the cutoff is 1.85 % at the nominal reference and 2.52 % at one tenth of it. The larger spread at 2 nA is expected, because the tree and the tails then sit deeper in weak inversion, where a threshold offset moves the current more. The cutoff rows are judged at each corner without mismatch. Scaling these tt spreads to the lowest cutoffs of the crossings (note 14, Crossings of the supply, temperature and corner ranges, section 14.4) gives the margins below. This is an estimate that assumes a normal spread of the same relative size at those corners, and is for the model's Monte Carlo to confirm.

| case | cutoff without mismatch | limit | margin in sigma | share below the limit |
|---|---|---|---|---|
| nominal IREF, ss_0c_1v98_high | 86.46 Hz | 80 Hz | 4.0 | below 0.01 % |
| one tenth of IREF, ss_0c_1v62 | 8.554 Hz | 8 Hz | 2.6 | about 0.5 % |
| one tenth of IREF, ss_0c_1v98_high | 8.441 Hz | 8 Hz | 2.1 | about 2 % |

At one tenth of IREF the slow, cold corners leave only about two sigma of mismatch margin, so a few percent of parts would fall below 8 Hz there. The cutoff_tenth row does not see this because it carries no samples.

## 15.5 Recorded run

The tt offset sigma of section 15.3 (8.31 mV) was taken on the schematic core with the previous output buffer, and the datasheet printed it beside the sign-off's 7.06 mV on the extracted core without saying so. The two cannot agree, because the extracted core holds other device instances than the schematic, so the same seed draws other mismatch. `signoff sim crossings/mismatch.toml offset --corner tt_27c_1v80 --samples 3` on the schematic core gave 10.75 mV, 17.93 mV and 11.79 mV for the first three seeds, and the same command on the extracted core −0.17 mV, −15.94 mV and −3.91 mV.

crossings/mismatch.toml now simulates the drawn core extracted, as the sign-off does, so at tt_27c_1v80 it draws the same samples on the same netlists as the locked offset row. `make mismatch` writes its five runs below build/mismatch/ and a record, build/mismatch/run.txt, of the commit, the inputs with the count of local changes among them, every command once it has ended, and a last line "complete". The datasheet reads each sample from spec/values.csv through that record and refuses a run that is missing, unfinished, garbled or made from other inputs than its own tree. A run over another count of samples than the offset row is taken only for a draft (`--draft`). Where both runs are current and simulate the same netlists, it also requires the tt offset sigma of the two to agree within 0.1 %.

The whole run was not repeated here. A shortened run, `make mismatch MISMATCH_SAMPLES=3` at commit 2218a8b with no local change, gave an offset sigma of 8.241 mV at tt over three samples, equal to the 8.241 mV that `signoff sim signoff/geode_lowpass.toml offset --corner tt_27c_1v80 --samples 3` printed for the same netlists. Its record and outputs are the fixture of the datasheet's tests.

## 15.5 Run on the extracted arrays and buffer

`make mismatch JOBS=2` was run whole at commit 2ee64e8, with no local change in its inputs, on the extracted core, arrays and buffer. The spread of each figure over its 30 samples is listed below.

| figure | corner | mean | sigma | min | max | unit |
|---|---|---|---|---|---|---|
| cutoff | tt_27c_1v80 | 97.58 | 1.73 | 94.38 | 100.87 | Hz |
| cutoff at one tenth of IREF | tt_27c_1v80 | 9.601 | 0.217 | 9.154 | 10.037 | Hz |
| differential output offset | tt_27c_1v80 | −0.83 | 7.21 | −16.96 | 13.59 | mV |
| differential output offset | ss_0c_1v62 | −0.74 | 6.97 | −16.07 | 12.97 | mV |
| differential output offset | ff_70c_1v98 | −0.89 | 7.36 | −17.55 | 13.98 | mV |

The tt offset sigma equals the 7.207 mV of the sign-off's offset row on the same commit, so the two still draw the same samples. The figures differ from those of section 15.3 because the netlists changed twice since (drawn fingers, then the extracted arrays and buffer, whose devices are named in their own way), which gives a fixed seed other draws.
