Geode-lowpass power-down current and wake-up
* ============================================================================
* powerdown.sp   Current with PD high and wake-up after PD falls
* ============================================================================

.include ../ip/geode_lowpass.spice
.include $ROOT/benches/filter_fixture.spice

.param iref = 20n

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

Vdd   VDD   0     {vdd}

* 0.2 V differential at DC, so that the settled output is far from the
* 0 V that both outputs rest at in power-down
Vsp   SP    CM    0.1
Vsn   SN    CM    -0.1

.save v(outp) v(outn) v(iref) v(vdd) v(cm) i(vdd)
.save v(xdut.xsidep.x) v(xdut.xsiden.x) v(xdut.outfp) v(xdut.outfn) v(xdut.pcas)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.options method=gear

* gmin down from 1 pS, whose share across some 850 junctions (about 0.8 nA)
* rivals the leakage read in power-down and does not subtract linearly
.options gmin=1e-15

.control
set num_threads=1

* PD high from 2 ms to 14 ms, read over its last 2 ms, then 50 ms awake
alterparam pd_set = 1
alterparam mode_at = 2m
alterparam mode_back = 14m
reset
tran 10u 64m 0 20u

* power-down
meas tran idd_pd avg i(vdd) from=12m to=14m
meas tran pin_high max v(iref) from=3m to=14m
meas tran pin_low min v(iref) from=3m to=14m
let outp_level = abs(v(outp))
let outn_level = abs(v(outn))
meas tran outp_pd max outp_level from=12m to=14m
meas tran outn_pd max outn_level from=12m to=14m
let pd_output_mv = 1e3 * outp_pd
if outn_pd gt outp_pd
  let pd_output_mv = 1e3 * outn_pd
end
if pin_high gt 0.05 or pin_low lt -0.05
  echo "Error: IREF pin at $&pin_low V to $&pin_high V in power-down, more than 50 mV from VSS"
end

* wake-up to 1 mV of the settled differential output
let output = v(outp) - v(outn)
meas tran settled avg output from=59m to=64m
let error = abs(output - settled)
meas tran woken when error=1m cross=last from=14m
let wakeup_ms = 1e3 * (woken - 14m)
if abs(settled - 0.2) gt 0.02
  echo "Error: settled output $&settled V, not the 0.2 V input"
end
let vcm_level = v(cm)[0]
foreach node xdut.xsidep.x xdut.xsiden.x xdut.outfp xdut.outfn
  meas tran level avg v($node) from=59m to=64m
  if abs(level - vcm_level) gt 0.2
    echo "Error: $node averages $&level V after wake-up, more than 0.2 V from VCM"
  end
end

echo "pd_output_mv = $&pd_output_mv"
echo "wakeup_ms = $&wakeup_ms"

* gmin's share, from a second run to the same point with gmin doubled
set idd_first = "$&idd_pd"
reset
option gmin=2e-15
tran 10u 14m 0 20u
meas tran idd_doubled avg i(vdd) from=12m to=14m
let idd_first = $idd_first
let gmin_share_na = -1e9 * (idd_doubled - idd_first)
let pd_current_na = -1e9 * idd_first - gmin_share_na

echo "pd_current_na = $&pd_current_na"
echo "gmin_share_na = $&gmin_share_na"
.endc

.end
