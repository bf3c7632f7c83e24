.. ----------------------------------------------------------------------------
.. design_notes.rst           Design failures met and their fixes
.. ----------------------------------------------------------------------------

===================
Honvga design notes
===================

1. Failures and fixes
=====================

Each failure met while the first circuit was built is listed with its cause
and fix, in the order it was met.

1.1 Gain far below the plan's budget in the VGA stage
-----------------------------------------------------

The VGA stage alone gave 2 Vout / Vs of 8.8 dB at tt in ``vga_stage``,
against +15 dB in the plan's budget. The input pair's effective
transconductance at 28 GHz is 32 mS a side rather than 45 mS, and the load
is about 90 ohm a side rather than 140 ohm, because the node carries more
capacitance than budgeted and a Q of 10 inductor at that size is only about
120 ohm. The driver's own gain (10.8 dB in ``driver_stage``) and the lighter
real load of the driver's input (52 fF in parallel with 567 ohm a side)
recover it, and the whole chain gives 20.2 dB at tt in ``sparam``. No change
was made for the budget itself. The ss_hot figure (13.9 dB) is the one to
watch.

1.2 VGA load tuned to a stand-in
--------------------------------

The 67 pH VGA load was sized against a 170 fF stand-in for the driver's
input. With the real driver the gain peaked at 31.3 GHz. The load was
re-sized to 84 pH, which puts the peak at 28.0 GHz at tt (``sparam``).

1.3 Bias currents moving with the corner
----------------------------------------

With plain diode-connected replicas the input pair and driver currents moved
by -21% to +28% over the corners, because the stages draw their base current
from the replicas' nodes and run denser and hotter than the replicas. A
large base resistor in each replica now makes up for it, and the currents
move by about 8% (``driver_stage`` at all five corners).

1.4 vl decoupling recharged from vdd in power-down
--------------------------------------------------

vl was first decoupled to vss. In power-down the mirror current stops and
vl rises to vdd through its 1 kohm, so the 20 pF charge flows from vdd for
about 100 ns and would be counted as power-down current. The capacitor now
sits between vdd and vl, which holds the same level with no charge from the
supply. This was found by analysis of the power-down window before the
``powerup`` bench ran.

1.5 Gear integration damping the tone
-------------------------------------

At 14 points a period Gear integration took 4 dB off a -35 dBm tone in
``compression`` (16.3 dB against 20.2 dB from AC), and less off larger tones,
so the compression point came out 9.7 dBm. The tone benches now integrate by
the trapezoidal rule at the same step, which gives 20.0 dB.

1.6 Sequencer at transistor level too slow for the tone benches
---------------------------------------------------------------

The sequencer's kit-cell netlist (82 cells, 30 of them flip-flops) costs
1.9 CPU s a simulated ns on its own at a 100 ps step (``sequencer_tran``),
and far more at the 2.5 ps step that the 28 GHz tone needs. The first
``powerup`` run with it had not finished after signoff's 30 minute limit at
tt. The whole-circuit benches now run the RTL in ngspice's d_cosim (Icarus),
whose outputs drive kit buffers (sg13g2_buf_1) at transistor level ahead of
the level shifters. ``sequencer_tran`` keeps the netlist at transistor level
for the sequencer and level shifters alone.

1.7 Every clock edge counted twice in d_cosim
---------------------------------------------

With an input bridge of two thresholds (0.45 and 0.55 of vdd_logic) the
clock passed through the unknown state on every edge, and Verilog counts both
0 to x and x to 1 as a rising edge. The sequencer then unmuted 4 ns after
bias_en instead of three cycles. The bridge now has one threshold at half of
vdd_logic, and its own delays and the model's output delay are set to 20 ps
and 150 ps in place of the 1 ns defaults.

1.8 Input pair slow to power up
-------------------------------

