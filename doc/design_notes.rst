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

1.14 Metal2 spacing of the drawn lines
--------------------------------------

The first DRC run of the drawn array found 88 violations of M2.e and 30 of
M1.b. Metal2 tracks of 0.24 um at a 0.45 um pitch broke the wider spacing
that long parallel lines need, and via pads that stood out of the tracks
left Metal1 notches. The lines are now 0.2 um tracks at a 0.44 um pitch with
no pad beyond its track, and DRC is clean.

1.15 Coupling between the emitter trunks
----------------------------------------

The first extraction gave 92 fF between cp and cn, because their Metal4
trunks ran side by side. They now run over the output and dump emitter rows,
6 um apart, which leaves 31 fF. A Metal4 vdd strap beside the cn trunk added
47 fF to cn, so vdd now runs as a 1 um Metal1 rail above the dump collectors
of each row and reaches Metal4 only at the two side straps.

1.16 Uneven coupling of the outputs to cp
-----------------------------------------

C(op,cp) - C(on,cp) was 9.4 fF in the first extraction, most of it the kit
cell's own coupling of collector to emitter. Each collector's via stack now
sits midway between the emitters, and where the other output's trunk is the
upper one it drops a Metal3 finger beside the emitter strap of the column.
A first version with fingers in every column overcompensated by about
-10 fF and added 30 to 40 fF to op. With one side's fingers in each half and
the finger top set at 8.9 um, the imbalance is 0.05 fF on cp and 0.16 fF on
cn (``signoff run signoff/steering_array.toml``).

1.17 Array bench loads pushed the devices toward saturation
-----------------------------------------------------------

The first ``array`` bench tied op and on to vdd through the tank's 148 ohm
resonant resistance at DC. The 4 mA a side dropped 0.6 V there, the output
devices neared saturation, and the step error read 0.40 dB even on the
schematic. A 10 nH choke now holds the collectors at vdd and the 148 ohm acts
through a 15 pF MIM, which gives 0.147 dB at tt.

1.18 Tank detuned by the extracted array
----------------------------------------

With the extracted array in place of the estimated 50 fF a node, the
whole-circuit gain peak fell from 27.7 to 24.5 GHz and S21 at 28 GHz from
19.9 to 11.8 dB at tt, and one mismatch sample reached 9.05 dB with an early
cut of the layout (``sparam``). The extracted wiring on op and on is about
141 fF against the 60 fF of the layout budget, see section 4. The VGA load
was retuned from 84 pH to 62 pH, which puts the peak at 28.5 GHz at tt and
27.3 GHz at ss_hot, with S21 of 17.4 dB and 13.6 dB (``signoff sim
signoff/honvga.toml sparam --samples 0`` at the five corners, commit
6c66f89).

1.19 Gain spike at every code change
------------------------------------

Every code change made the gain jump for about half a nanosecond, by
1.66 dB at tt on the extracted array (``codes`` prints it as ``spike_db``).
The level shifter's rising output lags its falling one by about 0.6 ns, so
for about 0.5 ns all four pass devices of the switched segment were off, and
the gate edge kicked the floating so line to 2.062 V. The segment's output
devices then took the whole array's current. Three mends were tried in
block trials of one segment under the tone and in the whole circuit:

- pull-downs delayed alone, which made it worse (2.06 dB to 2.18 dB);
- each pull-up turned off late and slowly by a weak gate PMOS, which cut
  the spike to 0.17 dB but left the so lines 40.8 mV from vl 2 ns after a
  mute at ss_hot, against the bound of 10 mV;
- a half-size dummy PMOS on each line driven by the opposite gate, which
  took the kick only from 62 to 58 mV, because the cause is the gap and not
  charge injection.

