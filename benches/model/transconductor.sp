Geode-lowpass model characterisation, extracted transconductor at $CORNER
* ============================================================================
* transconductor.sp   Gm, surface, attenuation, capacitances and noise of the core
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param vcm  = $VCM
.param iref = $IREF
.param bw1  = $BW1
.param bw0  = $BW0

* ----------------------------------------------------------------------------
* Fixture
* ----------------------------------------------------------------------------

* supply
Vdd   VDD   0     {vdd}
Vss   VSS   0     0

* PTAT reference sunk from the IREF pin
Bref  IREF  VSS   I = {iref}*(temper + 273.15)/300.15
Rref  IREF  VSS   1T
Cref  IREF  VSS   1p

* bandwidth setting, powered up
Vbw1  BW1   VSS   {bw1*vdd}
Vbw0  BW0   VSS   {bw0*vdd}

* bias tree, every output read by a series source
xbias VDD VSS IREF TB1 TB2 TB3 TB4 TBUF PCAS VSS BW1 BW0 bias_tree
Vib1  TB1   IB1   0
Vib2  TB2   IB2   0
Vib3  TB3   IB3   0
Vib4  TB4   IB4   0
Vibuf TBUF  IBUF  0
xl3   IB3   IB3   VSS   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xl4   IB4   IB4   VSS   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xlb   IBUF  IBUF  VSS   VSS  sky130_fd_pr__nfet_01v8 L=8   W=4   ad=1.16  as=1.16  pd=8.58  ps=8.58

* The bias lines are held by large capacitors, so that the noise run sees the
* core's own devices and not the tree.
Cib2  IB2   VSS   10u
Cpcas PCAS  VSS   10u

* differential drive around VCM, output held at VCM
* The series sources carry the small signal of the capacitance run.
Vcm   CM0   0     {vcm}
Vd    VD0   0     0

* level sweep, index 0 at rest
* One DC sweep of the index walks every common-mode level, its differential
* offsets rising at one level and falling at the next.  A nested sweep would
* start each level again from gmin stepping, several times as slow.
Vindex INDEX 0     0
Bcm   CM    CM0   V = pwl(v(index),
+ $CM_PATH)
Bvd   VD    VD0   V = pwl(v(index),
+ $VD_PATH)

* inputs about CM
Ep    EP    CM    VD    0    0.5
En    EN    CM    VD    0    -0.5
Vip   INP   EP    dc 0 ac 1
Vin   INN   EN    dc 0
Vout  OUT   CM    dc 0 ac 0

xdut  VDD VSS INP INN OUT IB1 PCAS transconductor

* unity feedback as in the filter, for noise
* It has a VCM source of its own, so that it stays put while CM is swept.
Vfix  FIX   0     {vcm}
Vnin  INF   FIX   dc 0 ac 1
xfb   VDD VSS INF OUTF OUTF IB2 PCAS transconductor

.save i(vout) i(vip) v(cm) v(vd) v(outf)
.save v(xdut.a1p) v(xdut.a1n) v(xdut.a2p) v(xdut.a2n)
.save i(vib1) i(vib2) i(vib3) i(vib4) i(vibuf) inoise_spectrum onoise_spectrum
.save inoise_total onoise_total

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bias point
op
let ib1_a = i(vib1)
let ib2_a = i(vib2)
let ib3_a = i(vib3)
let ib4_a = i(vib4)
let ibuf_a = i(vibuf)
let feedback_error_v = v(outf) - v(cm)
print ib1_a ib2_a ib3_a ib4_a ibuf_a feedback_error_v

* transfer and attenuator outputs
dc vd -0.9 0.9 5m
wrdata transfer.txt i(vout) v(xdut.a1p) v(xdut.a1n) v(xdut.a2p) v(xdut.a2n)

* output conductance
dc vout -50m 50m 5m
wrdata output.txt i(vout)

* Gm and current over the common-mode range, output at each level
dc vindex 1 $PATH_END 1
wrdata common_mode.txt v(cm) v(vd) i(vout)

* input capacitance and the phase of Gm, INN and OUT held
ac lin 1 100 100
let cin_f = imag(-i(vip))/(2*pi*100)
let core_delay_s = -ph(i(vout))/(2*pi*100)
print cin_f core_delay_s

* output capacitance, inputs held
alter vip acmag=0
alter vout acmag=1
ac lin 1 100 100
let cout_f = imag(-i(vout))/(2*pi*100)
print cout_f

* input-referred noise
noise v(outf) vnin dec 20 0.1 1k
setplot previous
wrdata noise.txt inoise_spectrum
.endc

.end
