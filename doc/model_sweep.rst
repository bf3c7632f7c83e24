.. ----------------------------------------------------------------------------
.. model_sweep.rst            Behavioural model and its long sweep
.. ----------------------------------------------------------------------------

=========================
Honvga behavioural model
=========================

This record describes the model and circuit before the gain modes: two
stages, five codes and AM-AM and AM-PM fitted to a ramp. The model now has
three stages, the attenuator's included, a parameter set for every one of
the 20 states and fits from held levels (README, section 3). The long
record of the three-stage model was run at tt only, and its record at every
corner has not been made again, so the tables below are of the earlier
model.

1. Model
========

The model splits the analog core at op/on into the VGA stage (rf_in through
vga_input, the extracted steering array and vga_load) and the driver (op/on
to rf_out). Each stage is a differential two-port in a 100 ohm system,
followed by a memoryless compression of its voltage gain against its input
amplitude: a Rapp curve for AM-AM and a Saleh curve for AM-PM. One parameter
set exists for each code and corner, written by the model bench beside its
Touchstone files (``model_parameters.json``, ``honvga_code0.s2p`` to
``honvga_code4.s2p``).

The two-ports come from AC runs of the whole core with its bias, power-down
clamps and steering switches, so every stage sees its real neighbours. Two
drives a code give the full S matrix of each stage from its port waves. The
first is the 100 ohm source together with a test current into the load, and
the second a test current into the split node. The AM-AM and AM-PM come from
one 28 GHz ramp through the whole core at code 0, from -32 to +4 dBm of
available power over 2.2 ns at a fixed 2.5 ps step. Each stage is read
between its own input and output nodes, so the VGA is driven from the 100
ohm source and loaded by the driver, and the driver is driven by the VGA and
loaded by the power amplifier's input.

The EVM signal is a 100 MHz 64-QAM OFDM frame from a fixed seed: 120 kHz
subcarriers, 792 occupied carriers (66 resource blocks), 14 symbols, and a
4096-point FFT, four times the 1024 points of the spacing. Repeated clipping
and filtering holds its PAPR to 10 dB. The frame passes through the model's
frequency response across the channel and both stages' compression, with its
average output 6 dB below the model's own output 1 dB compression point of
that code. EVM is taken after one least-squares complex gain.

The table gives the model bench's figures at every corner, as printed by the
run of section 2. gain_error_db compares the model's S21 at 28 GHz with a
separate AC run of the core with the sparam bench's terminations.

.. list-table::
   :header-rows: 1

   * - corner
     - gain_error_db
     - evm_db
     - op1db_dbm
     - model_step_min_db
     - model_step_max_db
     - nf_db
   * - tt
     - 3.5e-08
     - -28.51
     - 6.45
     - 1.975
     - 2.206
     - 11.20
   * - ss_hot
     - 2.9e-08
     - -28.82
     - 5.55
     - 1.959
     - 2.192
     - not run
   * - ss_cold
     - 4.0e-08
     - -28.38
     - 6.32
     - 1.967
     - 2.208
     - not run
   * - ff_hot
     - 1.3e-09
     - -28.61
     - 6.52
     - 1.972
     - 2.192
     - not run
   * - ff_cold
     - 6.2e-10
     - -28.26
     - 7.04
     - 1.966
     - 2.179
     - not run

2. Run
======

The sweep ran once, on 2026-12-21 from 04:17 UTC, on the working tree of
commit f920d17 with the model package not yet committed. The command was the
one of ``make model-sweep`` with its own output folder::

    MODEL_RECORD=long signoff sim signoff/honvga.toml model \
        --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2 --out build/helper_model/model_sweep
    python3 -m model.sweep build/helper_model/model_sweep tt,ss_hot,ss_cold,ff_hot,ff_cold

Every corner passed and no run failed. The long record ramps every code, so
each code gets its own fit, and it took 152 to 184 CPU seconds a corner (13.6
CPU minutes in all). nf_db is printed at tt alone. It is an estimate from
``.noise`` with the load resistor noiseless and the source legs scaled to
290 K.

3. Results
==========

