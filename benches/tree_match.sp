Geode-lowpass bias tree leg errors under mismatch
* ============================================================================
* tree_match.sp   Error of each tree output against IREF, one sample
* ============================================================================

.include ../ip/bias_tree.spice

.param iref = 20n
.param bw1  = 1
.param bw0  = 0

* ----------------------------------------------------------------------------
* Fixture
* ----------------------------------------------------------------------------

Vdd   VDD   0     {vdd}
Vss   VSS   0     0

* PTAT reference sunk from the IREF pin, read by Vref
Bref  IREF  SREF  I = {iref}*(temper + 273.15)/300.15
Vref  SREF  VSS   0
Rref  IREF  VSS   1T

Vpd   PD    VSS   0
Vbw1  BW1   VSS   {bw1*vdd}
Vbw0  BW0   VSS   {bw0*vdd}

xtree VDD VSS IREF IB1 IB2 IB3 IB4 IBUF PCAS PD BW1 BW0 bias_tree

* outputs into diode loads like the transconductor's, read by series sources
Vs1   IB1   L1    0
Vs2   IB2   L2    0
Vs3   IB3   L3    0
Vs4   IB4   L4    0
Vsb   IBUF  LB    0
xl1   L1    L1    VSS   VSS   sky130_fd_pr__nfet_01v8 L=20 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2   L2    L2    VSS   VSS   sky130_fd_pr__nfet_01v8 L=20 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3   L3    L3    VSS   VSS   sky130_fd_pr__nfet_01v8 L=20 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4   L4    L4    VSS   VSS   sky130_fd_pr__nfet_01v8 L=20 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb   LB    LB    VSS   VSS   sky130_fd_pr__nfet_01v8 L=20 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save i(vref) i(vs1) i(vs2) i(vs3) i(vs4) i(vsb)

* Each leg's own error is its deviation from the mean of the five equal
* legs, scaled by sqrt(5/4) because the mean holds a fifth of it.  The
* reference leg's error is common to every output and moves the cutoff
* like IREF itself, so it is printed apart for each setting.

* BW1, BW0 and output ratio of each setting
let bw1_levels = vector(4)
let bw0_levels = vector(4)
let ratios = vector(4)
compose bw1_levels values 0 0 1 1
compose bw0_levels values 0 1 0 1
compose ratios values 0.25 0.5 1 2
let index = 0

foreach setting 00 01 10 11
  let bw1_level = bw1_levels[index]
  let bw0_level = bw0_levels[index]
  let ratio = ratios[index]
  alterparam bw1 = $&bw1_level
  alterparam bw0 = $&bw0_level
  reset
  op
  let legs = (i(vs1) + i(vs2) + i(vs3) + i(vs4) + i(vsb)) / 5
  let common = 100 * (legs / (ratio * i(vref)) - 1)
  if abs(common) gt 10
    echo "Error: BW $setting: the outputs are $&common % off IREF x $&ratio"
  end
  echo "common_bw{$setting}_pct = $&common"
  if $setting eq 10
    foreach leg 1 2 3 4 b
      let error = 100 * sqrt(5 / 4) * (i(vs$leg) / legs - 1)
      echo "leg{$leg}_pct = $&error"
    end
  end
  let index = index + 1
end
.endc

.end
