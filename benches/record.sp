Geode-lowpass output steps on an ECG-like record
* ============================================================================
* record.sp   Output steps on a piecewise-linear record
* ============================================================================

.include ../ip/geode_lowpass.spice
.include $ROOT/benches/filter_fixture.spice
.include $ROOT/benches/records/ecg.spice

.param iref = 20n

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

* supply
Vdd   VDD   0     {vdd}

* record split across the two sides, 10 kOhm per side
Esp   SP    CM    RECORD 0  0.5
Esn   SN    CM    RECORD 0 -0.5

.save v(outp) v(outn) v(sp) v(sn) v(iref) v(vdd) v(cm)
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

* whole record on a fixed 10 us grid
tran 10u 120m 0 10u
linearize v(sp) v(sn) v(outp) v(outn)
let input = v(sp) - v(sn)
let output = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata record.txt input output
.endc

.end
