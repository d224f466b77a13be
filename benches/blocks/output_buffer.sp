* output_buffer block bench: follower gain, level shift and current
* ============================================================================
* output_buffer.sp   Follower gain at 10 Hz, shift and current
* ============================================================================

.include ../../ip/output_buffer.spice
.include ../../ip/buffer_wells.spice

.param vcm = 1.0

vdd  VDD 0 {vdd}
vss  VSS 0 0

* inputs at VCM, small signal on both sides
vinp INP 0 dc {vcm} ac 1
vinn INN 0 dc {vcm} ac 1

* 20 nA buffer feed from the tree, buffer powered up
iib  VDD IB 20n
vpd  PD  0  0

xbuf   VDD VSS INP INN OUTP OUTN IB PD output_buffer
xwells VDD OUTP OUTN buffer_wells

* rated loads
clp  OUTP VSS 10p
cln  OUTN VSS 10p

* the kit's junction device at the bias of the cell's p-well junction
ejref JREF 0    VDD OUTP 1
xjref 0    JREF sky130_fd_pr__model__parasitic__diode_pw2dn area=88.1484 perim=37.6

* Kit devices of the power-down switches' sizes, each off at the bias that
* it sees in the buffer: the pull-down with PD low at the output's level,
* and the drain switch with PD high across the whole supply.
eclamp CLAMPD 0 OUTP VSS 1
vclamp CLAMPD CLAMPM 0
xclamp CLAMPM 0 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.42 ad=0.168 as=0.168 pd=1.64 ps=1.64
vswitch SWITCHD 0 0
xswitch SWITCHD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 ad=0.36 as=0.36 pd=2.72 ps=2.72

.control
set num_threads=1
save v(INP) v(INN) v(OUTP) v(OUTN) v(IB) v(VDD) v(xbuf.dp) i(vdd) i(vclamp) i(vswitch)
save @d.xwells.dwp[id] @d.xwells.dwp[cd] @d.xwells.dwp[vd]
save @d.xjref.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] @d.xjref.dsky130_fd_pr__model__parasitic__diode_pw2dn[cd]

* The sinks are not probed, because the extracted buffer renumbers its
* devices.  The feed is ideal, so the followers carry the rest of the
* supply current.
op
let shift_v   = v(INP) - v(OUTP)
let shift_n_v = v(INN) - v(OUTN)
let ibuf_total_na = -i(vdd) * 1e9
let follower_na = (ibuf_total_na - 20) / 2
let vnb_v = v(IB)
let switch_drop_mv = (v(VDD) - v(xbuf.dp)) * 1e3
let well_current_pa = abs(@d.xwells.dwp[id]) * 1e12
print shift_v shift_n_v ibuf_total_na follower_na vnb_v switch_drop_mv well_current_pa

if (shift_v < 0.25) | (shift_v > 0.75) | (abs(shift_v - shift_n_v) > 0.01)
  echo "Error: follower level shift off"
end
if (follower_na < 32) | (follower_na > 48) | (ibuf_total_na < 80) | (ibuf_total_na > 120)
  echo "Error: follower current off"
end
if (switch_drop_mv < 0) | (switch_drop_mv > 5)
  echo "Error: drain switch not fully on"
end
if well_current_pa > 1000
  echo "Error: p-well junction conducting"
end

* power-down devices off, less the simulator's gmin across the drain junction
let gmin = 1e-12
let clamp_off_pa  = (i(vclamp) - gmin * v(OUTP)) * 1e12
let switch_off_pa = (i(vswitch) - gmin * v(VDD)) * 1e12
print clamp_off_pa switch_off_pa
if (clamp_off_pa > 40) | (switch_off_pa > 40)
  echo "Error: a power-down device leaks more than 0.1 % of the follower current"
end

* p-well junction against the kit's device, less the simulator's gmin
let well_bias_v = -@d.xwells.dwp[vd]
let well_cap_ff = @d.xwells.dwp[cd] * 1e15
let kit_cap_ff = @d.xjref.dsky130_fd_pr__model__parasitic__diode_pw2dn[cd] * 1e15
let well_leakage_fa = (gmin * @d.xwells.dwp[vd] - @d.xwells.dwp[id]) * 1e15
let kit_leakage_fa = (gmin * @d.xwells.dwp[vd] - @d.xjref.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]) * 1e15
print well_bias_v well_cap_ff kit_cap_ff well_leakage_fa kit_leakage_fa
if (well_cap_ff < 15) | (abs(well_cap_ff - kit_cap_ff) > 0.01 * kit_cap_ff)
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
