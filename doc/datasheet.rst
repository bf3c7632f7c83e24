.. ----------------------------------------------------------------------------
.. datasheet.rst              Datasheet of the Honvga driver
.. ----------------------------------------------------------------------------

========================================================
Honvga 28 GHz variable-gain transmit driver in SG13G2
========================================================

1. Description
==============

Honvga drives the power amplifier of one transmit element of a 5G
phased-array radio chip at 28 GHz. It is built in IHP SG13G2. A
current-steering VGA sets the gain in four 2 dB steps, a 1 dB fine step in
its input pair and an 8 dB attenuator ahead of it extend that to 18 levels
in 1 dB steps, and a cascode driver with an LC load delivers the signal into
the power amplifier's input.

The 100 ohm differential input is AC-coupled, terminated and applied to an
npn13G2 input pair. Its collector currents enter an array of 50 identical
steering cells. Each cell always carries the same current and sends it either
to the VGA load or to vdd, so the input impedance, the load capacitance and
the insertion phase stay fixed as the gain changes. A collector dummy in
every cell holds the load capacitance in both states. The beam weights of
the array therefore need no calibration for each element.

HBT mirrors fed from a 100 uA reference current at the iref pin bias every
stage. A sequencer on the 1.2 V supply releases power-down through level
shifters and hv MOS switches in three steps: it enables the bias, waits a
fixed count of clock cycles, and then unmutes the output. The output is
muted by steering all 50 cells to vdd, so the bias stays on while muted and
unmuting never waits for a bias node. The block diagram below shows the
signal path and the control path.

::

    clk rst_n pd seg[3:0] fine att       vdd_logic 1.2 V | vdd 2.0 V
           |
     +-----------+ bias_en  +---------------+ bias_en_h +-------------+
     | sequencer |--------->| level_shifter |---------->| pd_switches |--> iref, bias, lines to vss
     |  (SV)     | en[4:0]  |     x7        | en_h[4:0] +-------------+
     |           |--------->|               |---------->| steering_   |--> so[4:0], sd[4:0]
     |           | fine_en  |               | fine_h    | switch x5   |
     |           |--------->|               |------+    +-------------+
     +-----------+          +---------------+      +--->| fine_switch |--> fine_on, fine_dump
           | att_en                                     +-------------+
           v                      ron_loop --> von (switch gate level, from pgate)
    rf_in --> attenuator --> vga_input --(cp,cn)--> steering_array --(op,on)--> vga_load --> driver --> rf_out
                              ^ vb_in, vb_off       ^ so/sd, vdd (dump)                        ^ vb_drv, vdd (cascode)
                              +------------------------------- bias <-- iref 100 uA (bench)

The segment inputs seg[3:0] route the cells as the table below shows. Any
other pattern is legal and routes the sum of its segments.

.. list-table::
   :header-rows: 1

   * - code
     - seg[3:0]
     - cells to the output
     - nominal gain from code 0
   * - 0
     - 1111
     - 50
     - 0 dB
   * - 1
     - 0111
     - 40
     - -1.94 dB
   * - 2
     - 0011
     - 32
     - -3.88 dB
   * - 3
     - 0001
     - 25
     - -6.02 dB
   * - 4
     - 0000
     - 20
     - -7.96 dB

The nominal gains are the ratios of the cell counts. The steps that the
circuit reaches are given in section 4, and the fine step and the
attenuator in section 6.

2. Features
===========

- 28 GHz band (26.5 to 29.5 GHz), 100 ohm differential input and output.
- Gain range of 17 dB in 1 dB steps: four 2 dB steps of the segment pins, a
  1 dB fine step and an 8 dB attenuator, 20 states in all.
- Insertion phase and input match that hold still over the 20 states,
  without calibration.
- Output into the power amplifier's input, modelled as 100 ohm differential
  with 30 fF a side.
- Analog supply of 1.9 to 2.1 V, logic supply of 1.08 to 1.32 V, -40 to
  85 C.
- Power-down input with a sequenced release by an on-chip SystemVerilog
  sequencer clocked at 200 MHz.
- Bias from one 100 uA reference current.
- Python model of every state with Touchstone files, AM-AM, AM-PM, an EVM
  estimate after equalisation and a noise-figure estimate for each mode.

3. Pins
=======

