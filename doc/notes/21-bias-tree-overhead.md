# 21. Bias tree: supply overhead above 160 nA

## Failure

The first bias tree fed the PCAS branch from an uncascoded leg of eight units (20 nA) into a 1:1 nfet_01v8 mirror. The bias tree bench at tt, 27 °C and 1.8 V read idd_tree_na = 161.3 nA against the 160 nA overhead budget.

## Cause

The feed leg has no cascode, so its units see about 1.35 V source to drain against 0.16 V in the cascoded legs, and drain-induced barrier lowering adds about 3 % to both the feed and the PCAS diode current. The budget had counted both branches at exactly 20 nA.

## Fix

The feed leg now has four units (10 nA) and the nfet_01v8 mirror is 1:2 in repeated units, so the PCAS diode still carries about 20 nA (21.0 nA at tt) while the branch costs 30 nA. The bench now reads 151.2 nA at tt, 137.1 nA at ss_0c_1v62 and 173.4 nA at ff_70c_1v98 (the PTAT reference is 22.9 nA at 70 °C). The feed leg stays uncascoded so that the PCAS branch conducts while PCAS is still at VDD.
