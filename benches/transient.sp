Geode-lowpass two-tone transient
* ============================================================================
* transient.sp   Two tones from power-up against an ideal response
* ============================================================================

.include ../ip/geode_lowpass.spice
.include $ROOT/benches/filter_fixture.spice

.param iref = 20n
.param passed  = 10
.param stopped = 1k

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

* supply ramp
Vdd   VDD   0     pwl(0 0 100u {vdd})

* two tones of 0.1 V peak differential, 10 kOhm per side
Vsp   SP    SP1   sin(0  0.05 {passed})
Vsp1  SP1   CM    sin(0  0.05 {stopped})
Vsn   SN    SN1   sin(0 -0.05 {passed})
Vsn1  SN1   CM    sin(0 -0.05 {stopped})

* ----------------------------------------------------------------------------
* Ideal 100 Hz Butterworth
* ----------------------------------------------------------------------------
* A series RLC ladder with Q = 0.707 driven by the same differential tones.

.param f_ideal = 100
.param c_ideal = 1u
.param l_ideal = {1/((2*3.14159265358979*f_ideal)**2*c_ideal)}
.param r_ideal = {sqrt(2*l_ideal/c_ideal)}

Eideal IDEAL_IN 0     SP SN 1
Rideal IDEAL_IN IDEAL_R {r_ideal}
Lideal IDEAL_R  IDEAL   {l_ideal}
Cideal IDEAL    0       {c_ideal}

.save v(outp) v(outn) v(vdd) v(iref) v(ideal) v(cm)
.save v(xdut.xsidep.x) v(xdut.xsiden.x) v(xdut.outfp) v(xdut.outfn) v(xdut.pcas)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Gear integration, because trapezoidal steps ring on the femtofarad nodes
* inside the unit pairs and the run stalls.
.options method=gear

.control
set num_threads=1

* power-up from every node at 0 V, then one period of the 10 Hz tone on a
* fixed 20 us grid
* uic, because the operating point at zero supply never converges.
tran 20u 150m 50m 20u uic

* settled bias check
let supply = mean(v(vdd))
let vcm_level = mean(v(cm))
foreach node xdut.xsidep.x xdut.xsiden.x xdut.outfp xdut.outfn
  let level = mean(v($node))
  if abs(level - vcm_level) gt 0.1
    echo "Error: $node averages $&level V, more than 0.1 V from VCM ($&vcm_level V)"
  end
end
let headroom = supply - mean(v(xdut.pcas))
if headroom lt 0.8 or headroom gt 1.4
  echo "Error: VDD - PCAS is $&headroom V, outside 0.8 V to 1.4 V"
end
let level = mean(v(iref))
if level lt 0.1 or level gt supply - 0.6
  echo "Error: IREF pin at $&level V, outside 0.1 V to VDD - 0.6 V"
end

* waveforms for the tone and tracking figures
linearize v(outp) v(outn) v(ideal)
let output = v(outp) - v(outn)
let ideal = v(ideal)
set wr_singlescale
set wr_vecnames
wrdata transient.txt output ideal
.endc

.end