The top cell ``honvga`` (``spice/honvga.spice``) has the ports below, in the
order of its subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 18 12 20 50

   * - pin
     - direction
     - level
     - function
   * - rf_in_p, rf_in_n
     - input
     - RF
     - 100 ohm differential input, AC-coupled and terminated inside
   * - rf_out_p, rf_out_n
     - output
     - RF, DC at vdd
     - into the power amplifier's input, 100 ohm differential with 30 fF a
       side
   * - vdd
     - supply
     - 1.9 to 2.1 V
     - analog supply
   * - vdd_logic
     - supply
     - 1.08 to 1.32 V
     - sequencer and level-shifter inputs
   * - vss
     - ground
     -
     - common ground
   * - iref
     - input
     - 100 uA into the pin
     - bias reference current from the bench
   * - clk
     - input
     - vdd_logic
     - sequencer clock, 200 MHz
   * - rst_n
     - input
     - vdd_logic
     - asynchronous reset, active low; hold low until vdd and vdd_logic are up
   * - pd
     - input
     - vdd_logic
     - power-down request, asynchronous, 1 = down
   * - seg0, seg1, seg2, seg3
     - input
     - vdd_logic
     - segment enables seg[3:0], see section 1
   * - fine
     - input
     - vdd_logic
     - 1 = fine step, 1 dB less gain, see section 6
   * - att
     - input
     - vdd_logic
     - 1 = attenuator in, 8 dB less gain, see section 6

4. Electrical characteristics
=============================

Every figure is taken with a 100 ohm differential source, the power
amplifier's input as the load (100 ohm differential with 30 fF a side),
100 uA into iref and the sign-off corners below. Small-signal figures are
mixed-mode S-parameters referred to 100 ohm differential at both ports.

.. list-table::
   :header-rows: 1

   * - corner
     - process (MOS, HBT, R, C)
     - vdd (V)
     - vdd_logic (V)
     - temperature (C)
   * - tt
     - typical
     - 2.0
     - 1.2
     - 27
   * - ss_cold
     - slow, worst case
     - 1.9
     - 1.08
     - -40
   * - ss_hot
     - slow, worst case
     - 1.9
     - 1.08
     - 85
   * - ff_cold
     - fast, best case
     - 2.1
     - 1.32
     - -40
   * - ff_hot
     - fast, best case
     - 2.1
     - 1.32
     - 85

The tables below give every row of the specification and every row that the
project adds, as the sign-off run named in each row measured them. Min and
max are taken over the corners and mismatch samples that the row runs, and
typ is the figure at tt. The limit is the specification's, and a stretch
row or a goal gates nothing. The margin is the distance of the worst figure
inside the limit, negative where the limit is missed. The source column says whether a figure comes
from the extracted steering array inside the schematic of every other block
(with estimated wire loads), from the array alone, from a schematic, from
the model or from the sequencer. A row that has no figure in the run is
kept and marked.

.. include:: characteristics.rst
   :end-before: .. open items

5. Typical curves
=================

The curves below are drawn by ``make plots`` from the output files of the
sign-off run that each caption names. The steering array is its extraction
in every curve of the transistor circuit.

.. figure:: ds_s21.png

   Differential S21 of the five codes at tt, with the band of 26.5 to
   29.5 GHz shaded (``sparam`` bench). From the |run|.

.. figure:: ds_phase.png

   Insertion phase at 28 GHz against the code at the five corners, taken
   against code 0 (``sparam`` bench, nominal die). From the |run|.

.. figure:: ds_s11.png

   Differential S11 of the five codes at tt (``sparam`` bench). The five
   curves lie on one another, because every steering device carries the
   same current in every code. From the |run|.

.. figure:: ds_compression.png

   Output power and large-signal gain at 28 GHz against the available input
   power at the five corners, code 0 (``compression`` bench, 3 dB steps
   read 1.1 to 1.6 ns after each level starts, at exactly 2.5 ps and a drive
   frequency that the trapezoidal rule maps onto 28 GHz). From the |run|.

.. figure:: ds_powerup.png

   Release of power-down at tt, from the power-down operating point. The
   gain at 28 GHz is read in 0.5 ns windows from the start of the tone, and
   the shaded band is the steady-state gain, read 400 ns after release,
   within 0.5 dB (``powerup`` bench, whole circuit). From the |run|.

.. figure:: ds_amam.png

   AM-AM and AM-PM of the model at tt and 28 GHz for the five codes, each
   curve down to 3 dB of compression. From the |model_run|.

.. figure:: ds_constellation.png

   Received 64-QAM carriers of a 100 MHz OFDM frame with 10 dB PAPR through
   the model at tt, code 0, average output 6 dB below the output 1 dB
   compression point. The crosses are the sent points. From the |model_run|.

