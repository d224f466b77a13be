* ============================================================================
* output_buffer.spice   Isolated-well source followers driving the outputs
* ============================================================================

.subckt output_buffer VDD VSS INP INN OUTP OUTN IB

* followers, body on source in their own p-well
* 40 nA at 40 nA/sq, VGS 0.46 V, 64 um2 for offset and flicker noise
xfp   VDD   INP   OUTP  OUTP  sky130_fd_pr__nfet_01v8 L=8 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfn   VDD   INN   OUTN  OUTN  sky130_fd_pr__nfet_01v8 L=8 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* p-well to deep n-well junctions
* The kit's diode divides its series resistance by the area in um2, which
* leaves a few picoohms.  The 0 V sources keep that conductance off the
* follower's source node, where it swamped the transistor terms and gave a
* false operating point.
vwp   OUTP  WELLP 0
vwn   OUTN  WELLN 0
* p-well of 12 um x 13 um around each follower and its tap
xwp   WELLP VDD   sky130_fd_pr__model__parasitic__diode_pw2dn area=156 perim=50
xwn   WELLN VDD   sky130_fd_pr__model__parasitic__diode_pw2dn area=156 perim=50

* sink mirror, 1:2 in units
* 20 nA a unit at 40 nA/sq, VGS 0.46 V
xd    IB    IB    VSS   VSS   sky130_fd_pr__nfet_01v8 L=8 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp0  OUTP  IB    VSS   VSS   sky130_fd_pr__nfet_01v8 L=8 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp1  OUTP  IB    VSS   VSS   sky130_fd_pr__nfet_01v8 L=8 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn0  OUTN  IB    VSS   VSS   sky130_fd_pr__nfet_01v8 L=8 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn1  OUTN  IB    VSS   VSS   sky130_fd_pr__nfet_01v8 L=8 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wiring
cwib  IB    VSS   2f

.ends output_buffer
