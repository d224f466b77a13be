# 60. Power-down and bandwidth select

## 60.1 Design

The IP has three static CMOS inputs, driven to 0 V or VDD and decoded by transistor switches, so it holds no clocked logic. They are listed below.

| input | high | low |
|---|---|---|
| PD | the IP is powered down, IREF is clamped to VSS and both outputs rest at 0 V | the IP runs |
| BW1, BW0 | with the other, select a cutoff of 25, 50, 100 or 200 Hz at the nominal IREF | |

The bias tree switches its reference leg alone. Every output leg keeps its eight units at every setting, and the units on the gate line set the ratio, as listed below. The four select switches are pfet_01v8 of W = 1 um and L = 1 um in series with their groups' drains, so they carry the reference current only (0.4 mV at 10 nA).

| BW1 BW0 | reference units in | every output against IREF | nominal cutoff |
|---|---|---|---|
| 00 | xmr, xmrh, xmrq, xmrb (32) | 1/4 | 25 Hz |
| 01 | xmr, xmrq (16) | 1/2 | 50 Hz |
| 10 | xmr, xmrh (8) | 1 | 100 Hz |
| 11 | xmr (4) | 2 | 200 Hz |

In power-down a long nfet_01v8 (W = 0.42 um, L = 8 um) clamps the IREF pin to VSS, and a pass gate (W = 1 um, L = 1 um each) parts the pin from the gate line G. The pass gate sits between the pin and the node that the reference cascode drives, so it carries the reference current but lies outside the diode loop. G and PCAS are pulled to VDD, and IB1 to IB4, IBUF and the PCAS generator's line NF to VSS, each by a switch of W = 0.42 um and L = 8 um. An inverter of W = 0.42 um and L = 1 um makes the low-true line. The buffer's drain switches open and its output pull-downs close on the same PD, so both outputs rest at 0 V, while C1 and C2 keep their levels.

The whole-filter decks share one included fixture, `benches/filter_fixture.spice`: the reference sink, the input resistors, the rated load, the top-level instance and the three mode inputs. The mode inputs follow VDD and take their levels from the parameters `pd`, `bw1` and `bw0`, so every deck runs at PD = 0 and BW = 10 unless it changes them, and `signoff sim ... --at bw0=1` runs a deck at BW = 11. The sink is the compliance sink of the power-up bench, which gives up its current as the pin nears VSS. At the working point it differs from an ideal sink by about 1e-7 of its current.

## 60.2 Benches and rows

The four benches of the modes and their rows are listed below. Each row holds at every corner unless said.

| bench | what it does | rows |
|---|---|---|
| `benches/modes.sp` | operating point, ac and noise at each of the four settings, with the bias checks of the ac bench | cutoff_25hz (20 Hz to 30 Hz), cutoff_50hz (40 Hz to 60 Hz), cutoff_200hz (160 Hz to 240 Hz) |
| `benches/powerdown.sp` | settled at PD = 0 with 0.2 V differential at DC, PD high from 2 ms to 14 ms, current read over 12 ms to 14 ms, then 50 ms awake | power_down_current (100 nA), power_down_current_typical (10 nA, tt only), wake_up (30 ms) |
| `benches/bandwidth_step.sp` | settled at BW = 10 with 0.2 V differential at DC, BW = 00 from 5 ms to 135 ms, then BW = 10 to 265 ms | bandwidth_step_down, bandwidth_step_up (100 ms each) |
| `benches/tree_match.sp` | the tree alone into diode loads, 30 fixed seeds at tt, each setting | tree_match_ib1 to tree_match_ibuf (sigma at most 1 %) |

The power-down bench voids its run where the IREF pin leaves VSS by more than 50 mV while PD is high, and where the output settles away from the 0.2 V input. The wake-up time runs from PD falling to the last time the differential output is more than 1 mV from its mean over the last 5 ms. The bandwidth-step bench watches each output as well as their difference, because the two sides are equal and a disturbance of the bias cancels in the difference (section 60.6). The tree-match bench takes each output's own error as its deviation from the mean of the five equal outputs times sqrt(5/4), and prints the reference leg's error, which is common to every output, apart.

