* ============================================================================
* bias_tree.spice   Cascoded PTAT current tree and cascode bias
* ============================================================================

.subckt bias_tree VDD VSS IREF IB1 IB2 IB3 IB4 IBUF PCAS

* reference leg
* 8 units of W=2 L=20, 2.5 nA each at 25 nA/sq, VSG 0.92 V, 320 um2 a leg for under 1 % sigma
* The tree's ratio is a fixed design choice, made in this leg only so that the outputs stay
* identical, and there is no trim on the chip.  Were the cutoff to be re-centred in a later
* revision, a series string of k units added across this leg lowers every output (k = 8, 4,
* 3, 2, 1 gives -2.2, -4.1, -5.1, -6.9, -11.1 %), and a unit replaced by a string of k raises
* them (k = 2, 4, 8 gives +5.3, +9.0, +11.3 %, removed +14.2 %).
xmr_0    AR    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr_1    AR    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr_2    AR    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr_3    AR    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr_4    AR    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr_5    AR    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr_6    AR    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr_7    AR    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xcr      IREF  PCAS  AR   VDD  sky130_fd_pr__pfet_01v8 L=2   W=10  ad=2.9 as=2.9 pd=20.58 ps=20.58   ; cascode, 4 nA/sq, leaves the units 0.16 V

* transconductor feed 1
xm1_0    A1    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_1    A1    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_2    A1    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_3    A1    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_4    A1    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_5    A1    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_6    A1    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_7    A1    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1      IB1   PCAS  A1   VDD  sky130_fd_pr__pfet_01v8 L=2   W=10  ad=2.9 as=2.9 pd=20.58 ps=20.58

* transconductor feed 2
xm2_0    A2    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_1    A2    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_2    A2    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_3    A2    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_4    A2    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_5    A2    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_6    A2    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_7    A2    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2      IB2   PCAS  A2   VDD  sky130_fd_pr__pfet_01v8 L=2   W=10  ad=2.9 as=2.9 pd=20.58 ps=20.58

* transconductor feed 3
xm3_0    A3    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3_1    A3    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3_2    A3    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3_3    A3    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3_4    A3    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3_5    A3    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3_6    A3    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3_7    A3    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3      IB3   PCAS  A3   VDD  sky130_fd_pr__pfet_01v8 L=2   W=10  ad=2.9 as=2.9 pd=20.58 ps=20.58

* transconductor feed 4
xm4_0    A4    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4_1    A4    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4_2    A4    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4_3    A4    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4_4    A4    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4_5    A4    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4_6    A4    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4_7    A4    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4      IB4   PCAS  A4   VDD  sky130_fd_pr__pfet_01v8 L=2   W=10  ad=2.9 as=2.9 pd=20.58 ps=20.58

* buffer feed
xmb_0    AB    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_1    AB    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_2    AB    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_3    AB    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_4    AB    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_5    AB    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_6    AB    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_7    AB    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb      IBUF  PCAS  AB   VDD  sky130_fd_pr__pfet_01v8 L=2   W=10  ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode bias feed, 10 nA from 4 units
* Left without a cascode so that the PCAS branch conducts while PCAS is still at VDD, which keeps
* the loop through the cascodes from resting at zero current.
xmf_0    NF    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf_1    NF    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf_2    NF    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf_3    NF    IREF  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58

* PCAS generator
* 10 nA a unit at 20 nA/sq, VGS 0.43 V, 1:2 into the PCAS diode
xnd      NF    NF    VSS  VSS  sky130_fd_pr__nfet_01v8 L=8   W=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
xns_0    PCAS  NF    VSS  VSS  sky130_fd_pr__nfet_01v8 L=8   W=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
xns_1    PCAS  NF    VSS  VSS  sky130_fd_pr__nfet_01v8 L=8   W=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc      PCAS  PCAS  VDD  VDD  sky130_fd_pr__pfet_01v8 L=20  W=1   ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 400 nA/sq, VSG about 1.1 V

* estimated wiring
cwar   AR   VSS 2f
cwa1   A1   VSS 2f
cwa2   A2   VSS 2f
cwa3   A3   VSS 2f
cwa4   A4   VSS 2f
cwab   AB   VSS 2f
cwnf   NF   VSS 2f
cwpcas PCAS VSS 5f
cwiref IREF VSS 5f

.ends bias_tree
