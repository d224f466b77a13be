Geode-lowpass settling after a change of bandwidth setting
* ============================================================================
* bandwidth_step.sp   BW = 10 to 00 and back, settling to 1 mV
* ============================================================================

.include ../ip/geode_lowpass.spice
.include $ROOT/benches/filter_fixture.spice

.param iref = 20n

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

Vdd   VDD   0     {vdd}

* 0.2 V differential at DC, so that a disturbance of either side shows
Vsp   SP    CM    0.1
Vsn   SN    CM    -0.1

.save v(outp) v(outn) v(iref) v(vdd) v(cm)
.save v(xdut.xsidep.x) v(xdut.xsiden.x) v(xdut.outfp) v(xdut.outfn) v(xdut.pcas)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.options method=gear

.control
set num_threads=1

* BW = 00 from 5 ms to 135 ms, then 10 again up to 265 ms
alterparam bw1_set = 0
alterparam mode_at = 5m
alterparam mode_back = 135m
reset
tran 20u 265m 0 50u

* The sides are equal, so a disturbance of the bias is common to both and
* cancels in the difference.  Each output is watched as well as the difference.
let output = v(outp) - v(outn)
meas tran start avg output from=0 to=5m
meas tran settled_low avg output from=125m to=135m
meas tran settled_back avg output from=255m to=265m
meas tran outp_low avg v(outp) from=125m to=135m
meas tran outp_back avg v(outp) from=255m to=265m
meas tran outn_low avg v(outn) from=125m to=135m
meas tran outn_back avg v(outn) from=255m to=265m
let difference_low = abs(output - settled_low)
let positive_low = abs(v(outp) - outp_low)
let negative_low = abs(v(outn) - outn_low)
let sides_low = (positive_low + negative_low + abs(positive_low - negative_low)) / 2
let error_low = (sides_low + difference_low + abs(sides_low - difference_low)) / 2
let difference_back = abs(output - settled_back)
let positive_back = abs(v(outp) - outp_back)
let negative_back = abs(v(outn) - outn_back)
let sides_back = (positive_back + negative_back + abs(positive_back - negative_back)) / 2
let error_back = (sides_back + difference_back + abs(sides_back - difference_back)) / 2

* last time each error leaves 1 mV, or no crossing where it never does
meas tran peak_low max error_low from=5m to=125m
meas tran peak_back max error_back from=135m to=255m
let settle_down_ms = 0
if peak_low gt 1m
  meas tran left_low when error_low=1m cross=last from=5m to=125m
  let settle_down_ms = 1e3 * (left_low - 5m)
end
let settle_up_ms = 0
if peak_back gt 1m
  meas tran left_back when error_back=1m cross=last from=135m to=255m
  let settle_up_ms = 1e3 * (left_back - 135m)
end
let step_peak_mv = 1e3 * peak_low
if peak_back gt peak_low
  let step_peak_mv = 1e3 * peak_back
end

* bias check at the end
if abs(settled_back - start) gt 1m
  echo "Error: the output at BW = 10 moved from $&start V to $&settled_back V across the change"
end
if abs(settled_back - 0.2) gt 0.02
  echo "Error: settled output $&settled_back V, not the 0.2 V input"
end

echo "step_peak_mv = $&step_peak_mv"
echo "settle_down_ms = $&settle_down_ms"
echo "settle_up_ms = $&settle_up_ms"
.endc

.end