The two layout pictures are made by their own make targets from the drawn
layouts, not by a sign-off run.

.. figure:: steering_array_layout.png

   Drawn steering array, 300 npn13G2 devices with the dummy ring
   (``make layout-png``).

.. figure:: sequencer_routed.png

   Routed sequencer in the ihp-sg13g2 standard cells (``make sequencer-png``).

6. Gain modes
=============

Two controls extend the five codes to 20 states and 18 gain levels, 0 to
17 dB below maximum gain in 1 dB steps. Each step is a ratio of identical
devices or of one resistor kind, and no device that the signal passes
changes its current, so the insertion phase and the input match hold as the
codes do. The nominal gain of a state is -(2 code + fine + 8 att) dB.
Levels 8 and 9 dB are reached two ways, and the state with the attenuator
in keeps the VGA at its larger signal current.

Each side of the input pair is nine identical signal sections and a tenth,
identical bias section with no signal, each a pair of npn13G2 over its own
rppd degeneration, one collector on cp and one on vdd, steered by base
level. With fine = 0 the nine signal sections feed cp and the bias section
feeds vdd. With fine = 1 one signal section and its signal go to vdd and
the bias section feeds cp in its place, so the gain falls by 20 log 8/9 and
the array carries nine sections' current in both states. The attenuator is a
differential bridged-T of rppd, the termination's own kind, with
sg13_lv_nmos switches whose on-resistance a replica loop holds at a fixed
ratio to rppd (about 1.15 kohm um at tt), and a capacitance across each
shunt resistor gives both states the same insertion phase. Every resistor
of the network, the VGA's termination and the loop's reference is 1 um
long, so their ratios hold over the resistor corner and temperature. The
reference state (att = 0) is in every other section's figures.

The 18 levels use the states below. Levels 8 and 9 dB take the states
with the attenuator in, which keep the VGA at its larger signal current.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - level (dB below maximum gain)
     - code
     - fine
     - att
   * - 0 to 7
     - level div 2
     - level mod 2
     - 0
   * - 8 to 17
     - (level - 8) div 2
     - level mod 2
     - 1

The curves below show S21 and insertion phase of the 20 states, and the
table gives each state at 28 GHz and tt. The rows of section 4 hold, over
26.5 to 29.5 GHz and at every corner on the nominal die, the fine step to
1.0 +- 0.15 dB, the attenuator step to 8.0 +- 0.1 dB (8.0 +- 0.35 dB under
mismatch), every step between adjacent levels of the ladder to 0.5 to
1.5 dB and every level to within 0.5 dB of its nominal gain below level 0,
which makes the ladder monotonic. The phase spread over all 20 states is
held to 6 deg at 28 GHz, and S11 of every state to -8 dB over 24 to
33 GHz.

.. figure:: ds_modes.png

   S21 of the 20 states and their insertion phase taken against the default
   state at tt (``modes`` bench, nominal die). The dashed curves are the
   two states without the attenuator that share a level with a state of
   the ladder. From the |run|.

.. include:: modes.rst

The sequencer takes {att, fine, seg[3:0]} as one bus, accepted once two
successive synchronised samples agree, and applies a change in two steps:
first every control whose change lowers the gain (a segment off, fine on,
att in), and two clock cycles later every control whose change raises it.
The gain therefore never rises above the higher of the two states, and it
may dip below the lower for up to 10 ns. A change inside those two cycles
applies its own lowering controls at once and starts the two cycles again.
fine_en and att_en follow the accepted bus in every state, also in
power-down and while muted, so their paths have settled before the output
is unmuted. att_en reaches the attenuator's gates through inverters on the
loop's level, and fine_en reaches the sections through a level shifter and
the fine switch. The table gives the timing of a change at the sequencer's
outputs.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - event
     - time
     - note
   * - bus accepted
     - four rising clock edges after the pins change
     - two synchronising flip-flops and two equal samples
   * - gain-lowering controls applied
     - one clock edge after acceptance
     -
   * - gain-raising controls applied
     - two clock cycles after the lowering ones
     - restarted by a change inside the window
   * - steering lines of a segment or of the fine step settled
     - level shifter (0.9 to 1.9 ns) and steering switch after the edge
     -
   * - attenuator gates switched
     - tens of ps after the edge
     - kit inverters on the loop's level

