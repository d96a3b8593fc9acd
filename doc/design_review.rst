Design review
=============

The plan was reviewed twice before and during the first cut. Each finding is listed
with the case that breaks it, how serious it is, what we changed, and the test or bench
run that covers it. "None yet" means no run in the project shows the fix so far.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Make waited for the whole new driver after the old gate was sensed off, so a
       1.4 to 1.8 V step drooped to 0.47 V at tt.
     - serious
     - Make and break leave the decoder together, the make path is slower, and an
       off-sense guard in the last stage holds a make until every other gate is past
       its sense point.
     - Switching bench: dead_time_ps, droop_pct, guard_margin_ps, cross_charge_pc.
       At tt only so far; droop and guard margin miss the budget (see the failure note
       on the guard path).
   * - DR-2
     - A bank on every driver doubled the step of an up-step when break had to finish
       before make.
     - serious
     - Make and break now run in parallel, so banks on all trim nodes move every edge by
       one step. One code drives all five banks.
     - ``tests/test_bank.tcl``: p18 trim node monotonic over all 16 codes at tt,
       6.1 ps a code rising and 5.7 ps falling.
   * - DR-3
     - The detector nulls rise plus fall only, and the other drivers are not sensed.
     - serious
     - Skew after trim is taken over all 12 transitions. Untrimmed mismatch is met by
       sizing.
     - Trim bench, every corner and sample, and ``make trim100``: 100 samples at tt
       on the drawn core, recorded in "Trim record: 100 mismatch samples at tt". One
       sample ends at 15.02 ps and the spread is over its 4 ps budget in 79 samples, so
       sizing has not met the untrimmed budget (see the note on skew after trim over 100
       samples).
   * - DR-4
     - The lock point ran out of the code range at ff with comparator offset.
     - serious
     - Centre bank searched first with cell a at code 8, ``clipped`` output, PMOS-input
       StrongARM. The centre bank is now 8 bits of quarter steps (see R2-4).
     - ``tests/test_search.tcl`` with offsets of +5 and -5 mV in both cell orders; trim
       bench prints centre and codes and fails when clipped.
   * - DR-5
     - The reference lacked the n06 break that precedes the cell's p18 make.
     - serious
     - The guard sits after the trim node and the reference copies the p18 path with the
       guard released.
     - Trim bench. The guard margin is negative in the first cut, so the output make
       edge is set by the guard and not by the trim node (see the failure note).
   * - DR-6
     - An NMOS comparator pair is cut off at 13 mV.
     - serious
     - PMOS-input StrongARM.
     - ``tests/test_comparator.tcl``: +-0.5 mV at 5, 13 and 25 mV at tt, ss_cold and
       ff_hot, and a ``.noise`` estimate.
   * - DR-7
     - Gating the register clock with en delayed wake-up past 10 ns.
     - serious
     - The register loads on every clock edge and en only forces the makes off.
     - Wake bench, en raised at three clock phases.
   * - DR-8
     - The standby row depended on an unstated stopped clock.
     - moderate
     - The row is measured with the clock stopped, and the clocked current is reported.
       The trim controller's clock passes the kit's clock gate only while test is high,
       and its registers are held in reset while test is low.
     - Standby bench: current_ua and clocked_current_ua. Logic bench: no strobe or bank
       change outside test mode.
   * - DR-9
     - tg10 is near threshold at ss_cold.
     - serious
     - tg10 sized at ss_cold. The lvt nfet uses l=0.15, which has a higher threshold but
       43% less gate area per ohm than l=0.35 at ss_cold.
     - Switching bench level error (tt so far), power bench at tt, standby at ff_hot.
   * - DR-10
     - CI time was understated.
     - moderate
     - 32-symbol de Bruijn sequence for power, 13 symbols for switching.
     - ``.ci/run`` prints each bench's CPU time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - A bank on the p18 trim node alone cannot align the transitions that use other
       switches, so a 30 ps late clock on one cell stays 30 ps late on 0 to 1.
     - serious
     - A bank on the penultimate node of every driver, one code, units scaled with each
       penultimate stage.
     - Trim bench skew over all 12 transitions; trim test with 30 ps on one cell's clock
       in both orders. Cell a late ends 5 ps off; cell b late is over-corrected to
       17 ps early, a listed miss (see the note on trim over-correction).
   * - R2-2
     - Test mode bypassed the level register, so a late clock branch was never seen.
     - serious
     - The toggle enters both cells' level registers through their data inputs, and the
       reference leg starts with a copy of the decoder and its clock branch.
     - Trim test with 30 ps on one cell's clock input, both orders.
   * - R2-3
     - Nothing checked the selector, XOR, filter or comparator on transistors.
     - serious
     - The trim bench runs the XOR average through both selector paths near the lock
       point and the comparator's decisions around the threshold on transistors with the
       sample's mismatch, and fits the model to them. Each window starts 16 ns after its
       code change and reads the PA pins at the middle of their settled swing (see the
       note on the slicer mismatch).
     - Trim bench. The filter time constant is not fitted.
   * - R2-4
     - The 4-bit centre bank could not reach lock at ff with 3 sigma offset.
     - serious
     - The centre bank has 8 bits of quarter steps (64 LSB), with no fixed units, and the
       trim bench fails when clipped is raised. The threshold divider is 1/45 of vdrv
       since the reference leg took the final tails and the drawn wiring (see the note
       on the lock point).
     - Trim bench at every corner.
   * - R2-5
     - Two separate truncations at a 10 ps step use up the skew budget at ss.
     - serious
     - After cell a, the reference is re-centred on it and moved half an LSB later, so
       cell b rounds to the nearest code (see FC-7).
     - ``search_rounding_*`` in ``tests/test_search.tcl``.
   * - R2-6
     - Waking with a stale register drives the wrong level.
     - serious
     - The clock must load the wanted word before en rises. The wake bench starts from
       standby with the clock stopped and follows that order.
     - Wake bench.

