* ============================================================================
* main_ota.spice   Main OTA, input pair and cascodes as single devices (test copy)
* ============================================================================

.subckt main_ota VDD VSS INP INN OUT NB PCAS

* input pair
* 200 um2 for offset, 10 nA at 0.8 nA/sq is IC about 0.01
xin_p     CP    INP   CS    VSS  sky130_fd_pr__nfet_01v8 L=4   W=50  ad=14.5  as=14.5  pd=100.58 ps=100.58
xin_n     CN    INN   CS    VSS  sky130_fd_pr__nfet_01v8 L=4   W=50  ad=14.5  as=14.5  pd=100.58 ps=100.58

* drain cascodes
* 1 nA/sq against 200 nA/sq in the bias diode, which holds the pair at about 0.15 V of VDS
xcas_p    DD    CB    CP    VSS  sky130_fd_pr__nfet_01v8 L=2   W=20  ad=5.8   as=5.8   pd=40.58  ps=40.58
xcas_n    OUT   CB    CN    VSS  sky130_fd_pr__nfet_01v8 L=2   W=20  ad=5.8   as=5.8   pd=40.58  ps=40.58

* cascode bias diode on the common source
xbias_0   CB    CB    BD1   VSS  sky130_fd_pr__nfet_01v8 L=20  W=1   ad=0.29  as=0.29  pd=2.58   ps=2.58
xbias_1   BD1   CB    CS    VSS  sky130_fd_pr__nfet_01v8 L=20  W=1   ad=0.29  as=0.29  pd=2.58   ps=2.58

* cascode bias feed, 1:4 from PCAS
xfeed_0   FD1   PCAS  VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=1   ad=0.29  as=0.29  pd=2.58   ps=2.58
xfeed_1   FD2   PCAS  FD1   VDD  sky130_fd_pr__pfet_01v8 L=20  W=1   ad=0.29  as=0.29  pd=2.58   ps=2.58
xfeed_2   FD3   PCAS  FD2   VDD  sky130_fd_pr__pfet_01v8 L=20  W=1   ad=0.29  as=0.29  pd=2.58   ps=2.58
xfeed_3   CB    PCAS  FD3   VDD  sky130_fd_pr__pfet_01v8 L=20  W=1   ad=0.29  as=0.29  pd=2.58   ps=2.58

* tail, 1:1 from NB
xtail     CS    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58   ps=4.58

* return of the cascode bias, 1:4 from NB
* The bias diode's 5 nA enters the common source, so it is sunk here to keep 20 nA in the pair.
xret_0    CS    NB    RT1   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58   ps=4.58
xret_1    RT1   NB    RT2   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58   ps=4.58
xret_2    RT2   NB    RT3   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58   ps=4.58
xret_3    RT3   NB    VSS   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58   ps=4.58

* load, diode side
* six W=0.5 L=20 in series, 60 um2, gm_load/gm_in 0.25
xload_d0  LD1   GL    VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58
xload_d1  LD2   GL    LD1   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58
xload_d2  LD3   GL    LD2   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58
xload_d3  LD4   GL    LD3   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58
xload_d4  LD5   GL    LD4   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58
xload_d5  DD    GL    LD5   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58

* load, output side
xload_o0  LO1   GL    VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58
xload_o1  LO2   GL    LO1   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58
xload_o2  LO3   GL    LO2   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58
xload_o3  LO4   GL    LO3   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58
xload_o4  LO5   GL    LO4   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58
xload_o5  OUT   GL    LO5   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58

* diode-node damping
* The same 0.8 pF as in the unit pair, because this follower loop also sinks only 5 nA.  The
* power-up relaxation was seen in the unit pairs and is not shown here without it.
xcomp     DD    VDD   sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* level shift
* Two long devices in series lift the diode side 0.1 V more than in the unit pair, which keeps
* the diode-side cascode out of triode at ff 70 C 1.62 V.
xfollow_0 VDD   DD    FL1   VSS  sky130_fd_pr__nfet_01v8 L=20  W=1   ad=0.29  as=0.29  pd=2.58   ps=2.58
xfollow_1 FL1   DD    GL    VSS  sky130_fd_pr__nfet_01v8 L=20  W=1   ad=0.29  as=0.29  pd=2.58   ps=2.58

* follower sink, 1:4 from NB
xsink_0   GL    NB    SK1   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58   ps=4.58
xsink_1   SK1   NB    SK2   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58   ps=4.58
xsink_2   SK2   NB    SK3   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58   ps=4.58
xsink_3   SK3   NB    VSS   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58   ps=4.58

.ends main_ota
