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
     - The bench starts from reset at the power-down operating point and
       powers up from it, as a long power-down leaves the circuit.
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
     - The rows ``level_shift_rise`` and ``level_shift_fall`` of the
       project's configuration (ss_cold and ss_hot, vdd 1.9 and 2.1 V) and
       ``make crossed`` (section 5).
   * - S2
     - No bench for the binding rows uses the extracted array, so the
       layout's wiring never reaches a row.
     - serious
     - The array is drawn, and ``signoff/honvga.toml`` gives it its layout
       key, so every bench simulates its extraction with its 300 devices
       kept as separate instances.
     - Every binding row in the CI run (section 4).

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
a plain ngspice deck (slow NMOS and fast PMOS, hv and lv, HBT and passives at
their slow corner, -40 C, vdd 2.1 V, vdd_logic 1.08 V) on 2026-12-20. It
switched both ways, rising in 1106 ps and falling in 691 ps, with 38 fA of
static current. Within the locked corners its hardest case, ss_cold with vdd
2.1 V, gave 1355 ps and 843 ps (``signoff sim signoff/honvga.toml
level_shifter``). The latch still flips with 0.95 V of logic in the crossed
case and fails at 0.85 V, where the hv NMOS reaches its threshold. That
deck has since been replaced by the crossed configuration of section 5.

4. Third review
===============

The first whole circuit and revision 3 of the plan (the drawn array and the
CPU budget) were reviewed for faults at limits and against the budgets. The
table lists each finding, its fix and the test or run that covers it. The
CI figures are those of the run named in ``doc/run_times.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - id
     - failing case
     - severity
     - fix or status
     - covered by
   * - F1
     - pd_current was read 10 to 15 ns after the clamps acted, on a decay
       of about 6 ns, so it measured the decay and not the leakage.
     - minor
     - Power-down is held for 600 ns, and the figure is the mean of the last
       80 ns before release, whose two halves must agree within 10%.
     - ``powerup`` at ss_hot and ff_hot (stretch row ``pd_current``), the
       plot ``doc/pd_current_tt.png``, and the post's tests of a decaying
       and a short window.
   * - F2
     - The benches took 232 CPU minutes.
     - serious
     - Free step (trtol 2, at most 1 ns) with KLU in powerup and codes,
       the powerup tone from 23 ns after release, codes stepped every
       10 ns, compression in 3 dB levels at a 2.5 ps step with KLU, and the
       extracted array simulated without its dummy ring.
     - CPU of every bench in ``doc/run_times.rst``, from the CI run.
   * - F3
     - compression reads each level 1.1 to 1.6 ns after the tone starts,
       while the driver's base still settles.
     - minor
     - Recorded, not changed, because reading after 4 ns would double the
       bench's CPU. At -11 dBm and tt the window reads the gain 0.074 dB
       above its value at 7.5 to 8 ns of a level held for 8 ns, which puts
       op1db_dbm about 0.3 dB high (5.08 dBm settled against 5.37 dBm).
     - A long run at one level, ``signoff sim`` at tt on 2026-12-21; the
       row ``op1db`` keeps a margin of more than 4 dB.
   * - F4
     - mu_min sat at the top of the 0.1 to 100 GHz sweep at ff_cold.
     - minor
     - The wide sweep runs to 500 GHz (``make stability-wide``). On the
       extracted array at ff_cold (commit 6c66f89) mu_min was 1.0118 at
       131.9 GHz for every code, 1.0126 below 100 GHz and 1.021 at
       500 GHz.
     - ``make stability-wide``, recorded here.
   * - F5
     - The gain jumps at every code change, by 1.66 dB at tt on the
       extracted array.
     - minor
     - See the design notes, section 1.19.
     - ``codes`` prints ``spike_db``, bounded by a goal of 0.5 dB.
   * - F6
     - envelope_db failed when the last window ended at the run's last
       point.
     - minor
     - The last edge is clipped to the run.
     - A test whose window ends exactly at the last sample.
   * - L1
     - Uneven coupling of op and on to cp changes the step with the code.
     - serious
     - The outputs are balanced by Metal3 fingers. C(op,cp) - C(on,cp) is
       0.05 fF and C(on,cn) - C(op,cn) 0.16 fF.
     - The array configuration prints both, bounded by goals of 2 fF.
   * - L2
     - A one-row array puts long trunks on op and detunes the load.
     - serious
     - A block of 149.4 x 126.9 um with a centre spine, the longest trunk
       71.7 um. Its wiring is still 141 fF on op (section 4 of the design
       notes), and the VGA load was retuned from 84 pH to 62 pH.
     - ``s21`` and ``peak_ghz`` of ``sparam`` on the extracted array at
       every corner.
   * - L3
     - The ring's dummies are simulated in every row.
     - minor
     - ``make extract`` writes the extraction less the 74 shorted ring
       dummies, which still matches the schematic, and every row simulates
       that netlist.
     - The array configuration's LVS and extraction, and the CPU in
       ``doc/run_times.rst``.
   * - L4
     - codes ran its tone for 68% of the run.
     - minor
     - The tone starts 2 ns before the first gain window, and seg changes
       every 10 ns, the fastest that the sequencer accepts.
     - CPU of ``codes`` in ``doc/run_times.rst``.
   * - L5
     - The planted fault rebuilt the netlist only, not the GDS.
     - serious
     - The fault's build runs the generator, ``make layout`` and
       ``make extract``, because the layout script reads the generator's
       cell counts and order.
     - The fault ``swapped_segment_cells`` caught on the extracted array in
       CI.
   * - l1
     - The CPU table did not add up and had no line for DRC, LVS and
       extraction.
     - minor
     - Table corrected in revision 3.
     - CPU recorded in ``doc/run_times.rst``.
   * - l2
     - KLU set in the sign-off options would break .noise.
     - minor
     - KLU is set in the transient decks only.
     - ``signoff/honvga.toml`` sets no KLU.
   * - l3
     - The extraction renames devices, so the 20 fixed seeds become new
       dies, and the largest step sits 0.05 dB above the cell ratio.
     - minor
     - 300 samples at tt on the extracted array (``make sparam-samples``,
       commit 6c66f89): the largest step had a mean of 2.2085 dB and a
       sigma of 0.0446 dB, and one sample of 300 reached 2.358 dB, above
       the specification's 2.35 dB. The record on commit 0b59f13 is
       under G4. The excess comes from the output
       voltage fed back through the conducting output devices (design
       notes, section 3). A cross-coupled capacitance would cancel it at
       28 GHz, but the kit's smallest MIM is 73 fF and a drawn one would
       break the 2 fF balance of L1, so it was not fitted.
     - ``make sparam-samples``, recorded here and listed in
       ``signoff/pending``.