Review of the first cut, time alignment
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC-1
     - The detector sensed the p18 trim node, which set no PA edge while every make
       waited for the guard, so the search mostly left both codes at 8.
     - serious
     - Each PA pin reaches one shared slicer through its own transmission gate, so the
       detector sees the very edges that the skew row judges. The reference leg repeats
       the p18 and n06 paths with the guards released, into a small output stage and a
       slicer copy, before the centre bank.
     - Trim bench at every corner and sample; detector test at tt, ss_cold and ff_hot.
   * - FC-7
     - The searches truncate, so cell b lands -0.75 to +0.5 LSB from cell a, and the
       offset test judged the mean of the 12 transitions.
     - serious
     - The re-centre resolves a sixteenth of an LSB by dithering the centre's last bit,
       cell b is searched 2 1/8 units later, and both take 127 strobes a decision. The
       offset tests judge the worst transition after trim against 15 ps.
     - ``search_rounding_tt`` and ``search_rounding_ff`` (at most 0.54 LSB with noise);
       ``tests/test_trim_offset_*``.
   * - FC-8
     - The comparator's output latch had no defined state outside test mode.
     - moderate
     - A low test holds the comparator in reset and clears its output latch.
     - ``comparator_cleared``; detector operating points; standby bench ``cmp_v``.
   * - FC-9
     - The trim bench took 300 to 470 s of CPU in four ngspice sessions a sample.
     - moderate
     - One session in pipe mode that stops for the search and resumes at the codes found.
       On the drawn core the bench prints where its analysis time goes. A 200 ps step
       limit, initial conditions on the toggle flop and level registers, comparator
       strobes on one toggle phase and one settling symbol cut a sample by about 6%. The
       last runs took 118 to 333 s, 202 s on average, and the CI run 153 to 312 s, 224 s
       on average, still over 2.5 minutes. Looser tolerances move the skews by up to 2 ps
       (see the note on the trim bench run time).
     - ``cpu_s`` of the trim bench; ``.ci/run`` prints every bench's CPU time and fails
       on a bench log without it.
   * - RP-1
     - The skew budget left out the part of each transition's skew that the 0 to 3
       toggle does not show.
     - serious
     - The trim bench prints ``spread_ps`` about the mean of the 0 to 3 and 3 to 0 skews.
     - Trim bench at every corner and sample.
   * - RP-2
     - Truncation left a window 1.25 LSB wide, and at ff the last bits are mostly noise.
     - serious
     - As FC-7.
     - As FC-7.