The whole circuit was run at tt through three changes with every control
moved on one edge at the pins (``make modes-tran``, its recipe run on commit
31d50b9 on 2026-12-21, outside CI): a fine change at a code boundary (8 to 7 dB,
seg 0000 to 0001 with fine 0 to 1), the 7 to 8 dB crossing of
every control (seg 0001, fine 1, att 0 to seg 1111, fine 0, att 1) and an
attenuator change alone (8 to 0 dB). Settling is timed from the change's
first edge at the sequencer's outputs to the end of the last four-period
window whose gain lies more than 0.1 dB from the new state's. The table
gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - change
     - settling (ns)
     - above the higher state (dB)
     - below the lower state (dB)
   * - fine change at a code boundary
     - 11.6
     - 0.010
     - 1.75
   * - crossing of every control, 7 to 8 dB
     - 18.6
     - 0.006
     - 7.41
   * - attenuator alone, 8 to 0 dB
     - 1.9
     - 0.105
     - 0

Every change settles within the 20 ns goal. The fine change and the
crossing rise less than the 0.1 dB goal above the higher of their two
states, and the attenuator alone rises 0.105 dB above it for part of its
1.9 ns, which misses the goal and is listed as open. At the crossing the gain dips to
the 15 dB state (seg 0001, fine 1, att 1) for the two clock cycles between
the lowering and the raising controls, as the two-step order intends.

7. Power-down and sequencing
============================

The sequencer synchronises pd in two flip-flops and takes seg[3:0] as a bus
once two successive synchronised samples agree, so a code change never
passes through a code that was not asked for. A code must therefore be held
for at least two clock cycles. When pd falls, the sequencer sets bias_en,
waits three clock cycles and then sets en[0] (unmute) together with
en[k] = seg[k-1]. When pd rises, it clears en[4:0] first and bias_en one
cycle later, so the steering lines reach vss while the input pair still
conducts. Reset clears every output. Hold rst_n low until vdd and vdd_logic
are up: the flip-flops come up in no defined state, and a state outside the
sequencer's own can keep the output muted until reset.

The table gives the times of the sequence at the level-shifted enables, from
the ``powerup`` bench at the five corners of the |run|. Each time is
counted from pd crossing half of vdd_logic to the enable crossing half of
vdd.

.. list-table::
   :header-rows: 1
   :widths: 30 40 15 15

   * - event
     - cause
     - time (ns)
     - limit (ns)
   * - bias_en_h rises, bias on
     - pd low, synchronised in two flip-flops
     - |bias_on_ns|
     -
   * - en_h0 rises, output unmuted
     - three clock cycles after bias_en
     - |unmute_ns|
     -
   * - gain within 0.5 dB of its steady state
     - bias, steering lines and attenuator network settled
     - |settle_ns|
     - 50
   * - en_h0 falls, output muted
     - pd high, synchronised in two flip-flops
     - |mute_ns|
     -
   * - bias_en_h falls, bias off
     - one clock cycle after en[4:0]
     - |bias_off_ns|
     -

In power-down the clamps hold iref, the mirror nodes and the steering lines
at vss, and the supply current is the row "Analog supply current in
power-down" of section 4: vdd alone, the reference current excluded, inputs
static and the clock stopped. With the 200 MHz clock running in power-down,
the logic supply's current exceeds the 5 uA stretch limit.

8. Model
========

The Python model in ``model/`` describes the driver as three stages, the
attenuator, the VGA and the driver, each a differential two-port with a
memoryless compression of its voltage gain (Rapp for AM-AM, Saleh with a
fitted power for AM-PM). The ``model`` bench takes every parameter from
block simulations of the transistor circuit at the corner, with the
extracted array: the two-ports in place from two AC drives of the core, and
the compression of every stage from 28 GHz levels held long enough for the
bias to settle, as a CW power sweep reads them. The fine state is a
parameter set of its own, and the attenuator's compression is taken in its
attenuated state at the larger swing that state sees. The bench checks the
model's gain of every code against the transistors at 28 GHz (row "Model
gain error against transistors" of section 4), and the model's output 1 dB
compression against the transistors' own compression read from the same
held levels (row "Model compression against transistors").

