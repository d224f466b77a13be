# 11. Main OTA: diode-side cascode in triode at ff, 70 °C, 1.62 V

## Failure

The first main OTA reused the unit pair's level shift, one nfet_01v8 follower of W=1 L=4. The headroom bench at ff, 70 °C, 1.62 V (with a fixed 20 nA IB at the time) gave min_vds_v = 0.172 V, which passes, but the diode-side drain cascode had only 0.050 V of VDS at an input of 1.2 V. At ss, 0 °C, 1.62 V the same cascode had 0.154 V.

## Cause

The cascode source tracks the common source node plus about 0.17 V at ff, so it rises with the input. The diode-side drain is the load gate line plus the follower's VGS, and at ff, 70 °C that VGS is only 0.50 V while the load gate line sits near 0.5 V. At the top of the input range the two meet. A weak-inversion cascode with less than 4 UT of VDS stops screening its input device, which adds a systematic offset between the two sides.

## Fix

The main OTA's follower became two W=1 L=20 devices in series, which lifts the diode-side drain about 0.1 V more. The input devices are not affected because the cascodes hold their drains. The same bench now gives 0.125 V on the least cascode at ff, 70 °C, 1.62 V and 0.240 V at ss, 0 °C, 1.62 V (IB PTAT, note 10), with min_vds_v unchanged at 0.178 V and 0.150 V.
