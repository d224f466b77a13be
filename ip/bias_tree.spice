* ============================================================================
* bias_tree.spice   Cascoded PTAT current tree, bandwidth select, power-down
* ============================================================================

.subckt bias_tree VDD VSS IREF IB1 IB2 IB3 IB4 IBUF PCAS PD BW1 BW0

* Junction areas and perimeters are those of the drawn diffusion: W times the
* 0.4 um end of a strip or the 0.36 um column of a finger, with a column that
* two fingers share split between them.

* ----------------------------------------------------------------------------
* Reference leg
* ----------------------------------------------------------------------------
* The reference leg alone is switched, so every output keeps its eight units
* (320 um2) at every setting and IREF sets the unit current.  Units on G:
* BW = 00 32, 01 16, 10 8, 11 4, so the outputs are IREF x 1/4, 1/2, 1, 2.

* always on, 4 units of W=2 L=20 at 25 nA/sq, 2.5 nA each at BW = 10
xmr_0    AR    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmr_1    AR    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmr_2    AR    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmr_3    AR    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8

* 4 units, in while BW0 is low
xmrh_0   RH    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrh_1   RH    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrh_2   RH    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrh_3   RH    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xswh     AR    BW0   RH    VDD  sky130_fd_pr__pfet_01v8 L=1   W=1    ad=0.18 as=0.36 pd=1.36 ps=2.72   ; 0.4 mV drop at 10 nA

* 12 units, in while BW1 is low
xmrq_0   RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrq_1   RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrq_2   RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrq_3   RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrq_4   RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrq_5   RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrq_6   RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrq_7   RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrq_8   RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrq_9   RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrq_10  RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrq_11  RQ    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xswq     AR    BW1   RQ    VDD  sky130_fd_pr__pfet_01v8 L=1   W=1    ad=0.18 as=0.36 pd=1.36 ps=2.72

* 12 units, in while BW1 and BW0 are both low
xmrb_0   RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrb_1   RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrb_2   RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrb_3   RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrb_4   RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrb_5   RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrb_6   RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrb_7   RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrb_8   RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrb_9   RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrb_10  RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmrb_11  RB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xswbq    RB2   BW1   RB    VDD  sky130_fd_pr__pfet_01v8 L=1   W=1    ad=0.18 as=0.36 pd=1.36 ps=2.72
xswbh    AR    BW0   RB2   VDD  sky130_fd_pr__pfet_01v8 L=1   W=1    ad=0.36 as=0.18 pd=2.72 ps=1.36

xcr      G     PCAS  AR    VDD  sky130_fd_pr__pfet_01v8 L=2   W=40   ad=16 as=16 pd=83.2 ps=83.2   ; cascode, 1 nA/sq, the outputs' density at BW = 00, so the units keep 0.14 V at every setting

* reference pin to the gate line, open in power-down
* The pin and the gate line are apart in power-down, so that the pin rests at
* VSS while every unit's gate is at VDD.
xpass_n  IREF  PDB   G     VSS  sky130_fd_pr__nfet_01v8 L=1   W=1    ad=0.36 as=0.36 pd=2.72 ps=2.72
xpass_p  IREF  PD    G     VDD  sky130_fd_pr__pfet_01v8 L=1   W=1    ad=0.36 as=0.36 pd=2.72 ps=2.72

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

* transconductor feed 1
xm1_0    A1    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm1_1    A1    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm1_2    A1    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm1_3    A1    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm1_4    A1    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm1_5    A1    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm1_6    A1    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm1_7    A1    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xc1      IB1   PCAS  A1    VDD  sky130_fd_pr__pfet_01v8 L=2   W=10   ad=4 as=4 pd=20.8 ps=20.8

* transconductor feed 2
xm2_0    A2    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm2_1    A2    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm2_2    A2    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm2_3    A2    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm2_4    A2    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm2_5    A2    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm2_6    A2    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm2_7    A2    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xc2      IB2   PCAS  A2    VDD  sky130_fd_pr__pfet_01v8 L=2   W=10   ad=4 as=4 pd=20.8 ps=20.8

* transconductor feed 3
xm3_0    A3    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm3_1    A3    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm3_2    A3    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm3_3    A3    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm3_4    A3    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm3_5    A3    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm3_6    A3    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm3_7    A3    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xc3      IB3   PCAS  A3    VDD  sky130_fd_pr__pfet_01v8 L=2   W=10   ad=4 as=4 pd=20.8 ps=20.8

