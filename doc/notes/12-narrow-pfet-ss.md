# 12. Load stacks: minimum-width pfet_01v8 fails at ss

## Failure

The load stacks were first sized from an operating-point deck that fed 10 nA into diode-connected stacks of pfet_01v8 at L = 20 um, with W of 0.42 um, 0.5 um and 1 um, on the kit's combined library at tt, ss and ff. At ss, 0 °C the run stopped before the operating point. BSIM4 parameter checking reported Pclm = -0.00102 for the W = 0.42 um bin (pshort_model.41) and ended the simulation, which also lost every other device in the deck.

## Cause

The kit's ss parameters drive that bin's Pclm negative, which ngspice treats as fatal. The W = 0.5 um and W = 1 um bins check cleanly at all three corners.

## Fix

The loads use W = 0.5 um, six in series at L = 20 um (60 um² a load). The same deck without the W = 0.42 um stack gives VSG of 1.19 V, 1.23 V and 1.12 V at 10 nA (tt, ss, ff) and gm/ID of 6.9, 6.9 and 6.6, so gm_load/gm_in stays at about 0.25. No device in the design uses W = 0.42 um.
