headroom block bench: least VDS of the transconductor over VCM +-0.2 V
* ============================================================================
* headroom.sp   Least VDS of every input device and tail
* ============================================================================

.include ../../ip/unit_pair.spice
.include ../../ip/attenuator.spice
.include ../../ip/main_ota.spice
.include ../../ip/transconductor.spice

.param vcm=1.0

* bandwidth setting
* BW1 and BW0 in units of VDD, as in the filter's fixture.  The tree scales
* every current but its reference leg's by 1/4, 1/2, 1 or 2 for BW = 00 to 11.
* signoff sets a parameter with --at only where the deck reads it as {name},
* so the levels are copied before the ratio uses them.
.param bw1=1
.param bw0=0
.param bw1_level={bw1}
.param bw0_level={bw0}
.param ratio={pow(2, 2*bw1_level + bw0_level - 2)}

* supply
vdd       VDD   0     {vdd}
vbias     VB    0     {vdd}
vtree     VT    0     {vdd}

* ideal PTAT IB and the PCAS diode of the tree, 20 nA at 27 C and BW = 10
bib       VB    IB    i={ratio}*20n*(temper+273.15)/300.15
xpcas     PCAS  PCAS  VT    VT   sky130_fd_pr__pfet_01v8 L=20  W=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
bpcas     PCAS  0     i={ratio}*20n*(temper+273.15)/300.15

* unity feedback as in the filter, input swept over full scale
vin       INP   0     {vcm}
xdut      VDD   0     INP   OUT   OUT   IB    PCAS  transconductor

.control
set num_threads=1
save v(vdd) v(xdut.xatt1.xunit_a.dd) v(xdut.xatt1.xunit_a.cs) v(xdut.xatt1.xunit_a.gl)
+    v(xdut.xatt1.xunit_b.dd) v(xdut.xatt1.xunit_b.cs) v(xdut.xatt1.xunit_b.gl)
+    v(xdut.xatt1.xunit_c.dd) v(xdut.xatt1.xunit_c.cs) v(xdut.xatt1.xunit_c.gl)
+    v(xdut.xatt1.xunit_d.dd) v(xdut.xatt1.xunit_d.cs) v(xdut.xatt1.xunit_d.gl)
+    v(xdut.xatt2.xunit_a.dd) v(xdut.xatt2.xunit_a.cs) v(xdut.xatt2.xunit_a.gl)
+    v(xdut.xatt2.xunit_b.dd) v(xdut.xatt2.xunit_b.cs) v(xdut.xatt2.xunit_b.gl)
+    v(xdut.xatt2.xunit_c.dd) v(xdut.xatt2.xunit_c.cs) v(xdut.xatt2.xunit_c.gl)
+    v(xdut.xatt2.xunit_d.dd) v(xdut.xatt2.xunit_d.cs) v(xdut.xatt2.xunit_d.gl) v(xdut.a1p)
+    v(xdut.a1n) v(xdut.a2p) v(xdut.a2n) v(xdut.xmain.cs) v(xdut.xmain.cp) v(xdut.xmain.cn)
+    v(xdut.xmain.dd) v(xdut.xmain.cb) v(xdut.xmain.gl) v(inp) v(out)

dc vin 0.8 1.2 0.02

* first attenuator
let vds_1a_p = v(xdut.xatt1.xunit_a.dd) - v(xdut.xatt1.xunit_a.cs)
let vds_1a_n = v(xdut.a1p) - v(xdut.xatt1.xunit_a.cs)
let vds_1a_t = v(xdut.xatt1.xunit_a.cs)
let vds_1b_p = v(xdut.xatt1.xunit_b.dd) - v(xdut.xatt1.xunit_b.cs)
let vds_1b_n = v(xdut.a1n) - v(xdut.xatt1.xunit_b.cs)
let vds_1b_t = v(xdut.xatt1.xunit_b.cs)
let vds_1c_p = v(xdut.xatt1.xunit_c.dd) - v(xdut.xatt1.xunit_c.cs)
let vds_1c_n = v(xdut.a1p) - v(xdut.xatt1.xunit_c.cs)
let vds_1c_t = v(xdut.xatt1.xunit_c.cs)
let vds_1d_p = v(xdut.xatt1.xunit_d.dd) - v(xdut.xatt1.xunit_d.cs)
let vds_1d_n = v(xdut.a1n) - v(xdut.xatt1.xunit_d.cs)
let vds_1d_t = v(xdut.xatt1.xunit_d.cs)

