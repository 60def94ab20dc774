Design review
=============

The plan of calmbandpass was reviewed twice from the specification and the
plan alone, before any circuit existed, and a further set of cases was raised
later against the same plan. This table keeps each finding with the way the
circuit now answers it. A figure in the last column names the run that made
it: ``signoff run signoff/calmbandpass.toml`` (the locked rows) or
``signoff run signoff/blocks.toml`` (the project's own rows), on the
schematic with estimated wiring, at the corner given.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A loop of mixed NMOS and PMOS devices needs about 0.45 V more than
       the 1.62 V supply leaves at ss, 0 C, so node b reaches vdd.
     - fatal
     - All-NMOS translinear loop around a flipped voltage follower, with the
       internal level vq one VGS plus a PTAT 0.13 V above vss.
     - ``supply.settle_mv`` at ss_cold (met, 0.65 mV); every locked row at
       ss_cold. The crossings outside CI are not yet run on these cells.
   * - R2
     - A systematic Y to X offset of 0.3 to 0.45 V drives microamps through
       conveyor Q.
     - fatal
     - Same-type devices at equal current density in the loop, bulks on
       their own sources.
     - ``conveyor_dc.offset_mv`` (blocks row, 0.3 mV at tt) and
       ``supply.idd_ua``.
   * - R3
     - The sinh law gives about 2% THD at 0.5 I0, more with unequal slope
       factors.
     - serious
     - One device type in the loop, X stage at A times I0 with A near 1.4.
     - ``thd.thd_pct`` at every corner (0.72% at tt).
   * - R4
     - Small fast mirrors and a long IQ chain spread Q by 8 to 9% under
       mismatch.
     - serious
     - IQ from switched units on the conveyor's own bias line, large loop
       devices.
     - ``ac.q`` over 100 samples at each corner (met, 1.65 to 2.46), with the records in
       doc/attempts.
   * - R5
     - DAC off units leaking 1% each pull f0 at N = 1 up.
     - moderate
     - One long drain switch for each bit.
     - ``ac.f0_ratio`` at ff_hot (15.5) and ``dac_codes.leak_off_pa``.
   * - R6
     - Reading v(out) puts the comparator diode's log law and noise into THD
       and DR.
     - moderate
     - Output current read through a 0 V source, and through a CCVS for
       .noise. DR takes its signal from the transient fundamental.
     - The thd and noise testbenches.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - Follower and level-up noise give a DR of 31 to 33 dB.
     - fatal
     - I_B = 2 I_X, b decoupled to d, a quiet vq from a stack of 3 I0.
     - ``noise.dr_db``: still missed (33.1 dB at tt), see signoff/pending.
   * - R8
     - A shared vq puts conveyor Q's X current into conveyor 2's Y, which
       acts as excess phase and makes code 3 oscillate.
     - serious
     - Separate quiet vq and buffered vqx.
     - ``vref.theta_pct`` (5.8% at tt), ``step.decay_ratio`` at code 3.
   * - R9
     - Node d is not bootstrapped, so a heavy d slows the follower and adds
       excess phase.
     - serious
     - Small devices on d (M1, M4, replicas), the area on the bias sources,
       the well and wiring of d carried as estimates, and only as much
       compensation on f as the stability row needs.
     - ``stability.pm_deg`` (53.0 degrees at tt) and ``ac.q``.
   * - R10
     - A pole on a mirror gate inside the gyrator raises Q, and one on a
       single class-AB half raises HD2.
     - serious
     - No pole on any mirror gate. No output band-limiter is built.
     - ``ac.q``, ``thd.thd_pct``.
   * - R11
     - ``out`` needs 0.44 V at 70 C, above a 10/1 bench diode.
     - moderate
     - Compliance stated from 0.45 V, bench diode of W/L about 1/10.
     - ``compliance.compliance_err_pct`` (blocks row), still missed, see
       signoff/pending.

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With vq one VGS plus 0.2 V, f - d shrinks to 2.3 UT at N = 1 in the
       fast hot corner, and Q there falls to 1.3 and 1.9.
     - serious
     - d is now a PTAT level near 0.13 V at every N, and the shunt device
       M1S is sized so f - d stays above 4 UT at N = 1, ff_hot.
     - ``ac.q_n1`` and ``ac.q3_n1`` at every corner (blocks rows).
   * - C2
     - The THD budget leaves out the loop's own distortion, so no A meets
       both THD and DR.
     - serious
     - A is chosen at about 1.4 for THD. The measured noise lies mostly
       between 3 and 20 kHz, so a band-limiter near 3 f0 would recover about
       1 dB. Not yet solved.
     - ``thd.thd_pct`` (met), ``noise.dr_db`` (missed).
   * - C3
     - A settle figure signed as inner - vq passes an inner node stuck low,
       and a signed model error passes -30%.
     - serious
     - The settle figure is the largest absolute difference over the last
       2 ms. The model's error will be absolute when the model is built.
     - ``supply.settle_mv`` and the measure tests.
   * - C4
     - Swapped DAC groups or a dead q0 unit pass every locked row.
     - moderate
     - A DC testbench reads I0 at all 16 codes and conveyor Q's conductance at
       all four Q codes.
     - ``dac_codes.err_max_pct`` and ``conveyor_dc.gq_ratio_0`` to
       ``_3`` (blocks rows).
   * - C5
     - The pocket wells' capacitance to the deep n-well is in no
       simulation.
     - moderate
     - Each pocket carries its well capacitance as an estimate from the
       drawn area, d's included in its budget.
     - ``stability.pm_deg`` and ``ac.q``. The kit's diode model is not used,
       see the note on the well diode.

Review of the first circuit
---------------------------

The landed cells were run at tt as a new user would run them, and each case
below was found that way. The fixes ease no limit.

The figures in the last two columns come from the sign-off runs of 2026-12-24:
``signoff run signoff/blocks.toml`` on the schematic of every cell, and
``signoff run signoff/calmbandpass.toml`` with the core drawn and extracted.
The ripple figures come from the ripple testbench's run named in the note on
supply ripple.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The class-AB output has no standing current, so a bare
       diode-connected comparator input rectifies it (THD 43%, ``out`` down
       to 0.16 V, f0 moved to 8.91 kHz). The testbench's 40 nA bias hid this,
       and with a 20 nA threshold the comparator never decided.
     - serious
     - A comparator testbench with a real decision stage: the input diode
       biased at 40 nA, a mirror into a source of 40 nA plus a 4 nA
       threshold, and an inverter. The README's pin table states that the
       comparator input must carry at least 40 nA of standing current.
     - ``comparator.edges_signal`` (10 edges in 10 periods) and
       ``comparator.edges_quiet`` (none), met at tt, ss_cold and ff_hot
       (blocks rows).
   * - F2
     - THD at 0.5 I0 and f0 is 1.82% at N = 1 against 0.84% at N = 15, mostly
       second harmonic.
     - moderate
     - Traced to the X stages' standing imbalance, which does not scale with
       I0: the sensor's 51 pA into ``in`` and the vqx offset turned into DC
       by conveyor Q. Not mended, because its mend is the vqx offset, which
       is open with its attempts.
     - ``thd_n1`` (blocks row, 1% at most), open at 1.79% (tt). See the note
       on distortion at N = 1.
   * - F3
     - The bottom Z replicas have no cascode, and out_compliance misses 5% at
       ff_hot.
     - moderate
     - A cascode that holds a replica's drain near x leaves ``inner`` 0.12 V
       and ``out`` 0.11 V short at ff_hot, so the replicas stay uncascoded.
       Each cell gives its node margins, and the Z mirror note gives the
       replica's output conductance and its effect on Q (doubling it moves
       Q from 1.99 to 1.94). Two more attempts at out_compliance are
       recorded.
     - ``compliance.compliance_err_pct``, open at 5.6% (ff_hot) with four
       attempts recorded.
   * - F4
     - A 10 mV sine on the supply at f0 gives an output tone only about
       30 dB below the output for 0.5 I0.
     - minor
     - A ripple testbench. The path runs through the bias line bp, whose
       capacitance to vss divides the ripple against the bias diode. No
       cheap mend was found, and the drawn bias line must keep its
       capacitance to vdd.
     - ``ripple.reject_f0_db`` 26.1 dB and ``ripple.reject_1k_db`` 71.9 dB
       (tt, schematic). The specification sets no limit. See the note on
       supply ripple.
   * - F5
     - The decay ratio at Q code 3 is 0.0063, about 40 times what a clean
       ring of Q 3.58 leaves.
     - minor
     - The ring is clean, and the tail is the filter's DC transmission of
       -47.7 dB, set by conveyor 2's replica conductance at ``inner``. No
       change was needed.
     - ``step.decay_ratio`` (met with a margin of 80). See the note on the
       step tail.
   * - F6
     - Conveyor 1 ties z1 and z2 to vdd, so its two bottom replicas sink
       2 I_X for nothing.
     - minor
     - Kept. Without the Z copies the phase margin of the follower loops
       falls from 53 to 44.5 degrees. The reason is given at the instance in
       the top cell.
     - ``stability.pm_deg`` (met, 53.3 degrees at tt on the drawn core).
   * - F7
     - A repeated time point passes the reader and ends as "thd_pct is not
       finite" with no file named.
     - minor
     - The wrdata reader refuses a repeated scale point and names the file
       and line.
     - The measurement tests (pytest).

