# 20. Output buffer: false operating point from the p-well diode

## Failure

The first output buffer tied each p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn, area 156 um², perimeter 50 um) straight to the follower's source node. At tt, 27 °C and 1.8 V the operating point put OUTP at 0.33 V with 2.66 µA in each follower, while the sinks carried 40 nA and the diode 1.5 pA. Current was not conserved at OUTP, and ngspice gave no warning. The bench's bias checks flagged the run (supply current 5.3 µA, gain 0.81).

## Cause

The kit's diode divides its series resistance by the area, and with the area in um² (as the capacitance terms need) that resistance becomes about 6 pΩ. Its conductance, near 1.7e11 S, lands on the diagonal of the follower's source node, where the transistor conductances of about 1 µS fall below the rounding of that entry. A one-follower deck with an ideal 40 nA sink showed the same fault, and the same deck converged to OUTP = 0.548 V once the diode was connected through a 0 V source.

## Fix

This fix was replaced later, because it left numerical steps on the outputs. Note 22 gives the cause and the present form of the junctions.

Each diode hangs from its p-well node through a 0 V source (vwp, vwn), so the large conductance stays between the source's node and the diode's internal node. The area and perimeter stay in um, which gives 53 fF at 1.5 V reverse bias. The buffer bench prints the current through the source (well_current_pa, about 2 pA, set by the simulator's gmin) and flags anything above 1 nA.

With the fix the buffer bench (`signoff sim signoff/geode_lowpass.toml output_buffer`) gives a gain of 0.992, a shift of 0.453 V and 100.7 nA at tt, and no error line at ss_0c_1v62 or ff_70c_1v98.