A planted fault, `tests/cases/fault_bandwidth_switch_gate.patch`, wires the gate of the BW0 switch of the reference leg to BW1 in the schematic and in the layout script. LVS still matches, and the row cutoff_50hz fails at 34.7 Hz at ss_0c_1v62.

## 60.3 Figures

The figures below were printed by `signoff run signoff/geode_lowpass.toml -j 3` on commit e50e214, with every leaf of the filter extracted (build/signoff/geode_lowpass/spec/, the settings' current and noise from the modes bench's run.log). The cutoff, current and noise of each setting are listed below.

| BW | cutoff tt / ss / ff (Hz) | supply current tt / ss / ff (uA) | noise tt / ss / ff (uVrms) |
|---|---|---|---|
| 00 | 24.33 / 21.63 / 27.73 | 0.314 / 0.284 / 0.363 | 155.4 / 142.2 / 173.9 |
| 01 | 48.80 / 43.40 / 55.50 | 0.601 / 0.543 / 0.693 | 155.1 / 142.1 / 173.3 |
| 10 | 97.18 / 86.49 / 110.31 | 1.167 / 1.055 / 1.343 | 155.3 / 142.8 / 172.9 |
| 11 | 192.00 / 170.95 / 217.52 | 2.284 / 2.067 / 2.623 | 155.5 / 143.8 / 172.1 |

The noise integrated from 0.1 Hz to 1 kHz hardly moves with the setting, because each core's noise density rises as its gm falls, as fast as the bandwidth narrows. The 2 uA supply limit of the specification is the 100 Hz setting's. BW = 11 draws 2.28 uA at tt. The other figures of the modes are listed below.

| figure | tt | ss | ff |
|---|---|---|---|
| power-down current, gmin's share subtracted (nA) | 0.108 | 0.031 | 0.810 |
| gmin's share at 1 fS (nA) | 0.0008 | 0.0008 | 0.0005 |
| largest output level in power-down (mV) | 0.00004 | 0.00001 | 0.00017 |
| wake-up to 1 mV (ms) | 8.12 | 9.35 | 8.57 |
| settling after BW = 10 to 00 (ms) | 7.47 | 8.23 | 6.99 |
| settling after BW = 00 to 10 (ms) | 2.01 | 2.20 | 1.89 |
| largest step of either output at a change (mV) | 56.9 | 51.9 | 64.8 |

The steps of the single outputs are the followers' new levels, since each follower's VGS moves with its bias current. The 30 seeds at tt gave the sigmas below, in percent.

| output | IB1 | IB2 | IB3 | IB4 | IBUF |
|---|---|---|---|---|---|
| own error, BW = 10 | 0.465 | 0.588 | 0.526 | 0.508 | 0.459 |

| setting | 00 | 01 | 10 | 11 |
|---|---|---|---|---|
| reference leg's error, common to every output | 0.349 | 0.476 | 0.623 | 0.794 |

The common error grows as the reference leg shrinks from 32 units to 4. It moves every cutoff of a part as a reference current error of the same size would, and it sits in the cutoff spread of `make mismatch` at BW = 10.

## 60.4 Release with the supply up

The level-shifted mirrors of the unit pairs relaxed at power-up while their pairs were starved (note 13). On release from power-down the supply is already up. A copy of the power-down bench's deck at tt_27c_1v80, on the extracted cores, arrays and buffer with the tree still a schematic, before it was drawn, saved the diode-side drain DD of unit pairs a and c of the first attenuator, unit pair a of the second and the main OTA of all four cores, at steps of 2 us from 13.9 ms to 30 ms. Each DD falls from about 1.63 V to between 0.55 V and 1.04 V within 0.5 ms of PD falling and then settles to its working level, within 1 mV after 3.3 ms to 9.2 ms. After 15 ms no window of 100 us shows more than 6 uV peak to peak on any of these nodes once its trend is removed, against the swings of 2 V at a period of about 30 us of note 13. The loops do not relax on release.