The bench writes one Touchstone file a state into its run folder, named
``honvga_code0_fine0_att0.s2p`` for code 0 with fine = 0 and att = 0, and
likewise for the 20 states, and ``make touchstone`` collects them into
``build/touchstone/CORNER/``. Each file is the small-signal two-port from
the input pins to the output pins, referred to 100 ohm differential at both
ports (``# Hz S RI R 100``). The power amplifier's 30 fF a side is not part
of the two-port, so a system simulation must place it with its own load. A
file loads in scikit-rf as follows.

.. code-block:: python

   import skrf

   state = skrf.Network("build/touchstone/tt/honvga_code0_fine0_att0.s2p")
   gain_db = state.s_db[:, 1, 0]

The reference impedance is 100 ohm at both ports, and a simulator must keep
it rather than renormalise the file to 50 ohm, because every figure of this
datasheet assumes a 100 ohm differential source and load.

The AM-AM and AM-PM curves of section 5 are those of the model. Its EVM
estimate sends a 100 MHz 64-QAM OFDM frame with 10 dB PAPR through the
stages with the average output 6 dB below the model's output 1 dB
compression point, and reports the EVM as the standard's EVM measurement
does, after timing alignment and a per-carrier equaliser estimated from the
frame (stretch row "EVM, model" of section 4). The EVM after one complex
gain correction alone, which counts the channel's linear response as error,
is printed beside it as ``evm_single_gain_db``. With the attenuator in, the
EVM is taken at the same average output, so the attenuator carries 8 dB
more signal (stretch row "EVM, model, attenuator in"). The frame has 792
occupied carriers of 120 kHz (66 resource blocks), 14 symbols from a fixed
seed, and its PAPR is held to 10 dB by repeated clipping and filtering.

The model's noise figures at tt are estimates from the ngspice .noise
analysis of the transistor circuit at its operating point, because ngspice
has no periodic noise analysis. At maximum gain it is |nf_db| dB in the
|model_run|, and the rows "Noise figure" of section 4 give it for the fine
and attenuated states, where the bias section's noise enters cp and the
attenuator's loss adds to the noise figure.

9. Verification
===============

Every figure of section 4 comes from ``signoff run`` on the configurations
``signoff/honvga.toml`` and ``signoff/steering_array.toml``, which CI runs on
every landing. The rows run at the five corners of section 4. The rows of
the gain steps and the phase spread also run 20 fixed-seed mismatch samples
at tt on the extracted array, in which each of the 300 steering devices
draws its own mismatch, and the project's own rows hold the nominal die to
the same limits at every corner. The verdicts of the |run| were |verdict|.

The drawn steering array passes its checks in the same run: |drc_lvs|.
Planted faults show that the checks catch a designer's slip. The patch
``tests/faults/swapped_segment_cells.patch`` swaps two segments' cell counts
in the array generator and rebuilds the netlist, the GDS and the extraction,
``tests/faults/collector_on_wrong_trunk.patch`` wires an output collector
column to the other trunk in the layout script,
``tests/faults/driver_ballast_narrow.patch`` draws one of the driver's
emitter ballast resistors at a tenth of its width, which moves the model's
compression point, ``tests/faults/attenuator_without_compensation.patch``
leaves out the capacitances across the attenuator's shunt resistors, and
``tests/faults/sequencer_bias_with_en.patch`` clears bias_en together with
en[4:0] in the sequencer. In the |run| the result
was: |faults|.

Records are made outside CI, by make targets, and kept in the design
review record (sections 4, 5 and 7). ``make crossed`` runs the shortest bench
of every block at crossings of the MOS, HBT and passive corners that the
specification's ranges allow, with vdd_logic at 1.08 V. The crossing of slow
process at -40 C with vdd at 2.1 V failed to converge at first and is now
held by the project's row "Gain S21" at ss_cold with vdd 2.1 V. With the
gain modes it was run again except for the sequencer's cold crossing, which
outran its time-out, and the replica loop's start took 15.2 ns (17.0 ns at
the gates) at the crossing of slow MOS with low resistors at 85 C, both
listed as open. ``make modes-samples`` runs the three-state deck with 20
mismatch samples at ff_hot and ss_cold, where signoff samples tt alone, and
``make powerup-att`` powers up with the attenuator in at ss_hot. ``make
sparam-samples`` runs 300 mismatch samples of ``sparam`` at tt. In its run
on commit 0b59f13 the largest step had a mean of 2.2175 dB and a sigma of
0.0452 dB, and one sample of the 300 reached 2.3512 dB, above the
specification's 2.35 dB. The sample and the target of mean + 4 sigma at most
2.35 dB are listed as open.

The open items of ``signoff/pending`` at the time this datasheet was
generated are listed below. Each is printed by CI, and no release is made
while a binding row stands among them.

.. include:: characteristics.rst
   :start-after: .. open items
