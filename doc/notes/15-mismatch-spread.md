# 15. Mismatch spread of the cutoff and the offset

## 15.1 Design

The cutoff is Gm / (2π √(C1 C2)), so its mismatch spread comes from the transistors that set Gm: the tree's mirror legs, the local diode and tails of each transconductor, and the attenuation ratios. The MIM units add almost nothing, because the kit's coefficient (4.7e-3 over the square root of the area in um²) gives 0.01 % for one 47.28 um unit. The differential offset is the first transconductor's input offset on each side plus the follower pair, about 8.5 mV sigma by the budget of the architecture. These figures are recorded here so that the model's Monte Carlo can be compared with them.

## 15.2 Runs

The sign-off configuration gives its ac rows no samples, so `signoff sim ... ac --samples 30` there runs no mismatch. The spread is therefore run from crossings/mismatch.toml, a configuration of kind models outside signoff/ that repeats the three locked corners and the cells and includes no locked file. It holds one stretch row for each of ac.cutoff_hz, ac_tenth.cutoff_hz and offset.offset_mv, with `samples = 30`, no bound and no statistic. A row with a statistic leaves only that statistic in spec/values.csv, while a row without one writes a line for every sample (columns row, where, value, unit and netlist, with where reading "tt_27c_1v80 sample 7"). The locked offset row is not changed.

The figures of this note come from one whole run, `make mismatch JOBS=2`, made from the project root at commit e50e214 with no local change in its inputs (its record counts 0). The target ran these commands:

    signoff sim crossings/mismatch.toml ac       --corner tt_27c_1v80 --samples 30 -j 2 --out build/mismatch/cutoff_tt
    signoff sim crossings/mismatch.toml ac_tenth --corner tt_27c_1v80 --samples 30 -j 2 --out build/mismatch/cutoff_tenth_tt
    signoff sim crossings/mismatch.toml offset   --corner tt_27c_1v80 --samples 30 -j 2 --out build/mismatch/offset_tt
    signoff sim crossings/mismatch.toml offset   --corner ss_0c_1v62  --samples 30 -j 2 --out build/mismatch/offset_ss
    signoff sim crossings/mismatch.toml offset   --corner ff_70c_1v98 --samples 30 -j 2 --out build/mismatch/offset_ff

Every run simulated the drawn blocks extracted, as the sign-off does: the four cores, the bias tree, the capacitor arrays and the output buffer, with the netlists of ip/ and layout/ at commit 8a2fa89 (`git log -1 --format=%h -- ip/ layout/`). The filter runs at BW = 10. None of the 150 runs printed an `Error:` line.

## 15.3 Results

The spread of each figure over its 30 samples, read from spec/values.csv, is listed below. Sigma is the sample standard deviation about the mean (N − 1), as `signoff` computes it for the offset row.

| figure | corner | mean | sigma | min | max | unit |
|---|---|---|---|---|---|---|
| cutoff | tt_27c_1v80 | 97.58 | 1.31 | 95.72 | 100.76 | Hz |
| cutoff at one tenth of IREF | tt_27c_1v80 | 9.596 | 0.172 | 9.315 | 10.004 | Hz |
| differential output offset | tt_27c_1v80 | −1.27 | 7.99 | −18.28 | 14.98 | mV |
| differential output offset | ss_0c_1v62 | −1.27 | 7.80 | −17.82 | 14.41 | mV |
| differential output offset | ff_70c_1v98 | −1.28 | 8.10 | −18.55 | 15.22 | mV |

The tt offset sigma, 7.994964690999381 mV, equals that of the sign-off's offset row on the same commit to every digit, so this configuration draws the same samples on the same netlists as the locked row. The offset hardly moves with the corner. Sample by sample, the ss and ff offsets lie within 0.59 mV and 0.35 mV of the tt offset (correlation above 0.999), and the sigma stays within 2.5 % of the tt figure. Without mismatch the cutoff is 97.18 Hz at tt_27c_1v80 in the sign-off run of the same commit, and 9.538 Hz at one tenth of IREF.

## 15.4 Cutoff spread against the corners

