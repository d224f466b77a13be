Geode-lowpass input-referred noise
* ============================================================================
* noise.sp   Integrated noise referred to the 1 Hz gain
* ============================================================================

.include ../ip/geode_lowpass.spice
.include $ROOT/benches/filter_fixture.spice

.param iref = 20n

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

* supply
Vdd   VDD   0     {vdd}

* stimulus
Vsp   SP    CM    dc 0 ac 0.5
Vsn   SN    CM    dc 0 ac 0.5 180

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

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

* gain at 1 Hz
ac lin 1 1 1
let gain_1hz = mag(v(outp) - v(outn))

* output noise from 0.1 Hz to 1 kHz, referred to the input by the 1 Hz gain
noise v(outp,outn) Vsp dec 20 0.1 1k
let irn_uvrms = 1e6*noise2.onoise_total/ac1.gain_1hz
echo "irn_uvrms = $&irn_uvrms"

* curve for the datasheet
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt onoise_spectrum
.endc

.end
