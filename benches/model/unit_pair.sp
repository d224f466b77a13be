Geode-lowpass model characterisation, unit pair of area $AREA at $CORNER
* ============================================================================
* unit_pair.sp   Transfer, output conductance and noise of one unit pair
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

* bias tree, IB1 into the local bias diode of the transconductor
xbias VDD VSS IREF IB1 IB2 IB3 IB4 IBUF PCAS VSS BW1 BW0 bias_tree
xnb   IB1   IB1   VSS   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xl2   IB2   IB2   VSS   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xl3   IB3   IB3   VSS   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xl4   IB4   IB4   VSS   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xlb   IBUF  IBUF  VSS   VSS  sky130_fd_pr__nfet_01v8 L=8   W=4   ad=1.16  as=1.16  pd=8.58  ps=8.58

* The bias line is held by a large capacitor, so that the noise run sees the
* cell's own devices and not the tree or the bias diode.
Cnb   IB1   VSS   10u

* differential drive around VCM, output held at VCM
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
Ep    INP   CM    VD    0    0.5
En    INN   CM    VD    0    -0.5
Vout  OUT   CM    0

xdut  VDD VSS INP INN OUT IB1 unit_pair area=$AREA

* unity feedback as in the attenuator, for noise
* It has a VCM source of its own, so that it stays put while CM is swept.
Vfix  FIX   0     {vcm}
Vin   INF   FIX   dc 0 ac 1
xfb   VDD VSS INF OUTF OUTF IB1 unit_pair area=$AREA

* temperature of the run
Btemp TEMP  0     V = temper

.save i(vout) v(cm) v(vd) v(outf) v(temp) inoise_spectrum onoise_spectrum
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
let run_temp_c = v(temp)
let feedback_error_v = v(outf) - v(cm)
print run_temp_c feedback_error_v

* transfer, wide enough to saturate
dc vd -0.3 0.3 2.5m
wrdata transfer.txt i(vout)

* output conductance
dc vout -50m 50m 5m
wrdata output.txt i(vout)

* gm over the common-mode range, output at each level
dc vindex 1 $PATH_END 1
wrdata common_mode.txt v(cm) v(vd) i(vout)

* input-referred noise
noise v(outf) vin dec 20 0.1 1k
setplot previous
wrdata noise.txt inoise_spectrum
.endc

.end
