Geode-lowpass output offset
* ============================================================================
* offset.sp   Differential output offset of one mismatch sample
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
Vsp   SP    CM    0
Vsn   SN    CM    0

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

* offset
let offset_mv = 1000*(v(outp) - v(outn))
echo "offset_mv = $&offset_mv"
.endc

.end
