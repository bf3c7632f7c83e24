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
