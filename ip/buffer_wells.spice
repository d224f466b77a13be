* ============================================================================
* buffer_wells.spice   Junctions of the output buffer's p-wells
* ============================================================================

.subckt buffer_wells VDD OUTP OUTN

* p-well to deep n-well, each p-well on its follower's source
* Magic extracts no such junction, so this cell stands beside the drawn
* buffer.  Area and perimeter are those of the drawn p-wells.
dwp   OUTP  VDD   pw2dn area=88.1484 pj=37.6
dwn   OUTN  VDD   pw2dn area=88.1484 pj=37.6

* The kit's combined card of sky130_fd_pr__model__parasitic__diode_pw2dn gives
* rs = 900e-12 against an area in um2 (as its cj and js need), which leaves
* about 6 pOhm in the matrix and puts numerical steps of tens of mV on the
* outputs.  This card repeats the combined card with rs = 900, the value in
* the kit's ngspice card of the same device, so 10 Ohm at 88 um2.
.model pw2dn d
+ level = 3                   tlevc = 1                 area  = 1e12
+ cj    = {sw_pw_dnw_cj*1e-12}                          mj    = 0.33982   pb    = 0.58758
+ cjsw  = {3.743e-010*1e-6*sw_func_pw_dnw_cj}           mjsw  = 0.23357   php   = 0.5348
+ cta   = 0.0016157           ctp   = 0.0008            tpb   = 0.0025003 tphp  = 0.001675
+ js    = 1.4693e-017         jsw   = 7.41e-018         n     = 1.0791
+ rs    = 900                 ik    = {2.08e-009/1e-12} ikr   = {0/1e-12}
+ bv    = {16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}         ibv   = 0.00106
+ trs   = 0                   eg    = 1.17              xti   = 3.0       tref  = 30
+ tcv   = 0                   gap1  = 0.000473          gap2  = 1110
+ ttt1  = 0                   ttt2  = 0                 tm1   = 0         tm2   = 0
+ lm    = 0                   lp    = 0                 wm    = 0         wp    = 0
+ xm    = 0                   xoi   = 10000             xom   = 10000     xp    = 0
+ xw    = 0

.ends buffer_wells
