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

.control
set num_threads=1
save v(INP) v(INN) v(OUTP) v(OUTN) v(IB) i(vdd) i(v.xbuf.vwp) @m.xbuf.xsp0.msky130_fd_pr__nfet_01v8[id] @m.xbuf.xsp1.msky130_fd_pr__nfet_01v8[id]

op
let shift_v   = v(INP) - v(OUTP)
let shift_n_v = v(INN) - v(OUTN)
let ibuf_total_na = -i(vdd) * 1e9
let sink_p_na = (@m.xbuf.xsp0.msky130_fd_pr__nfet_01v8[id] + @m.xbuf.xsp1.msky130_fd_pr__nfet_01v8[id]) * 1e9
let vnb_v = v(IB)
let well_current_pa = abs(i(v.xbuf.vwp)) * 1e12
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
