* ============================================================================
* transconductor.spice   Reduced-gm transconductor, two attenuators and main pair
* ============================================================================

.subckt transconductor VDD VSS INP INN OUT IB PCAS

* local bias line
* same size as every tail, so each tail mirrors IB 1:1
xdiode    IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58  ps=4.58

* attenuation by nine
xatt1     VDD  VSS  INP   INN   A1P   A1N   IB  attenuator area=50
xatt2     VDD  VSS  A1P   A1N   A2P   A2N   IB  attenuator area=200

* main pair
xmain     VDD  VSS  A2P   A2N   OUT   IB  PCAS  main_ota

.ends transconductor