The relative sigma of the cutoff is 1.34 % at the nominal reference and 1.80 % at one tenth of it. The larger spread at 2 nA is expected, because the tree and the tails then sit deeper in weak inversion, where a threshold offset moves the current more. The cutoff rows are judged at each corner without mismatch. Scaling these tt spreads to the lowest cutoffs of the crossings (note 14, Crossings of the supply, temperature and corner ranges, section 14.4) and of the locked ss corner gives the margins below. This is an estimate that assumes a normal spread of the same relative size at those corners, and is for the model's Monte Carlo to confirm.

| case | cutoff without mismatch | limit | margin in sigma | share below the limit |
|---|---|---|---|---|
| nominal IREF, ss_0c_1v98_high | 85.74 Hz | 80 Hz | 5.0 | below 0.01 % |
| one tenth of IREF, ss_0c_1v62 | 8.467 Hz | 8 Hz | 3.1 | about 0.1 % |
| one tenth of IREF, ss_0c_1v98_high | 8.356 Hz | 8 Hz | 2.4 | about 0.9 % |

At one tenth of IREF the slow, cold corners leave two and a half to three sigma of mismatch margin, so about 1 % of parts would fall below 8 Hz at ss_0c_1v98_high. The cutoff_tenth row does not see this because it carries no samples.

## 15.5 Recorded run

The first tt offset sigma of this note, 8.31 mV from a run at commit cedb46f, was taken on the schematic core with the previous output buffer, and the datasheet printed it beside the sign-off's 7.06 mV on the extracted core without saying so. The two cannot agree, because the extracted core holds other device instances than the schematic, so the same seed draws other mismatch. `signoff sim crossings/mismatch.toml offset --corner tt_27c_1v80 --samples 3` on the schematic core gave 10.75 mV, 17.93 mV and 11.79 mV for the first three seeds, and the same command on the extracted core −0.17 mV, −15.94 mV and −3.91 mV.

crossings/mismatch.toml now simulates the drawn blocks extracted, as the sign-off does, so at tt_27c_1v80 it draws the same samples on the same netlists as the locked offset row. `make mismatch` writes its five runs below build/mismatch/ and a record, build/mismatch/run.txt, of the commit, the inputs with the count of local changes among them, every command once it has ended, and a last line "complete". The datasheet reads each sample from spec/values.csv through that record and refuses a run that is missing, unfinished, garbled or made from other inputs than its own tree. A run over another count of samples than the offset row is taken only for a draft (`--draft`). Where both runs are current and simulate the same netlists, it also requires the tt offset sigma of the two to agree within 0.1 %.

A shortened run, `make mismatch MISMATCH_SAMPLES=3` at commit 2218a8b with no local change, gave an offset sigma of 8.241 mV at tt over three samples, equal to the 8.241 mV that `signoff sim signoff/geode_lowpass.toml offset --corner tt_27c_1v80 --samples 3` printed for the same netlists. Its record and outputs are the fixture of the datasheet's tests.

## 15.6 Previous whole run

The previous whole run, `make mismatch JOBS=2` at commit 2ee64e8 with no local change, simulated the extracted cores, arrays and buffer with the bias tree still a schematic. Its sigmas are listed below beside those of section 15.3.

| figure | corner | sigma at 2ee64e8 | sigma at e50e214 | unit |
|---|---|---|---|---|
| cutoff | tt_27c_1v80 | 1.73 | 1.31 | Hz |
| cutoff at one tenth of IREF | tt_27c_1v80 | 0.217 | 0.172 | Hz |
| differential output offset | tt_27c_1v80 | 7.21 | 7.99 | mV |
| differential output offset | ss_0c_1v62 | 6.97 | 7.80 | mV |
| differential output offset | ff_70c_1v98 | 7.36 | 8.10 | mV |

The figures moved because the bias tree is now drawn and extracted. The extracted tree names its devices in its own way and adds the devices of the bandwidth select and power-down, so a fixed seed gives other draws. The offset sigma at tt went from 7.21 mV to 7.99 mV and the cutoff sigma from 1.73 Hz to 1.31 Hz. At BW = 10 the tree's reference leg and each of its outputs still hold eight units, as before. The sigma of 30 samples carries a relative uncertainty of about 13 % (1 / √(2 × 29)), so both moves lie within twice that.