Review of the quiet output path
-------------------------------

The first attempt of the quiet design (20 pF on vh, 10 pF on vq, the split
second Z output and the output copy) was reviewed twice after it was built:
once from the specification and the change alone, and once by running the
landed cells as a user would. Rows Q1 to Q9 keep both reviews' cases. Figures
in the last column come from ``signoff run signoff/blocks.toml`` (schematic)
and ``signoff sim signoff/calmbandpass.toml`` (drawn core), 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - With no input ``out`` sources 1.1 nA at tt and 2.2 nA at ff_hot
       (26% of the output for 0.5 I0), spread to 4.1 nA over mismatch, and
       follows vdd (47 dB of rejection at 1 kHz). Conveyor 2's split
       replica has its drain on the copy's pfet diode, far from x.
     - serious
     - A cascode MRC2, a copy of M3 in pocket x, holds the replica's drain
       at x, and the copy's diodes and mirrors are self-cascodes. See the
       note on the standing current at the output.
     - ``out_standing`` (0.86 to 2.69%), ``out_standing_n1`` (1.33 to
       3.83%), ``supply_rejection`` (71.9 to 75.5 dB) and
       ``comparator_quiet_mismatch`` (no decision in 10 samples at
       ff_hot), blocks rows.
   * - Q2
     - The 30 pF on vh and vq doubled every switch-on: 19.2 ms from the
       supply ramp at N = 1 at tt, 21.3 ms at ss_cold, and the
       datasheet's switch-on testbench stopped on a drifting idle current.
       The slow levels also raised the decay ratio at ss_cold to 0.144.
     - serious
     - A start-up charger drives vh from vdd while vq is below its level
       and leaks once it is there. The switch-on testbench integrates with
       Gear. See the note on level start-up.
     - ``startup_n1`` (8.1 to 10.3 ms, limit 12 ms, blocks row);
       ``step.decay_ratio`` (0.0014 to 0.0038); ``make behaviour`` runs
       through.
   * - Q3
     - The copy's poles at 2.3 to 3.4 f0 cost gain: 1.643 after overload at
       ss_cold against the row's 1.6.
     - moderate
     - The output mirrors have a gain of 9/8 in whole fingers. The poles
       were left unequal, because equal poles raised the second harmonic at
       ff_hot from 0.6 to 1.3%.
     - ``overload_gain`` (1.77 to 1.79), ``tone.gain_f0`` (1.80 to 1.82,
       drawn core).
   * - Q4
     - At ff_hot 6 of 10 mismatch samples exceed 1% of THD, while the THD
       row holds only for the nominal part.
     - moderate
     - The replica's excess was the largest part of the imbalance and is
       gone (Q1). The spread is printed in every run.
     - ``thd_mismatch_stretch`` (stretch row, calmbandpass
       configuration).
   * - Q5
     - The note on the quiet vqx level said that the copy's noise replaces
       that of conveyor 2's Z copy. The copy holds 13% of the output noise
       and nets about 0.8 dB for 28.5 nA.
     - minor
     - The note is corrected.
     - ``make budget``, which gives each block's and device group's share.
   * - Q6
     - The first attempt leaves DR 1.5 to 2.0 dB short of 37 dB at every
       corner.
     - serious
     - Two further attempts and the analysis of what bounds the row, in the
       attempts at the dynamic range row. The row stays open.
     - ``noise.dr_db`` (35.43 dB at ff_hot, open).
   * - Q7
     - The 100 x 100 um and 70 x 70 um MIM capacitors of vref exceed the
       kit generator's 30 um.
     - minor
     - Not mended yet. vref is still a schematic, and both capacitors
       will be drawn as arrays of units when it is drawn.
     - None yet.
   * - Q8
     - The second harmonic at ff_hot does not come from the vqx offset, and
       the copy's halves have unequal poles.
     - minor
     - With Q1 mended it fell from 0.79 to 0.25% (attempt 6).
     - ``thd.thd_pct`` at ff_hot (0.83%, drawn core).
   * - Q9
     - The reviewed copy of the output copy lacked junction areas.
     - minor
     - The committed cell has them on every device.
     - The cell file.