* transconductor feed 4
xm4_0    A4    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm4_1    A4    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm4_2    A4    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm4_3    A4    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm4_4    A4    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm4_5    A4    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm4_6    A4    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xm4_7    A4    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xc4      IB4   PCAS  A4    VDD  sky130_fd_pr__pfet_01v8 L=2   W=10   ad=4 as=4 pd=20.8 ps=20.8

* buffer feed
xmb_0    AB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmb_1    AB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmb_2    AB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmb_3    AB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmb_4    AB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmb_5    AB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmb_6    AB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmb_7    AB    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xcb      IBUF  PCAS  AB    VDD  sky130_fd_pr__pfet_01v8 L=2   W=10   ad=4 as=4 pd=20.8 ps=20.8

* cascode bias feed, 10 nA from 4 units
* Left without a cascode so that the PCAS branch conducts while PCAS is still at VDD, which keeps
* the loop through the cascodes from resting at zero current.
xmf_0    NF    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmf_1    NF    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmf_2    NF    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8
xmf_3    NF    G     VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=2    ad=0.8 as=0.8 pd=4.8 ps=4.8

* PCAS generator
* 10 nA a unit at 20 nA/sq, VGS 0.43 V, 1:2 into the PCAS diode
xnd      NF    NF    VSS   VSS  sky130_fd_pr__nfet_01v8 L=8   W=4    ad=1.6 as=1.6 pd=8.8 ps=8.8
xns_0    PCAS  NF    VSS   VSS  sky130_fd_pr__nfet_01v8 L=8   W=4    ad=1.6 as=1.6 pd=8.8 ps=8.8
xns_1    PCAS  NF    VSS   VSS  sky130_fd_pr__nfet_01v8 L=8   W=4    ad=1.6 as=1.6 pd=8.8 ps=8.8
xpc      PCAS  PCAS  VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=1    ad=0.36 as=0.36 pd=2.72 ps=2.72   ; 400 nA/sq, VSG about 1.1 V

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* Every line that holds a mirror is driven to its off rail, so no node is left
* to decay through a diode and the current does not depend on when it is read.

* PD inverter
xinv_p   PDB   PD    VDD   VDD  sky130_fd_pr__pfet_01v8 L=1   W=0.42 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xinv_n   PDB   PD    VSS   VSS  sky130_fd_pr__nfet_01v8 L=1   W=0.42 ad=0.1512 as=0.1512 pd=1.56 ps=1.56

* pin clamp, so that a reference sink rests at VSS and draws nothing
xoff_ref IREF  PD    VSS   VSS  sky130_fd_pr__nfet_01v8 L=8   W=0.42 ad=0.168 as=0.168 pd=1.64 ps=1.64

* gate line and PCAS to VDD
xoff_g   G     PDB   VDD   VDD  sky130_fd_pr__pfet_01v8 L=8   W=0.42 ad=0.1512 as=0.0756 pd=1.56 ps=0.78
xoff_pcas PCAS PDB   VDD   VDD  sky130_fd_pr__pfet_01v8 L=8   W=0.42 ad=0.1512 as=0.0756 pd=1.56 ps=0.78

* outputs and the PCAS generator's line to VSS
xoff_1   IB1   PD    VSS   VSS  sky130_fd_pr__nfet_01v8 L=8   W=0.42 ad=0.168 as=0.168 pd=1.64 ps=1.64
xoff_2   IB2   PD    VSS   VSS  sky130_fd_pr__nfet_01v8 L=8   W=0.42 ad=0.168 as=0.168 pd=1.64 ps=1.64
xoff_3   IB3   PD    VSS   VSS  sky130_fd_pr__nfet_01v8 L=8   W=0.42 ad=0.168 as=0.168 pd=1.64 ps=1.64
xoff_4   IB4   PD    VSS   VSS  sky130_fd_pr__nfet_01v8 L=8   W=0.42 ad=0.168 as=0.168 pd=1.64 ps=1.64
xoff_b   IBUF  PD    VSS   VSS  sky130_fd_pr__nfet_01v8 L=8   W=0.42 ad=0.168 as=0.168 pd=1.64 ps=1.64
xoff_nf  NF    PD    VSS   VSS  sky130_fd_pr__nfet_01v8 L=8   W=0.42 ad=0.168 as=0.168 pd=1.64 ps=1.64

.ends bias_tree