5. Crossed corners
==================

The locked corners move every device type together. Each block's shortest
bench was run once, outside CI, at the crossings that the specification's
ranges allow (``make crossed``, the configuration
``bench/crossed/crossed.toml``, which adds the corners below to the
sign-off configuration). vdd_logic is 1.08 V at every crossing, the weakest
drive of the level shifters and the slowest logic. The table defines the
crossings.

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS
     - HBT
     - res, cap
     - temp (C)
     - vdd (V)
   * - mos_slow_hbt_fast_hot
     - ss
     - bcs
     - wcs
     - 85
     - 1.9
   * - mos_fast_hbt_slow_hot
     - ff
     - wcs
     - bcs
     - 85
     - 2.1
   * - sf_hot, fs_hot
     - sf, fs
     - wcs
     - wcs
     - 85
     - 1.9
   * - ss_cold_2v1
     - ss
     - wcs
     - wcs
     - -40
     - 2.1
   * - ff_hot_1v9
     - ff
     - bcs
     - bcs
     - 85
     - 1.9
   * - slow_rc_fast_hot
     - ss
     - wcs
     - bcs
     - 85
     - 1.9
   * - fast_rc_slow_hot
     - ff
     - bcs
     - wcs
     - 85
     - 2.1

85 C is the hardest end for the analog blocks, where gain, Vce and S11 are
worst, and for the level shifter's delay. The level shifter ran at both ends
of temperature and vdd at every crossing. The figures below come from the
run of ``make crossed`` started at 00:10 on 2026-12-21 (commit 7d05b26 with
the extracted array) and, for the one failure, from the runs after its mend.

