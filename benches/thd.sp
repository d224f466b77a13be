Geode-lowpass distortion at full scale
* ============================================================================
* thd.sp   Differential output at 25 Hz, 0.4 V peak by default
* ============================================================================

.include ../ip/geode_lowpass.spice
.include $ROOT/benches/filter_fixture.spice

.param iref = 20n
.param tone = 25
.param amplitude = 0.4

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

* supply
Vdd   VDD   0     {vdd}

* peak differential amplitude, 10 kOhm per side
Vsp   SP    CM    sin(0 { amplitude/2} {tone})
Vsn   SN    CM    sin(0 {-amplitude/2} {tone})

.save v(outp) v(outn) v(iref) v(vdd) v(cm)
.save v(xdut.xsidep.x) v(xdut.xsiden.x) v(xdut.outfp) v(xdut.outfn) v(xdut.pcas)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Gear integration, because trapezoidal steps ring on the femtofarad nodes
* inside the unit pairs and the run stalls.
.options method=gear

.control
set num_threads=1

* bias check
op
let vcm_level = v(cm)
foreach node xdut.xsidep.x xdut.xsiden.x xdut.outfp xdut.outfn
  let level = v($node)
  if abs(level - vcm_level) gt 0.1
    echo "Error: $node at $&level V, more than 0.1 V from VCM ($&vcm_level V)"
  end
end
let headroom = v(vdd) - v(xdut.pcas)
if headroom lt 0.8 or headroom gt 1.4
  echo "Error: VDD - PCAS is $&headroom V, outside 0.8 V to 1.4 V"
end
let level = v(iref)
if level lt 0.1 or level gt v(vdd) - 0.6
  echo "Error: IREF pin at $&level V, outside 0.1 V to VDD - 0.6 V"
end

* two periods after one period of settling, on a fixed 20 us grid
tran 20u 120m 40m 20u
linearize v(outp) v(outn)
let output = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd.txt output
.endc

.end
