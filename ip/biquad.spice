* ============================================================================
* biquad.spice   One side of the filter: two integrators and capacitors
* ============================================================================

.include transconductor.spice
.include cap_array.spice

.subckt biquad VDD VSS IN OUT IB1 IB2 PCAS

* input integrator, C1 on X
xgm1  VDD VSS IN  OUT X   IB1 PCAS transconductor

* output integrator, C2 on OUT
xgm2  VDD VSS X  OUT OUT IB2 PCAS transconductor

xcap  X OUT VSS cap_array

.ends biquad
