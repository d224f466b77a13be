Geode-lowpass response at one tenth of the reference
* ============================================================================
* ac_tenth.sp   Cutoff of the whole filter at IREF/10
* ============================================================================

.include ../ip/geode_lowpass.spice
.include $ROOT/benches/filter_fixture.spice

.param iref = 2n

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

* supply
Vdd   VDD   0     {vdd}

* stimulus
Vsp   SP    CM    dc 0 ac 0.5
Vsn   SN    CM    dc 0 ac 0.5 180

.save v(outp) v(outn) v(iref) v(vdd) v(cm)
.save v(xdut.xsidep.x) v(xdut.xsiden.x) v(xdut.outfp) v(xdut.outfn) v(xdut.pcas)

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

* response, referred to 0.1 Hz because the cutoff is ten times lower
ac dec 40 0.01 1k
let response = db(v(outp) - v(outn))
meas ac gain_low find response at=0.1
let level = gain_low - 3
meas ac cutoff_hz when response=$&level fall=1

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata response.txt response
.endc

.end
