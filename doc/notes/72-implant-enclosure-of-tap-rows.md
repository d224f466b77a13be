# 72. Implant enclosure at the ends of the tap rows

## 72.1 Failure

A run of the kit's rules nsd.5a and psd.5a (nsdm and psdm enclose the diffusion and tap under them by 0.125 um) found an enclosure of 0 at the ends of tap rows: 2 psd.5a in the bias tree, 2 psd.5a in the output buffer, 2 nsd.5a and 22 psd.5a in the transconductor, and 8 nsd.5a and 92 psd.5a in the macro, every one of them in those leaves' rows. `signoff run` passed on all of them: the KLayout decks of the kit on this machine hold no nsd.5a or psd.5a rule, and Magic's full rules reported none.

## 72.2 Cause

The shared `tap_row` primitive of `layout/drawing.py` drew the tap and its implant from the same x0 to the same x1, so that the rows of abutted cells would join. At each end of a row that meets no neighbour, the tap's end lay on the implant's edge.

## 72.3 Fix

The tap stops `TAP_END` = 0.135 um short of each end of its implant, and its licon array moves in with it. The implant, li1 and met1 still run from x0 to x1, so abutted rows still join, and the taps of two abutted rows keep 0.27 um apart (difftap.3). No outline moved; the macro's LEF is unchanged.

## 72.4 Check

`layout/implants.py` runs the two rules by KLayout on one cell, and `make implants`, part of `make test`, runs it on the transconductor, the output buffer, the bias tree and the macro. It finds 0 violations on each, and the counts of section 72.1 on the rows drawn flush. `tests/test_implants.py` holds its known answers and the planted patch `tests/cases/implant_tap_flush.patch`, which draws the rows flush again.
