# Honvga

Honvga is a 28 GHz variable-gain driver for one transmit element of a 5G
phased-array radio chip in IHP SG13G2. A current-steering VGA of fifty
identical HBT cells sets the gain in four 2 dB steps, a 1 dB fine step in
its input pair and an 8 dB phase-compensated attenuator ahead of it extend
that to 18 levels from 0 to 17 dB below maximum gain, and a cascode driver
with an LC load delivers the signal into the power amplifier's input. Every
steering device carries the same current in every code, and the fine step
and the attenuator are ratios of identical devices and of one resistor kind,
so the input impedance, the load capacitance and the insertion phase hold
still as the gain changes and the array's beam weights need no per-element
calibration. HBT mirrors fed from a 100 uA bench current bias every stage,
and a SystemVerilog sequencer on the 1.2 V supply releases power-down
through level shifters and hv MOS switches and applies every gain change
with the gain-lowering controls first.

```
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
```

The top cell `honvga` (`spice/honvga.spice`) has the ports below.

| port | direction | level | use |
|---|---|---|---|
| rf_in_p, rf_in_n | input | RF | 100 ohm differential, AC-coupled inside |
| rf_out_p, rf_out_n | output | RF, DC at vdd | into the PA input, 100 ohm differential with 30 fF a side |
| vdd | supply | 1.9 to 2.1 V | analog |
| vdd_logic | supply | 1.08 to 1.32 V | sequencer, level-shifter inputs, attenuator gates and replica loop |
| vss | ground | | |
| iref | input | 100 uA into the pin | from the bench |
| clk | input | vdd_logic | 200 MHz |
| rst_n | input | vdd_logic | asynchronous reset, active low; hold low until vdd and vdd_logic are up |
| pd | input | vdd_logic | power-down request, asynchronous, 1 = down |
| seg0 to seg3 | input | vdd_logic | segment enables seg[3:0] |
| fine | input | vdd_logic | 1 = fine step, 1 dB less gain |
| att | input | vdd_logic | 1 = attenuator in, 8 dB less gain |

The three controls set the gain as the table shows, nominally
-(2 code + fine + 8 att) dB from maximum gain, where code 0 to 4 is seg[3:0]
of 1111, 0111, 0011, 0001 and 0000 (50, 40, 32, 25 and 20 cells). Levels 8
and 9 dB are reached two ways, and the state with the attenuator in keeps
the VGA at its larger signal current. The sequencer takes {att, fine,
seg[3:0]} as one bus once two successive synchronised samples agree, applies
every control whose change lowers the gain first and those that raise it
two clock cycles later, and keeps fine_en and att_en on the accepted bus in
power-down and while muted.

| control | states | gain | how |
|---|---|---|---|
| seg[3:0] | five codes | 0, -1.94, -3.88, -6.02, -7.96 dB | cells of the steering array routed to the load |
| fine | 0, 1 | 0, -1.02 dB | nine identical signal sections a side, one steered to vdd and a tenth, signal-free bias section steered into cp in its place |
| att | 0, 1 | 0, -8 dB | differential bridged-T of rppd with sg13_lv_nmos switches held at a fixed ratio to rppd by a replica loop (about 1.15 kohm um at tt), with a capacitance across each shunt resistor for equal insertion phase |

## 1 Results

The table below gives every row of the specification with its worst figure
from the CI run of 2026-12-22 (`.ci/run` on a clean clone of commit
3d4104e, `signoff run` on both configurations). The rows hold in the
default state (fine = 0, att = 0) with the attenuator's reference state in
the signal path. Every figure of the whole circuit comes from the extracted
steering array (less its shorted dummy ring) inside the schematic of every
other block with estimated wire loads (attenuator, input pair, driver, bias,
switches, replica loop), the model's figures from the model bench on the
same netlist, and `array_steps` from the extracted array alone. signoff runs
a row's mismatch samples at tt only, and the project's own rows hold the
nominal die to the same limits at every corner (second table). The margin is
the distance from the limit at the worst corner or sample. Rows marked
listed stand in `signoff/pending`. The datasheet (`doc/datasheet.rst`) gives
minimum, typical and maximum of every row from the same run.