.. list-table::
   :header-rows: 1

   * - bench
     - worst figure over the crossings
     - where
     - result
   * - ``level_shifter``
     - 1890.6 ps rising, 1038.1 ps falling
     - MOS ss, 85 C, 1.9 V
     - flips everywhere, within 2000 ps
   * - ``sequencer_tran``
     - unmute 30.15 ns after pd falls, 0 code errors
     - mos_slow_hbt_fast_hot
     - releases in order at all six crossings; ss_cold_2v1 (unmute
       29.68 ns after pd falls, 0 code errors) ran for 60 CPU minutes, past
       signoff's 30 minute limit, and was run again without it
   * - ``driver_stage``
     - 7.540 mA and 3.694 mA (-5.8 and -7.6%), Vce 0.509 V
     - ff_hot_1v9, fast_rc_slow_hot
     - currents within 15%, no saturation
   * - ``cell``
     - 0.030 fF on and off difference with the dummy
     - mos_fast_hbt_slow_hot
     - the dummy holds op's capacitance
   * - ``vga_stage``
     - steps 1.934 to 2.191 dB, phase spread 1.53 deg
     - mos_fast_hbt_slow_hot, ff_hot_1v9
     - within the limits
   * - ``sparam``
     - S21 13.15 dB, steps 1.937 to 2.215 dB, phase spread 1.48 deg,
       S11 -14.12 dB
     - slow_rc_fast_hot, sf_hot
     - within the limits
   * - ``sparam`` at ss_cold_2v1
     - no figure at first, 17.00 dB after the mend
     - ss_cold_2v1
     - failed, mended, kept as a row

``sparam`` stopped at ss_cold_2v1 because the operating point of code 4 did
not converge. The collector dummies of segment 4, idle in that code, sit at
zero bias (collector on op, base and emitter on sd4, both at vdd), and at
-40 C with the highest supply their conductances underflow. The AC benches
now set a gmin floor of 1e-10 S, which moved no ``sparam`` figure at tt in
its fourth digit and gave S21 of 17.00 dB, steps of 1.940 to 2.214 dB, a
phase spread of 0.56 deg and S11 of -15.00 dB at the crossing. The case is
kept as the row ``s21_cold_high_supply`` of the project's configuration
(ss_cold with vdd 2.1 V). The level shifter's slowest case, 85 C against
1.9 V, is now held by the rows ``level_shift_rise`` and ``level_shift_fall``
at ss_hot as well as ss_cold, each at 1.9 and 2.1 V.

5.1 Crossed corners with the gain modes
---------------------------------------

``make crossed`` was run again on commit c7a4011, the circuit with the gain
modes before the repairs of section 7, from 15:11 on 2026-12-21. The
bipolar group (``cell``, ``vga_stage``) and the level shifter gave the
figures of the table above to the printed digit where they repeat (the
level shifter 1890.6 ps rising and 1038.1 ps falling, within 2000 ps). The
sequencer's transient released in order with no code error at the five hot
crossings (unmute 29.20 to 30.10 ns after pd falls), but at ss_cold_2v1 the
tripled time-out ended it after 89.7 CPU minutes. The crossing's
configuration now multiplies every time-out by 5, and a run on commit
31d50b9 was stopped unfinished after 91 CPU minutes, so the crossing is
listed in ``signoff/pending`` with no figure. The analog group and the gain modes' short benches, now a
line of ``make crossed``, were run again on commit be0d6c4 with the
repaired attenuator (``signoff sim bench/crossed/crossed.toml --samples 0
driver_stage sparam`` and ``modes_steps ron_loop`` at the eight crossings).
The table gives their worst figures.

.. list-table::
   :header-rows: 1

   * - bench
     - worst figure over the crossings
     - where
     - result
   * - ``sparam``
     - S21 13.47 dB, steps 1.936 to 2.219 dB, phase spread 1.66 deg,
       S11 -15.45 dB, Vce 0.581 V, Vbc 0.235 V
     - sf_hot, fs_hot
     - within the limits, also at vdd 2.1 V (S21 17.27 dB at ss_cold_2v1)
   * - ``driver_stage``
     - 7.540 mA, Vce 0.509 V
     - ff_hot_1v9, fast_rc_slow_hot
     - no saturation
   * - ``modes_steps``
     - attenuator step 7.705 to 8.100 dB, fine step 0.983 to 1.015 dB,
       phase difference 2.35 deg
     - slow_rc_fast_hot, ss_cold_2v1, mos_fast_hbt_slow_hot
     - within the rows (8.0 +- 0.35 dB, 1.0 +- 0.15 dB, 3 deg)
   * - ``ron_loop``
     - phase margin 78.6 deg; von within 1% 15.20 ns and the conducting
       gate 17.00 ns after the enable
     - ss_cold_2v1; slow_rc_fast_hot
     - margin met; the start misses 15 ns at slow_rc_fast_hot, listed

