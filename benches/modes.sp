Geode-lowpass response, noise and current of each bandwidth setting
* ============================================================================
* modes.sp   Cutoff, noise and current at BW = 00, 01, 10 and 11
* ============================================================================

.include ../ip/geode_lowpass.spice
.include $ROOT/benches/filter_fixture.spice

.param iref = 20n

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

Vdd   VDD   0     {vdd}

* differential source
Vsp   SP    CM    dc 0 ac 0.5
Vsn   SN    CM    dc 0 ac 0.5 180

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1

* BW1 and BW0 of each setting
let bw1_levels = vector(4)
let bw0_levels = vector(4)
compose bw1_levels values 0 0 1 1
compose bw0_levels values 0 1 0 1
let index = 0

foreach setting 00 01 10 11
  let bw1_level = bw1_levels[index]
  let bw0_level = bw0_levels[index]
  alterparam bw1 = $&bw1_level
  alterparam bw0 = $&bw0_level
  reset

  * bias check and supply current
  op
  let vcm_level = v(cm)
  foreach node xdut.xsidep.x xdut.xsiden.x xdut.outfp xdut.outfn
    let level = v($node)
    if abs(level - vcm_level) gt 0.1
      echo "Error: BW $setting: $node at $&level V, more than 0.1 V from VCM ($&vcm_level V)"
    end
  end
  let headroom = v(vdd) - v(xdut.pcas)
  if headroom lt 0.8 or headroom gt 1.4
    echo "Error: BW $setting: VDD - PCAS is $&headroom V, outside 0.8 V to 1.4 V"
  end
  let level = v(iref)
  if level lt 0.1 or level gt v(vdd) - 0.6
    echo "Error: BW $setting: IREF pin at $&level V, outside 0.1 V to VDD - 0.6 V"
  end
  let idd_ua = -1e6 * i(vdd)
  echo "idd_bw{$setting}_ua = $&idd_ua"

  * response
  ac dec 40 0.1 10k
  let response = db(v(outp) - v(outn))
  meas ac gain_1hz_db find response at=1
  let level = gain_1hz_db - 3
  meas ac cutoff_hz when response=$&level fall=1
  echo "gain_bw{$setting}_db = $&gain_1hz_db"
  echo "cutoff_bw{$setting}_hz = $&cutoff_hz"

  * input-referred noise, 0.1 Hz to 1 kHz over the 1 Hz gain
  let gain_1hz = 10^(gain_1hz_db / 20)
  set gain = "$&gain_1hz"
  noise v(outp,outn) Vsp dec 20 0.1 1k
  let irn_uvrms = 1e6 * onoise_total / $gain
  echo "irn_bw{$setting}_uvrms = $&irn_uvrms"
  let index = index + 1
end
.endc

.end
