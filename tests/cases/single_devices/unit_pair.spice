* ============================================================================
* unit_pair.spice   Unit pair, input devices as single devices (test copy)
* ============================================================================

.subckt unit_pair VDD VSS INP INN OUT NB params: area=50

* input pair
* L=4 keeps gm/gds near 200, 10 nA at 3.2 nA/sq (area 50) is IC about 0.05
xin_p     DD    INP   CS    VSS  sky130_fd_pr__nfet_01v8 L=4   W={area/4} ad={0.0725*area} as={0.0725*area} pd={area/2+0.58} ps={area/2+0.58}
xin_n     OUT   INN   CS    VSS  sky130_fd_pr__nfet_01v8 L=4   W={area/4} ad={0.0725*area} as={0.0725*area} pd={area/2+0.58} ps={area/2+0.58}

* tail, 1:1 from NB
* 40 um2 at 200 nA/sq for about 1.2 % current matching
xtail     CS    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58  ps=4.58

* load, diode side
* six W=0.5 L=20 in series, 60 um2, gm/ID 6.9 at 10 nA, so gm_load/gm_in is 0.25
xload_d0  LD1   GL    VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xload_d1  LD2   GL    LD1   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xload_d2  LD3   GL    LD2   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xload_d3  LD4   GL    LD3   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xload_d4  LD5   GL    LD4   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xload_d5  DD    GL    LD5   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58

* load, output side
xload_o0  LO1   GL    VDD   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xload_o1  LO2   GL    LO1   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xload_o2  LO3   GL    LO2   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xload_o3  LO4   GL    LO3   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xload_o4  LO5   GL    LO4   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xload_o5  OUT   GL    LO5   VDD  sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58

* diode-node damping
* 0.8 pF from the diode-side drain to VDD slows that node below the load-gate node.  Without it
* the follower, which sinks only 5 nA, turns the loop into a relaxation oscillator while the
* pair is starved during power-up.  Drawn over the cell, so it costs no area of its own.
xcomp     DD    VDD   sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* level shift
* The follower lifts the diode-side drain about 0.57 V above the load gates, because a
* long pfet_01v8 at 10 nA needs up to 1.23 V of VSG and would leave the input no VDS.
xfollow   VDD   DD    GL    VSS  sky130_fd_pr__nfet_01v8 L=4   W=1   ad=0.29  as=0.29  pd=2.58  ps=2.58

* follower sink, 1:4 from NB
xsink_0   GL    NB    SK1   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xsink_1   SK1   NB    SK2   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xsink_2   SK2   NB    SK3   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xsink_3   SK3   NB    VSS   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58  ps=4.58

.ends unit_pair
