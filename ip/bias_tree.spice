* ============================================================================
* bias_tree.spice   Cascoded PTAT current tree, bandwidth select, power-down
* ============================================================================

.subckt bias_tree VDD VSS IREF IB1 IB2 IB3 IB4 IBUF PCAS PD BW1 BW0

* ----------------------------------------------------------------------------
* Reference leg
* ----------------------------------------------------------------------------
* The reference leg alone is switched, so every output keeps its eight units
* (320 um2) at every setting and IREF sets the unit current.  Units on G:
* BW = 00 32, 01 16, 10 8, 11 4, so the outputs are IREF x 1/4, 1/2, 1, 2.

* always on, 4 units of W=2 L=20 at 25 nA/sq, 2.5 nA each at BW = 10
xmr_0    AR    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr_1    AR    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr_2    AR    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr_3    AR    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58

* 4 units, in while BW0 is low
xmrh_0   RH    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrh_1   RH    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrh_2   RH    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrh_3   RH    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xswh     AR    BW0   RH    VDD  sky130_fd_pr__pfet_01v8 L=1   W=1    ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 0.4 mV drop at 10 nA

* 12 units, in while BW1 is low
xmrq_0   RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrq_1   RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrq_2   RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrq_3   RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrq_4   RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrq_5   RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrq_6   RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrq_7   RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrq_8   RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrq_9   RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrq_10  RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrq_11  RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xswq     AR    BW1   RQ    VDD  sky130_fd_pr__pfet_01v8 L=1   W=1    ad=0.29 as=0.29 pd=2.58 ps=2.58

* 12 units, in while BW1 and BW0 are both low
xmrb_0   RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrb_1   RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrb_2   RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrb_3   RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrb_4   RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrb_5   RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrb_6   RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrb_7   RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrb_8   RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrb_9   RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrb_10  RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrb_11  RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xswbq    RB2   BW1   RB    VDD  sky130_fd_pr__pfet_01v8 L=1   W=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xswbh    AR    BW0   RB2   VDD  sky130_fd_pr__pfet_01v8 L=1   W=1    ad=0.29 as=0.29 pd=2.58 ps=2.58

xcr      G     PCAS  AR    VDD  sky130_fd_pr__pfet_01v8 L=2   W=40   ad=11.6 as=11.6 pd=80.58 ps=80.58   ; cascode, 1 nA/sq, the outputs' density at BW = 00, so the units keep 0.14 V at every setting

* reference pin to the gate line, open in power-down
* The pin and the gate line are apart in power-down, so that the pin rests at
* VSS while every unit's gate is at VDD.
xpass_n  IREF  PDB   G     VSS  sky130_fd_pr__nfet_01v8 L=1   W=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass_p  IREF  PD    G     VDD  sky130_fd_pr__pfet_01v8 L=1   W=1    ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

* transconductor feed 1
xm1_0    A1    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_1    A1    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_2    A1    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_3    A1    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_4    A1    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_5    A1    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_6    A1    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_7    A1    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1      IB1   PCAS  A1    VDD  sky130_fd_pr__pfet_01v8 L=2   W=10   ad=2.9 as=2.9 pd=20.58 ps=20.58

* transconductor feed 2
xm2_0    A2    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_1    A2    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_2    A2    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_3    A2    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_4    A2    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_5    A2    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_6    A2    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_7    A2    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2      IB2   PCAS  A2    VDD  sky130_fd_pr__pfet_01v8 L=2   W=10   ad=2.9 as=2.9 pd=20.58 ps=20.58

* transconductor feed 3
xm3_0    A3    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3_1    A3    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3_2    A3    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3_3    A3    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3_4    A3    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3_5    A3    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3_6    A3    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3_7    A3    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3      IB3   PCAS  A3    VDD  sky130_fd_pr__pfet_01v8 L=2   W=10   ad=2.9 as=2.9 pd=20.58 ps=20.58

* transconductor feed 4
xm4_0    A4    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4_1    A4    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4_2    A4    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4_3    A4    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4_4    A4    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4_5    A4    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4_6    A4    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4_7    A4    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4      IB4   PCAS  A4    VDD  sky130_fd_pr__pfet_01v8 L=2   W=10   ad=2.9 as=2.9 pd=20.58 ps=20.58

* buffer feed
xmb_0    AB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_1    AB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_2    AB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_3    AB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_4    AB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_5    AB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_6    AB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_7    AB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb      IBUF  PCAS  AB    VDD  sky130_fd_pr__pfet_01v8 L=2   W=10   ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode bias feed, 10 nA from 4 units
* Left without a cascode so that the PCAS branch conducts while PCAS is still at VDD, which keeps
* the loop through the cascodes from resting at zero current.
xmf_0    NF    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf_1    NF    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf_2    NF    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf_3    NF    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.58 as=0.58 pd=4.58 ps=4.58

* PCAS generator
* 10 nA a unit at 20 nA/sq, VGS 0.43 V, 1:2 into the PCAS diode
xnd      NF    NF    VSS   VSS  sky130_fd_pr__nfet_01v8 L=8   W=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
xns_0    PCAS  NF    VSS   VSS  sky130_fd_pr__nfet_01v8 L=8   W=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
xns_1    PCAS  NF    VSS   VSS  sky130_fd_pr__nfet_01v8 L=8   W=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc      PCAS  PCAS  VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=1    ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 400 nA/sq, VSG about 1.1 V

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* Every line that holds a mirror is driven to its off rail, so no node is left
* to decay through a diode and the current does not depend on when it is read.

* PD inverter
xinv_p   PDB   PD    VDD   VDD  sky130_fd_pr__pfet_01v8 L=1   W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_n   PDB   PD    VSS   VSS  sky130_fd_pr__nfet_01v8 L=1   W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pin clamp, so that a reference sink rests at VSS and draws nothing
xoff_ref IREF  PD    VSS   VSS  sky130_fd_pr__nfet_01v8 L=8   W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate line and PCAS to VDD
xoff_g   G     PDB   VDD   VDD  sky130_fd_pr__pfet_01v8 L=8   W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_pcas PCAS PDB   VDD   VDD  sky130_fd_pr__pfet_01v8 L=8   W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs and the PCAS generator's line to VSS
xoff_1   IB1   PD    VSS   VSS  sky130_fd_pr__nfet_01v8 L=8   W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_2   IB2   PD    VSS   VSS  sky130_fd_pr__nfet_01v8 L=8   W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_3   IB3   PD    VSS   VSS  sky130_fd_pr__nfet_01v8 L=8   W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_4   IB4   PD    VSS   VSS  sky130_fd_pr__nfet_01v8 L=8   W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_b   IBUF  PD    VSS   VSS  sky130_fd_pr__nfet_01v8 L=8   W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_nf  NF    PD    VSS   VSS  sky130_fd_pr__nfet_01v8 L=8   W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias_tree
