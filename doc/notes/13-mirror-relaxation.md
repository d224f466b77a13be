# 13. Level-shifted mirror: relaxation oscillation at power-up

## Failure

The supply and transient benches start the whole filter from a 100 us supply ramp with every node at 0 V. At the typical corner neither finished. A 1 ms run of the supply deck had not ended after 15 minutes, with time steps near 10 ns from about 0.38 ms on. In a 0.45 ms run that saved every node, the diode-side drain DD of the first attenuator's feedback-position unit pairs swung between 0.03 V and 2.2 V (above VDD) with a period of about 30 us, and the load-gate line GL between 0.75 V and 1.46 V. The attenuator inputs were still near 0.1 V to 0.4 V, so the input pairs were starved.

## Cause

The mirror's diode loop runs from DD through the nfet_01v8 follower to GL and back through the load stacks. GL carries the gates of twelve W=0.5 L=20 load devices, a fraction of a picofarad, while DD had only junction and wiring capacitance of a few femtofarads. The follower pulls GL up quickly but only its 5 nA sink pulls it down. When an input device turns on it pulls DD to ground at once, the follower cuts off and GL slews down slowly, the loads then overcharge DD through the load gate-drain capacitance, the follower lifts GL again and the loads turn off. The loop is slew-limited in one direction, so it settles into a relaxation cycle while the pair is starved. At the nominal operating point the same loop is well damped (an AC run of the 50 um2 attenuator shows 3 % peaking near 140 kHz), which is why the small-signal benches did not show it.

A first fix clamped node X and the output node to about 0.5 V through two long nfet_01v8 devices from a diode reference in the tree. It shortened the starved phase, but the relaxation went on and it added a start-up block that the filter does not need.

## Fix

Each unit pair and the main OTA got a cap_mim_m3_1 of 20 um by 20 um (0.8 pF) from DD to VDD, drawn over the cell's own devices. DD is then slower than GL, and the cycle cannot build up. The clamp was removed. AC runs of the 50 um2 attenuator with the capacitor gave these high-frequency peaks over the DC ratio.

| side of the capacitor | tt 27 C 1.80 V | ss 0 C 1.62 V | ff 70 C 1.98 V |
|---|---|---|---|
| none (2 fF wiring) | 1.032 | 1.027 | 1.034 |
| 12 um | 1.196 | 1.162 | 1.248 |
| 16 um | 1.080 | 1.070 | 1.092 |
| 20 um | 1.045 | 1.041 | 1.050 |

Sizes between about 5 um and 14 um move the damped pair of poles into the loop's crossover and peak more, so the capacitor must be large or absent. With the clamp still in place, the whole supply bench (50 ms) then ran in 19 s at tt_27c_1v80 and printed 1.176 uA with its bias checks passing. With the clamps disconnected (their 5 nA reference branch still in the tree) it settled at tt_27c_1v80 in 29 s, and at ss_0c_1v62 (1.063 uA) and ff_70c_1v98 (1.353 uA) in 26 s for both. With the clamp and its reference removed, the sign-off run of CI gives 1.171 uA at tt_27c_1v80. The capacitor changes no DC level, so the headroom runs of note 10 were not repeated.

## Runs

`signoff sim signoff/geode_lowpass.toml supply --corner tt_27c_1v80 -j 1`, the same at `ss_0c_1v62,ff_70c_1v98 -j 2`, and the AC peaking from a scratch deck of the attenuator at the three corners, with ideal capacitors between DD and VDD of the listed MIM sizes. The relaxation itself was seen in run.sp of the supply bench rerun by hand with `tran 1u 450u 0 1u uic` and `.save all`.