| row | limit | worst figure | where | margin | source | status |
|---|---|---|---|---|---|---|
| S21 at 28 GHz, maximum gain | at least 10 dB | 13.473 dB | ss_hot | 3.473 dB | extracted array | met |
| smallest gain step, 26.5 to 29.5 GHz | at least 1.65 dB | 1.816 dB | tt sample 11 | 0.166 dB | extracted array | met |
| largest gain step, 26.5 to 29.5 GHz | at most 2.35 dB | 2.306 dB | tt sample 20 | 0.044 dB | extracted array | met; one of 300 samples on commit 0b59f13 reached 2.3512 dB (mean 2.2175 dB, sigma 0.0452 dB), listed |
| insertion-phase spread at 28 GHz | at most 6 deg | 0.60 deg | tt sample 9 | 5.40 deg | extracted array | met |
| differential S11, every code | at most -8 dB | -15.01 dB | ss_hot | 7.01 dB | extracted array | met |
| output 1 dB compression, maximum gain | at least 0 dBm | 4.90 dBm | ss_hot | 4.90 dB | extracted array | met |
| settling after power-down is released | at most 50 ns | 38.73 ns | ss_hot | 11.27 ns | extracted array | met |
| supply power, maximum gain | at most 60 mW | 54.57 mW | tt | 5.43 mW | extracted array | met |
| whole-circuit gain after power-up | at least 10 dB | 12.86 dB | ss_hot | 2.86 dB | extracted array | met |
| whole-circuit step error through the five codes | at most 0.35 dB | 0.197 dB | tt | 0.153 dB | extracted array | met |
| differential mu, 0.1 to 100 GHz | at least 1 | 1.0120 | ff_cold | 0.0120 | extracted array | met |
| array current steps, array alone | at most 0.35 dB from 2 dB | 0.210 dB | tt sample 7 | 0.140 dB | extracted array alone | met |
| model against transistors, gain at 28 GHz | at most 0.3 dB | 6.2e-9 dB | ff_hot | 0.3 dB | model | met (an exact cascade, section 3) |
| sequencer self-checking bench | 0 failures | 0 | 100,003 cycles of RTL | | sequencer RTL | met |
| sequencer reset test in Icarus | 0 unknown outputs | 0 | resets | | sequencer RTL | met |
| sequencer setup slack, 200 MHz, 5% derate | at least 0 ns | 0.890 ns | slow Liberty | 0.890 ns | routed sequencer | met |
| sequencer hold slack, 5% derate | at least 0 ns | 0.094 ns | fast Liberty | 0.094 ns | routed sequencer | met |
| sequencer routing and antenna violations | 0 | 0 | routed layout | | routed sequencer | met |
| power-down current at 85 C (stretch), vdd alone, iref excluded, inputs static and clock stopped | at most 5 uA | 0.059 uA | ff_hot | 4.94 uA | extracted array | met |
| model EVM at 6 dB back-off (stretch) | at most -30 dB | -30.37 dB | ss_cold | 0.37 dB | model | met |

With the 200 MHz clock running in power-down, the logic supply's current exceeds the 5 uA stretch limit.

The project's rows of the gain modes, the model, the nominal die at every
corner, the design reviews and the crossed corners come from the same run.