In the first whole-circuit run at tt the gain appeared about 29 ns after
bias_en rose, long after the unmute. The 100 uA reference of vb_in had to
charge its own 1 pF and both 1 pF input MIMs by 0.94 V. The reference now
runs at 400 uA (1/10 of a side) with a 39 kohm base resistor and a 210 ohm
ballast, retrimmed for 4.0 mA at tt. The side current stays within 3.8 to
4.3 mA over the corners (``driver_stage``).

1.9 Power-down current from the PMOS mirror
-------------------------------------------

``powerup`` at tt gave 122 uA of power-down current, still falling at the
end of the window. In power-down the npn feed of the PMOS mirror stops, and
the mirror's gate drifts up through its diode-connected device in
subthreshold, so the mirror keeps pushing a decaying current into vb_in and
vb_drv, which the clamps hold at vss. An hv PMOS in ``pd_switches`` now pulls
the gate to vdd while bias_en_h is low. Released from vdd, that gate first
slowed the power-up by 13 ns, so the feed now runs at 200 uA into a
diode device of four times the size, with the output ratios kept.

1.10 Gain overshoot after unmute
--------------------------------

At tt the gain rose 1.6 dB above its final value within 6 ns of the unmute
and took 12 ns to come back, so ``settle_ns`` was 42.8 ns against 50. A
transient of the analog core with stepped controls showed vb_drv reaching
1.12 V against 0.92 V, because its 200 uA reference charged the driver's
coupling MIMs while its replica's base still lagged behind a 242 kohm
resistor. The driver's reference now runs at 400 uA with a 78 kohm base
resistor and a 154 ohm ballast, which holds the driver current within 7.8 to
8.2 mA over the corners (``driver_stage``).

1.11 Slow power-down of the steering lines
------------------------------------------

With 2 um clamps the lines of segment 0 (about 3 pF) took 4 ns a time
constant to reach vss, and while the dump devices' bases came down the input
pair still drew current through them, so ``pd_current_ua`` averaged 59 uA in
its window at tt. The line clamps are now 0.5 um of hv NMOS a cell and those
of vb_in and vb_drv 10 um, so every node empties in about 1 ns.

1.12 Steering lines behind vl at power-up, slow corners
-------------------------------------------------------

At the rise of bias_en the so lines of the muted cells were up to 107 mV
below vl 2 ns later at ss_hot, and 41 mV at ss_cold (``powerup``). vl itself
dips about 0.5 V below vdd while the mirror starts, and the slow hv PMOS
recharge the lines from vss. The output devices are then further off than
they need to be while the output is muted, and the unmute comes 15 ns later,
so the signal never sees it. The bench prints this case as
``line_release_mv`` beside ``line_error_mv``, which counts the enable edges
that switch a line between its two levels. No change was made to the
circuit.

1.13 Code windows straddling the code changes
---------------------------------------------

The first ``codes`` run at tt gave a step error of 0.65 dB. Its gain windows
ended just before each seg edge, but the sequencer takes about 23.5 ns from a
seg edge to the lines (two synchronising flip-flops, two agreeing samples and
the output register), so each window caught the previous code or a change,
and the first caught the gain overshoot after the unmute. Each window now
ends 0.5 ns before the enable edge that starts the next code, and seg changes
every 15 ns. The CI run of 2026-12-20 gave 0.193 dB.

2. Floorplan and estimated wire loads
=====================================

The steering array is the only drawn block. Every other block is simulated
as its schematic with estimated wire loads (``cparasitic``), sized from the
floorplan below and commented with their lengths in ``spice/``. Signals flow
from left to right across the array's centre spine, and the controls come up
from below.

.. code-block:: text

                  vdd strap on TopMetal2
     +-----------+      +----------------------+      +-----------+
   rf_in -> vga_input -cp,cn-> steering array -op,on-> vga_load -> driver -> rf_out
     +-----------+ 40 um  (drawn, centre spine) 60 um  +----+------+ 40 um
                           |  so, sd lines
          +----------------+----------------+
          | steering switches x5, pd clamps |  bias (mirrors, vl)
          +---------------------------------+
          | level shifters x6    sequencer (vdd_logic)
          +---------------------------------+

