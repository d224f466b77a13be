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
     - Rows ``cutoff`` and ``cutoff_tenth`` at every corner in CI. The
       crossing runs are not built yet and stand in the pending list.
   * - DR4
     - Offset with loads sized for headroom (gm_load/gm_in of 0.6 to 0.75)
       gives 14.5 mV to 17 mV of differential sigma against the 15 mV limit.
     - high
     - Loads as stacks of narrow long devices (ratio at most 0.3), input
       areas of 50 um² and 200 um².
     - Row ``offset`` over 30 fixed seeds in CI. The model's 100-run Monte
       Carlo is not built yet and stands in the pending list.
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
     - The planted fault is not built yet and stands in the pending list.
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
       from a supply ramp in CI. AC peaking of the attenuator at the three
       corners is recorded in the relaxation note, outside CI.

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

