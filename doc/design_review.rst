========================================
Geode-lowpass design review findings
========================================

1. Scope
========

The architecture was reviewed before design by reviewers who had no part in
it and worked concrete cases through it at the worst corner, with no
simulation. Each finding below was fixed in the plan before the first cut was
drawn up. The last column names the bench, row or test of this project that
covers it, and whether that cover runs in CI.

2. Findings
===========

The findings, their severity and their fixes are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - ss, 0 °C, 1.62 V, 0.2 V peak per side. A plain pfet_01v8 diode load sits
       at VDD − 1.05 V = 0.57 V while the input device's source reaches 0.57 V,
       so the input device has no drain voltage.
     - high
     - Mirror loads level-shifted by an nfet_01v8 follower, common-mode window
       taken from the kit, VCM = 1.0 V.
     - Block bench ``headroom`` at ss 0 °C 1.62 V and ff 70 °C 1.62 V
       (``make headroom``, recorded in the headroom note, outside CI). Row
       ``thd`` at every corner in CI.
   * - DR2
     - tt. The nfet_01v8 bins from L = 8 um have a weak-inversion gm/gds near
       250, so a plain main pair gives the transconductor a DC gain near 28
       and the filter −0.33 dB.
     - high
     - Drain cascodes on the main pair, gates following its source node.
       Transconductor DC gain budget at least 60.
     - Block bench ``transconductor`` (DC gain). Rows ``passband_gain`` and
       ``function_typical`` in CI.
   * - DR3
     - ff, 70 °C, 1.98 V at one tenth of IREF. The low MIM corner raises f0 by
       12.8 % and a 10 GΩ shunt at the IREF pin adds 3 % to 6 %, so the
       cutoff reaches 12.3 Hz.
     - high
     - 1 TΩ shunt in the benches. Typical cutoff centred at 97 Hz by the
       tree's ratio.
     - Rows ``cutoff`` (on the extracted core) and ``cutoff_tenth`` at every
       corner in CI. The filter's ac benches at the eight crossings of the
       ranges (``make crossings``, recorded in the crossings note, outside
       CI) gave 86.5 Hz to 112.0 Hz and 8.44 Hz to 11.19 Hz.
   * - DR4
     - Offset with loads sized for headroom (gm_load/gm_in of 0.6 to 0.75)
       gives 14.5 mV to 17 mV of differential sigma against the 15 mV limit.
     - high
     - Loads as stacks of narrow long devices (ratio at most 0.3), input
       areas of 50 um² and 200 um².
     - Row ``offset`` over 30 fixed seeds in CI. The spread at ss and ff
       (``make mismatch``, recorded in the mismatch note, outside CI, on the
       schematic core with the previous output buffer) is 8.15 mV and
       8.41 mV. The model's 100-run Monte Carlo is not built yet
       and stands in the pending list.
   * - DR5
     - The integrator loop broken only at the second transconductor's input
       keeps the biquad loop closed, so the gain crosses 0 dB twice and the
       printed margin is meaningless.
     - medium
     - Open the biquad loop too while the integrator is measured. The deck
       prints an error unless the gain crosses 0 dB exactly once.
     - Bench ``loop``, rows ``stability_integrator`` and ``stability_biquad``
       at every corner in CI. The crossing count has its own pytest cases.
   * - DR6
     - ngspice's inoise_total divides by the falling response and reads about
       1.4 mVrms for the same circuit.
     - medium
     - Input-referred noise is the integrated differential output noise from
       0.1 Hz to 1 kHz over the 1 Hz gain.
     - Bench ``noise``, row ``noise`` at every corner in CI. The deck divides
       ngspice's onoise_total by the 1 Hz gain, so no project code integrates
       the density.
   * - DR7
     - A failed operating point silently becomes a transient one, so cutoff
       and offset print from a point near the initial guess.
     - medium
     - Every deck checks its own bias and prints an error line, which voids
       the run, where it is off.
     - Every row bench. A pytest case runs the ac bench with IREF open on a
       copy of the project and expects the run to be voided.
   * - DR8
     - The dynamic range stretch row needs at most 178 µVrms at 0.4 V peak.
     - low
     - Larger main and second-attenuator input areas cut flicker noise.
     - Row ``noise`` in CI. The model's ``dynamic_range`` stretch row is not
       built yet and stands in the pending list.
   * - DR9
     - One feedback-position pair with its inputs swapped does not latch the
       attenuator. Its ratio becomes about 1, so the cutoff moves up about
       threefold.
     - low
     - Description of the planted fault corrected.
     - Planted fault ``swapped_feedback_pair`` (schematic and layout
       script), caught by row ``cutoff`` in CI. The patch exchanges the
       inputs of xunit_c in the attenuator cell, so both attenuators of every
       transconductor carry it and the cutoff moves from 98 Hz to about
       1 kHz.
   * - DR10
     - Power-up from 0 V at tt, 27 °C, 1.8 V. While the attenuator inputs are
       still below the common-mode window, the level-shifted mirror loop of a
       starved unit pair relaxes between 0 V and above VDD every 30 us,
       because its follower sinks only 5 nA into the large load-gate line.
       The review had found no stuck state at power-up, and none exists, but
       it had not worked this loop through.
     - medium
     - A 0.8 pF cap_mim_m3_1 from each diode-side drain to VDD, drawn over the
       cell. Found in the first cut, after the review.
     - Rows ``supply_current``, ``function`` and ``function_typical`` start
       from a supply ramp in CI, and the project row ``power_up`` settles
       from two ramps at every corner. AC peaking of the attenuator at the
       three corners is recorded in the relaxation note, outside CI.
   * - DR11
     - tt, 27 °C, 1.8 V, a piecewise-linear record with a breakpoint every
       0.25 ms through the whole filter. The differential output shows steps
       of 10 mV to 85 mV at places that move with the time step. The kit's
       combined card of the p-well to deep n-well diode divides a series
       resistance of 900 pΩ by the area in um², and the 6 pΩ left in the
       matrix turns rounding of the junction voltage into microamperes, even
       behind the 0 V sources of the output buffer.
     - high
     - Each junction is a diode with a model card of its own in the output
       buffer, equal to the kit's combined card but for a series resistance
       of 900 Ω·um², the value of the kit's ngspice card (5.8 Ω at
       156 um²). The 0 V sources were removed. Found in the review of the
       first cut.
     - Project row ``output_steps`` (bench ``record``, at most 1.2 times the
       largest step of an ideal 120 Hz Butterworth response to the same
       record) at every corner in CI. The buffer's block bench compares the
       junction's capacitance and leakage with the kit's own device.
   * - DR12
     - tt and ff, a 10 ms supply ramp from 0 V. While VDD is below about
       0.4 V every device is off, many internal nodes are held by
       femtoamperes, and ngspice's absolute tolerances are as large as those
       signals, so the run takes steps of 1 ns to 4 ns and does not finish in
       25 minutes.
     - medium
     - Numerical, with no removable cause found (gmin, iteration limits,
       the reference source, the body network and tolerances were tried).
       The slow ramp of the power-up bench starts from a 100 us step to
       0.4 V, the lowest step tried that avoids the crawl at every corner.
       Found in the review of the first cut.
     - Project row ``power_up`` (bench ``powerup``: the 10 ms ramp from
       0.4 V and the 100 us ramp from 0 V, X and OUTF within 10 mV of VCM
       15 ms after each ramp) at every corner in CI. A 10 ms ramp from 0 V is
       not simulated by any bench.

3. Remarks on the plan
======================

The plan offered the nfet_01v8 bin of L = 2 um to 4 um with a gm/gds of
about 540 as an alternative to drain cascodes on the main pair. The sizing
tables at VDS = 0.5 V give 130 to 140 at L = 2 um and 190 to 210 at
L = 4 um in weak inversion at the typical corner, which would leave the
transconductor short of its gain budget. The main pair therefore uses drain
cascodes.

The plan states that no block is self-biased and that no start-up circuit
exists. That still holds. A clamp that held the filter nodes near 0.5 V at
power-up was tried during DR10 and removed, because the damping capacitors
alone let the filter settle at all three corners.

The crossing runs found one supply term that the plan did not count. The
main OTA's cascode bias is fed from PCAS, whose branch in the tree has no
cascode and grows 4.3 % from 1.62 V to 1.98 V, while its return is mirrored
from NB. The excess is taken from the main pair, so the cutoff falls about
1 % over the supply range (87.25 Hz to 86.46 Hz at ss with high passives).
No row is missed, and the design is left as it is. Taking the return from
PCAS, or cascoding the feed leg while it still conducts with PCAS at VDD,
would remove the term.
