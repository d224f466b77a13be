Geode-lowpass model characterisation, capacitor array at $CORNER
* ============================================================================
* cap_array.sp   C1 and C2 from their current at 100 Hz
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param vcm = $VCM

* top plates at VCM
Vc1   C1    0     dc {vcm} ac 1
Vc2   C2    0     dc {vcm} ac 1

xcap  C1 C2 0 cap_array

.save i(vc1) i(vc2)

.control
set num_threads=1

ac lin 1 100 100
let c1_f = imag(-i(vc1))/(2*pi*100)
let c2_f = imag(-i(vc2))/(2*pi*100)
print c1_f c2_f
.endc

.end
