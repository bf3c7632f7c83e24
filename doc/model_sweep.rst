.. ----------------------------------------------------------------------------
.. model_sweep.rst            Behavioural model and its long sweep
.. ----------------------------------------------------------------------------

=========================
Honvga behavioural model
=========================

1. Model
========

The model splits the analog core at att_p/att_n and at op/on into three
stages: the attenuator, the VGA stage (vga_input, the extracted steering
array and vga_load) and the driver (op/on to rf_out). Each stage is a
differential two-port in a 100 ohm system, followed by a memoryless
compression of its voltage gain against its input amplitude, a Rapp curve
for AM-AM and a Saleh curve with a fitted power for AM-PM. One parameter set
exists for each of the 20 states and each corner, written by the model bench
beside its Touchstone files (``model_parameters.json``,
``honvga_code0_fine0_att0.s2p`` to ``honvga_code4_fine1_att1.s2p``).

The two-ports come from AC runs of the whole core with its bias, power-down
clamps, steering switches and replica loop, so every stage sees its real
neighbours, and two drives a state give the full S matrix of each stage from
its port waves. The compression comes from 28 GHz levels held long enough
for the driver's base bias to settle, as a CW power sweep reads them, at a
fixed 2.5 ps step with the drive at the frequency that the trapezoidal rule
maps onto 28 GHz. A compression probe (a tone rising at 20 dB/ns, stopped
2.5 dB into compression) first finds the 1 dB input point at maximum gain,
and the held levels sit at -25, -4, -2, -0.5 and +1.5 dB from it, every
other state taking the same points shifted by its gain below maximum gain.
Each stage is read between its own input and output nodes.

The EVM signal is a 100 MHz 64-QAM OFDM frame from a fixed seed: 120 kHz
subcarriers, 792 occupied carriers (66 resource blocks), 14 symbols, and a
4096-point FFT. Repeated clipping and filtering holds its PAPR to 10 dB.
The frame passes through the model's frequency response across the channel
and the three stages' compression, with its average output 6 dB below the
model's own output 1 dB compression point of that state. EVM is taken as the
standard's EVM measurement takes it, after timing alignment and a
per-carrier equaliser estimated from the frame, and the figure after one
least-squares complex gain is printed beside it.

The table gives the model bench's figures at every corner, as printed by the
run of section 2. gain_error_db compares the model's S21 at 28 GHz with a
separate AC run of the core with the sparam bench's terminations, and
op1db_error_db compares the model's compression point with the transistors'
own from the same held levels.

.. list-table::
   :header-rows: 1

   * - corner
     - gain_error_db
     - op1db_dbm
     - op1db_error_db
     - evm_db
     - evm_single_gain_db
     - evm_att_db
     - att_loss_db
     - nf_db
   * - tt
     - 4.2e-09
     - 5.90
     - 0.025
     - -30.25
     - -29.04
     - -30.25
     - 1.96
     - 11.61
   * - ss_hot
     - 2.8e-09
     - 4.71
     - 0.022
     - -30.23
     - -29.15
     - -30.25
     - 2.09
     - not run
   * - ss_cold
     - 2.1e-09
     - 5.80
     - 0.022
     - -30.23
     - -28.99
     - -30.24
     - 2.05
     - not run
   * - ff_hot
     - 1.4e-07
     - 6.03
     - 0.032
     - -30.17
     - -29.25
     - -30.16
     - 1.88
     - not run
   * - ff_cold
     - 3.5e-09
     - 6.73
     - 0.074
     - -30.34
     - -29.54
     - -30.34
     - 1.86
     - not run

2. Run
======

The sweep ran once, on 2026-12-21 from 18:14 UTC, on commit 31d50b9. The
command was the recipe of ``make model-sweep`` with its own output folder
and five cores::

    MODEL_RECORD=long signoff sim signoff/honvga.toml model \
        --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 5 --out build/records/model_sweep
    python3 -m model.sweep build/records/model_sweep tt,ss_hot,ss_cold,ff_hot,ff_cold

Every corner passed. The signoff command exited with 1 because the noise
figure rows, which name tt alone, were run at every corner by ``--corner``
and printed no figure outside tt. The long record holds levels in every one
of the 20 states, so each state gets its own fit, and it took 541 to 600 CPU
seconds a corner (47.8 CPU minutes in all). nf_db is an estimate from
``.noise`` with the load resistor noiseless and the source legs scaled to
290 K.

3. Results
==========

