Geode-lowpass supply current
* ============================================================================
* supply.sp   Mean supply current after a supply ramp
* ============================================================================

.include ../ip/geode_lowpass.spice
.include $ROOT/benches/filter_fixture.spice

.param iref = 20n

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

* supply ramp
Vdd   VDD   0     pwl(0 0 100u {vdd})

* stimulus
Vsp   SP    CM    0
Vsn   SN    CM    0

.save i(vdd) v(vdd) v(iref) v(cm)
.save v(xdut.xsidep.x) v(xdut.xsiden.x) v(xdut.outfp) v(xdut.outfn) v(xdut.pcas)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Gear integration, because trapezoidal steps ring on the femtofarad nodes
* inside the unit pairs and the run stalls.
.options method=gear

.control
set num_threads=1

* power-up from every node at 0 V, then the mean over the last 10 ms
* uic, because the operating point at zero supply never converges.
tran 10u 50m 40m 100u uic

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

* supply current
meas tran idd avg i(vdd) from=40m to=50m
let idd_ua = -1e6*idd
echo "idd_ua = $&idd_ua"
.endc

.end
