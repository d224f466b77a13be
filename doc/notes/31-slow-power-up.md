# 31. Power-up from a slow supply

## Failure

The supply bench with its ramp stretched to 10 ms from 0 V did not finish in 25 minutes at tt_27c_1v80 and ff_70c_1v98. The run crawled while VDD was below about 0.4 V. The first 50 us of that ramp (VDD up to 9 mV) of the whole filter at tt took 50.6 s of analysis for 478 accepted and 138 rejected time points and 14847 Newton iterations, about 24 for each point, with a 1 us step limit. A ramp that reaches 0.4 V in 100 us and then rises to VDD over 10 ms settled at all three corners.

## Cause

The crawl is numerical and no single part of the filter or the bench causes it. While VDD is within a few hundred millivolts of 0 V every device is off, and most internal nodes (the mid-nodes of the series stacks, the main pair's common source CS and cascode-bias node BD1, the internal body nodes of the kit's BSIM4 devices) are held only by currents of femtoamperes. Newton's absolute tolerances (vntol 1 uV, abstol 1 pA) are as large as those nodes' voltages and currents, so each time point ends on noise. The body nodes of the rbodymod network change sign from step to step, the supply current changes sign at every step with an amplitude of 100 pA, and the step falls to 1 ns to 4 ns.

Cut-down decks at tt over the same first 50 us of the 10 ms ramp, with the supply bench's reference and inputs, gave the counts below. The counts are accepted and rejected time points.

| deck | CPU | points | Newton iterations |
|---|---|---|---|
| bias tree alone, nfet_01v8 diodes on its outputs | 0.3 s | 63 / 0 | 176 |
| one unit pair, input at VCM through 10 kOhm | 0.4 s | 79 / 3 | 254 |
| one unit pair, input at 0.56 VDD | 1.8 s | 360 / 99 | 10806 |
| one transconductor in unity feedback into 36 pF | 193 s | 11145 / 3711 | 397468 |
| whole filter | 50.6 s | 478 / 138 | 14847 |

The same decks with one setting changed each gave the counts below.

| change | unit pair at 0.56 VDD | transconductor | whole filter |
|---|---|---|---|
| none | 360 / 99 | 11145 / 3711 | 478 / 138 |
| gmin 1e-15 or 1e-10 | 396 / 111, 294 / 77 | | |
| itl4 3, 30 or 100 | 360 / 99 each | | |
| reltol 1e-3 | 3506 / 1152 | | |
| plain current source for the reference | 237 / 58 | | |
| trapezoidal integration | 105 / 14 | | |
| rbodymod 0 in a copy of the kit's card | 99 / 12 | 11212 / 3732 | |
| abstol 1e-15 | 72 / 3 | 13659 / 4549 | 236 / 57 |
| vntol 1e-9 | 72 / 3 | 106 / 13 | 115 / 16 |

A tighter vntol removes the crawl of the first tens of microseconds, but the longer runs below show that it comes back higher up the ramp. Each was a scratch copy of the whole filter over the first 3 ms.

| run | corner | result |
|---|---|---|
| 10 ms ramp from 0 V, vntol 1e-9 | tt | crawls from 120 us (VDD 22 mV), steps of 2 ns |
| the same, reference current falling to zero as the IREF pin reaches VSS | tt | crawls from 120 us |
| 10 ms ramp from 0 V, inputs starting at VCM (.ic) instead of stepping there at the first time point | tt | 3 ms in 40 s |
| the same | ff | crawls from 200 us (VDD 42 mV) |
| inputs at VCM, vntol 1e-9, reference falling to zero at VSS | tt, ff | crawls from 120 us and 220 us |
| 100 us step to 0.02 V, 0.05 V or 0.1 V, then 10 ms ramp | tt | crawls at 0.02 V, 3 ms in 115 s at 0.05 V and in 38 s at 0.1 V |
| 100 us step to 0.1 V or 0.2 V, then 10 ms ramp | ff | crawls from 0.11 V and 0.21 V |
| 100 us step to 0.4 V, then 10 ms ramp | ff | 3 ms in 35 s |

In the crawls near 20 mV to 40 mV the largest changes sat on the main pair's CS, BD1, CP and CN nodes, and ngspice named BD1 as the trouble node when the smallest step was raised. In the crawls at ff above 0.1 V the bench's ideal reference sink held the IREF pin at −0.56 V and the tree's mirror nodes slewed by 0.2 V below ground. The well junctions are not the cause (the first-cut review found 50 us took over 500 s without them), nor is the reference source's lack of compliance, nor gmin or the iteration limit.

The ideal sink also pulls the IREF pin far below ground on a slow ramp. With the 10 ms ramp from 0 V and the inputs starting at VCM, the pin stood at −2.7 V at 2 ms and −4.2 V at 5 ms (VDD 0.9 V) at tt, so the tree's pfet_01v8 gates saw up to 5 V, and X and OUTF stayed at 0 V until about 8 ms (VDD 1.44 V). A real sink stops at its compliance and the pin's protection clamps it. The power-up bench therefore sinks its reference through a compliance term, 1 − exp(−V/50 mV) of the PTAT current above VSS and none below, which keeps the pin at or above VSS (least 83 nV over the first 12 ms of the slow ramp at tt_27c_1v80). The figures of both ramps are those of the ideal sink within 0.01 mV at the three corners, and the run times are the same.

