# Honvga

Honvga is a 28 GHz variable-gain driver for one transmit element of a 5G
phased-array radio chip in IHP SG13G2. A current-steering VGA of fifty
identical HBT cells sets the gain in four 2 dB steps, and a cascode driver
with an LC load delivers the signal into the power amplifier's input. Every
steering device carries the same current in every code, so the input
impedance, the load capacitance and the insertion phase hold still as the
gain changes and the array's beam weights need no per-element calibration.
HBT mirrors fed from a 100 uA bench current bias every stage, and a
SystemVerilog sequencer on the 1.2 V supply releases power-down through level
shifters and hv MOS switches.

```
 clk rst_n pd seg[3:0]           vdd_logic 1.2 V | vdd 2.0 V
        |
  +-----------+ bias_en  +---------------+ bias_en_h +-------------+
  | sequencer |--------->| level_shifter |---------->| pd_switches |--> iref, bias, lines to vss
  |  (SV)     | en[4:0]  |     x6        | en_h[4:0] +-------------+
  +-----------+--------->|               |---------->| steering_   |--> so[4:0], sd[4:0]
                         +---------------+           | switch x5   |
                                                     +-------------+
 rf_in --> vga_input --(cp,cn)--> steering_array --(op,on)--> vga_load --> driver --> rf_out
              ^ vb_in             ^ so/sd, vdd (dump)                        ^ vb_drv, vdd (cascode)
              +------------------------------- bias <-- iref 100 uA (bench)
```

## 1 Results

The table below gives every row of the specification with the figure of
RESULTS_RUN. Every figure comes from the schematic with estimated wire loads,
because the steering array is not drawn yet. Rows marked open stand in
`signoff/pending`.

RESULTS_TABLE

## 2 Sign-off

The project needs the `signoff` command, the sign-off tool installed on the
design machines. Its last line is its verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the list of
open items in `signoff/pending`.

Two commands do all the set-up on a fresh machine and run the work:

| command | what it does |
|---|---|
| `make signoff` | builds the Python environment and the sequencer netlist, then runs `signoff run` on every configuration in `signoff/` |
| `make test` | builds the Python environment and runs the measurement code's tests |

CI runs `.ci/run`, which installs what it uses, runs both and prints the open
items.

## 3 Benches

Each row's figure comes from one ngspice testbench in `bench/`, run by
`signoff` at the corners that the row names. The AC benches hold the
sequencer's outputs at DC, and the transient benches run the whole circuit
with the sequencer's RTL in ngspice's d_cosim behind kit buffers at
transistor level. Their CPU times are recorded in `doc/run_times.rst`.

| bench | circuit | figures |
|---|---|---|
| `sparam` | VGA, driver, bias and switches, AC, five codes in one run | `s21_db`, `step_min_db`, `step_max_db`, `phase_spread_deg`, `s11_db`, `peak_ghz`, `vce_min_v`, `vbc_max_v` |
| `stability` | the same, forward and reverse drive, 0.1 to 100 GHz | `mu_min` |
| `compression` | the same, 28 GHz tone in eleven steps at maximum gain | `op1db_dbm` |
| `powerup` | whole circuit through power-down and back | `settle_ns`, `gain_db`, `power_mw`, `pd_current_ua`, `line_error_mv`, `line_release_mv`, `reverse_vbe_max_v` |
| `codes` | whole circuit through the five codes | `step_error_db`, `line_error_mv` |
| `level_shifter` | one level shifter behind a kit buffer | `ls_rise_ps`, `ls_fall_ps`, `ls_static_ua` |

The block benches `vga_stage`, `driver_stage`, `cell` and `sequencer_tran`
serve the design and no row uses them. `make cell` runs the one-cell bench,
and `make crossed` runs the level shifter with slow NMOS and fast PMOS, a
crossing that no locked corner holds.

## 4 Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the levels `vga` and `honvga` |
| `rtl/` | the sequencer and the make fragment that builds its kit-cell netlist |
| `bench/` | ngspice testbenches, one a figure group |
| `measure/` | measurement code that the benches' post scripts run |
| `scripts/` | the generators of the steering array and the sequencer netlist |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | tests of the measurement code, test inputs and planted faults |
| `doc/` | design review record, design notes and run times |
