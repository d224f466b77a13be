Geode-lowpass power-up from a slow supply
* ============================================================================
* powerup.sp   Bias settling after a 10 ms and a 100 us supply ramp
* ============================================================================

.include ../ip/geode_lowpass.spice
.include $ROOT/benches/filter_fixture.spice

.param iref = 20n

* supply ramp: 0 V to base in 100 us, then base to VDD over slow
* The slow ramp rises from 0 V at tt and ss.  At ff_70c_1v98, the one corner
* at 1.98 V, ngspice still crawls below 0.4 V, so there it steps to 0.4 V in
* 100 us first.
.param base  = {vdd > 1.9 ? 0.4 : 0}
.param slow  = 10m

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

Vdd   VDD   0     pwl(0 0 100u {min(base, vdd)} {100u + slow} {vdd})

* stimulus
Vsp   SP    CM    0
Vsn   SN    CM    0

.save v(vdd) v(iref) v(cm)
.save v(xdut.xsidep.x) v(xdut.xsiden.x) v(xdut.outfp) v(xdut.outfn) v(xdut.pcas)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Gear integration, because trapezoidal steps ring on the femtofarad nodes
* inside the unit pairs and the run stalls.
.options method=gear

* 100 TOhm from every node to ground (10 fA at 1 V).  Without it the nodes of
* the unpowered filter are held by femtoamperes, and a slow ramp from 0 V
* crawls at steps of 1 ns to 4 ns.  It moves settle_mv by under 0.01 mV.
.options rshunt=1e14

.control
set num_threads=1

* slow ramp, ending at 10.1 ms, then the window from 25 ms to 30 ms
* uic, because the operating point at zero supply never converges.
tran 10u 30m 25m 10u uic
let vcm_level = mean(v(cm))
let settle_slow_mv = 0
foreach node xdut.xsidep.x xdut.xsiden.x xdut.outfp xdut.outfn
  let level = mean(v($node))
  if abs(level - vcm_level) gt 0.1
    echo "Error: slow ramp: $node averages $&level V, more than 0.1 V from VCM ($&vcm_level V)"
  end
  let deviation = 1e3 * vecmax(abs(v($node) - v(cm)))
  if deviation gt settle_slow_mv
    let settle_slow_mv = deviation
  end
end
let supply = mean(v(vdd))
let headroom = supply - mean(v(xdut.pcas))
if headroom lt 0.8 or headroom gt 1.4
  echo "Error: slow ramp: VDD - PCAS is $&headroom V, outside 0.8 V to 1.4 V"
end
let level = mean(v(iref))
if level lt 0.1 or level gt supply - 0.6
  echo "Error: slow ramp: IREF pin at $&level V, outside 0.1 V to VDD - 0.6 V"
end

* fast ramp of the supply and transient benches, ending at 100 us, then the
* window from 15 ms to 20 ms
set settle_slow = "$&settle_slow_mv"
alterparam base=10
alterparam slow=1u
reset
tran 10u 20m 15m 10u uic
let vcm_level = mean(v(cm))
let settle_fast_mv = 0
foreach node xdut.xsidep.x xdut.xsiden.x xdut.outfp xdut.outfn
  let level = mean(v($node))
  if abs(level - vcm_level) gt 0.1
    echo "Error: fast ramp: $node averages $&level V, more than 0.1 V from VCM ($&vcm_level V)"
  end
  let deviation = 1e3 * vecmax(abs(v($node) - v(cm)))
  if deviation gt settle_fast_mv
    let settle_fast_mv = deviation
  end
end
let supply = mean(v(vdd))
let headroom = supply - mean(v(xdut.pcas))
if headroom lt 0.8 or headroom gt 1.4
  echo "Error: fast ramp: VDD - PCAS is $&headroom V, outside 0.8 V to 1.4 V"
end
let level = mean(v(iref))
if level lt 0.1 or level gt supply - 0.6
  echo "Error: fast ramp: IREF pin at $&level V, outside 0.1 V to VDD - 0.6 V"
end

* worst deviation of X and OUTF from VCM over both windows
let settle_slow_mv = $settle_slow
let settle_mv = settle_slow_mv
if settle_fast_mv gt settle_mv
  let settle_mv = settle_fast_mv
end
echo "settle_slow_mv = $&settle_slow_mv"
echo "settle_fast_mv = $&settle_fast_mv"
echo "settle_mv = $&settle_mv"
.endc

.end
