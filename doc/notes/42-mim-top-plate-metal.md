# 42. Damping capacitors: false capacitance of the met4 plates

## 42.1 Failure

Each of the nine damping capacitors (cap_mim_m3_1, 20 um by 20 um, top plate on the diode-side drain DD, bottom plate on VDD) was drawn with a met4 plate over its whole capm and a 10 by 10 array of via3. Magic extracted 39.9 fF to 40.4 fF from every DD node to VDD, 361 fF of the 1,907 fF of wiring capacitance, and the Gm corner of the extracted core fell to 17.1 kHz at tt.

## 42.2 Cause

Magic keeps capm on a plane of its own and does not treat it as a shield between met4 and met3. The met4 plate therefore extracts as a met4 to met3 overlap onto the bottom plate, although in silicon the capm, on the same net as the met4, lies between them. The capacitance is false, and it only loads the simulated DD nodes.

## 42.3 Fix

The top plate needs no more than a contact. It is reached through a single column of three via3 at the capm's edge nearest the DD island, under the end of the 0.6 um met4 strap that comes up from the island, and no other met4 is drawn over the capm. The kit's rules that bind here are the met4 width of 0.3 um (m4.1), the met4 enclosure of via3 of 0.065 um (m4.3) and the capm enclosure of via3 of 0.14 um (capm.4). A first version kept all ten via3 columns under 0.4 um met4 straps joined by one cross strap. On a scratch copy, `signoff extract signoff/transconductor.toml transconductor` still gave 32.9 fF from DD to VDD with it, because Magic adds a fringe term along every strap edge over the bottom plate, so it was dropped.

## 42.4 Result

The figures below come from `signoff extract signoff/transconductor.toml transconductor` and `signoff run signoff/transconductor.toml -j 2` (DRC clean in KLayout and Magic, LVS match, SIGNOFF PASS).

| figure | full met4 plates | one strap |
|---|---|---|
| DD to VDD, each node (fF) | 39.9 to 40.4 | 4.7 to 5.2 |
| `transconductor.wiring_fF` | 1,907 | 1,568 |
| tc_gm_f3db_hz at tt, extracted | 17,112 | 17,628 |

What remains from DD to VDD is the DD wiring on met1 and met2 under the bottom plate.
