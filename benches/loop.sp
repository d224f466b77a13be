Geode-lowpass loop gains
* ============================================================================
* loop.sp   Phase margins of the integrator and biquad loops
* ============================================================================

.include ../ip/transconductor.spice
.include ../ip/cap_array.spice
.include ../ip/bias_tree.spice
.include ../ip/output_buffer.spice
.include ../ip/buffer_wells.spice

.param vcm  = 1.0
.param iref = 20n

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

* powered up at BW = 10
xbias VDD VSS IREF IB1 IB2 IB3 IB4 IBUF PCAS VSS VDD VSS bias_tree

* inputs at VCM, 10 kOhm per side
Vcm   CM    0     {vcm}
Rina  CM    INA   10k
Rinb  CM    INB   10k

* ----------------------------------------------------------------------------
* Rewired biquads
* ----------------------------------------------------------------------------
* Each side repeats the connections of the biquad cell.  A loop is broken at
* a negative input: 1 TH closes it at DC and 1 F carries the test signal or
* holds the input at AC ground.

* integrator loop, biquad loop held open
xgma1 VDD VSS INA   LOOPA1 XA    IB1 PCAS transconductor
xgma2 VDD VSS XA    LOOPA2 OUTFA IB2 PCAS transconductor
xcapa XA OUTFA VSS cap_array
La1   OUTFA LOOPA1 1T
Ca1   LOOPA1 VSS   1
La2   OUTFA LOOPA2 1T
Ca2   LOOPA2 TESTA 1
Vta   TESTA VSS    dc 0 ac 1

* biquad loop, integrator closed
xgmb1 VDD VSS INB   LOOPB1 XB    IB3 PCAS transconductor
xgmb2 VDD VSS XB    OUTFB  OUTFB IB4 PCAS transconductor
xcapb XB OUTFB VSS cap_array
Lb1   OUTFB LOOPB1 1T
Cb1   LOOPB1 TESTB 1
Vtb   TESTB VSS    dc 0 ac 1

* followers and rated load
xbuffer VDD VSS OUTFA OUTFB OUTP OUTN IBUF VSS output_buffer
xwells  VDD OUTP OUTN buffer_wells
Clp   OUTP  VSS   10p
Cln   OUTN  VSS   10p

.save v(outfa) v(outfb) v(loopa2) v(loopb1) v(xa) v(xb) v(pcas) v(iref) v(vdd) v(cm)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1

* bias check
op
let vcm_level = v(cm)
foreach node xa xb outfa outfb
  let level = v($node)
  if abs(level - vcm_level) gt 0.1
    echo "Error: $node at $&level V, more than 0.1 V from VCM ($&vcm_level V)"
  end
end
let headroom = v(vdd) - v(pcas)
if headroom lt 0.8 or headroom gt 1.4
  echo "Error: VDD - PCAS is $&headroom V, outside 0.8 V to 1.4 V"
end
let level = v(iref)
if level lt 0.1 or level gt v(vdd) - 0.6
  echo "Error: IREF pin at $&level V, outside 0.1 V to VDD - 0.6 V"
end

* one loop driven at a time
alter Vtb acmag=0
ac dec 20 0.1 100k
let integrator = -v(outfa)/v(loopa2)

alter Vta acmag=0
alter Vtb acmag=1
ac dec 20 0.1 100k
let integrator = ac1.integrator
let biquad = -v(outfb)/v(loopb1)

set wr_singlescale
set wr_vecnames
wrdata loop.txt integrator biquad
.endc

.end
