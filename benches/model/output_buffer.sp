Geode-lowpass model characterisation, output buffer at $CORNER
* ============================================================================
* output_buffer.sp   Follower gain and noise of the output buffer
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/buffer_wells.spice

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

* bias tree, IBUF into the buffer, the other outputs into diode loads
xbias VDD VSS IREF IB1 IB2 IB3 IB4 IBUF PCAS VSS BW1 BW0 bias_tree
xl1   IB1   IB1   VSS   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xl2   IB2   IB2   VSS   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xl3   IB3   IB3   VSS   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
xl4   IB4   IB4   VSS   VSS  sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58  ps=4.58

* The bias line is held by a large capacitor, so that the noise run sees the
* followers and their sinks and not the tree.
Cibuf IBUF  VSS   10u

* differential drive around VCM, small signal on the positive side
Vcm   CM    0     {vcm}
Vd    VD    0     0
Ep    EP    CM    VD    0    0.5
En    INN   CM    VD    0    -0.5
Vip   INP   EP    dc 0 ac 1

* powered up, with its p-well junctions beside it
xbuf  VDD VSS INP INN OUTP OUTN IBUF VSS output_buffer
xwells VDD OUTP OUTN buffer_wells

* rated load
Clp   OUTP  VSS   10p
Cln   OUTN  VSS   10p

.save v(outp) v(outn) v(inp) v(inn) inoise_spectrum onoise_spectrum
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
let shift_p_v = v(inp) - v(outp)
let shift_n_v = v(inn) - v(outn)
print shift_p_v shift_n_v

* differential gain
dc vd -0.1 0.1 5m
wrdata transfer.txt v(outp) v(outn)

* one follower over the common-mode range
dc vcm $LEVEL_LOW $LEVEL_HIGH $LEVEL_STEP
wrdata follower.txt v(inp) v(outp)

* input-referred noise of one follower
noise v(outp) vip dec 20 0.1 1k
setplot previous
wrdata noise.txt inoise_spectrum
.endc

.end