## Fix

No setting was found that removes the crawl at every corner without changing the bench's conditions, so the power-up bench (`benches/powerup.sp`) first started its slow ramp with a 100 us step to 0.4 V, the lowest of the levels tried (0.1 V, 0.2 V, 0.4 V) that avoids the crawl at every corner, and then rose to VDD over 10 ms. A second run in the same deck repeats the 100 us ramp of the supply and transient benches. The inputs, loads and integration method are those of the supply bench, the reference has the compliance term described above, and every node starts at 0 V.

The figure settle_mv is the largest deviation of X and OUTF of both sides from the bench's VCM, v(cm), over 14.9 ms to 19.9 ms after the end of each ramp (25 ms to 30 ms and 15 ms to 20 ms), on a 10 us step. Each run also prints an error line where the mean of any of those nodes is more than 0.1 V from VCM, where VDD − PCAS leaves 0.8 V to 1.4 V, or where the IREF pin leaves 0.1 V to VDD − 0.6 V.

The bound is 10 mV. Every node starts 1 V from VCM, and the filter's slowest mode decays with 1/(ζ ω0), 2.25 ms at 100 Hz and 2.6 ms at the 87 Hz of ss_0c_1v62. A linear settle from 1 V reaches 10 mV after 4.6 of these, 12 ms at ss, so the bound holds only if the bias tree and the transconductors have started within about 3 ms of the supply reaching VDD. A stuck start or a relaxation cycle as in note 13 (swings of volts) fails it, while the settled nodes sit within 1 mV of VCM without mismatch (0.866 mV from both ramps at ff_70c_1v98). Run by hand with the windows moved to 10.2 ms to 13 ms and 0.2 ms to 1 ms at ss_0c_1v62, the deck printed eight error lines and settle_mv = 999.9.

The row power_up (figure powerup.settle_mv, at most 10 mV, every corner) gave the results below.

| corner | slow ramp | 100 us ramp | settle_mv | CPU time |
|---|---|---|---|---|
| tt_27c_1v80 | 0.584 mV | 2.263 mV | 2.263 mV | 63 s |
| ss_0c_1v62 | 2.185 mV | 3.329 mV | 3.329 mV | 39 s |
| ff_70c_1v98 | 0.866 mV | 0.866 mV | 0.866 mV | 53 s |

These runs had the ideal reference sink and the schematic transconductor. The sign-off run of `.ci/run`, with the compliance term and the extracted core, gave settle_mv of 2.30 mV, 3.41 mV and 0.93 mV at tt_27c_1v80, ss_0c_1v62 and ff_70c_1v98.

## Ramp from 0 V with a node shunt

A conductance from every node to ground gives the unpowered nodes a defined level that Newton's tolerances can resolve. With `.options rshunt=1e14` (100 TOhm, 10 fA at 1 V) the 10 ms ramp from 0 V finishes at tt_27c_1v80 and ss_0c_1v62, in about the time of the stepped ramp. At ff_70c_1v98 it still crawls: the run listed under Runs was stopped after 14 minutes of CPU time, where the stepped ramp takes under 3 minutes. The bench therefore ramps from 0 V at tt and ss and keeps the 0.4 V step only at ff, the one corner at 1.98 V (`base` in the deck), and the shunt stays in the deck.

The shunt moves the figure by under 0.01 mV. The runs below used the bench before and after the change, on the extracted core of that revision, at the three corners.

| corner | stepped ramp, no shunt (slow / fast) | stepped ramp, shunt (slow / fast) | bench as kept (slow / fast) |
|---|---|---|---|
| tt_27c_1v80 | 0.620 / 2.303 mV | 0.621 / 2.299 mV | 0.620 (from 0 V) / 2.299 mV |
| ss_0c_1v62 | 2.241 / 3.415 mV | 2.241 / 3.415 mV | 2.774 (from 0 V) / 3.415 mV |
| ff_70c_1v98 | 0.925 / 0.925 mV | 0.926 / 0.926 mV | 0.926 / 0.926 mV |

settle_mv, the larger of each pair, moves from 2.303 mV to 2.299 mV at tt and by 0.001 mV at ff, and stays at 3.415 mV at ss, so it keeps its printed digits. The shunt lives in the power-up deck alone, so no other row sees it.

## Runs

`signoff sim signoff/geode_lowpass.toml powerup --corner CORNER --out build/repairs/pu3_CORNER` for each corner. The cut-down and scratch decks were built in build/repairs/powerup from the kit's corner files and the cells that signoff writes, run with `option acct` and `rusage all` or with a raw file to follow the steps, and stopped by process id once their rate was clear.

The ramp from 0 V and the shunt were run with a scratch configuration that held the filter's cells and the decks below, `signoff sim build/scratch/powerup.toml BENCH --corner CORNER`: the deck of that time (`powerup`), the same with `.options rshunt=1e14` (`powerup_shunt`) and the same with the ramp from 0 V (`powerup_zero`, stopped by process id at ff_70c_1v98 after 14 minutes). The bench as kept was run with `signoff sim signoff/geode_lowpass.toml powerup --corner tt_27c_1v80,ss_0c_1v62,ff_70c_1v98 -j 2`.
