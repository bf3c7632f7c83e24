.. ----------------------------------------------------------------------------
.. design_review.rst          Findings of the plan's design reviews
.. ----------------------------------------------------------------------------

===========================
Honvga design review record
===========================

1. First review
===============

The plan (architecture revision 1) was reviewed against the specification
before any circuit was drawn. Every finding below was fixed in revision 2,
which the circuits in ``spice/`` follow, and no requirement was eased. The
table lists each failing case, its severity, the fix and the bench or run
that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 28 21

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The off level vl passed by an hv NMOS whose gate reaches only vdd
       (Vgs at most 0.35 V) leaves a line at vdd after a switch, so a cell
       splits its current and the gain sits 1 to 6 dB off.
     - serious
     - Both levels are passed by hv PMOS gated by hv NAND2 logic in
       ``steering_switch``. vl is an I R drop of 1 kohm that sinks the
       lines' charge.
     - ``codes`` (function_typical) and ``powerup`` (settling, function) in
       transient, and their printed ``line_error_mv``.
   * - R2
     - Cascode bias and vl from npn emitter followers cannot reach
       vdd - 0.25 V, so the driver saturates and its cascode exceeds 1.6 V
       Vce at the fast corner.
     - serious
     - Cascode bases on vdd, vl as an I R drop, vb_in and vb_drv from
       diode-connected replicas with ballast rppd. No npn follower is used.
     - ``sparam`` prints ``vce_min_v`` and ``vbc_max_v`` of every HBT
       outside the array at every corner, bounded by goals.
   * - R3
     - Counting cjep as well as cjc, the output devices change op's
       capacitance between 50 and 20 cells by a phase spread of 4.4 to
       7.1 deg.
     - serious
     - A collector dummy per cell and side (base and emitter on sd).
     - ``phase_spread`` with 20 samples. The ``cell`` bench (``make cell``)
       prints op's capacitance with the cell on and off, see section 3.
   * - R4
     - A 200 pH load resonates with the op node at 17 to 19 GHz, so S21
       falls to 1 to 3 dB.
     - serious
     - L sized from the node's capacitance. It is 84 pH with the driver's
       real input on op.
     - ``s21`` at every corner, and ``peak_ghz`` printed by ``sparam``.
   * - R5
     - The benches needed about 310 CPU minutes against 240 for a
       30 minute CI on 8 cores.
     - serious
     - A CPU column in the bench table, the model's ramps shared, and a
       100 ns class of whole-circuit transient.
     - The measured CPU time of each bench and CI's wall time are in the
       README.
   * - m1
     - In power-down the bench's iref turns the mirror on against the
       clamps, which then draw milliamperes from vdd.
     - minor
     - iref itself is clamped to vss in power-down.
     - ``pd_current`` at ss_hot and ff_hot (``powerup``).
   * - m2
     - The level shifter is never run with 1.08 V logic against 2.1 V.
     - minor
     - A crossed-corner run of the level shifter, see section 3.
     - ``level_shifter`` at ss_cold with vdd 2.1 V (a row of the project's
       own configuration) and ``make crossed``.
   * - m3
     - seg bits synchronised one by one can pass through an unasked code.
     - minor
     - seg is accepted as a bus once two successive synchronised samples
       agree.
     - The sequencer's self-checking bench, which is not built yet and is
       listed as open. ``codes`` walks the five codes through the real
       synchroniser.
   * - m4
     - If the input pair turns off before the lines fall, its emitter node
       floats with the bases at 0 V, a 1.4 V reverse Vbe.
     - minor
     - en[4:0] clears one cycle before bias_en.
     - ``powerup`` prints ``reverse_vbe_max_v`` over power-down entry.
   * - m5
     - A power-up bench that starts powered down at -40 C starts every HBT
       at zero current, where self-heating can stall.
     - minor
     - The bench starts from reset, powers up, then asserts and releases
       pd.
     - ``powerup`` at ss_cold.
   * - m6
     - Five codes simulated as five runs draw five mismatch samples and
       triple the step sigma.
     - minor
     - The five codes run in one deck invocation with alterparam.
     - ``sparam``.
   * - m7
     - rf_out at vdd into ground-referenced 50 ohm ports draws about 33 mA a
       side, and a termination ahead of the input MIM draws from vb_in.
     - minor
     - A floating 100 ohm load with 30 fF a side, and the termination behind
       the input MIM.
     - ``power_mw`` at tt.
   * - m8
     - The pd synchroniser takes 10 to 15 ns, not 10 ns.
     - minor
     - WAIT = 3, and the settling budget shows the slow case.
     - ``settling`` at every corner.
   * - m9
     - The step sigma with one instance per device is 0.046 dB, not
       0.073 dB.
     - minor
     - One npn13G2 instance per device, budgets corrected.
     - ``gain_step_min`` and ``gain_step_max`` with 20 samples.

2. Second review
================

A second reading of the plan and the specification raised two more cases.
Each was worked as the table says.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 28 21

   * - id
     - failing case
     - severity
     - fix or status
     - covered by
   * - S1
     - The level shifter is a ratioed latch, and its hardest case (1.08 V
       logic against 2.1 V, -40 C, slow NMOS and fast PMOS) lies outside
       the locked corners.
     - serious
     - Sized for that case (see section 3).
     - The row ``level_shifter_crossed`` of the project's configuration
       (ss_cold with vdd 2.1 V) and ``make crossed`` (slow NMOS, fast PMOS).
   * - S2
     - No bench for the binding rows uses the extracted array, so the
       layout's wiring never reaches a row.
     - serious
     - Not built yet. Once the array is drawn, ``sparam``, ``compression``
       and ``powerup`` must instantiate its extracted netlist at every
       corner, with its 300 devices kept as separate instances, and every
       binding row is run again.
     - Listed as open in ``signoff/pending``.

3. Results of the review benches
================================

The ``cell`` bench switches one steering cell on and off and prints the
capacitance that op sees at 28 GHz, with and without the collector dummy. The
table gives the figures of ``make cell`` (``signoff sim signoff/honvga.toml
cell --corner tt``) on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - cell
     - on (fF)
     - off (fF)
     - difference (fF)
   * - with collector dummy
     - 5.640
     - 5.625
     - 0.015
   * - without collector dummy
     - 2.864
     - 2.777
     - 0.087

Between 50 and 20 cells the dummy leaves 0.46 fF a side of difference on op
in place of 2.6 fF. The difference without it is smaller than the review's
estimate of 4.3 fF, so the bare array would already have met the phase row at
tt, but the dummy keeps the margin at every corner.

The level shifter was run in its hardest case outside the locked corners with
``make crossed`` (slow NMOS and fast PMOS, hv and lv, HBT and passives at
their slow corner, -40 C, vdd 2.1 V, vdd_logic 1.08 V) on 2026-12-20. It
switched both ways, rising in 1106 ps and falling in 691 ps, with 38 fA of
static current. Within the locked corners its hardest case, ss_cold with vdd
2.1 V, gave 1355 ps and 843 ps (``signoff sim signoff/honvga.toml
level_shifter``). The latch still flips with 0.95 V of logic in the crossed
case and fails at 0.85 V, where the hv NMOS reaches its threshold.
