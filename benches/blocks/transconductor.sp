transconductor block bench: Gm, DC gain and supply current
* ============================================================================
* transconductor.sp   Gm, open-loop DC gain and current of one transconductor
* ============================================================================

.include ../../ip/unit_pair.spice
.include ../../ip/attenuator.spice
.include ../../ip/main_ota.spice
.include ../../ip/transconductor.spice

.param vcm=1.0

* supply
vdd       VDD   0     {vdd}
vbias     VB    0     {vdd}
vtree     VT    0     {vdd}

* ideal PTAT IB and the PCAS diode of the tree, 20 nA at 27 C
bib       VB    IB    i=20n*(temper+273.15)/300.15
xpcas     PCAS  PCAS  VT    VT   sky130_fd_pr__pfet_01v8 L=20  W=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
bpcas     PCAS  0     i=20n*(temper+273.15)/300.15

* drive, output held at VCM
vcm       CM    0     {vcm}
vdiff     INP   CM    0     ac 1
vinn      INN   0     {vcm}
vout      OUT   0     {vcm}

xdut      VDD   0     INP   INN   OUT   IB    PCAS  transconductor

.control
set num_threads=1
save i(vout) i(vdd) i(vbias) v(ib) v(pcas) v(xdut.a1p) v(xdut.a1n) v(xdut.a2p) v(xdut.a2n)

* bias point
op
let tc_idd_na      = -i(vdd)*1e9
let tc_current_na  = -(i(vdd) + i(vbias))*1e9
let tc_vcm_att_v   = (v(xdut.a2p) + v(xdut.a2n))/2
let tc_vpcas_v     = v(pcas)
print tc_idd_na tc_current_na tc_vcm_att_v tc_vpcas_v

* transconductance
dc vdiff -0.05 0.05 0.001
let iout = i(vout)
let gm_curve = deriv(iout)
meas dc gm_zero find gm_curve at=0
meas dc v_null  when iout=0
let tc_gm_ns     = gm_zero*1e9
let tc_offset_mv = v_null*1e3
print tc_gm_ns tc_offset_mv

* output conductance and open-loop gain
dc vout 0.95 1.05 0.005
let gout_curve = -deriv(i(vout))
meas dc gout_zero find gout_curve at=1.0
let tc_gout_ns  = gout_zero*1e9
let tc_dc_gain  = dc1.gm_zero/gout_zero
let tc_dc_gain_db = 20*log10(tc_dc_gain)
print tc_gout_ns tc_dc_gain tc_dc_gain_db

* bandwidth of Gm
ac dec 20 1 10meg
let gm_mag = abs(i(vout))
let gm_phase = 180/pi*cph(i(vout))
meas ac gm_low find gm_mag at=1
let gm_corner = gm_low/sqrt(2)
meas ac tc_gm_f3db_hz when gm_mag=gm_corner fall=1
meas ac tc_phase_1khz_deg find gm_phase at=1e3

* bias checks
if abs(op1.tc_vcm_att_v - 1.0) > 0.05
  echo "Error: attenuator outputs off VCM"
end
if (op1.tc_current_na < 150) | (op1.tc_current_na > 350)
  echo "Error: transconductor current off its budget"
end
if (dc1.tc_gm_ns < 20) | (dc1.tc_gm_ns > 45)
  echo "Error: transconductor Gm far from its target"
end
.endc

.end
