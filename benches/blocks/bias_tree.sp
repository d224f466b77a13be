* bias_tree block bench: output currents, spread, PCAS and compliance
* ============================================================================
* bias_tree.sp   Tree currents into diode loads and at 0.9 V
* ============================================================================

.include ../../ip/bias_tree.spice

vdd  VDD 0 {vdd}
vss  VSS 0 0

* PTAT reference, 20 nA at 300.15 K
biref IREF VSS i = 20n * (temper + 273.15) / 300.15
riref IREF VSS 1T
ciref IREF VSS 1p

xtree VDD VSS IREF IB1 IB2 IB3 IB4 IBUF PCAS bias_tree

* series sources read the currents and lift the outputs for compliance
vs1  IB1  L1  0
vs2  IB2  L2  0
vs3  IB3  L3  0
vs4  IB4  L4  0
vsb  IBUF LB  0

* diode loads like the transconductor's
xl1  L1 L1 VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2  L2 L2 VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3  L3 L3 VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4  L4 L4 VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb  LB LB VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save i(vs1) i(vs2) i(vs3) i(vs4) i(vsb) i(vdd) v(VDD) v(IB1) v(IREF) v(PCAS) v(L1) v(L2) v(L3) v(L4) v(LB)
+ @m.xtree.xpc.msky130_fd_pr__pfet_01v8[id] v(xtree.AR) v(xtree.A1) v(xtree.A2) v(xtree.A3) v(xtree.A4) v(xtree.AB) v(xtree.NF)

* operating point into the diode loads
op
let iref_na  = 20 * (@biref[temp] + 273.15) / 300.15
let ib1_na   = i(vs1) * 1e9
let ib2_na   = i(vs2) * 1e9
let ib3_na   = i(vs3) * 1e9
let ib4_na   = i(vs4) * 1e9
let ibuf_na  = i(vsb) * 1e9
let idd_tree_na = -i(vdd) * 1e9
let vdd_minus_pcas_v = v(VDD) - v(PCAS)
let ipcas_na = @m.xtree.xpc.msky130_fd_pr__pfet_01v8[id] * 1e9
let vload_v  = v(L1)
let vsd_min  = v(VDD) - v(xtree.AR)
let vsd_a1   = v(VDD) - v(xtree.A1)
let vsd_a2   = v(VDD) - v(xtree.A2)
let vsd_a3   = v(VDD) - v(xtree.A3)
let vsd_a4   = v(VDD) - v(xtree.A4)
let vsd_ab   = v(VDD) - v(xtree.AB)
if vsd_a1 < vsd_min
  let vsd_min = vsd_a1
end
if vsd_a2 < vsd_min
  let vsd_min = vsd_a2
end
if vsd_a3 < vsd_min
  let vsd_min = vsd_a3
end
if vsd_a4 < vsd_min
  let vsd_min = vsd_a4
end
if vsd_ab < vsd_min
  let vsd_min = vsd_ab
end
let mirror_vsd_min_v = vsd_min

* spread of the five outputs
let imax = ib1_na
let imin = ib1_na
foreach name ib2_na ib3_na ib4_na ibuf_na
  if $name > imax
    let imax = $name
  end
  if $name < imin
    let imin = $name
  end
end
let ib_spread_pct = (imax - imin) / ((ib1_na + ib2_na + ib3_na + ib4_na + ibuf_na) / 5) * 100

print iref_na ib1_na ib2_na ib3_na ib4_na ibuf_na ib_spread_pct
print vdd_minus_pcas_v ipcas_na idd_tree_na vload_v mirror_vsd_min_v

* bias checks
if (ib1_na < 0.9 * iref_na) | (ib1_na > 1.1 * iref_na)
  echo "Error: IB1 off its reference"
end
if (ib_spread_pct > 5) | (mirror_vsd_min_v < 0.1)
  echo "Error: tree outputs do not match or a mirror unit is out of saturation"
end
if (vdd_minus_pcas_v < 0.8) | (vdd_minus_pcas_v > 1.4)
  echo "Error: PCAS off"
end
if (vload_v < 0.3) | (vload_v > 0.7)
  echo "Error: diode load off"
end

* compliance, every output lifted to 0.9 V
let lift1 = 0.9 - v(L1)
let lift2 = 0.9 - v(L2)
let lift3 = 0.9 - v(L3)
let lift4 = 0.9 - v(L4)
let liftb = 0.9 - v(LB)
alter vs1 dc = lift1
alter vs2 dc = lift2
alter vs3 dc = lift3
alter vs4 dc = lift4
alter vsb dc = liftb
op
let shift1 = abs(i(vs1) * 1e9 / op1.ib1_na - 1) * 100
let shift2 = abs(i(vs2) * 1e9 / op1.ib2_na - 1) * 100
let shift3 = abs(i(vs3) * 1e9 / op1.ib3_na - 1) * 100
let shift4 = abs(i(vs4) * 1e9 / op1.ib4_na - 1) * 100
let shiftb = abs(i(vsb) * 1e9 / op1.ibuf_na - 1) * 100
let compliance_pct = shift1
foreach name shift2 shift3 shift4 shiftb
  if $name > compliance_pct
    let compliance_pct = $name
  end
end
let vout_high_v = v(IB1)

print compliance_pct vout_high_v
if (abs(vout_high_v - 0.9) > 0.01) | (compliance_pct > 1)
  echo "Error: an output leaves 1 % at 0.9 V"
end
.endc

.end