Review of the level-up decoupling
---------------------------------

The second attempt at the dynamic range row (XCB 20/20 um in every
conveyor) was reviewed before it was built, from the specification and the
change alone, on the schematic and on a stand-in for the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - After N falls from 15 to 1 at Q code 2 the output peaks at 4.45 nA
       at tt and 5.33 nA at ff_hot (1.68 and 2.23 nA before), above the
       comparator's 4 nA threshold for 46 to 70 us, because b takes longer
       to fall.
     - moderate
     - Kept. The datasheet gives the time for which the comparator must be
       ignored after a code change, from the switch-on testbench.
     - ``make behaviour`` (switch_on, the down change): 4.03 nA at tt,
       above the threshold for 0.08 ms in that testbench's sequence. The
       datasheet says to ignore the comparator for 0.1 ms after N falls.
   * - X2
     - The follower loops' phase margin nears 45 degrees once pocket d
       grows (46.1 degrees at the ss_cap_low crossing on a stand-in).
     - moderate
     - XCB is drawn and extracted. The drawn pocket d holds 317 fF
       (cccii) and 324 fF (cccii_q).
     - ``stability.pm_deg`` (46.9 to 49.7 degrees at the sign-off
       corners, drawn core). By hand at two crossings, with the pockets'
       junctions at their tt value: 45.96 degrees at ss_cap_low and 50.6
       at ss_hot, so ss_cap_low keeps under 1 degree of margin.
   * - X3
     - THD at N = 1 rises by about 0.13% on a row that is already open.
     - minor
     - None. With the output path mended the row reads 1.23 to 1.34%.
     - ``thd_n1`` (open, blocks row).
   * - X4
     - Margins shrink at the slow corners: THD at ss_cold, Q at code 3,
       and the gain after overload.
     - minor
     - None, every row is met.
     - ``thd.thd_pct`` 0.88% at ss_cold (drawn core); ``q_code3`` 3.10
       and ``overload_gain`` 1.79 at ss_cold (blocks rows).

Later findings
--------------

Faults found in the finished filter by runs that the earlier rows lacked.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Q at code 2 left 1.6 to 2.6 in a few of 100 mismatch samples, down
       to 1.53 at ss_cold.
     - minor
     - Larger top mirror and MD1, M3 in conveyor Q, and C1 two units
       fewer to centre Q.
     - ``q_mismatch``, 100 samples a corner; ``q_mismatch_cold`` at the
       crossings.
   * - L2
     - THD at ss_cold reached 1.01% with the comparator input at 0.45 V.
     - minor
     - The output copy's nfet self-cascode holds 2 UT, and its pole is
       moved.
     - ``thd_out_low`` and ``thd_out_high`` at every corner.
   * - L3
     - A second draw of 300 mismatch samples gave Q from 1.57 to 2.78 at
       ss_cold.
     - major
     - None kept. Narrowing the spread costs phase margin or THD (three
       attempts).
     - ``make crossings``, second draw; listed unmet.