## 60.5 Failure: reference units out of saturation at BW = 00

### Failure

The first tree with bandwidth select, with a reference cascode of W = 10 um like the output cascodes, failed its own bias check at BW = 00: "a mirror unit is out of saturation (0.0931 V)" at tt, 0.086 V at ss. The outputs ran 1.7 % to 1.9 % above IREF / 4.

### Cause

The reference cascode carries IREF at every setting, while the output cascodes and the PCAS diode carry IREF times the setting's share. At BW = 00 PCAS rises with the diode's smaller current, the reference cascode keeps its VSG of 20 nA, and the reference units are left with 0.09 V, which is under 4 UT.

### Fix

The reference cascode is W = 40 um. At 20 nA it runs at 1 nA a square, the output cascodes' density at BW = 00, so every unit keeps at least 0.137 V at every setting and corner, and the mean output lies within 0.53 % of IREF times the share on the extracted tree (note 46). The cutoff at BW = 10 fell by 0.36 % with it, because the reference units now see more VSD than the outputs' at that setting.

## 60.6 Failure: a bandwidth step that never leaves 1 mV

### Failure

The first bandwidth-step bench watched the differential output alone. It stayed within 0.56 mV of its settled value through both changes at tt, so the settling time printed 0 ms.

### Cause

Without mismatch the two sides are equal, so every disturbance that the change puts on the bias, and every step of the followers' levels, is common to both outputs and cancels in their difference.

### Fix

The bench takes the worst of each output's error and the difference's, each against its own settled value. The settling time is now set by the outputs' steps of 52 mV to 65 mV.

## 60.7 Failure: gmin's share subtracted to a negative current

### Failure

With ngspice's default gmin of 1 pS the power-down current read 0.945 nA at tt, 0.759 nA at ss_0c_1v62 and 1.609 nA at ff_70c_1v98. With gmin doubled the ss reading rose by 0.769 nA, so the subtraction left −0.010 nA, a negative current. A run at tt with gmin at 100 pS put gmin's share at about 0.79 nA of the 0.945 nA.

### Cause

In power-down most internal nodes float between junctions, and gmin across those junctions sets their levels as well as its own current. Doubling gmin moves the floating nodes, so its share does not scale with it, and a share of 0.8 nA swamps leakage of tens of picoamperes.

### Fix

The bench runs with gmin at 1 fS (`.options gmin=1e-15`) and subtracts the rise with gmin at 2 fS, under 1 pA at every corner. The runs take about six minutes a corner against one and a half.

## 60.8 Failure: a noise analysis with no data

### Failure

The first modes bench stopped at ss and ff with "no data saved for Noise analysis; analysis not run".

### Cause

The deck held `.save` lines for its operating point and ac analyses. ngspice then saves no noise vectors.

### Fix

The `.save` lines were removed from the modes bench.

## 60.9 Runs

| command | result |
|---|---|
| `signoff sim signoff/geode_lowpass.toml bias_tree --corner tt_27c_1v80,ss_0c_1v62,ff_70c_1v98` | section 60.5, before and after the fix |
| `signoff sim signoff/geode_lowpass.toml powerdown --corner tt_27c_1v80,ss_0c_1v62,ff_70c_1v98 -j 2`, at gmin 1 pS and 1 fS | section 60.7 |
| `signoff sim signoff/geode_lowpass.toml bandwidth_step --corner tt_27c_1v80` | section 60.6 |
| `signoff sim signoff/geode_lowpass.toml tree_match --corner tt_27c_1v80 --samples 30 -j 4` | 30 seeds, first on the schematic tree |
| `signoff run signoff/geode_lowpass.toml -j 3` on e50e214 | section 60.3 |
| copy of the power-down deck with the DD nodes saved, `ngspice -b` | section 60.4 |
