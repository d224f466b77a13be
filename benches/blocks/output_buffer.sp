* output_buffer block bench: follower gain, level shift and current
* ============================================================================
* output_buffer.sp   Follower gain at 10 Hz, shift and current
* ============================================================================

.include ../../ip/output_buffer.spice

.param vcm = 1.0

vdd  VDD 0 {vdd}
vss  VSS 0 0

* inputs at VCM, small signal on both sides
vinp INP 0 dc {vcm} ac 1
vinn INN 0 dc {vcm} ac 1

* 20 nA buffer feed from the tree
iib  VDD IB 20n

xbuf VDD VSS INP INN OUTP OUTN IB output_buffer

* rated loads
clp  OUTP VSS 10p
cln  OUTN VSS 10p

* the kit's junction device at the bias of the cell's p-well junction
ejref JREF 0    VDD OUTP 1
xjref 0    JREF sky130_fd_pr__model__parasitic__diode_pw2dn area=156 perim=50

.control
set num_threads=1
save v(INP) v(INN) v(OUTP) v(OUTN) v(IB) i(vdd) @m.xbuf.xsp0.msky130_fd_pr__nfet_01v8[id] @m.xbuf.xsp1.msky130_fd_pr__nfet_01v8[id]
save @d.xbuf.dwp[id] @d.xbuf.dwp[cd] @d.xbuf.dwp[vd]
save @d.xjref.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] @d.xjref.dsky130_fd_pr__model__parasitic__diode_pw2dn[cd]

op
let shift_v   = v(INP) - v(OUTP)
let shift_n_v = v(INN) - v(OUTN)
let ibuf_total_na = -i(vdd) * 1e9
let sink_p_na = (@m.xbuf.xsp0.msky130_fd_pr__nfet_01v8[id] + @m.xbuf.xsp1.msky130_fd_pr__nfet_01v8[id]) * 1e9
let vnb_v = v(IB)
let well_current_pa = abs(@d.xbuf.dwp[id]) * 1e12
print shift_v shift_n_v ibuf_total_na sink_p_na vnb_v well_current_pa

if (shift_v < 0.25) | (shift_v > 0.75) | (abs(shift_v - shift_n_v) > 0.01)
  echo "Error: follower level shift off"
end
if (sink_p_na < 32) | (sink_p_na > 48) | (ibuf_total_na < 80) | (ibuf_total_na > 120)
  echo "Error: follower sink current off"
end
if well_current_pa > 1000
  echo "Error: p-well junction conducting"
end

* p-well junction against the kit's device, less the simulator's gmin
let gmin = 1e-12
let well_bias_v = -@d.xbuf.dwp[vd]
let well_cap_ff = @d.xbuf.dwp[cd] * 1e15
let kit_cap_ff = @d.xjref.dsky130_fd_pr__model__parasitic__diode_pw2dn[cd] * 1e15
let well_leakage_fa = (gmin * @d.xbuf.dwp[vd] - @d.xbuf.dwp[id]) * 1e15
let kit_leakage_fa = (gmin * @d.xbuf.dwp[vd] - @d.xjref.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]) * 1e15
print well_bias_v well_cap_ff kit_cap_ff well_leakage_fa kit_leakage_fa
if (well_cap_ff < 30) | (abs(well_cap_ff - kit_cap_ff) > 0.01 * kit_cap_ff)
  echo "Error: p-well junction capacitance differs from the kit's device"
end
if (well_leakage_fa <= 0) | (abs(well_leakage_fa - kit_leakage_fa) > 0.01 * kit_leakage_fa)
  echo "Error: p-well junction leakage differs from the kit's device"
end

ac lin 1 10 10
let follower_gain   = abs(v(OUTP)) / abs(v(INP))
let follower_gain_n = abs(v(OUTN)) / abs(v(INN))
let gain_error_db   = -20 * log10(follower_gain)
print follower_gain follower_gain_n gain_error_db
if (follower_gain < 0.9) | (follower_gain > 1.0)
  echo "Error: follower gain off"
end

* incremental gain at both ends of the 0.2 V swing
dc vinp 0.79 1.21 0.01
let slope = deriv(v(OUTP))
let follower_gain_low  = slope[1]
let follower_gain_high = slope[41]
print follower_gain_low follower_gain_high
.endc

.end