The table gives the output 1 dB compression and the EVM at four of the ten
back-offs of the record (3 to 12 dB in 1 dB steps) for the states of the
highest and lowest gain with and without the attenuator. The full table of
the 20 states, with the fitted parameters, is written to ``model_sweep.md``
in the run folder, and every AM-AM and AM-PM point with its fit to
``model_sweep_amam.csv``.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - fine
     - att
     - op1dB (dBm)
     - EVM at 3 dB (dB)
     - EVM at 6 dB (dB)
     - EVM at 9 dB (dB)
     - EVM at 12 dB (dB)
   * - tt
     - 0
     - 0
     - 0
     - 5.90
     - -22.822
     - -30.248
     - -37.708
     - -45.300
   * - tt
     - 4
     - 1
     - 0
     - 2.93
     - -25.436
     - -31.136
     - -36.951
     - -42.785
   * - tt
     - 0
     - 0
     - 1
     - 5.90
     - -22.822
     - -30.248
     - -37.708
     - -45.302
   * - tt
     - 4
     - 1
     - 1
     - 2.93
     - -25.437
     - -31.137
     - -36.952
     - -42.785
   * - ss_hot
     - 0
     - 0
     - 0
     - 4.71
     - -23.215
     - -30.226
     - -37.640
     - -45.264
   * - ss_hot
     - 4
     - 1
     - 0
     - 0.77
     - -26.016
     - -31.403
     - -36.747
     - -42.022
   * - ss_hot
     - 0
     - 0
     - 1
     - 4.71
     - -23.231
     - -30.247
     - -37.671
     - -45.317
   * - ss_hot
     - 4
     - 1
     - 1
     - 0.84
     - -25.972
     - -31.390
     - -36.757
     - -42.050
   * - ss_cold
     - 0
     - 0
     - 0
     - 5.80
     - -23.209
     - -30.229
     - -37.633
     - -45.248
   * - ss_cold
     - 4
     - 1
     - 0
     - 2.21
     - -25.311
     - -31.065
     - -36.936
     - -42.756
   * - ss_cold
     - 0
     - 0
     - 1
     - 5.80
     - -23.218
     - -30.241
     - -37.653
     - -45.284
   * - ss_cold
     - 4
     - 1
     - 1
     - 2.27
     - -25.287
     - -31.061
     - -36.961
     - -42.828
   * - ff_hot
     - 0
     - 0
     - 0
     - 6.03
     - -22.117
     - -30.167
     - -37.515
     - -44.848
   * - ff_hot
     - 4
     - 1
     - 0
     - 3.20
     - -25.915
     - -31.324
     - -36.764
     - -42.121
   * - ff_hot
     - 0
     - 0
     - 1
     - 6.03
     - -22.113
     - -30.164
     - -37.514
     - -44.848
   * - ff_hot
     - 4
     - 1
     - 1
     - 3.20
     - -25.922
     - -31.330
     - -36.769
     - -42.124
   * - ff_cold
     - 0
     - 0
     - 0
     - 6.73
     - -22.088
     - -30.345
     - -37.485
     - -44.620
   * - ff_cold
     - 4
     - 1
     - 0
     - 3.56
     - -25.605
     - -31.161
     - -36.856
     - -42.585
   * - ff_cold
     - 0
     - 0
     - 1
     - 6.73
     - -22.087
     - -30.344
     - -37.485
     - -44.621
   * - ff_cold
     - 4
     - 1
     - 1
     - 3.56
     - -25.605
     - -31.161
     - -36.855
     - -42.584

At 6 dB back-off every state of every corner meets the stretch EVM limit of
-30 dB. The worst is maximum gain (code 0, fine 0), at -30.16 dB at ff_hot
with the attenuator in, and code 4 with the fine step is the best at -31.07
to -31.40 dB. The lowest compression point is that of code 4 with the fine
step and without the attenuator, 0.77 dBm at ss_hot, because the input pair
then carries the largest drive for a given output. The attenuator's own fit
(attenuator A_sat in ``model_sweep.md``) shows no compression in the
attenuated state, and the compression points with the attenuator in lie
within 0.07 dB of those without it.

4. Limits
=========

The model's gain agrees with the transistors to better than 2e-7 dB at every
corner, because the core behaves as an exact cascade of three differential
two-ports. The row therefore checks the extraction and the cascade, and it
cannot show an error of the memoryless compression, which the row
``model_op1db_agreement`` holds against the transistors' own compression
from the same held levels (0.022 to 0.074 dB in this run).

The compression is memoryless, so the slow settling of the driver's base
bias after a change of drive is outside the model, and the held levels are
read after it has settled (hold_drift_db, the drift left over a level's
last window, is 0.006 to 0.013 dB).
