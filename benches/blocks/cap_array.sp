* cap_array block bench: C1, C2 and their ratio
* ============================================================================
* cap_array.sp   Capacitor values and ratio from an AC current
* ============================================================================

.include ../../ip/cap_array.spice

.param vcm = 1.0

* top plates driven at VCM
vc1  C1  0  dc {vcm} ac 1
vc2  C2  0  dc {vcm} ac 1
vss  VSS 0  0

xcap C1 C2 VSS cap_array

.control
set num_threads=1
save i(vc1) i(vc2)
ac lin 1 1k 1k

let c1_pf   = abs(imag(i(vc1))) / (2 * pi * 1e3) * 1e12
let c2_pf   = abs(imag(i(vc2))) / (2 * pi * 1e3) * 1e12
let c_ratio = c1_pf / c2_pf
print c1_pf c2_pf c_ratio

* sane range around the 72 pF and 36 pF design values
if (c1_pf < 55) | (c1_pf > 90) | (c2_pf < 27) | (c2_pf > 45)
  echo "Error: capacitor values out of range"
end
.endc

.end
