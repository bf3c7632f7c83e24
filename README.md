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

## 3 Layout of the repository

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