The switch now interlocks its gates. Each pull-up's NAND takes the gate of
its own line's pull-down in place of the enable, so a pull-up lets go only
after its pull-down has turned on, and bias_en_h still releases all four at
once in power-down. No device size changed. In the CI run of 2026-12-21
``codes`` at tt gave 0.092 dB, and ``powerup`` gave line errors of 0.73 mV
at tt and 9.28 mV at ss_hot, the latter from segment 0 at mute, one NAND
delay later than before (7.87 mV in the first circuit's CI run).

1.20 Codes tone started too late
--------------------------------

With seg stepped every 10 ns, the lines followed each seg edge by 22 ns
rather than the 23.5 ns of section 1.13, so the first gain window began as
the tone started. The load takes about 0.3 ns to ring up, so the first gain
read 0.28 dB low and the smallest step 1.81 dB (``codes`` at tt). The tone
now starts 2 ns ahead of the first window.

1.21 Tone feedthrough in the power-down current
-----------------------------------------------

The powerup tone started 3 ns before pd fell, inside the power-down current
window, and its feedthrough added about 1 uA of ripple to the supply
current. The window now ends where the tone starts, and the tone itself
starts after pd falls (12 ns then, 23 ns now, ``doc/run_times.rst``).

1.22 Long tail of the power-down current
----------------------------------------

The analog supply current at tt was 46 nA 100 ns after the clamps acted and
16 nA at 360 ns, against about 2 nA for the circuit held in reset, and it
falls roughly as t^-0.6 at ss_hot (``powerup``). Power-down is held, now
for 600 ns (section 1.25), and the figure is taken from its last 80 ns,
whose halves must agree within 10%. Because it still falls, the figure is
an upper bound of the leakage.

1.23 Operating point at slow, cold and the highest supply
---------------------------------------------------------

``sparam`` gave no figure at ss_cold with vdd 2.1 V (``make crossed``),
because the operating point of code 4 did not converge. The collector
dummies of the idle segment 4 sit at zero bias, with collector, base and
emitter all near vdd, and at -40 C their conductances underflow. Without
the dummy ring the run still failed, and more iterations did not help. A
gmin floor of 1e-10 S in the AC benches converges it and moved no ``sparam``
figure at tt in its fourth digit. The case is kept as the row
``s21_cold_high_supply``.

1.24 Compression read at unequal steps
--------------------------------------

With trtol 2 in ``compression`` the step shortened for the large levels
only, and the first CI run of the extracted array gave op1db_dbm of 1.48 and
1.55 dBm at ff_cold and ff_hot, against 4.70 dBm at ff_hot for the first
circuit. The trapezoidal rule shifts a tone's apparent frequency by about
1.7% at 14 points a period and less at shorter steps, so each level's gain
was read at another point of the tank's slope. At ff_hot, where the gain
rises with frequency, the -35 dBm reference read 17.50 dB against 16.59 dB
of AC S21, and at ss_hot, where it falls, 12.83 dB against 13.58 dB. The
deck now holds every level at the 2.5 ps step with the default trtol, and
its reference level is -25 dBm. The five corners then gave 4.21 dBm at
ff_hot and 5.40 to 5.90 dBm elsewhere (``signoff sim`` on 2026-12-21).

1.25 Power-down current still falling at ss_cold
------------------------------------------------

In the same CI run the powerup post refused ss_cold, because the two halves
of the pd_current window (15.8 and 14.3 nA) differed by 10.6%, so no
powerup figure came out at that corner. The current falls faster there than
at the other corners. Power-down is now held for 600 ns in place of 400 ns,
which costs about 25 s of CPU a corner because no tone runs.

1.26 Code changes closer than the bus acceptance
-------------------------------------------------

To shorten ``codes``, seg was stepped every 8 ns in place of 10 ns in one
run at tt (the CI run's deck of 2026-12-21, changed by hand). Two of the
four code changes then reached the lines in the same cycle (en_h2 and en_h1
both fell at 92 ns), and the post refused the run. The sequencer accepts a
code only once two successive synchronised samples agree, so a code must be
held for two clock cycles, and 10 ns is the shortest step. The deck keeps
it. The same day, trtol 3 in place of 2 gave exactly the same time points
in ``powerup`` (27051) and ``codes`` (39378), so it saves nothing. Only the
later tone of ``powerup`` was kept (``doc/run_times.rst``).

1.27 Current probes that slowed the model's operating point
-------------------------------------------------------------

The model's first deck measured the driver's output current through
zero-volt sources between the driver and its load. At ff_cold they pushed
the operating point into true gmin stepping, at about five times the CPU of
the other corners. The driver's output current is now worked out from the
load's resistor and capacitors, and the probes at the split node alone
remain.

1.28 AM-PM read from the time step
----------------------------------

The model's 28 GHz ramp first ran at the default trtol. The step shrank as
the tone grew, and at tt the VGA stage's insertion phase moved by about
7 deg with the step alone, which the fit would have taken as AM-PM. The
ramp deck now sets trtol to 100, which holds the step at 2.5 ps through the
ramp, as the compression bench does for its levels (section 1.24).

1.29 Model compression against the transistors
----------------------------------------------

The model's output 1 dB compression at tt is 6.45 dBm, against 5.73 dBm
from the transistors' ``compression`` bench in the CI run of 2026-12-21,
and at ss_hot it is 5.55 dBm against 5.90 dBm. The model reads compression
from a ramp of 2.2 ns through 36 dB, which is faster than the driver's base
bias (1 kohm and 1 pF) can follow, while the compression bench holds each
level for 1.6 ns from its operating point. The difference is not mended, and
the model's compression row ``model_op1db`` carries it. The specification
compares the model with the transistors on small-signal gain alone.

1.30 Reset test that hid a missing reset
----------------------------------------

The first reset test let the clock run before the first reset. The state
decoder's default branch then cleared the unknown state registers in
simulation, so a register left out of the reset would still have passed.
The clock now starts only after the first reset, and with one output's
reset taken out on a copy of the RTL the test counted 35 unknown bits.

1.31 EVM above the stretch limit
--------------------------------

The model's EVM at 6 dB below its own output 1 dB compression is -28.26 to
-28.82 dB at code 0 over the five corners (``doc/model_sweep.rst``),
against the stretch limit of -30 dB. With the fitted parameters of the
model bench's tt run (``signoff sim`` at commit 61345e4) altered one at a
time through the model's own functions, the EVM at code 0 became as the
table shows.

.. list-table::
   :header-rows: 1

   * - change to the fitted model
     - output 1 dB compression (dBm)
     - EVM (dB)
   * - none
     - 6.45
     - -28.51
   * - no AM-PM in either stage
     - 6.45
     - -29.40
   * - VGA stage saturating at twice the level
     - 6.81
     - -28.25
   * - driver's Rapp smoothness 2 in place of 1.46
     - 8.01
     - -27.67
   * - driver's smoothness 2 and no driver AM-PM
     - 8.01
     - -29.18

Most of the excess comes from the driver's AM-PM and the rest from its
compression. A more linear VGA stage or a sharper driver knee raises the
compression point, so the frame's peaks, 4 dB above it at this back-off,
compress harder and the EVM does not improve.

Three changes to the driver were then tried, each in a copy of commit
83d4456 with ``signoff sim signoff/honvga.toml model --corner tt``. The
table gives code 0 at tt. More emitter degeneration takes the driver's AM-PM
down, but it costs gain at the rate that the margin of S21 at ss_hot
(3.58 dB) cannot carry, and none of the three reached -30 dB. The driver is
left as it was, and the row stands in ``signoff/pending`` with its best
figure.

.. list-table::
   :header-rows: 1

   * - driver
     - S21 (dB)
     - output 1 dB compression (dBm)
     - driver AM-PM, Saleh alpha (rad/V2)
     - EVM (dB)
   * - as built, 5 ohm emitter ballast
     - 17.39
     - 6.45
     - -0.785
     - -28.51
   * - 7.5 ohm emitter ballast
     - 15.59
     - 5.29
     - -0.484
     - -29.20
   * - 10 ohm emitter ballast
     - 13.96
     - 4.07
     - -0.287
     - -29.71
   * - 5 ohm, cascode devices Nx = 6 in place of 8
     - 17.43
     - 6.28
     - -0.992
     - -28.05

1.32 Sequencer bench six times slower at -40 C
----------------------------------------------

``sequencer_tran`` at the crossing ss_cold_2v1 gave no figure in ``make
crossed``, because it reached signoff's 30 minute limit. Its first 30 ns,
run alone with ngspice from the same deck, took 314 s for 849 time points
at -40 C, against 49 s for 820 at 27 C and the same process and supply, and
317 s at -40 C with 1.9 V. The points are as many, and each Newton
iteration costs about six times more at -40 C. The whole deck, run without
a limit on 2026-12-21, took 3585 s and gave bias_en_h 14.69 ns and en_h0
29.68 ns after pd falls, 5.00 ns from en_h0 falling to bias_en_h falling,
and no code error. ``bench/crossed/crossed.toml`` now triples every time-out of the
crossed runs. The cause of the cost inside the device models was not
looked for.

1.33 Compression read at the tank's warped frequency
----------------------------------------------------

The compression bench held its step at 2.5 ps for a small level, while the
truncation error shortened it to about 1.6 ps for the large ones. The
trapezoidal rule maps a sampled tone at f onto the circuit's response at
tan(pi f h) / (pi h), about 1.6% above f at 2.5 ps and 0.7% at 1.6 ps, so
every level was read at another point of the tank's slope, and the small
level read -0.76 to +0.90 dB against the AC gain. A trial at tt with the
step held at exactly 2.5 ps (trtol 1000, so that no truncation error
shortens it) and the tone driven at atan(pi 28 GHz h) / (pi h), 27.561 GHz,
read the gain within 0.001 dB of the AC gain at 28 GHz, against +0.28 dB
with a 28 GHz tone. The bench now drives every level so, checks that the
step is uniform over each reading window, reads the tone on the run's own
points (linear resampling took 0.13 dB off a tone at 14 points a period),
and prints its smallest level against an AC point at 28 GHz. The table
gives op1db_dbm before, from the CI run of commit 1db66a4, and after, from
``signoff sim signoff/honvga.toml compression`` at the five corners on
2026-12-21 with the circuit of that commit and the new deck.

.. list-table::
   :header-rows: 1

   * - corner
     - op1db_dbm before
     - op1db_dbm after
     - small level against AC after
   * - tt
     - 5.73
     - 5.98
     - -0.030 dB
   * - ss_hot
     - 5.90
     - 4.92
     - -0.016 dB
   * - ss_cold
     - 6.40
     - 5.79
     - -0.025 dB
   * - ff_hot
     - 4.21
     - 5.93
     - -0.027 dB
   * - ff_cold
     - 5.40
     - 6.98
     - -0.037 dB

The worst corner moved from ff_hot to ss_hot, as the warp's direction at
each corner's tank peak predicts, and the bench took 8.1 CPU minutes for
the five corners against 14.8, because the large levels no longer take the
shorter steps.

1.34 AC point that stopped the sweep's break
--------------------------------------------

The first run of the new compression deck ran its AC point before the
levels. The vector that holds the smallest level's gain was then created in
the AC plot, where the transient plots could not see it, so the break at
2 dB of compression never fired and the sweep ran on to +1 dBm. At ff_hot
the trapezoidal rule at the fixed step failed there (time step too small in
the bias reference), and at tt and ff_cold the largest levels took
shortened steps. The AC point now runs after the levels, and every sweep
stops at -8 or -5 dBm of available power, once its peak gain has fallen by
2 dB.

1.35 Step check tripped by the run's last step
----------------------------------------------

The check that the step stays at 2.5 ps over the reading window failed on
every level, because the run's first steps start shorter than the maximum
and its last step is cut to land on the stop time (1.8 ps). The check now
leaves out the run's last step. Steps cut anywhere else in the window still
fail it.

1.36 Sequencer netlist twice as costly with the gain modes
----------------------------------------------------------

The kit-cell netlist of the sequencer grew from 82 to 120 cells (46
flip-flops) with the gain bus and its two-step window, and cost 3.8 CPU s a
simulated ns over its first 80 ns at tt, against 1.9 s before. At 340 ns
``sequencer_tran`` would have taken about 21 CPU minutes. The deck now
changes codes every 30 ns (a change reaches the outputs at most 23 ns after
the pin) and releases reset at 10 ns, so it ends at 258 ns. It is a design
bench that no row uses, and its whole run at transistor level was not
repeated.

1.37 Acceptance latency miscounted in a deck
--------------------------------------------

The first timeline of ``sequencer_tran`` with the gain bus assumed that the
bus is accepted two clock edges after its first sample. It is three,
because a value must stand in both the synchronised and the previous
register. fine_en_h would have risen only 0.6 ns before the power-down word
was read at the slow corners. A run with the RTL in d_cosim showed the real
times, and every word is now read at least 2.5 ns after its latest edge.

1.38 Detailed routing held up by one violation
----------------------------------------------

With the gain controls the sequencer's flow at a placement density of 0.60
spent about 20 detailed-routing iterations on one violation (112 CPU s of
routing, 3.8 CPU minutes for the flow). At 0.50 the router converges in 6
iterations (61 s), and the flow takes 2.7 minutes with a setup slack of
0.890 ns and a hold slack of 0.094 ns.

1.39 Steering pair stacked under cp
-----------------------------------

A steering pair between a section's collector and cp cannot work, because
cp sits a Vbe below vdd (the array's bases are at vdd), and a pair whose
bases are at vdd has its emitter at cp's level. A deck of one second at tt
put cp at 1.01 V and the pair's emitter at 0.97 V, so the device into cp
had 44 mV of Vce and 0.99 V of forward Vbc. Each section is therefore a
pair of identical npn13G2 at the input's own level, one collector on cp and
one on vdd over a common degeneration, steered by base level between vb_in
and vb_off (0.29 V lower). The step stays a ratio of identical sections.

1.40 Both devices of every section coupled to the input
-------------------------------------------------------

With both devices of each section taking the signal through a MIM, twenty
MIMs a side put about 90 fF on the input's base node and S11 fell to
-7.8 dB. The vdd-side base now sits directly on its decoupled line, and
only the cp-side device takes the signal, which gave -10.5 dB with every
section still identical.

1.41 Input sections too hot at the old trim
-------------------------------------------

Ten sections at the old trim of the input pair's reference drew 4.87 mA a
side. The reference's emitter resistor went from 210 to 150 ohm, for
0.45 mA a section.

1.42 Attenuator's loss and match set by the VGA's input
-------------------------------------------------------

The attenuator into the VGA's input capacitance (58 fF a side) gave 3.4 to
3.8 dB of reference-state loss and -8.0 dB of S11 in a nodal model and in
real sweeps. The capacitance is tuned out with 300 pH from the input node
to vb_in and a 70 ohm termination, and the phase of the two states was
centred over the corners with the shunt capacitance (150 to 140 fF) and the
step with the loop's reference resistor. The attenuator's two-port still
loses 3.0 dB at tt and 3.2 dB at ss_hot between 100 ohm terminations
(``att_loss_db`` of the model bench), against 2 dB, and the row
``att_loss`` is listed in ``signoff/pending``.

1.43 DC level of the switches
-----------------------------

At a switch DC level of 0.2 V the switches needed 2 kohm um, which cost
more loss, so the level was dropped to about 85 mV. An off switch then
conducts on the negative peaks of a 0.5 V swing in the attenuated state,
and the model takes the attenuator's AM-AM and AM-PM from held levels in
that state.

1.44 Replica loop amplifier
---------------------------

The loop's first stages had different device densities, which gave a 26%
error in the switches' on-resistance, and W/L per uA is now the same in
both. At 1.08 V of logic supply the output PMOS sat in triode with von
near 0.95 V and the loop gain at 12 dB, which a low-density mirror fixed.
The amplifier's offset against a 30 mV replica drop gave a step sigma of
0.13 dB; a larger input pair, an eight-finger replica with 70 mV across it
and a trimmed reference brought it to 0.057 dB, and a 500 fF Miller
capacitance with a 1.5 kohm zero resistor restored the phase margin that
the larger devices cost.

1.45 Slow start of the replica loop
-----------------------------------

von took 66 to 99 ns after its enable to settle within 1% and overshot to
about 1.18 V, because the loop's bandwidth is 12 to 24 MHz and its output
carries 1 pF. Holding von at vdd_logic in power-down made it slower, four
times the reference current saved about 5 ns, and halving the output
current made it slower. In the whole circuit at tt the gain after unmute
followed von, and settle_ns rose from 31.7 to 40.7 ns. Section 1.54 gives
the fix.

1.46 Model's small level already compressed
-------------------------------------------

The model bench's held run read its smallest level at -25 dBm 0.027 dB
below the AC gain at tt, because the driver already compresses there. The
smallest level now sits 18 dB below the aimed output (-35 dBm in at tt)
and reads within 0.007 dB of AC at every corner.

1.47 Bias that settles over several nanoseconds
-----------------------------------------------

Held levels of 1 ns read the transistors' compression 0.31 dB high against
levels of 4 ns at tt, because the driver's base bias and vb_drv keep
settling for several ns, more slowly than their 1 kohm and 1 pF suggest.
At -10 dBm the core's gain fell 0.070 dB between 1 and 4 ns of a level and
was still falling 0.008 dB/ns at 4 ns. An extrapolation of each level from
three windows gave decay ratios from 0.04 to 1.03 and was dropped. The
levels are aimed at output powers from each state's small-signal gain, so
three of them bracket the 1 dB point at every corner, and those three are
held 1.3 ns. Their last windows still drift by up to 0.013 dB
(``hold_drift_db``), and the reference at tt reads about 0.1 dB above a
fully settled CW figure. The model and the reference come from the same
levels, so the agreement row does not see it.

1.48 Saleh AM-PM too flat for the driver
----------------------------------------

The Saleh law with a square of the amplitude missed the driver's phase by
about 1.5 deg at both ends of the range, because the phase grows as about
the 3.6th power of the amplitude. The power is now fitted.

1.49 Model stage runs ruled by operating points
-----------------------------------------------

Every AC run of the model's stages recomputes the operating point (1.6 to
2.8 s at tt), so each reverse drive cost 2.1 s. The fine states take the
forward drive only and borrow S12 and S22 of the same code (9e-5 and 0.24%
from a run with both drives), the sweep has 201 points (S21 moved by 5e-6
across the channel), and the forward drive serves as the transistor
reference.

1.50 Operating point that failed with the model's probes
--------------------------------------------------------

At ff_hot code 2 with the fine step failed every stepping method in the
model's split core, while the core without probes converged. A 1e12 ohm
shunt at each probe lets it converge, and moved the AC node voltages by
1e-6.

1.51 Step cut by the source's corners
-------------------------------------

ngspice puts a time point on every PWL corner, which shortened the step
before it and broke the uniform step in the reading windows. The corners
now sit on the 2.5 ps grid and every window ends 10 ps before the next
corner.

1.52 Stage that compresses too little to fit
--------------------------------------------

At ff_cold the VGA stage compressed only 0.24 dB over the held levels, and
the fit's floor of 0.25 dB refused it. The floor is gone, a stage within
0.02 dB keeps an infinite saturation, and the core's own 1 dB compression
is checked instead.

1.53 Noise gain from one leg
----------------------------

The n leg of the noise source needed an extra AC run per state. The n
source now follows the p source inverted, so one run gives the gain. The
legs' gains (3.44 and 3.61 at tt) move the noise figure by 0.009 dB.

1.54 Replica loop waiting on the bias block
-------------------------------------------

The loop's current came from the PMOS mirror on pgate, which conducts only
about 4.5 ns after bias_en_h rises, and a 3 pF gate node of its logic-supply
mirror added several ns more. Its reference is now an npn13G2 (Nx=2, 1 kohm
emitter, 100 uA) on the HBT mirror line, which comes up within about 0.5 ns
of bias_en_h, and every device of the logic-supply mirror is 0.5 um long,
about 100 um2 of gate in place of 448, so pbias settles within about 2 ns.

1.55 Slewing set by the output stage
------------------------------------

At start-up the output stage slewed first and the first stage's output
collapsed, so the loop overshot by 13 to 28% and then recovered slowly. The
output stage now runs at 300 uA with 100 fF at von in place of 1 pF, and the
tail current over the 450 fF Miller capacitance (about 0.22 V/ns) sets the
slew, which lets the loop leave slewing without overshoot. The output NMOS
runs below the mirror's current density to make up for DIBL at von, which
took the static Ron error from 4 to 6% to 1 to 3.4%. von now dips 14 mV and
24 mV when att toggles at tt, against 22 and 28 mV before.

1.56 Replica's drain late at low von
------------------------------------

While von is low the replica cannot take the mirror's current, so its
drain rose to vdd_logic and fell only once von was already near its final
value. A diode-connected lv NMOS from the drain to vsw now holds the drain
within about 0.5 V, and the replica runs at 100 uA against 840 ohm (four in
series of 8 um), which keeps 1.5 kohm um and halves the lag at the drain.
The loop's phase margin is 81 to 90 deg at the five corners, and von
settles within 2% 7.2 to 10.1 ns after bias_en_h rises (``ron_loop``, runs
of 2026-12-21 at the five corners). The whole circuit at tt then settled in
34.2 ns.

1.57 Loop's current differs at the operating point
--------------------------------------------------

In the operating point of the AC benches the loop's current was about 5%
higher than at the end of the bench's 300 ns transient, probably from HBT
self-heating, which was not confirmed. The resistor that sets vsw (440 ohm)
is matched to the operating point, where the attenuator's step and phase
rows are read.

1.58 Transient step held down by the input's tuning inductor
------------------------------------------------------------

With the gain modes, ``codes`` at tt took 1228 CPU s for 62471 time points,
over the 15 minute limit of one run, and ``powerup`` took 809 s for 35221
points against 486 s for 21974 before. The tone ran at about 980 points a
nanosecond against 630. A 2 ns tone through the input pair alone took 1741
points with its 300 pH tuning inductors and 277 without them. ngspice
bounds a reactive element's truncation error by reltol times the larger of
its charge or flux and chgtol, and the tuning inductor carries no DC, so
its bound is reltol times chgtol (1e-18 at the project's reltol of 1e-4),
where every other reactive element in the signal path carries a DC charge
or flux far above chgtol. Against a 0.5 ps fixed step, a 2 ns tone through
the analog core at tt read +0.10 dB and -4.3 deg at the default chgtol and
+0.20 dB and -8.6 deg at chgtol 1e-13, where the circuit before the gain
modes read +0.19 dB and -7.3 deg at the default. The transient decks with
a tone now set chgtol 1e-13. ``codes`` at tt then took 743 s for 37286
points, and its figures moved by at most 0.006 dB in the steps and
0.003 dB in step_error_db, with gain_max_db 0.09 dB higher, as the tone
error predicts (``doc/run_times.rst``, section 2).

1.59 Replica loop's reference saturated at ss_cold
--------------------------------------------------

The first CI run with the gain modes (``.ci/run`` on a clean clone of
commit 743ace4, 2026-12-21) missed the design-review goals on the HBTs
outside the array at ss_cold: a smallest Vce of 0.354 V against 0.5 V and a
forward Vbc of 0.488 V against 0.3 V. The loop's new HBT reference had its
collector on pbias, the gate of the logic-supply mirror, which sits about
0.45 V above vss at 1.08 V of vdd_logic, while its base sits a Vbe above
the emitter resistor's drop. Its collector now sits on a small hv PMOS
diode from vdd, and an hv PMOS copy and an hv NMOS mirror fold the current
down to pbias. ``sparam`` at ss_cold then read a smallest Vce of 0.659 V and
a forward Vbc of 0.220 V, and ``ron_loop`` read start_ns of 11.4 to 14.3 ns
at the five corners, against 8.3 to 13.2 ns before the fold.

1.60 Model's operating point at ss_hot
--------------------------------------

In the same CI run the model bench failed at ss_hot: the operating point of
the attenuated state in the model's split core failed every stepping method
once the loop's reference came from the HBT mirror line, with KLU and
noopiter set in the stage runs. The core without probes converged in
``modes``. Without noopiter it still failed, and without KLU it converged,
so the stage runs now use the default solver, and the model runs at all
five corners (``signoff sim signoff/honvga.toml model``, 2026-12-21).

1.61 Benches over the CPU budget
--------------------------------

The same CI run read about 146 CPU minutes of benches and faults while
other simulations shared the machine for part of it, over the budget of
120, with the planted attenuator fault already aimed at a row of the
three-state deck ``modes_steps`` (1.2 CPU minutes at the five corners) in
place of the 20-state ``modes`` (about 11). powerup now ends 5 ns sooner
and reads its final gain over its last 5 ns. ``doc/run_times.rst`` gives
the CPU of the final CI run.

1.62 Held levels that overdrove the faulty driver
-------------------------------------------------

With the planted driver fault (one emitter ballast 4 um wide in place of
40 um) the model bench failed at ff_hot (time step too small) and at ff_cold
(a step cut inside a reading window), because its held levels were aimed at
fixed outputs of up to 8.5 dBm, about 15 dB past the faulty core's 1 dB
point. At tt the run passed, but its first large level was already 4.9 dB
compressed, so its -10.05 dBm came from levels 21 dB apart with none near
the 1 dB point. The bench now runs a compression probe at maximum gain: a
28 GHz tone at the held runs' step that rises at 20 dB/ns, stopped by the
deck 2.5 dB into compression, with each period of its output read against
the linear chain's response to the same source (computed from the stage
runs' S21 at the frequency that the trapezoidal rule sees), so the tanks'
lag behind the ramp is not counted as compression. The held levels sit at
-25, -4, -2, -0.5 and +1.5 dB from the probe's 1 dB input point, and every
other state takes the same points shifted by its gain below maximum gain.
The probe read the 1 dB point -0.1 to +0.8 dB from the held levels' own,
and the last level compressed the core by 1.5 to 1.8 dB at the five
corners, with and without the fault. The row ``model_op1db`` moved to the
short command bench ``model_compression`` (the default state's stage runs,
probe, held run, fit and cascade), which the fault reruns.

1.63 Attenuator step over temperature
-------------------------------------

The attenuator step fell by 0.1 to 0.2 dB from -40 to 85 C at both process
corners. rppd has a contact resistance of about 35 ohm um at each end, which
follows neither the sheet's corner nor its temperature coefficient. The
arms were 0.5 um long (35% contact), the VGA's termination 1.9 um (12%) and
the loop's reference 12.65 um (2%), so their ratios drifted by up to 5% over
temperature. Every rppd of the network, the termination and the loop's
reference (now eight segments in series) is 1 um long, so all carry the
same share of contact. In a scratch deck of the attenuator and the input
pair this took the step's drift over temperature at the fast corners from
0.11 to 0.01 dB.

1.64 Replica resistance against the switches
--------------------------------------------

The replica is four switches in series carrying the loop's current, so each
device sat above the previous one's drop with less gate drive than a switch
at Vds = 0, and the loop made up for it by raising von. The switches then
sat below the reference by an amount that grew 4% from -40 to 85 C. vsw is
now taken at the middle of the stack, so the two devices above it see less
drive and the two below see more, which cancels the effect to first order
and most of that drift with it.

1.65 Reference loss of the off shunt switch
-------------------------------------------

With every switch held at 1.5 kohm um the reference state lost 2.86 to
3.20 dB against the 2 dB budget. Three attempts were recorded, each read
from a scratch two-port deck of the attenuator, the biased input pair and
the loop between 100 ohm terminations, which reads 0.12 to 0.13 dB below the
model bench's ``att_loss_db``. The table gives the worst corner of each.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - loss (dB)
     - S11, 24 to 33 GHz (dB)
     - step over corners (dB)
     - phase difference (deg)
     - S21 at ss_hot (dB)
   * - 1
     - gate drive alone: replica reference 840 to 560 ohm (1.0 kohm um);
       1.2 kohm um; 1.0 kohm um with vsw at 47 mV
     - 2.76; 2.83; 2.84
     - -8.92; -8.87; not read
     - 8.44 to 8.71 (not centred); 8.17 to 8.48
     - 3.03; 2.47
     - about 13.1 (estimate)
   * - 2
     - every resistor 1 um long, replica tapped at vsw, shunt switch 40 um
     - 2.44
     - -8.95 (-10.56 with a 60 ohm termination and 250 pH)
     - 7.98 to 8.13
     - 1.96
     - about 13.3 (estimate)
   * - 3
     - bridge switch 56 um, shunt switch 24 um, network retuned,
       termination 65 ohm with 230 pH, replica at 200 uA, gates behind
       1 kohm
     - 2.09 (model bench)
     - -11.78 (every state)
     - 7.90 to 8.11
     - 1.82
     - 13.45

At ss_hot the loop of attempt 1 sat at 1.035 V of von against 1.08 V of
logic supply, and gate drive alone bought about 0.2 dB. Lowering vsw cost
loss, because the junction capacitance grows at lower reverse bias. Taking
the 80 um shunt switch out of a scratch deck cut the loss from 2.54 to
1.64 dB at tt: in the reference state that switch is off, but its junction
capacitance behind the capacitor across the shunt resistor loads mid, which
led to attempt 3. The loss is still over 2 dB at ss_hot and the row
``att_loss`` stays listed with its best figure. Raising vsw to 85 mV read
0.13 dB less loss in the scratch deck, at the cost of the loop's headroom at
ss_hot.

1.66 Start-up overshoot with vsw inside the replica
---------------------------------------------------

Once vsw was the middle of the replica stack, the clamp from drain to vsw
charged vsw's 1 pF while von was still low, so von overshot by 4 to 11% and
the starts took 13 to 22 ns while vsw drained back through the replica. The
clamp now returns to vss, and 50 kohm holds vsw at vss in power-down. The
overshoot fell to 0.8 to 3.8%.

1.67 Slow pbias at start-up
---------------------------

The replica and reference at 200 uA doubled the gate area on pbias, and the
100 uA diode then took about 5 ns to bring pbias down, so von started
moving 5.5 ns after the enable. The pbias diode and its hv sink were
doubled to 200 uA, which keeps every mirrored current the same, and the
gates' start fell from 15.1 to 15.3 ns to 10.4 to 13.7 ns over the five
corners.

1.68 Loop speed and the Miller capacitor
----------------------------------------

With the lower target and vsw inside the stack, the loop's unity gain fell
to 12 to 19 MHz at the hot corners and von kept a 1 to 2% tail for 20 ns. A
faster amplifier through the Miller capacitor alone traded that tail for
overshoot at the cold corners (450 fF gave 3 to 5%, 680 fF gave 19 ns
starts at ss_hot). The replica's current was doubled to restore its gain,
the input pair was doubled for offset, and 560 fF was chosen.

1.69 Switch gates behind 20 kohm
--------------------------------

``ron_loop`` read its start at von, while at ss_hot with the attenuator in
the shunt switch's gate reached 1% of its level 21.3 ns after the enable,
behind 20 kohm into an 80 um gate, and unmute comes 15 ns after the bias
enable. The bench now starts a copy of each state and reads the gate of the
switch that conducts in it, and the gates sit behind 1 kohm, which is still
high against a bridge switch's gate reactance at 28 GHz (about 80 ohm), with
the inverters' PMOS widened to 4 um because their Vgs is von while von
rises. The later gate settles 10.4 to 13.7 ns after the enable at the five
corners, held by the row ``ron_loop_gate_start``.

1.70 Step against the MIM corner
--------------------------------

The capacitor across each shunt resistor sets the attenuated state's phase,
but it is a MIM whose corner does not follow rppd. At 172 fF the step
followed the MIM corner (8.05 dB at ss_cold against 7.77 dB at ff_hot), and
at 135 fF it spanned 7.903 to 8.108 dB, 0.205 dB, wider than the 0.2 dB of
the row that holds it to 8.0 +- 0.1 dB. At 125 fF it spans 0.19 dB, and the
shunt resistors at 21.45 ohm in place of 22.0 ohm centre it at 7.908 to
8.095 dB over the five corners (``signoff sim signoff/honvga.toml modes
modes_steps`` on the circuit of commit f37fec0 with the modes deck of
commit be0d6c4, and the CI run of commit 376ae8d). The attenuator's phase
difference rose from
1.82 to 2.31 deg (goal 2, row 3) and the 20 states' phase spread from 3.37
to 3.90 deg at ss_hot (goal 3, row 6).

1.71 Transient stopped in the loop bench's open copy
----------------------------------------------------

After the loop changes the ``ron_loop`` transient stopped at ff_cold in its
first picosecond, with a time step too small in the bias block of the open
loop's copy, which serves only the AC loop gain. That copy is powered down
for the transient (``alterparam`` and ``reset``), and the transient ends at
100 ns with a 0.2 ns largest step. Its settling times stay within one step
of a 50 ps, 300 ns run.

1.72 Adjacent-level steps of the gain ladder
--------------------------------------------

``modes`` gave a smallest ladder step of 0.499 dB at ff_hot against the
0.5 dB row, between level 7 (code 3 with the fine step) and level 8 (code 0
with the attenuator). Code 3 routes 25 of the 50 cells, 6.02 dB by its
ratio, but sits a further 0.11 to 0.40 dB down over the band, so level 7
falls toward level 8, and level 8 is the attenuator step alone, which was
7.77 to 7.80 dB at ff_hot. With the attenuator step centred the smallest
step is 0.611 dB at ff_hot. The level error (0.30 to 0.49 dB) and the steps
into code 3 come down only when code 3's excess over its cell ratio is
reduced, and their goals stay listed.

1.73 Replica loop at the crossed corners
----------------------------------------

At the crossing of slow MOS with low resistors and capacitors and slow HBTs
at 85 C and 1.9 V (slow_rc_fast_hot), ``ron_loop`` brought von within 1%
of its level 15.20 ns after the enable and the conducting gate 17.00 ns
after it, against 15 ns. The low rppd asks the slow switches for more
drive, so von sits at 1.030 V against 1.08 V of logic supply, the output
stage leaves saturation and the loop gain falls to 9.8 dB (19 to 31 dB at
the other crossings). The attenuator step there is 7.70 to 7.74 dB, inside
its 8.0 +- 0.35 dB row. No fix was made, and the crossing stands listed.

1.74 Tone decks at trtol 1
--------------------------

ngspice lowers trtol to 1 in every deck that holds XSPICE devices ("Reducing
trtol to 1 for xspice 'A' devices" in each run's log), so powerup, codes,
powerdown and modes_tran ran at trtol 1 while their decks set 2. powerup and
codes now set ``xtrtol=2``, which ngspice honours, and each was compared at
tt with the same netlist (``doc/run_times.rst``, section 2.3).

1.75 Sequencer crossing at ss_cold_2v1 past its time-out
--------------------------------------------------------

``make crossed`` on commit c7a4011 stopped the sequencer's transient at
ss_cold, -40 C and 2.1 V when its tripled time-out of 90 minutes ended it,
at 89.7 CPU minutes. It took 60 CPU minutes before the gain modes, and the
sequencer with the fine and attenuator enables is larger. The crossing's
configuration now multiplies every time-out by 5. A run on commit 31d50b9 was stopped unfinished after 91 CPU
minutes, so the crossing has no figure with the gain modes.

1.76 Wiring goals after a second pass
-------------------------------------

A second pass on the drawn array left op, on, cp and cn at 132.0, 134.1,
185.4 and 173.2 fF of extracted wiring, against 141.3, 143.4, 190.7 and
182.3 fF before and the layout budget of 60 fF (``signoff run
signoff/steering_array.toml`` on the tree of commit 5174d29). Narrowing the
trunks to 0.3 um saved only 5 fF on op, because the fringe of each edge
dominates a trunk this narrow, and the trunks are kept at 0.4 um, about
1 mA/um where a row's current reaches the spine. Cutting each collector
trunk at the last column that it serves saved 2 fF, and one sd jog shared
by the two devices of a cell saved about 2 fF on every signal net and
1.2 fF a cell on the lines. Ten rows of five gave 141.4 fF on op and 4.2 fF
of imbalance on cp, because the trunk length is set by the cell count and
the column pitch whatever the aspect ratio, and the spines grew. Without its
balancing fingers op carries 124.8 fF, so the kit cell, the five row trunks
and the spine keep every layout of this floorplan far above 60 fF.

1.77 Emitter trunk on Metal5 and the code excess
------------------------------------------------

Both emitter trunks were moved from Metal4 to Metal5, which took cp from 179
to 169 fF, but C(op,cp) - C(on,cp) rose from 0.30 to 1.90 fF with the trunk
at 7.8 um and was still 0.46 fF at 10.5 um. This same-side coupling raised
every code's excess over its cell ratio, and the ladder error at ss_cold
reached 0.4996 dB against its row of 0.5 dB, from 0.4858 dB (``modes`` at
ss_cold). cn on Metal5 stayed balanced within 0.01 fF. cp is therefore kept
on Metal4 at 7.8 um and cn runs on Metal5 at 13.95 um, both over the whole
row, which gives 0.11 and 0.15 fF of imbalance and 0.4853 dB at ss_cold.

1.78 Tank retuned to the lighter wiring
---------------------------------------

With about 10 fF less on op the VGA load of 62 pH raised the gain peak by
0.3 GHz at tt and ss_hot. The load is now 63.5 pH, which puts the peaks at
28.4, 27.8, 27.3, 29.7 and 29.2 GHz at tt, ss_cold, ss_hot, ff_cold and
ff_hot, against 28.5, 27.8, 27.4, 29.7 and 29.3 GHz before (``sparam``).
S21 at 28 GHz rose from 13.45 to 13.56 dB at ss_hot and from 17.44 to
17.73 dB at tt, and the largest nominal step at tt moved from 2.2091 to
2.2086 dB. At 63 pH the peaks matched the old ones and S21 at ss_hot was
13.67 dB, but the ladder error at ss_cold rose to 0.4885 dB, so the
slightly lower peak was kept.

1.79 Driver phase from the cascodes' forward bias
-------------------------------------------------

The model's EVM at 6 dB below its own output 1 dB compression was -30.17 to
-30.34 dB over the five corners (CI run of commit 376ae8d), and at tt the
driver's phase fell by 2.9 deg between the smallest held level and the one
1.5 dB above the input 1 dB point. The cascode bases were tied to vdd, while
each tank inductor (780 pH, 13.7 ohm in the lumped model) drops 0.11 V at
8 mA, so the cascodes sat at 0.21 V of forward Vbc at tt and saturated on
the output's negative peaks. In copies of the model bench's held-level run
at tt with the bases on an ideal source 0, 0.1, 0.2, 0.3 and 0.45 V below
vdd, the driver's phase change at the top level was -2.95, -1.57, -1.11,
-1.04 and -1.15 deg, and at 0.45 V the VGA stage's own change grew to
-0.72 deg as the common-emitter devices neared saturation.

A first repair held the bases at a fixed drop below vdd (1.1 kohm and an
npn13G2 sink). The drop followed the sink's current and the cascodes' base
current and came out between 0.15 and 0.33 V over the corners, which put
0.354 V of forward Vbc on the common-emitter devices at ss_cold, beyond the
0.3 V of ``review_vbc_max``. The bases now sit halfway between vdd and two
diode-connected npn13G2 through two 1 kohm rppd, with an sg13_hv_nmos on
vb_drv that opens the divider in power-down. The level follows Vbe, 0.10 V
below vdd at ss_cold and 0.175 to 0.255 V at the other corners. The EVM
became -30.69, -30.50, -30.37, -30.95 and -30.80 dB at tt, ss_hot, ss_cold,
ff_hot and ff_cold (``model`` at each corner), for 0.10 dB of S21 at ss_hot
(13.35 dB on the earlier array) and 0.0005 of mu at ff_cold. At ss_cold the
base level no longer matters (0 to 0.2 V gave the same phase within
0.1 deg), and most of what remains is the driver's soft compression at the
frame's peaks. Note that the lumped inductor's DC resistance is its 28 GHz
loss resistance, so a drawn spiral will drop less than 0.11 V, and the
divider keeps the cascodes reverse biased either way.

1.80 Neutralising plates for the largest step
---------------------------------------------

The largest step (32 to 25 cells, cell ratio 2.144 dB) sat 0.065 dB above
its ratio at 28 GHz on the extracted array. 300 samples before the gain
modes had a mean of 2.2085 dB and a sigma of 0.0446 dB, so mean + 4 sigma
was 2.387 dB against 2.35 dB. The first two attempts drew a Metal5 plate of
the low collector trunk over a Metal4 plate of the far emitter trunk at each
row end (on to cp on the left, op to cn on the right), inside the 2 fF bound
on each emitter net's imbalance. Their figures come from ``sparam`` at tt
(nominal and 20 samples, paired die for die) on the array before the second
wiring pass, with mean + 4 sigma estimated from the 300-sample mean shifted
by the 20 samples' change.

.. list-table::
   :header-rows: 1

   * - attempt
     - net cross-coupling on cp, cn (fF)
     - largest step, nominal at tt (dB)
     - 20 samples, mean and sigma (dB)
     - mean + 4 sigma, estimated (dB)
     - S21 at ss_hot (dB)
   * - none
     - 0.05, 0.16
     - 2.2091
     - 2.2244, 0.0445
     - 2.387
     - 13.45
   * - 1, plates 2.0 x 2.4 um
     - 1.72, 1.83
     - 2.1999
     - 2.2150, 0.0447
     - 2.378
     - 13.15
   * - 2, plates 2.0 x 1.75 um over a wider Metal4 plate
     - 1.76, 1.87
     - 2.1998
     - 2.2149, 0.0447
     - 2.377
     - 13.15

Each of the 20 samples moved by the same 0.009 to 0.011 dB and sigma did not
change. The step moved from 28.0 to 27.5 GHz, where the excess has another
phase, and ideal cross-coupled capacitors of 4 and 8 fF still left 2.194
and 2.190 dB. The cross-coupling also removes part of the return that lifts
code 0, so it costs S21. Redrawn on the array of sections 1.76 and 1.77 with
the trunks extended to the plates (1.78 and 1.82 fF), the plates gave a
20-sample mean of 2.2137 dB and a sigma of 0.0446 dB at tt, and the ladder
error at ss_cold fell from 0.4853 to 0.4282 dB, but S21 at ss_hot fell from
13.46 to 12.95 dB, below the 13 dB of ``s21_hot_margin``. The plates were not
kept.

1.81 Drawn emitter degeneration
-------------------------------

In copies of the ``sparam`` deck on the extracted array, ideal resistors of
45 and 60 ohm in series with each steering emitter took the 20-sample sigma
of the largest step from 0.0445 to 0.0361 and 0.0339 dB, because the cells'
currents then divide by the resistors as well as by the HBTs' saturation
currents, for 0.29 and 0.39 dB of S21 at ss_hot. The third attempt drew it:
one rsil of 0.5 x 2.35 um (50 ohm) a cell side between the output and dump
emitters and cp or cn, in a 3 um strip added above each row's dump devices,
its far head returned to the emitter trunk on Metal4. DRC and LVS were
clean and the imbalances 0.50 and 0.11 fF. Twenty samples at tt gave a mean
of 2.2018 dB and a sigma of 0.0308 dB (mean + 4 sigma 2.325 dB, on dies
that the new netlist's device names draw afresh), with the nominal step at
2.2140 dB. But the emitter nodes' strap extensions, returns and resistor
bodies added 88 fF on cp and 66 fF on cn (273.6 and 239.0 fF), and S21 at
ss_hot fell from 13.46 to 12.60 dB, with the insertion-phase spread at
ss_hot up from 1.67 to 2.31 deg. It was not kept. A degenerated array must
carry its emitter trunks in the resistor strip, so that the emitter nodes
add little beyond the resistors, and the stages need the lost gain back
before it can be fitted.

Two faults of the drawing were met on the way. The first extraction did not
match the schematic (126 nets against 116), because the far heads of the
outermost columns' resistors lay beyond the emitter trunks' ends, and the
trunks were extended past them. Then DRC found Metal4 0.02 um from the cp
spine tap in the two rows where cp and cn have swapped sides, and the
resistors' heads were mirrored so that each return runs on the side away
from the spine.

1.82 Stale cascode Vbc in driver_stage
--------------------------------------

After the cascode bases moved off vdd, ``driver_stage`` still computed the
cascodes' Vbc as vdd less the output, and at the crossed corners it printed
0.33 to 0.34 V of forward Vbc that no device has. The deck now saves and
reads the base node xdrv.vb_cas, and prints 0.152 V at tt (commit be81625). No row reads
this bench, and sparam's own Vbc figure (0.235 V at ss_cold) was right
throughout.

1.83 Gain settling after a long power-down
------------------------------------------

``powerup`` powered up from reset, held pd for 59 ns and read its final gain
over the last 5 ns of a run that ended 47 ns after pd fell. Released from
the power-down operating point, as a long power-down leaves the circuit, the
gain was still 0.32 dB below its steady state 96 to 101 ns after pd fell at
tt and 0.60 dB at ss_cold, and 0.68 and 1.18 dB at 60 to 65 ns. When the
bias comes on, vb_in rises from 0 to about 0.9 V, and the VGA input's 1 pF
coupling MIMs lift the attenuator's network (a, mid and out, about 3.3 pF a
side) by about 0.23 V above vsw. The network returned to vsw only through
the attenuator's 20 kohm, with a time constant near 60 ns, and until it did
the bridge switches had that much less gate drive. The short power-down left
the network near its level, and the old final window was still rising, so
the bench read 32.2 to 36.2 ns against an unsettled final gain. The bench
now starts from the power-down operating point and reads settling against a
steady state 400 ns after release, and the row ``settling_final`` holds the
final gain, 96 to 101 ns after release, within 0.1 dB of it.

Three repairs were tried at tt, and the third also at ss_cold, in copies of
the ``powerup`` deck (2026-12-22):

- xrdc_p and xrdc_n at 5 kohm: a 15 ns time constant left the gain 0.37 dB
  below its steady state 50 ns after pd fell, and the two shunts took
  0.02 dB off the steady state.
- A 10 um hv NMOS from each VGA input to vsw, gated by en_hb0, held the
  network at vsw while muted. vb_in is still rising at unmute (about 90%
  of its level at tt and 70% at ss_cold), and the rest of the lift decayed
  with the old 60 ns, 0.29 dB short 50 ns after pd fell.
- The VGA input's tuning inductors moved ahead of the coupling MIMs, from
  the input to vsw. The network followed vsw within a few nanoseconds and
  the gain settled 35.5 ns after pd fell at tt, but the attenuator then
  worked into another load. In ``modes`` at tt and ss_hot its states'
  phase difference rose by 0.55 deg and its step by 0.05 to 0.07 dB,
  against the 0.005 dB that the nominal step at ss_cold has left below
  8.1 dB.

The fix keeps the tuning at the base and adds a 3 nH choke (inductor_q10)
from each VGA input to vsw, which takes 8% of the tuning, so the base
inductors go from 230 to 249 pH. In ``modes`` at tt, ss_hot, ff_cold and
ss_cold, against the same runs on commit 5e51514, the phase spread and the
attenuator's phase difference rose by up to 0.07 deg, the fine and
attenuator steps moved by 0.006 dB at most and S11 over 24 to 33 GHz rose
by up to 0.14 dB. S21 at ss_hot rose from 13.455 to 13.473 dB in
``sparam``. In ``powerup`` at the five corners the gain settles 33.2 to
38.7 ns after pd falls and its final gain lies within 0.035 dB of the
steady state (signoff sim, 2026-12-22). The network's charge now
enters vsw while the replica loop starts, so von overshoots to about 1.10 V
at tt before unmute and has settled by 45 ns after pd falls.

Two more figures came from the release from the power-down operating point.
With the fix, vl's 20 ns recovery still left the gain 0.10 dB below its
steady state 60 to 65 ns after pd fell at ss_hot, so the final burst sits
at 95 ns. And power-down entry after a long powered state leaves the
steering line so0 at ss_hot 11.04 mV from vl 2 ns after the mute, over the
10 mV goal of ``review_line_error``, because vl rises as the lines fall onto
it. The earlier bench entered power-down 18 ns after power-up and read
8.97 mV. The goal is listed, and the output is muted at that moment.
``codes``, which also powers up from the power-down operating point, now
reads a largest step error of 0.197 dB at tt against 0.125 dB before, near
the AC steps of ``sparam`` (1.946 to 2.208 dB), because its gain no longer
rises through the run (CI run of commit 3d4104e).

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

On the extracted array with the VGA load at 62 pH the largest step sits at
28 GHz (2.206 dB at tt), where the cross-coupled capacitance would reduce it.
The kit's MIM is valid from 7 to 75 um a side, about 73 fF at the least,
against the 2 to 5 fF needed, so a coupling must be drawn in metal, and the
bound of 2 fF on C(op,cp) - C(on,cp) limits it. Drawn plates of up to
1.9 fF took only 0.01 dB off the step and cost 0.3 to 0.5 dB of S21 at
ss_hot (section 1.80), and drawn emitter degeneration cut the step's sigma
but cost 0.86 dB of S21 (section 1.81), so neither is fitted. On the
extracted array the four steps' excesses at 26.5 GHz (0.057, 0.049, 0.045
and 0.035 dB at tt) fall much more slowly than N1 squared less N2 squared,
closer to N1 less N2, and the S21 peak lies at 28.5 GHz for all five codes,
so the excess there is not a detuning of the tank by the code.

4. Drawn steering array
=======================

The layout script ``layout/steering_array.py`` places the kit's npn13G2 cell
300 times in five rows of ten cells, with the p and n devices of each cell
side by side and mirrored about a vertical centre spine. The generator's
order is folded into the rows so that positions i and 49 - i sit
point-symmetric about the block's centre, and its placement comment shows
the rows as drawn. One ring of 74 unconnected npn13G2 cells surrounds the
block. The figures below come from ``signoff run
signoff/steering_array.toml`` in the CI run of commit 3470705, after the
second wiring pass of section 1.76.

.. list-table::
   :header-rows: 1

   * - item
     - figure
   * - block, with the dummy ring
     - 149.40 x 126.87 um (18954 um2)
   * - longest collector trunk from the spine to a cell
     - about 65.3 um (op and on)
   * - extracted wiring of op, on, cp, cn
     - 132.0, 134.1, 185.4, 173.2 fF
   * - C(op,cp) - C(on,cp), C(on,cn) - C(op,cn), magnitudes
     - 0.11 fF, 0.15 fF
   * - largest line wiring a cell of its segment
     - 23.06 fF
   * - DRC, LVS
     - no violation, 300 devices and 16 ports matched

The layout budget of 60 fF on op, on, cp and cn is missed by a factor of two
to three, and its four goals stand in ``signoff/pending`` (the first layout
carried 141.3, 143.4, 190.7 and 182.3 fF). Extracted on its
own, the kit cell puts 0.14 fF from collector to emitter, 0.14 fF from base
to emitter and 0.35 fF from emitter to substrate on its emitter, and 0.12 fF
from collector to substrate on its collector, so the 100 emitters of cp
carry about 64 fF before any wire is drawn, more than the budget. Each
140 um row trunk adds about 7 fF, and the balancing fingers of section 1.16
add more on op and on. The trunks went through three arrangements (side by
side, over the emitter rows with a Metal4 vdd strap, and over the emitter
rows with Metal1 vdd rails and balancing fingers, sections 1.15 and 1.16),
which took the coupling between the nets down, but none came near the
budget, because the cells' own share already exceeds it on cp. The cost of
the extra capacitance was taken in the load's tuning (section 1.18).

The extracted netlist keeps the 74 ring dummies. Without them one ``array``
run took 5.0 s against 5.6 s, an 11% saving, so no netlist of the project's
own is used.
