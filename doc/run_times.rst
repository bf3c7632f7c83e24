.. ----------------------------------------------------------------------------
.. run_times.rst              CPU time of the benches and of CI
.. ----------------------------------------------------------------------------

==================
Honvga run times
==================

1. Benches
==========

Every ngspice run is single-threaded, so its wall time is its CPU time. The
table gives the time of each bench in the CI run of 2026-12-20 (``.ci/run``
on a clean clone, eight cores), read from the start and end times of each
run's folder under ``build/signoff/honvga/spec``.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes a run
     - CPU minutes
   * - sparam
     - 5 corners and 20 mismatch samples
     - 0.3 to 0.5
     - 8.2
   * - stability
     - 5 corners
     - 0.4 to 0.7
     - 2.6
   * - compression
     - 5 corners
     - 5.5 to 12.1
     - 44.3
   * - powerup
     - 5 corners
     - 25.2 to 32.6
     - 137.3
   * - codes
     - tt
     - 33.3
     - 33.3
   * - level_shifter
     - ss_cold at vdd 2.1 V
     - 0.1
     - 0.1
   * - planted fault (sparam, 20 samples)
     - 20
     - 0.3
     - about 6

The benches take about 232 CPU minutes against the plan's 150. The whole-
circuit transients cost about 12 CPU s a simulated ns, twice the plan's
6 s, because the 300 HBTs of the steering array cost about 25 ms a time
point and the 28 GHz tone needs a step of 1.7 to 2.5 ps. The sequencer runs
as RTL in d_cosim, because at transistor level it alone would cost more than
the rest of the chip (see the design notes, section 1.6).

2. CI
=====

CI took 2689 s (45 minutes) in that run and 2502 s (42 minutes) in the
final run of the same day, whose figures were the same, against the
30 minute aim. The overrun comes from the powerup runs at five corners and the codes
run at tt, each 25 to 33 minutes long on one core, of which the codes run
started only when a worker came free after about 12 minutes.
