attenuator block bench: ratio and linearity of both attenuator sizes
* ============================================================================
* attenuator.sp   Ratio and linearity of the one-third attenuator
* ============================================================================

.include ../../ip/unit_pair.spice
.include ../../ip/attenuator.spice

.param vcm=1.0

* supply and bias
vdd       VDD   0     {vdd}
vbias     VB    0     {vdd}
* PTAT, 20 nA at 27 C
bib       VB    NB    i=20n*(temper+273.15)/300.15
xdiode    NB    NB    0     0    sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58  ps=4.58

* differential drive around VCM
vcm       CM    0     {vcm}
vdiff     VD    0     0
einp      INP   CM    VD    0    0.5
einn      INN   CM    VD    0    -0.5

* first and second attenuator sizes
xatt50    VDD   0     INP   INN   OUT1P OUT1N NB    attenuator area=50
xatt200   VDD   0     INP   INN   OUT2P OUT2N NB    attenuator area=200

.control
set num_threads=1
save v(out1p) v(out1n) v(out2p) v(out2n) v(inp) v(inn)

* bias point
op
let att_cm_offset_mv = ((v(out1p) + v(out1n))/2 - 1.0)*1e3
let att_dm_offset_mv = (v(out1p) - v(out1n))*1e3
print att_cm_offset_mv att_dm_offset_mv

* transfer over full scale
dc vdiff -0.2 0.2 0.005
let out1 = v(out1p) - v(out1n)
let out2 = v(out2p) - v(out2n)
let slope1 = deriv(out1)
let slope2 = deriv(out2)
meas dc ratio1_zero find slope1 at=0
meas dc ratio2_zero find slope2 at=0
meas dc out1_high find out1 at=0.2
meas dc out1_low  find out1 at=-0.2
meas dc out2_high find out2 at=0.2
meas dc out2_low  find out2 at=-0.2
let att50_ratio          = ratio1_zero
let att200_ratio         = ratio2_zero
let att50_ratio_err_pct  = (3*ratio1_zero - 1)*100
let att200_ratio_err_pct = (3*ratio2_zero - 1)*100
let att50_fs_dev_pct     = ((out1_high - out1_low)/0.4/ratio1_zero - 1)*100
let att200_fs_dev_pct    = ((out2_high - out2_low)/0.4/ratio2_zero - 1)*100
print att50_ratio att50_ratio_err_pct att50_fs_dev_pct
print att200_ratio att200_ratio_err_pct att200_fs_dev_pct

* common-mode pass
dc vcm 0.8 1.2 0.01
let cm_out = (v(out1p) + v(out1n))/2
let cm_slope = deriv(cm_out)
meas dc cm_gain find cm_slope at=1.0
meas dc cm_low  find cm_out at=0.8
meas dc cm_high find cm_out at=1.2
let att_cm_gain = cm_gain
print att_cm_gain

* bias checks
if abs(op1.att_cm_offset_mv) > 50
  echo "Error: attenuator output common mode off VCM"
end
if abs(dc1.att50_ratio_err_pct) > 5
  echo "Error: attenuator ratio far from one third"
end
if (abs(cm_low - 0.8) > 0.05) | (abs(cm_high - 1.2) > 0.05)
  echo "Error: attenuator does not pass the common mode over VCM +-0.2 V"
end
.endc

.end