The table gives each code's output 1 dB compression and its EVM at four of
the ten back-offs of the record (3 to 12 dB in 1 dB steps). The full table,
with the fitted parameters, is written to ``model_sweep.md`` in the run
folder, and every AM-AM and AM-PM point with its fit to
``model_sweep_amam.csv``.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - op1dB (dBm)
     - EVM at 3 dB (dB)
     - EVM at 6 dB (dB)
     - EVM at 9 dB (dB)
     - EVM at 12 dB (dB)
   * - tt
     - 0
     - 6.45
     - -22.24
     - -28.51
     - -33.21
     - -35.25
   * - tt
     - 1
     - 6.07
     - -22.86
     - -28.84
     - -33.32
     - -35.32
   * - tt
     - 2
     - 5.69
     - -23.43
     - -29.21
     - -33.49
     - -35.41
   * - tt
     - 3
     - 5.11
     - -24.09
     - -29.58
     - -33.61
     - -35.45
   * - tt
     - 4
     - 4.35
     - -24.75
     - -29.83
     - -33.58
     - -35.39
   * - ss_hot
     - 0
     - 5.55
     - -22.66
     - -28.82
     - -33.55
     - -35.72
   * - ss_hot
     - 1
     - 5.16
     - -23.24
     - -29.18
     - -33.74
     - -35.85
   * - ss_hot
     - 2
     - 4.61
     - -23.98
     - -29.55
     - -33.82
     - -35.88
   * - ss_hot
     - 3
     - 3.79
     - -24.86
     - -29.90
     - -33.78
     - -35.79
   * - ss_hot
     - 4
     - 2.81
     - -25.35
     - -30.07
     - -33.72
     - -35.70
   * - ss_cold
     - 0
     - 6.32
     - -22.08
     - -28.38
     - -33.12
     - -35.13
   * - ss_cold
     - 1
     - 5.89
     - -22.80
     - -28.85
     - -33.31
     - -35.24
   * - ss_cold
     - 2
     - 5.42
     - -23.39
     - -29.22
     - -33.47
     - -35.33
   * - ss_cold
     - 3
     - 4.70
     - -24.03
     - -29.53
     - -33.53
     - -35.35
   * - ss_cold
     - 4
     - 3.79
     - -24.65
     - -29.73
     - -33.47
     - -35.29
   * - ff_hot
     - 0
     - 6.52
     - -22.23
     - -28.61
     - -33.69
     - -36.21
   * - ff_hot
     - 1
     - 6.13
     - -22.93
     - -28.97
     - -33.78
     - -36.24
   * - ff_hot
     - 2
     - 5.72
     - -23.72
     - -29.46
     - -33.99
     - -36.30
   * - ff_hot
     - 3
     - 5.17
     - -24.54
     - -29.97
     - -34.17
     - -36.33
   * - ff_hot
     - 4
     - 4.47
     - -25.22
     - -30.27
     - -34.15
     - -36.24
   * - ff_cold
     - 0
     - 7.04
     - -21.71
     - -28.26
     - -33.76
     - -36.75
   * - ff_cold
     - 1
     - 6.59
     - -22.62
     - -28.92
     - -34.11
     - -36.87
   * - ff_cold
     - 2
     - 6.15
     - -23.32
     - -29.33
     - -34.24
     - -36.88
   * - ff_cold
     - 3
     - 5.56
     - -24.14
     - -29.86
     - -34.47
     - -36.93
   * - ff_cold
     - 4
     - 4.84
     - -24.81
     - -30.22
     - -34.53
     - -36.89

At 6 dB back-off the model misses the stretch EVM limit of -30 dB for codes
0 to 3 at every corner, and for code 4 at tt and ss_cold as well. The driver
sets the compression, and its AM-PM reaches -34 degrees at the top of the tt
ramp at code 0, while the VGA's stays within 7 degrees at every corner. At
tt the fits follow the ramp within 0.14 dB and 2.5 degrees.

4. Limits
=========

The model's gain agrees with the transistors to better than 1e-7 dB at every
corner, because the core behaves as an exact cascade of two differential
two-ports at op/on. The row therefore checks the extraction and the cascade,
and it cannot show an error of the memoryless compression.

Below about -35 dB the EVM is set by the linear response across the channel,
which one complex gain cannot remove. At tt and code 0 the model with its
compression switched off gave -35.9 dB, with a group delay of about 90 ps
across the 95 MHz of occupied carriers.

The model's output 1 dB compression at tt (6.45 dBm) lies 0.72 dB above the
compression bench's 5.73 dBm, run at tt on the same day. The ramp rises by
16 dB a nanosecond, while the driver's bases settle through 1 kohm and 1 pF,
so the ramp reads the driver a little before its bias has followed the
drive.

The CI run of the bench ramps code 0 alone and uses that fit for every code.
In the long record the VGA's AM-PM at codes 1 to 4 is larger than at code 0
(4.4 against 1.6 degrees at tt), and the worst EVM of each corner, which is
always code 0's, is the same in both.
