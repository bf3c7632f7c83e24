.. ----------------------------------------------------------------------------
.. run_times.rst              CPU time of the benches and of CI
.. ----------------------------------------------------------------------------

==================
Honvga run times
==================

1. Benches
==========

Every ngspice run is single-threaded, so its wall time is its CPU time
while no more runs than cores share the machine. The table gives each
bench's time in the CI run of 2026-12-22 (``.ci/run`` on a clean clone of
commit 3d4104e with shared files beside it, eight cores, nothing else
running), read from the start and end times of each run's files under
``build/signoff``. A planted fault's time is that of its own runs. Its
build (the generator, ``make layout extract``, about 1 minute for the
generator's fault) is not in the table.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes a run
     - CPU minutes
   * - sparam
     - 5 corners, ss_cold at 2.1 V and 20 mismatch samples
     - 0.2 to 0.6
     - 7.4
   * - stability
     - 5 corners
     - 0.2 to 0.3
     - 1.5
   * - compression
     - 5 corners
     - 0.8 to 1.1
     - 4.7
   * - modes
     - 5 corners
     - 0.5 to 1.1
     - 3.5
   * - modes_steps
     - 5 corners and 20 mismatch samples
     - 0.1 to 0.2
     - 2.3
   * - ron_loop
     - 5 corners
     - 0.1
     - 0.3
   * - powerup
     - 5 corners
     - 5.7 to 7.2
     - 31.5
   * - powerdown
     - ss_hot and ff_hot
     - 0.5 to 0.6
     - 1.1
   * - codes
     - tt
     - 5.4
     - 5.4
   * - level_shifter
     - ss_cold and ss_hot at 1.9 and 2.1 V
     - 0.1
     - 0.4
   * - model
     - 5 corners
     - 1.0 to 1.8
     - 6.3
   * - model_compression
     - tt
     - 0.7
     - 0.7
   * - sequencer (RTL bench and reset test)
     - one
     - 0.1
     - 0.1
   * - sequencer_flow (OpenROAD flow and timing)
     - one
     - 1.4
     - 1.4
   * - planted fault in the generator (sparam at 5 corners)
     - 5
     - 0.2 to 0.4
     - 1.2
   * - planted fault in the driver (model_compression at tt)
     - one
     - 0.5
     - 0.5
   * - planted fault in the attenuator (modes_steps, 5 corners)
     - 5
     - 0.1 to 0.2
     - 0.5
   * - planted fault in the sequencer (sequencer)
     - one
     - 0.1
     - 0.1
   * - array configuration (array, caps, DRC, LVS, extraction, layout fault)
     - 31
     - up to 0.1
     - 1.7

The benches took about 71 CPU minutes against the budget of 120, and the
longest run, powerup at ff_cold, took 7.2 minutes against the limit of 15.
CI took 725 s. powerup runs 470 ns from the power-down operating point with
three tone bursts (33,300 to 40,700 time points), and took 31.5 CPU minutes
against 20.7 for the earlier deck in the CI run of commit 3470705. The
benches that did not change ran about 1.5 times faster in this run than in
that one (39.1 against 59.3 CPU minutes, sparam 7.4 against 9.2, model 6.3
against 11.5), so the whole would take about 107 CPU minutes on that run's
machine, and the powerup run at ff_cold about 11 minutes. The CI run of
commit 376ae8d read 126 CPU minutes for the earlier set of decks on a slower
machine, so a budget read on another machine can differ by that much.
modes_tran (12.4 CPU minutes at tt on commit 31d50b9) runs outside CI as
``make modes-tran``, and the 300 samples of ``make sparam-samples`` (91 CPU
minutes on commit 0b59f13, five at a time) also run outside CI.

2. Step control
===============

The powerup and codes decks integrate by the trapezoidal rule with a free
step (trtol 2, at most 1 ns) and KLU, in place of the 2.5 ps step that the
first circuit held through every run. compression keeps the 2.5 ps step,
because its tone runs throughout (design notes, section 1.24). The truncation error holds the step to the
28 GHz tone while it runs, at about 330 points a nanosecond while the output
is muted and 600 while it carries the tone, and frees it elsewhere. The
powerup tone started 12 ns after pd fell in these runs, while the output
was still muted. Each deck was run once at tt against the same deck (codes) or the first
circuit's deck (powerup) at the fixed 2.5 ps step, all four on one netlist
(commit 7d05b26 with the extracted array and its dummy ring, started
together on 2026-12-21 on a loaded machine). The table gives the figures.

.. list-table::
   :header-rows: 1

   * - figure
     - fixed 2.5 ps step
     - free step
     - difference
   * - codes ``step_error_db``
     - 0.2008
     - 0.2040
     - 0.003 dB
   * - codes ``step_min_db``, ``step_max_db``
     - 1.9778, 2.2008
     - 1.9785, 2.2039
     - 0.001, 0.003 dB
   * - codes ``gain_max_db``
     - 17.573
     - 17.569
     - 0.004 dB
   * - codes ``spike_db``
     - 1.672
     - 1.663
     - 0.009 dB
   * - powerup ``settle_ns``
     - 31.750
     - 31.725
     - 0.025 ns
   * - powerup ``gain_db``
     - 17.578
     - 17.581
     - 0.003 dB
   * - powerup ``power_mw``
     - 50.876
     - 50.868
     - 0.008 mW
   * - CPU of codes
     - 21.2 min
     - 14.3 min
     -
   * - CPU of powerup
     - about 29 min (135 ns run)
     - 11.1 min (489 ns run)
     -

Every gain moved by less than 0.01 dB and the settling time by 0.025 ns.
The powerup figures of the fixed step come from the first circuit's deck
(power-down held 34 ns), read with the same envelope code, because a fixed
step through 400 ns of power-down would take hours. Settling is timed from
pd falling in both, and bias_en_h returned 16.43 ns after it in both.

2.1 Short power-down hold
-------------------------

An earlier powerup held power-down for 59 ns in place of 600 ns and started
its tone 28 ns after pd fell, 2 ns before the earliest unmute, because the
power-down current had moved to the powerdown bench. The bench now starts
from the power-down operating point instead (design notes, section 1.83).
Both decks were run with
``signoff sim signoff/honvga.toml powerup --corner tt`` on one netlist, the
circuit of commit b417d05 (before the gain modes), on 2026-12-21, while
other simulations shared the machine. The table gives the figures.

.. list-table::
   :header-rows: 1

   * - figure
     - 600 ns hold
     - 59 ns hold
     - difference
   * - ``settle_ns``
     - 31.7298
     - 31.7271
     - 0.003 ns
   * - ``gain_db``
     - 17.5801
     - 17.5806
     - 0.0005 dB
   * - ``power_mw``
     - 50.8757
     - 50.8742
     - 0.0015 mW
   * - time points
     - 26030
     - 21974
     -
   * - CPU
     - 497 s
     - 486 s
     -

Every figure moved by less than the 0.05 ns, 0.01 dB and 0.01 mW set for
the change. The CPU fell by much less than the points, because the two runs
shared a loaded machine at different times, so the CPU of the CI run in
section 1 is the one to compare.

2.2 Charge tolerance of the tone decks
--------------------------------------

The input pair's tuning inductor carries no DC, so its truncation error is
bounded by reltol times chgtol, and at the default chgtol the tone decks
took 68% more points (design notes, section 1.58). codes was run at tt with
the default chgtol and with chgtol 1e-13 on one netlist (the circuit of
commit c126685 with the attenuator and the fine step, on 2026-12-21, two
runs started together). The table gives the figures.

.. list-table::
   :header-rows: 1

   * - figure
     - default chgtol
     - chgtol 1e-13
     - difference
   * - ``step_error_db``
     - 0.14401
     - 0.14141
     - 0.003 dB
   * - ``step_min_db``, ``step_max_db``
     - 1.9222, 2.1440
     - 1.9163, 2.1414
     - 0.006, 0.003 dB
   * - ``gain_max_db``
     - 16.432
     - 16.520
     - 0.09 dB
   * - ``spike_db``
     - 0.1373
     - 0.1349
     - 0.002 dB
   * - ``line_error_mv``
     - 0.6892
     - 0.6890
     - 0.0002 mV
   * - time points, CPU
     - 62471, 1228 s
     - 37286, 743 s
     -

The steps moved by at most 0.006 dB and the absolute gain by 0.09 dB, which
is the tone error of section 1.58 of the design notes. powerup was compared
the same way at tt on the circuit of commit 1e82a4c (the replica loop's
fast start), two runs started together on 2026-12-21.

.. list-table::
   :header-rows: 1

   * - figure
     - default chgtol
     - chgtol 1e-13
     - difference
   * - ``settle_ns``
     - 34.225
     - 34.225
     - 0 ns
   * - ``gain_db``
     - 16.274
     - 16.364
     - 0.09 dB
   * - ``power_mw``
     - 53.338
     - 53.337
     - 0.001 mW
   * - ``line_error_mv``, ``line_release_mv``
     - 0.742, 1.138
     - 0.748, 1.115
     - 0.006, 0.023 mV
   * - ``reverse_vbe_max_v``
     - 0.0902
     - 0.0901
     - 0.0001 V
   * - time points, CPU
     - 35522, 821 s
     - 20681, 501 s
     -

The decks with a tone (powerup, codes and modes_tran) set chgtol 1e-13.
powerdown, which runs no tone, keeps the default.

2.3 Truncation tolerance under XSPICE devices
---------------------------------------------

ngspice lowers trtol to 1 in a deck that holds XSPICE devices, here the
sequencer's d_cosim and its bridges, unless the control variable xtrtol is
set, so the tone decks ran at trtol 1 although they set 2. powerup and codes
now set ``xtrtol=2``. Each was run at tt with trtol 1 by ``signoff sim
signoff/honvga.toml powerup`` (or ``codes``) ``--corner tt -j 1``, and then
with xtrtol 2 by ngspice on a copy of the same run folder, on the same
netlist (the working tree of 2026-12-21 between commits c7a4011 and
c056d7f), the two codes runs started together. The table gives the figures.

.. list-table::
   :header-rows: 1

   * - figure
     - trtol 1
     - xtrtol 2
     - difference
   * - powerup ``settle_ns``
     - 34.2251
     - 34.2251
     - 0 ns
   * - powerup ``gain_db``
     - 17.0769
     - 17.1339
     - 0.057 dB
   * - powerup ``power_mw``
     - 53.8584
     - 53.8571
     - 0.0013 mW
   * - powerup ``line_error_mv``, ``line_release_mv``
     - 0.749, 1.088
     - 0.737, 1.115
     - 0.012, 0.027 mV
   * - powerup ``reverse_vbe_max_v``
     - 0.09016
     - 0.09050
     - 0.0003 V
   * - powerup time points, analysis time
     - 16681, 417 s
     - 14515, 367 s
     -
   * - codes ``step_error_db``
     - 0.12853
     - 0.12570
     - 0.003 dB
   * - codes ``step_min_db``, ``step_max_db``
     - 1.9031, 2.1285
     - 1.9033, 2.1257
     - 0.0002, 0.003 dB
   * - codes ``gain_max_db``
     - 16.951
     - 17.016
     - 0.065 dB
   * - codes ``spike_db``
     - 0.1414
     - 0.1440
     - 0.003 dB
   * - codes ``line_error_mv``
     - 0.6880
     - 0.6876
     - 0.0004 mV
   * - codes time points, analysis time
     - 37501, 788 s
     - 30958, 664 s
     -

The steps and the settling time moved by at most 0.003 dB and 0 ns, and the
absolute gain by 0.06 dB, the tone error of a longer step. A trtol of 3 took
24% fewer points in powerup than trtol 1 and moved its gain by 0.10 dB, and
was not adopted. powerdown, which runs no tone, and modes_tran, a record
outside CI, still run at trtol 1.

2.4 Operating points of the AC benches
--------------------------------------

Every operating point of sparam at tt failed its direct Newton attempt
before gmin stepping finished it, and the AC benches recompute the
operating point for every state. With ``noopiter`` ngspice goes straight to
gmin stepping. One operating point of the sparam deck at tt took 4.8 s with
the direct attempt and 3.7 s without it, and the model's stage runs at
ss_hot (17 operating points) took 192 s and 140 s, the two run together on
one netlist. sparam's figures at tt were the same to the printed digit with
and without it (commit c7a4011), and with it sparam ran at all five corners
and at the eight crossed corners. sparam, stability, modes, modes_steps
and the model's stage runs set it.

3. CI
=====

CI took 1311 s (22 minutes) in the run of section 1, against the 30 minute
aim and the 120 minute limit. honvga and steering_array both ended SIGNOFF
OPEN, every failure being an item of ``signoff/pending``, and the tests
printed 221 passed.