Review of the first cut, switching path and measurements
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC-2
     - Every make waited for the guard (guard margin -36 to -268 ps at tt), so up-steps
       had about 200 ps of real dead time, the PA pin dipped below its old level, and one
       code moved different transitions by 6 to 12 ps.
     - serious
     - The guard senses the front outputs, one stage ahead of the old switch's gate, in
       one NAND and release driver a switch, and the NMOS tails carry their guard device
       in the penultimate stage. Guard NANDs, sense inverters and release drivers were
       resized for the drawn wiring, each level's NAND and release driver placed in one
       band next to its tail.
     - ``guard_margin_ps`` and ``dead_time_ps`` of the switching bench at every corner,
       drawn core; the crossed-corner runs. Up-step dead time is still up to 83 ps at
       ss_cold and down to -12 ps on 2 to 3 at ff_hot (see the note on dead time over the
       corners).
   * - FC-3
     - Per-transition mismatch that no code removes: 1 um level flops, 2 um make-lag
       devices and small sense and guard devices.
     - serious
     - Per-path devices resized for matching: the decoder's repeat driver into the pick
       gates, the make-lag devices (the p18 one as a 31 um device at l=0.5 behind a
       switch), sense and release devices. The 4 ps budget is still missed: on the drawn
       core ``spread_ps`` was 3.5 to 5.6 ps at tt and 3.4 to 7.6 ps at ss_hot over six
       samples (see the note on the mismatch spread).
     - ``spread_ps`` of the switching bench with ``--samples 6`` and of the trim bench at
       every corner and sample.
   * - FC-4
     - The cross-conduction figure counted each switch's own gate charge returning to its
       rail, read through a 40 ps rail filter.
     - serious
     - The rail sensors sit at the cell pins, and a rail's current counts only while its
       switch conducts by its gate (threshold from a device replica at the corner), from
       a higher rail into a lower one. Device names come from the bench's probes, so the
       method runs on the extracted core.
     - ``measure_cross_charge``, ``measure_cross_charge_gated`` and
       ``measure_cross_charge_direction``; the planted guard fault on the drop row.
   * - FC-5
     - Dead time was timed from filtered rail currents, 140 to 290 ps off and of the wrong
       sign on 1 to 3.
     - moderate
     - Dead time runs from the old switch's gate crossing its own off threshold to the new
       one's gate crossing its on threshold; negative is overlap.
     - ``measure_dead_time``, ``measure_dead_time_swapped``,
       ``measure_dead_time_output_source`` and ``measure_dead_time_missing_edge``.
   * - FC-6
     - The 10% point was the first crossing after the dip, so a pin held low for 1.9 ns
       would still pass the 10-90% rows.
     - serious
     - The transition starts where the PA pin leaves the old level's band of 10% of the
       step in either direction; the dip below the old level is reported as
       ``droop_pct``.
     - ``measure_rise_dip`` and ``measure_droop``.
   * - RP-3
     - The dead-time budget contradicted the dip budget.
     - serious
     - Up-step dead time is designed for 0 to 60 ps, and the dip is reported without a
       budget.
     - ``dead_time_ps``, ``dead_time_max_ps`` and ``droop_pct`` of the switching bench.