The wire loads take 0.1 fF/um for the RF routes on the top metals and for
the bias and control routes on Metal2, which includes the fringe to the
neighbouring tracks. The table lists them.

.. list-table::
   :header-rows: 1

   * - node
     - route
     - length (um)
     - load (fF)
   * - rf_in_p, rf_in_n (``vga_input``)
     - block edge to the coupling MIM
     - 30
     - 3
   * - cp, cn (``vga_input``)
     - input pair to the array's spine
     - 40
     - 4
   * - vb_in (``vga_input``)
     - bias block to both terminations
     - 200
     - 20
   * - op, on (``vga_load``)
     - array spine to the tank and the driver
     - 60
     - 6
   * - out_p, out_n (``driver``)
     - cascode collector to the block edge
     - 40
     - 4
   * - vb_drv (``driver``)
     - bias block to both base resistors
     - 250
     - 25
   * - iref, mirror, pgate, vl (``bias``)
     - pin and mirror routes, vl along the five switches
     - 100, 60, 50, 200
     - 10, 6, 5, 20
   * - bias_en_hb (``pd_switches``)
     - past every clamp
     - 300
     - 30
   * - level shifter input and outputs
     - from the sequencer, to one switch (bias_en_h to all five)
     - 100, 60 (300)
     - 10, 6 (30)

Internal nodes of the input pair and the driver (bases, emitters, the
cascode's middle node) carry 1 to 2 fF for 10 to 20 um.

3. Step excess above the cell ratio
===================================

The largest step at tt is 2.195 dB in ``sparam`` on the schematic, 0.05 dB
above the 2.144 dB ratio of 32 to 25 cells, and every step is larger than its
cell ratio, by 0.02 to 0.16 dB at 28 GHz. The excess is largest at the
tank's peak and grows with the number of conducting cells. It comes from the
voltage on op, which reaches the common emitter node cp through the reverse
transfer of the conducting output devices (about 0.05 fF of effective
coupling each). The share that returns to op scales with the conducting
cells, so the loop gain grows as the square of the cell count and the upper
codes gain slightly more than their share. Trials on the tt netlist of
``sparam`` (one run each, outside sign-off) showed it:

.. list-table::
   :header-rows: 1

   * - trial
     - excess of the four steps at 28 GHz (dB)
     - largest step in band (dB)
     - S21 at 28 GHz (dB)
   * - as designed
     - 0.164, 0.088, 0.048, 0.020
     - 2.195
     - 19.94
   * - line decoupling four times larger
     - 0.164, 0.088, 0.048, 0.020
     - 2.195
     - 19.94
   * - 20 ohm from op and on to vdd
     - 0.028, 0.018, 0.014, 0.010
     - 2.159
     - 4.36
   * - 2.7 fF from op to cp and on to cn
     - 0.216, 0.129, 0.082, 0.043
     - 2.227
     - 20.08
   * - 2.7 fF from on to cp and op to cn
     - 0.115, 0.048, 0.012, -0.008
     - 2.184
     - 19.60
   * - 5 fF from on to cp and op to cn
     - 0.069, 0.010, -0.022, -0.032
     - 2.179
     - 19.28

A cross-coupled capacitance neutralises the excess at 28 GHz, but the
largest step sits at 26.5 GHz, where the excess (0.03 to 0.06 dB on every
step) has another phase and barely moves, and the neutralisation costs 0.3 to
0.7 dB of S21 and up to 0.6 deg of phase spread. It was not adopted. What the
circuit allows is to keep the layout from adding to it: an uneven coupling
of op to cp acts exactly like the same-side trial above, so the array's
layout couples each output equally to cp and cn.
