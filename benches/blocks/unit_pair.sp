unit_pair block bench: transfer curve, gm/ID, output conductance
* ============================================================================
* unit_pair.sp   Transfer curve and gm/ID of one unit pair
* ============================================================================

.include ../../ip/unit_pair.spice

.param vcm=1.0

* supply and bias
vdd       VDD   0     {vdd}
vbias     VB    0     {vdd}
* PTAT, 20 nA at 27 C
bib       VB    NB    i=20n*(temper+273.15)/300.15
xdiode    NB    NB    0     0    sky130_fd_pr__nfet_01v8 L=20  W=2   ad=0.58  as=0.58  pd=4.58  ps=4.58

* drive
vcm       CM    0     {vcm}
vdiff     INP   CM    0
vinn      INN   0     {vcm}
vout      OUT   0     {vcm}

xdut      VDD   0     INP   INN   OUT   NB    unit_pair area=50

* load replica at half the tail current and 2 % above it, for gm_load/gm_in
xrepa_0   RA1   GA    VB    VB   sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xrepa_1   RA2   GA    RA1   VB   sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xrepa_2   RA3   GA    RA2   VB   sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xrepa_3   RA4   GA    RA3   VB   sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xrepa_4   RA5   GA    RA4   VB   sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xrepa_5   GA    GA    RA5   VB   sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
brepa     GA    0     i=10n*(temper+273.15)/300.15
xrepb_0   RB1   GB    VB    VB   sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xrepb_1   RB2   GB    RB1   VB   sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xrepb_2   RB3   GB    RB2   VB   sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xrepb_3   RB4   GB    RB3   VB   sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xrepb_4   RB5   GB    RB4   VB   sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
xrepb_5   GB    GB    RB5   VB   sky130_fd_pr__pfet_01v8 L=20  W=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
brepb     GB    0     i=10.2n*(temper+273.15)/300.15

* thermal voltage of the run
btemp     TK    0     v=temper+273.15

.control
set num_threads=1
save i(vout) i(vdd) v(tk) v(ga) v(gb) v(nb) v(xdut.cs) v(xdut.dd) v(xdut.gl)

* bias point
op
let temp_k    = v(tk)
let ut        = 1.380649e-23*temp_k/1.602176634e-19
let vcs       = v(xdut.cs)
let vdd_node  = v(xdut.dd)
let vgl       = v(xdut.gl)
let unit_idd_na = -i(vdd)*1e9
let unit_vds_in_v = vdd_node - vcs
let unit_vgl_v = vgl
let load_gm_id = 0.02/(v(ga) - v(gb))
print unit_idd_na unit_vds_in_v unit_vgl_v load_gm_id

* transfer curve
dc vdiff -0.3 0.3 0.005
let iout     = i(vout)
let gm_curve = deriv(iout)
meas dc gm_zero find gm_curve at=0
meas dc i_high  find iout at=0.3
meas dc i_low   find iout at=-0.3
meas dc v_null  when iout=0
let unit_gm_ns     = gm_zero*1e9
let unit_itail_na  = (i_high - i_low)/2*1e9
let unit_gm_id     = gm_zero/((i_high - i_low)/4)
let slope_n        = 1/(unit_gm_id*op1.ut)
let unit_offset_mv = v_null*1e3

* share of the tanh at full scale, 0.2 V
meas dc i_fs find iout at=0.2
let unit_tanh_fs = i_fs/((i_high - i_low)/2)
let load_gm_ratio = op1.load_gm_id/unit_gm_id
print unit_gm_ns unit_itail_na unit_gm_id slope_n unit_offset_mv unit_tanh_fs load_gm_ratio

* output conductance
dc vout 0.95 1.05 0.01
let gout_curve = -deriv(i(vout))
meas dc gout_zero find gout_curve at=1.0
let unit_gout_ns = gout_zero*1e9
let unit_gm_gout = dc1.gm_zero/gout_zero
print unit_gout_ns unit_gm_gout

* bias checks
if (op1.unit_vds_in_v < 0.1)
  echo "Error: unit pair input device VDS below 0.1 V"
end
if (dc1.unit_itail_na < 15) | (dc1.unit_itail_na > 25)
  echo "Error: unit pair tail current off"
end
if (dc1.load_gm_ratio > 0.3)
  echo "Error: load gm above 0.3 of the input gm"
end
if (op1.unit_vgl_v < 0.15)
  echo "Error: unit pair load gate line too low"
end
.endc

.end