* second attenuator
let vds_2a_p = v(xdut.xatt2.xunit_a.dd) - v(xdut.xatt2.xunit_a.cs)
let vds_2a_n = v(xdut.a2p) - v(xdut.xatt2.xunit_a.cs)
let vds_2a_t = v(xdut.xatt2.xunit_a.cs)
let vds_2b_p = v(xdut.xatt2.xunit_b.dd) - v(xdut.xatt2.xunit_b.cs)
let vds_2b_n = v(xdut.a2n) - v(xdut.xatt2.xunit_b.cs)
let vds_2b_t = v(xdut.xatt2.xunit_b.cs)
let vds_2c_p = v(xdut.xatt2.xunit_c.dd) - v(xdut.xatt2.xunit_c.cs)
let vds_2c_n = v(xdut.a2p) - v(xdut.xatt2.xunit_c.cs)
let vds_2c_t = v(xdut.xatt2.xunit_c.cs)
let vds_2d_p = v(xdut.xatt2.xunit_d.dd) - v(xdut.xatt2.xunit_d.cs)
let vds_2d_n = v(xdut.a2n) - v(xdut.xatt2.xunit_d.cs)
let vds_2d_t = v(xdut.xatt2.xunit_d.cs)

* main pair and cascodes
let vds_m_p  = v(xdut.xmain.cp) - v(xdut.xmain.cs)
let vds_m_n  = v(xdut.xmain.cn) - v(xdut.xmain.cs)
let vds_m_t  = v(xdut.xmain.cs)
let vds_c_p  = v(xdut.xmain.dd) - v(xdut.xmain.cp)
let vds_c_n  = v(out) - v(xdut.xmain.cn)

* least values over the sweep
* ngspice has no two-argument min, so (a + b - abs(a - b))/2 stands in for it.
let att_min = 10
foreach name vds_1a_p vds_1a_n vds_1a_t vds_1b_p vds_1b_n vds_1b_t vds_1c_p vds_1c_n vds_1c_t vds_1d_p vds_1d_n vds_1d_t
  let m = vecmin($name)
  let att_min = (att_min + m - abs(att_min - m))/2
end
foreach name vds_2a_p vds_2a_n vds_2a_t vds_2b_p vds_2b_n vds_2b_t vds_2c_p vds_2c_n vds_2c_t vds_2d_p vds_2d_n vds_2d_t
  let m = vecmin($name)
  let att_min = (att_min + m - abs(att_min - m))/2
end
let main_min = 10
foreach name vds_m_p vds_m_n vds_m_t
  let m = vecmin($name)
  let main_min = (main_min + m - abs(main_min - m))/2
end
let min_vds_att_v     = att_min
let min_vds_main_v    = main_min
let min_vds_v         = (att_min + main_min - abs(att_min - main_min))/2
let min_vds_cascode_v = vecmin(vds_c_p)
let m = vecmin(vds_c_n)
let min_vds_cascode_v = (min_vds_cascode_v + m - abs(min_vds_cascode_v - m))/2
let min_vsd_feed_v    = vecmin(v(vdd) - v(xdut.xmain.cb))
let min_vsd_load_v    = vecmin(v(vdd) - v(out))
print min_vds_v min_vds_att_v min_vds_main_v min_vds_cascode_v min_vsd_feed_v min_vsd_load_v

* least follower sink voltage
let gl_min = 10
foreach name v(xdut.xatt1.xunit_a.gl) v(xdut.xatt1.xunit_b.gl) v(xdut.xatt1.xunit_c.gl) v(xdut.xatt1.xunit_d.gl) v(xdut.xatt2.xunit_a.gl) v(xdut.xatt2.xunit_b.gl) v(xdut.xatt2.xunit_c.gl) v(xdut.xatt2.xunit_d.gl) v(xdut.xmain.gl)
  let m = vecmin($name)
  let gl_min = (gl_min + m - abs(gl_min - m))/2
end
let min_vgl_v = gl_min
print min_vgl_v

* tracking of the loop
let track_err_mv = vecmax(abs(v(out) - v(inp)))*1e3
print track_err_mv

* bias checks
if min_vds_v < 0.1
  echo "Error: an input device or tail has less than 0.1 V of VDS"
end
if track_err_mv > 50
  echo "Error: transconductor output does not follow its input"
end
.endc

.end
