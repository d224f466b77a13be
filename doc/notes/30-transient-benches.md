# 30 Transient row benches: integration method and power-up

## 1. Trapezoidal integration stalls

The thd bench first ran with ngspice's default trapezoidal integration and a 20 us step limit. At the typical corner it had not finished 120 ms after 20 minutes, and a 2 ms run of the same deck took 37 s for 2536 accepted and 1202 rejected steps. The femtofarad wiring nodes inside the unit pairs have time constants of tens of nanoseconds, and trapezoidal steps ring on such stiff nodes, so the step control keeps rejecting steps. With `.options method=gear` the same 2 ms took 108 steps and none was rejected, and the whole thd bench ran in 45 s. The thd, supply and transient benches therefore use Gear integration.

## 2. Operating point at zero supply

The supply and transient benches start from a supply ramp. ngspice first solves the operating point at t = 0 with VDD at 0 V, and for the whole filter this did not converge: a 150 us run had made no progress after 4 minutes. The same run with `uic` (every node at 0 V, as at power-up) finished in 2 s. Both benches run their transient with `uic`, and each checks its own settled bias over the measurement window, so a filter that does not start is still caught.

The power-up was at first far too slow for CI. A 3 ms run of the supply bench from 0 V took 90 s for 8617 accepted and 3997 rejected steps, with steps near 0.25 us at its end. The cause was a relaxation oscillation of the unit pairs' mirror loops while the pairs were starved, described with its fix in note 13. With the damping capacitors the supply bench runs 50 ms in 19 s and the transient bench 150 ms in 81 s at the typical corner.

## 3. Runs

The runs were made at tt_27c_1v80 with `signoff sim signoff/geode_lowpass.toml BENCH --corner tt_27c_1v80` and by running the generated run.sp with a shortened `tran` line in ngspice 45.
