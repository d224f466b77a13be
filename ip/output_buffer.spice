* ============================================================================
* output_buffer.spice   Isolated-well source followers driving the outputs
* ============================================================================

.subckt output_buffer VDD VSS INP INN OUTP OUTN IB PD

* followers, body on source in their own p-well
* 40 nA at 40 nA/sq, VGS 0.46 V, 64 um2 for offset and flicker noise
xfp   DP    INP   OUTP  OUTP  sky130_fd_pr__nfet_01v8 L=8    W=8    ad=2.88  as=2.88  pd=16.72 ps=16.72
xfn   DN    INN   OUTN  OUTN  sky130_fd_pr__nfet_01v8 L=8    W=8    ad=2.88  as=2.88  pd=16.72 ps=16.72

* drain switches, on while PD is low
* 0.71 mV drop at 40 nA at tt, 0.50 pA off across 1.98 V at ff, 70 C
xpdp  DP    PD    VDD   VDD   sky130_fd_pr__pfet_01v8 L=1    W=1    ad=0.36  as=0.36  pd=2.72  ps=2.72
xpdn  DN    PD    VDD   VDD   sky130_fd_pr__pfet_01v8 L=1    W=1    ad=0.36  as=0.36  pd=2.72  ps=2.72

* output pull-downs, off while PD is low
* L = 8 keeps each output's leak to VSS at 0.43 pA at ff, 70 C.  In
* power-down only the open switch's leakage reaches the output, which
* rests at VSS.
xclp  OUTP  PD    VSS   VSS   sky130_fd_pr__nfet_01v8 L=8    W=0.42 ad=0.168 as=0.168 pd=1.64  ps=1.64
xcln  OUTN  PD    VSS   VSS   sky130_fd_pr__nfet_01v8 L=8    W=0.42 ad=0.168 as=0.168 pd=1.64  ps=1.64

* sink mirror, 1:2 in units
* 20 nA a unit at 40 nA/sq, VGS 0.46 V
xd    IB    IB    VSS   VSS   sky130_fd_pr__nfet_01v8 L=8    W=4    ad=1.6   as=1.6   pd=8.8   ps=8.8
xsp0  OUTP  IB    VSS   VSS   sky130_fd_pr__nfet_01v8 L=8    W=4    ad=1.6   as=1.6   pd=8.8   ps=8.8
xsp1  OUTP  IB    VSS   VSS   sky130_fd_pr__nfet_01v8 L=8    W=4    ad=1.6   as=1.6   pd=8.8   ps=8.8
xsn0  OUTN  IB    VSS   VSS   sky130_fd_pr__nfet_01v8 L=8    W=4    ad=1.6   as=1.6   pd=8.8   ps=8.8
xsn1  OUTN  IB    VSS   VSS   sky130_fd_pr__nfet_01v8 L=8    W=4    ad=1.6   as=1.6   pd=8.8   ps=8.8

.ends output_buffer