At slow_rc_fast_hot the low rppd asks the slow switches for more drive, so
von sits at 1.030 V against 1.08 V of logic supply and the loop gain falls
to 9.8 dB (design notes, section 1.73). The stability sweep to 500 GHz at
ff_cold (``make stability-wide``, its recipe run on commit be0d6c4) gave a
smallest mu of 1.0118, at 131.9 GHz.

With the second wiring pass, the retuned load and the driver's new cascode
bias, the analog group was run again on commit 0b59f13 (``driver_stage
sparam`` at the eight crossings). ``sparam`` gave S21 of 13.48 dB at its
worst (sf_hot and fs_hot, 13.86 dB at 2.1 V), steps of 1.935 to 2.217 dB, a
phase spread of 1.67 deg, S11 of -15.44 dB, Vce of 0.638 V and Vbc of
0.177 V, all within the limits and above the 13 dB of ``s21_hot_margin``.
``driver_stage`` gave 7.50 to 8.25 mA a side and Vce of 0.675 V at the
least. Its Vbc figure in that run still read the cascode base as vdd and
is not quoted; the deck now reads the base node itself (0.152 V at tt). The
sweep to 500 GHz at ff_cold gave a smallest mu of 1.0112 on the same commit.

6. Fourth review
================

The built specification and revision 4 of the plan (the gain modes, the
model's large-signal fit and the CPU budget that carries them) were reviewed
for faults in the new states, at their changes and against the budgets. The
table lists each finding, its fix and the test or run that covers it. The
figures are those of the CI run named in ``doc/run_times.rst`` unless a row
names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - id
     - failing case
     - severity
     - fix or status
     - covered by
   * - G1
     - The model's compression came from a 2.2 ns ramp that the driver's
       base bias could not follow, and ranked the corners against the
       transistors.
     - serious
     - Every stage's AM-AM and AM-PM is fitted from held levels aimed at
       output powers, the three around 1 dB held 1.3 ns, and the model
       bench reads its own transistor compression from the same levels.
       The levels still drift by up to 0.013 dB over their last windows,
       so the reference sits about 0.1 dB above a fully settled CW reading
       at tt (design notes, section 1.47).
     - The row ``model_op1db_agreement`` (at most 0.5 dB, goal 0.2 dB) at
       every corner, and ``hold_drift_db`` printed beside it.
   * - G2
     - ``model_gain`` holds by construction and checks the cascade, not the
       model.
     - minor
     - Kept as the specification's row. The README says what it checks, and
       the model's own test is G1's row.
     - G1's row.
   * - G3
     - The EVM counted the channel's linear response as distortion.
     - serious
     - EVM after timing alignment and a per-carrier equaliser estimated
       from the frame, with the single-gain figure printed beside it
       (``evm_single_gain_db``).
     - The model's tests (a channel with 3 deg of phase ripple reads below
       -60 dB after equalisation and above it before), and the stretch rows
       ``evm`` and ``evm_att``.
   * - G4
     - One die in 300 puts the largest step above 2.35 dB.
     - serious
     - Three recorded attempts (design notes, sections 1.80 and 1.81).
       Drawn neutralising plates of up to 1.9 fF, inside the 2 fF bound on
       each emitter net's imbalance, took only 0.01 dB off the step, and
       drawn 50 ohm emitter degeneration cut its sigma from 0.045 to
       0.031 dB but took S21 at ss_hot to 12.60 dB. Neither was kept. 300
       samples at tt on the extracted array (the command of ``make
       sparam-samples`` on commit 0b59f13) gave a mean of 2.2175 dB and a
       sigma of 0.0452 dB (mean + 4 sigma 2.399 dB), and one sample
       reached 2.3512 dB.
     - The 300-sample record, listed as ``step_max_samples`` in
       ``signoff/pending``; CI's ``gain_step_max`` on 20 samples.
   * - G5
     - S21 at ss_hot falls by the attenuator's loss.
     - serious
     - A second pass on the array's wiring (design notes, section 1.76)
       took op from 141.3 to 132.0 fF and cp from 190.7 to 185.4 fF, and
       the VGA load was retuned from 62 to 63.5 pH (section 1.78). The
       60 fF goals stay out of reach for this floorplan and are listed.
       S21 at ss_hot with the attenuator's reference state is held to
       13 dB by the project's row ``s21_hot_margin``.
     - ``s21_hot_margin`` at ss_hot in CI, the crossed corners'
       ``sparam`` (13.48 dB at sf_hot, ``make crossed``'s analog group on
       commit 0b59f13) and stability at every corner and to 500 GHz at
       ff_cold (mu 1.0112, ``make stability-wide``'s command on commit
       0b59f13).
   * - G6
     - The compression bench read its levels at different steps, each at
       its own point of the tank's slope.
     - serious
     - Every level at exactly 2.5 ps, driven at the frequency that the
       trapezoidal rule maps onto 28 GHz, each window checked for a uniform
       step, and an AC point in the same run (design notes, section 1.33).
     - The stretch row ``review_compression_small`` with its goal of
       0.1 dB at every corner, and the before and after figures in the
       design notes.
   * - G7
     - Released from power-down, the gain stayed up to 0.60 dB short
       100 ns later (``powerup``, commit b22d7bb).
     - serious
     - A 3 nH choke from each VGA input to vsw (design notes, section 1.83).
     - ``settling`` and ``settling_final``, every corner.
   * - G8
     - rst_n lacked its power-up duty, a gain change's acceptance was one
       edge early, the power-down current lacked conditions.
     - minor
     - Datasheet sections 3, 6, 7 and README corrected.
     - Latency read in RTL, conditions in ``powerdown``; gate-level reset
       run not repeated.
   * - R4-1
     - A fine step made by steering a fixed fraction of the pair's
       reference gives 0.70 to 1.28 dB over the corners.
     - serious
     - Nine identical signal sections and a bias section a side, each a
       pair of npn13G2 with its own degeneration, steered by base level,
       because a pair stacked under cp saturates (design notes,
       section 1.39).
     - The rows ``fine_step_min`` and ``fine_step_max`` at every corner and
       the same rows on ``modes_steps`` with 20 samples.
   * - R4-2
     - A bleeder leaves the array short of current in the fine state and
       moves the phase.
     - serious
     - The bias section takes the fine section's place at cp.
     - ``phase_spread_all`` at every corner.
   * - R4-3
     - A switch's on-resistance moves the attenuator's step by more than
       1 dB over the corners.
     - serious
     - rppd resistors like the termination, every switch held at
       1.5 kohm um by a replica loop, 8 dB, a capacitance across each shunt
       resistor.
     - The rows ``att_step_min``, ``att_step_max``, ``att_phase_diff``,
       ``att_phase_diff_code0``, ``s11_all``, ``ron_loop_margin`` and
       ``ron_loop_start`` at every corner, the row ``att_loss``, and the
       planted fault ``attenuator_without_compensation``.
   * - R4-4
     - Every control on one edge passes through 0 dB at the 7 to 8 dB
       crossing.
     - serious
     - The sequencer applies gain-lowering controls two cycles before
       raising ones, and a change inside the window restarts it.
     - The sequencer's bench (every ordered pair of the 20 states, changes
       inside the window) and ``make modes-tran``.
   * - R4-5
     - The CPU budget's lines did not hold.
     - minor
     - powerup holds power-down for 59 ns with the tone from 2 ns before
       the earliest unmute, and the power-down current moved to the
       powerdown bench.
     - CPU of every bench in ``doc/run_times.rst``, and the comparison of
       the short and long powerup decks there.
   * - r4-m1
     - An off switch conducts on negative peaks of the attenuated state's
       swing.
     - minor
     - The switches sit at about 85 mV, which does not keep an off switch
       off on a 0.5 V peak, and the model takes the attenuator's own AM-AM
       and AM-PM from held levels in the attenuated state.
     - The stretch row ``evm_att``.
   * - r4-m2
     - A powerdown bench that starts powered down stalls at -40 C and
       leaves the level shifters metastable.
     - minor
     - powerdown enters power-down from a powered transient and holds it
       with static inputs and clock.
     - ``powerdown`` at ss_hot and ff_hot (locked stretch row ``pd_current``).
   * - r4-m3
     - In the fine state the bias section's noise enters cp.
     - minor
     - The noise figure is given for each mode.
     - The stretch rows ``noise_figure``, ``noise_figure_fine`` and
       ``noise_figure_att`` at tt.

