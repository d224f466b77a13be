* cap_array block bench: C1, C2 and their ratio
* ============================================================================
* cap_array.sp   Capacitor values and ratio from an AC current
* ============================================================================

.include ../../ip/cap_array.spice

.param vcm = 1.0

* top plates at VCM, bottom plates on VSS
vc1  C1  0  dc {vcm} ac 1
vc2  C2  0  dc {vcm} ac 0
vss  VSS 0  0

xcap C1 C2 VSS cap_array

* The array has no supply pin and the kit's MIM model has neither a voltage
* nor a temperature term, so C1 and C2 do not move with the supply.  This
* source feeds no device.  It is read by the bias check below (VCM and the
* 0.2 V full-scale swing must fit under the supply), which is also what lets
* the deck run over corners of two supplies.
vsupply SUP 0 {vdd}

.control
set num_threads=1
save i(vc1) i(vc2) v(c1) v(c2) v(sup)

op
if (v(c1) + 0.2 > v(sup)) | (v(c2) + 0.2 > v(sup))
  echo "Error: top-plate bias and swing above the supply"
end

* Each plate is driven with the other held at AC ground, so that the
* coupling between C1 and C2 counts in both, as it does in the filter.
ac lin 1 1k 1k
let c1_pf = abs(imag(i(vc1))) / (2 * pi * 1e3) * 1e12

alter @vc1[acmag] = 0
alter @vc2[acmag] = 1
ac lin 1 1k 1k
let c1_pf   = ac1.c1_pf
let c2_pf   = abs(imag(i(vc2))) / (2 * pi * 1e3) * 1e12
let c_ratio = c1_pf / c2_pf
print c1_pf c2_pf c_ratio

* sane range around the 72 pF and 36 pF design values
if (c1_pf < 55) | (c1_pf > 90) | (c2_pf < 27) | (c2_pf > 45)
  echo "Error: capacitor values out of range"
end
.endc

.end