| row | bound | worst figure | where | source | status |
|---|---|---|---|---|---|
| fine step, 26.5 to 29.5 GHz, every code and att | 1.0 +- 0.15 dB (goal +- 0.1 dB) | 0.987 to 1.017 dB | ss_hot, ff_cold | extracted array | met |
| attenuator step, 26.5 to 29.5 GHz, every code and fine | 8.0 +- 0.35 dB (goal +- 0.2 dB) | 7.911 to 8.095 dB | ff_hot, ss_cold | extracted array | met |
| attenuator step, nominal die, centred | 8.0 +- 0.1 dB (goal +- 0.05 dB) | 7.911 to 8.095 dB | ff_hot, ss_cold | extracted array | met; goal missed, listed |
| fine step, code 0, 20 samples | 1.0 +- 0.15 dB | 0.975 to 1.048 dB | tt samples 9 and 13 | extracted array | met |
| attenuator step, code 0, 20 samples | 8.0 +- 0.35 dB | 7.858 to 8.122 dB | tt samples 8 and 17 | extracted array | met |
| step between adjacent levels of the 18 | 0.5 to 1.5 dB (goals 0.8 and 1.2 dB) | 0.614 to 1.225 dB | ff_hot, ss_hot | extracted array | met; goals missed, listed |
| level error from its nominal gain | at most 0.5 dB (goal 0.25 dB) | 0.483 dB | ss_cold | extracted array | met; goal missed, listed |
| insertion-phase spread over the 20 states at 28 GHz | at most 6 deg (goal 3 deg) | 3.96 deg | ss_hot | extracted array | met; goal missed, listed |
| differential S11, every state, 26.5 to 29.5 GHz | at most -8 dB (goal -10 dB) | -14.34 dB | ss_hot | extracted array | met |
| differential S11, every state, 24 to 33 GHz | at most -8 dB (goal -10 dB) | -11.65 dB | ss_hot | extracted array | met |
| attenuator's phase difference of its states | at most 3 deg (goal 2 deg) | 2.38 deg | ff_cold | extracted array | met; goal missed, listed |
| attenuator's insertion loss, reference state | at most 2 dB | 2.09 dB (2.05 dB at ss_cold) | ss_hot | model | missed after three attempts, listed |
| replica loop phase margin | at least 45 deg | 75.6 deg | ff_cold | schematic | met |
| replica loop start-up, enable to von within 1% | at most 15 ns | 13.53 ns | ss_cold | schematic | met |
| switch gates' start-up, later of the two states | at most 15 ns | 13.73 ns | ss_cold | schematic | met |
| model's compression against the transistors' | at most 0.5 dB (goal 0.2 dB) | 0.077 dB | ff_hot | model | met |
| model's gain in the fine and attenuated states | at most 0.3 dB | 1.4e-5 dB | ff_cold | model | met |
| model's output 1 dB compression | at least 0 dBm | 4.78 dBm | ss_hot | model | met |
| model's output 1 dB compression, short bench | at least 0 dBm | 6.05 dBm | tt | model | met |
| model EVM with the attenuator in (stretch) | at most -30 dB | -30.37 dB | ss_cold | model | met |
| noise figure at 28 GHz, default, fine, attenuated | none | 11.46, 12.23, 19.43 dB | tt | model, from `.noise` | printed |
| compression bench's small level against its AC point | within 0.1 dB | -0.042 dB | ff_cold | extracted array | met |
| smallest gain step, nominal die | at least 1.65 dB | 1.935 dB | ss_hot | extracted array | met |
| largest gain step, nominal die | at most 2.35 dB | 2.216 dB | ss_hot | extracted array | met |
| insertion-phase spread, nominal die | at most 6 deg | 1.67 deg | ss_hot | extracted array | met |
| level shifter delay, rising | at most 2000 ps | 1891 ps | ss_hot, vdd 1.9 V | schematic | met |
| level shifter delay, falling | at most 2000 ps | 1038 ps | ss_hot, vdd 1.9 V | schematic | met |
| S21, slow and cold at the highest supply | at least 10 dB | 17.41 dB | ss_cold, vdd 2.1 V | extracted array | met |
| S21 at ss_hot, attenuator in its reference state | at least 13 dB | 13.473 dB | ss_hot | extracted array | met |
| final gain against the steady state, 96 to 101 ns after release | within 0.1 dB | -0.035 dB | ss_hot | extracted array | met |
| smallest Vce outside the array | at least 0.5 V | 0.647 V | ss_hot | extracted array | met |
| largest forward Vbc outside the array | at most 0.3 V | 0.235 V | ss_cold | extracted array | met |
| steering line 2 ns after a switch, power-up and power-down entry | at most 10 mV | 11.04 mV | ss_hot, at the mute | extracted array | goal missed, listed |
| steering line 2 ns after a switch, code changes | at most 10 mV | 0.69 mV | tt | extracted array | met |
| gain spike at a code change | at most 0.5 dB | 0.097 dB | tt | extracted array | met |
| reverse Vbe of the array at power-down entry | at most 1 V | 0.290 V | ff_hot | extracted array | met |