7. Review of the gain modes
===========================

The gain modes were reviewed on the CI run of commit 341184c, with three
short decks run apart from it (``ron_loop`` at ss_cold, ``modes_steps``
with 20 samples at ff_hot, and the loop's start-up with the attenuator in
both states at ss_hot). The table lists each finding, its fix or status and
the test or run that covers it. The figures after the fix are those of the
CI run named in ``doc/run_times.rst`` unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - id
     - failing case
     - severity
     - fix or status
     - covered by
   * - M1
     - The attenuator step at ff_hot under mismatch: 20 samples of
       ``modes_steps`` gave 7.632 to 8.001 dB (sigma 0.081 dB), one below
       7.65 dB, and the nominal step spanned 7.785 (ff_hot) to 8.131 dB
       (ss_cold), while signoff draws samples at tt alone.
     - serious
     - Every rppd of the network, the termination and the loop's
       reference is 1 um long (equal contact share), the replica is tapped
       at its middle, and 125 fF with 21.45 ohm shunt resistors centre the
       step at 7.908 to 8.095 dB over the corners (design notes, sections
       1.63, 1.64 and 1.70). Its goal of +- 0.05 dB is missed and listed.
     - The rows ``att_step_centred_min`` and ``att_step_centred_max``
       (8.0 +- 0.1 dB) at every corner; ``make modes-samples`` at ff_hot
       and ss_cold, below.
   * - M2
     - ``ron_loop_start`` read von, while the shunt switch's gate with the
       attenuator in settled 21.3 ns after the enable at ss_hot, behind
       20 kohm, against unmute 15 ns after the bias enable.
     - serious
     - The bench starts a copy of each state and reads the conducting
       switch's gate, and the gates sit behind 1 kohm (design notes,
       section 1.69).
     - The row ``ron_loop_gate_start`` at every corner; ``make
       powerup-att`` at ss_hot, below.
   * - M3
     - No row bounded the 18-level ladder; level 7 to 8 stepped 0.63 dB
       at tt and levels 5 to 6 1.20 dB.
     - minor
     - ``modes`` prints the ladder's smallest and largest adjacent step
       and each level's error from its nominal gain. The rows are met, and
       their goals (0.8 and 1.2 dB, 0.25 dB) stay listed until code 3's
       excess over its cell ratio is reduced (design notes, section 1.72).
     - The rows ``ladder_step_min``, ``ladder_step_max`` and
       ``ladder_error`` at every corner, and their tests in
       ``tests/test_modes.py``.
   * - M4
     - The planted driver fault was not caught: the model bench's held
       levels, aimed at fixed outputs, drove the faulty driver about 15 dB
       into compression and its runs failed at ff_hot and ff_cold.
     - serious
     - The held levels are aimed from a compression probe of the state at
       maximum gain, and the row ``model_op1db`` moved to the short bench
       ``model_compression``, which the fault reruns (design notes,
       section 1.62).
     - The planted fault ``driver_ballast_narrow`` in CI.
   * - M5
     - The reference state lost 2.86 to 3.20 dB against 2 dB, and S11 of
       the default state over 24 to 33 GHz was -8.91 dB at ss_hot.
     - serious
     - Three recorded attempts (design notes, section 1.65) took the loss
       to 1.96 dB at tt and 2.09 dB at ss_hot, which stays listed, and S11
       over 24 to 33 GHz to -11.77 dB in every state.
     - The rows ``att_loss`` and ``s11_wide_all`` at every corner.
   * - M6
     - The locked stretch row pd_current named powerup.pd_current_ua,
       which powerup no longer prints.
     - minor
     - The lock names powerdown.pd_current_ua, and the project's duplicate
       row is gone.
     - The locked row ``pd_current`` at ss_hot and ff_hot.

``make modes-samples`` (its recipe, ``signoff sim signoff/honvga.toml
modes_steps --corner ff_hot,ss_cold --samples 20``, run on commit f37fec0
on 2026-12-21) gave the attenuator step 7.789 to 8.026 dB at ff_hot (sigma
0.067 dB) and 7.935 to 8.234 dB at ss_cold (sigma 0.064 dB), and the fine
step 0.969 to 1.061 dB and 0.978 to 1.043 dB, every sample inside
8.0 +- 0.35 dB and 1.0 +- 0.15 dB. ``make powerup-att`` (``signoff sim
signoff/honvga.toml powerup --corner ss_hot --at att=1``, the same commit)
settled within 0.5 dB of its final gain of 5.50 dB 34.73 ns after pd fell,
against 36.23 ns at ss_cold with the attenuator out in the CI run of
commit 376ae8d, at 52.62 mW.