Every planted fault is caught in that run: two segments' cell counts
swapped in the array generator (`tests/faults/swapped_segment_cells.patch`,
which rebuilds the netlist, the GDS and the extraction) by the row
gain_step_min_corners, an output collector column wired to the other trunk
in the layout script (`tests/faults/collector_on_wrong_trunk.patch`) by
LVS, the capacitances across the attenuator's shunt resistors left out
(`tests/faults/attenuator_without_compensation.patch`) by the row
att_phase_diff_code0 (7.06 to 8.36 deg), bias_en cleared together with
en[4:0] in the sequencer (`tests/faults/sequencer_bias_with_en.patch`) by
the sequencer's bench, and one of the driver's emitter ballast resistors
drawn at a tenth of its width (`tests/faults/driver_ballast_narrow.patch`)
by the row model_op1db_short, whose model compression point on the short
bench at tt falls to -4.43 dBm. The drawn array passes DRC and LVS. honvga ends SIGNOFF OPEN
because the attenuator's loss row and eight goals are listed.

Records outside CI are in `doc/design_review.rst`: the crossed corners and
the wide stability sweep (section 5.1, run again with the gain modes except
the sequencer's cold crossing, which outran its time-out), 20 mismatch
samples of the three-state deck at ff_hot and ss_cold and a power-up with
the attenuator in (section 7). The whole circuit through three gain-mode
changes (`make modes-tran`, its recipe run at tt on commit 31d50b9) settled
within 18.6 ns of each change's first control edge (goal 20 ns) and rose at
most 0.010 dB above the higher of its two states at the fine change and the
crossing, but 0.105 dB when the attenuator alone was switched out (goal
0.1 dB, listed). The model's long record of all 20 states at every corner is
in `doc/model_sweep.rst`.

## 2 Sign-off

The project needs the `signoff` command, the sign-off tool installed on the
design machines. Its last line is its verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the list of
open items in `signoff/pending`.

Two commands do all the set-up on a fresh machine and run the work:

| command | what it does |
|---|---|
| `make signoff` | builds the Python environment, the sequencer netlist and the array's GDS and extraction, then runs `signoff run` on every configuration in `signoff/` |
| `make test` | builds the Python environment and runs the measurement code's tests |

CI runs `.ci/run`, which installs what it uses, runs both and prints the open
items.

## 3 Benches

Each row's figure comes from one ngspice testbench in `bench/`, run by
`signoff` at the corners that the row names, with the steering array as its
extraction (less the dummy ring that LVS drops, `make extract`) and every
other block as its schematic with estimated wire loads. The AC benches hold
the sequencer's outputs at DC, and the transient benches run the whole
circuit with the sequencer's RTL in ngspice's d_cosim behind kit buffers at
transistor level. Their CPU times are recorded in `doc/run_times.rst`.

| bench | circuit | figures |
|---|---|---|
| `sparam` | attenuator, VGA, driver, bias and switches, AC, five codes in one run, default state | `s21_db`, `step_min_db`, `step_max_db`, `phase_spread_deg`, `s11_db`, `peak_ghz`, `vce_min_v`, `vbc_max_v` |
| `stability` | the same, forward and reverse drive, 0.1 to 100 GHz | `mu_min` |
| `compression` | the same, 28 GHz tone in 3 dB steps at maximum gain, each level at exactly 2.5 ps and driven at the frequency that the trapezoidal rule maps onto 28 GHz, and an AC point | `op1db_dbm`, `small_gain_error_db` |
| `modes` | the same, AC of the 20 states in one run, 24 to 33 GHz (steps, phase and ladder over 26.5 to 29.5 GHz) | `fine_step_min_db`, `fine_step_max_db`, `att_step_min_db`, `att_step_max_db`, `phase_spread_all_deg`, `s11_all_db`, `s11_wide_all_db`, `att_phase_diff_deg`, `ladder_step_min_db`, `ladder_step_max_db`, `ladder_error_db` |
| `modes_steps` | the same, the three states that bound the fine and attenuator steps at maximum gain, for the 20 mismatch samples | the step figures of `modes` |
| `ron_loop` | the attenuator's replica loop, loop gain broken at the replica's gates, and its start from power-down with the attenuator in each state | `phase_margin_deg`, `unity_mhz`, `start_ns`, `gate_bridge_ns`, `gate_shunt_ns`, `gate_start_ns` |
| `powerup` | whole circuit released from its power-down operating point, the tone in bursts from 2 ns before the earliest unmute, 95 ns and 400 ns after release, then power-down entry | `settle_ns`, `gain_db`, `steady_gain_db`, `final_error_db`, `power_mw`, `line_error_mv`, `line_release_mv`, `reverse_vbe_max_v` |
| `powerdown` | whole circuit entering power-down from a powered transient, then held for 600 ns with static inputs and clock | `pd_current_ua` |
| `codes` | whole circuit through the five codes, a change every 10 ns | `step_error_db`, `spike_db`, `line_error_mv` |
| `level_shifter` | one level shifter behind a kit buffer | `ls_rise_ps`, `ls_fall_ps`, `ls_static_ua` |
| `array` (array configuration) | the extracted array alone, five codes, 26.5 to 29.5 GHz | `step_error_db` |
| `caps` (array configuration) | capacitances of the extracted array | `wiring_op_ff` and the other nets, `cp_imbalance_ff`, `cn_imbalance_ff`, `line_ff_per_cell_max` |
| `model` (command) | the Python model: AC of the three stages in place for every state, a compression probe at maximum gain, held 28 GHz levels through the core aimed from it at the fixed-step warped drive, `.noise` at tt, fits, cascade and EVM | `gain_error_db`, `gain_error_modes_db`, `op1db_dbm`, `op1db_ref_dbm`, `op1db_error_db`, `evm_db`, `evm_single_gain_db`, `evm_att_db`, `att_loss_db`, `model_step_min_db`, `model_step_max_db`, `nf_db`, `nf_fine_db`, `nf_att_db` (tt) |
| `model_compression` (command) | the model bench's default state alone: stage runs, probe, held levels, fit and cascade | `op1db_dbm`, `op1db_ref_dbm`, `op1db_error_db`, `small_gain_error_db`, `hold_drift_db` |
| `sequencer` (command) | self-checking RTL testbench around a reference model, and the reset test, in Icarus | `failures`, `unknown_outputs` |
| `sequencer_flow` (command) | the OpenROAD flow scripts on ihp-sg13g2 to a routed layout, timed at the slow and fast Liberty corners with a 5% derate | `setup_slack_ns`, `hold_slack_ns`, `violations` |

The model describes the circuit as three stages split at att_p and att_n
and at op and on: the attenuator, the VGA stage and the driver, each a
differential two-port at 100 ohm with a memoryless AM-AM (Rapp) and AM-PM
(Saleh with a fitted power). The two-ports are measured in place, each
between its real neighbours, from two independent AC drives of the analog
core at the corner, and the fine state is a parameter set of its own, so
the model and its Touchstone files cover all 20 states. Because the core is
an exact cascade of its stages, the model's small-signal gain agrees with
the transistor reference to far better than the specification's 0.3 dB,
and `gain_error_db` checks the extraction and the cascade, not the
large-signal fit. The large-signal fit comes from 28 GHz levels held long
enough for the bias to settle, as a CW power sweep reads them, and the
model bench reads the transistors' own compression from the same levels,
which the project's row `model_op1db_agreement` holds to 0.5 dB. EVM is
computed as the standard's EVM measurement does, after timing alignment and
a per-carrier equaliser estimated from the frame, with the single-gain
figure beside it. The noise figures are estimates from `.noise`. The system
designer's view is one Touchstone file a state and corner (`make
touchstone`), described in the datasheet.

The block benches `vga_stage`, `driver_stage`, `cell` and `sequencer_tran`
in `bench/design/` serve the design and no row uses them. The make targets below run records
that CI does not.

| target | what it runs |
|---|---|
| `make layout`, `make extract` | the array's GDS, and its extraction less the dummy ring |
| `make layout-png` | the picture of the layout in `doc/` |
| `make cell` | the one-cell bench |
| `make crossed` | every block's shortest bench at the crossed corners of `bench/crossed/crossed.toml` |
| `make stability-wide` | stability to 500 GHz at ff_cold |
| `make sparam-samples` | 300 mismatch samples of `sparam` at tt |
| `make modes-samples` | 20 mismatch samples of `modes_steps` at ff_hot and ss_cold, the corners of the attenuator's extreme steps |
| `make powerup-att` | `powerup` at ss_hot with the attenuator in |
| `make modes-tran` | the whole circuit at tt through three gain-mode changes (`modes_tran`): the 7 to 8 dB crossing, a fine change at a code boundary and an attenuator change |
| `make touchstone` | collects the model's Touchstone files of every corner of a run into `build/touchstone/CORNER/` |
| `make model-sweep` | the model's long record, AM-AM and AM-PM of every state and EVM against back-off at every corner (`doc/model_sweep.rst`) |
| `make plots RUN_NAME="..."` | the datasheet's curves and characteristics table from a sign-off run |
| `make sequencer-png` | the sequencer's flow and the picture of its routed layout in `doc/` |

## 4 Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the levels `vga` and `honvga` |
| `rtl/` | the sequencer and the make fragment that builds its kit-cell netlist |
| `model/` | the Python model, its command bench and its make fragment |
| `flow/` | the sequencer's configuration of the OpenROAD flow scripts, its constraints and timing script |
| `bench/` | ngspice testbenches, one a figure group, and the sequencer's SystemVerilog testbenches |
| `bench/design/` | the block benches that no row reads (vga_stage, driver_stage, cell, sequencer_tran), for design work and `make crossed` |
| `measure/` | measurement code that the benches' post scripts run |
| `layout/` | the steering array's layout script and its picture script |
| `scripts/` | the generators of the steering array and the sequencer netlist, the dummy-ring filter, the power-down plot and the datasheet's plots |
| `signoff/` | the two sign-off configurations, the locked limits and the open items |
| `tests/` | tests of the measurement code, test inputs and planted faults |
| `doc/` | datasheet, design review record, design notes, run times and the model's long record |

## 5 Tools

The benches need ngspice 45 with Icarus Verilog's d_cosim library, Yosys
with read_slang, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT` and
the OpenROAD flow scripts under `$FLOW_HOME` with their ihp-sg13g2 platform
(the sequencer's flow, and the standard-cell Liberty), OpenROAD with
OpenSTA, KLayout for the layouts (`$PYTHON_EXE` with the klayout module for
the routed sequencer's picture), Magic and Netgen for `signoff extract`, and
the `signoff` command. The measurement code and the model use numpy, scipy
and scikit-rf, and the plots matplotlib, with pytest for the tests, at the
versions in `requirements.txt`, installed by `make venv`.
