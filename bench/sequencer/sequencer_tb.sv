// ----------------------------------------------------------------------------
// sequencer_tb.sv            Self-checking testbench of the sequencer
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module sequencer_tb;

  localparam int WAIT   = 3;
  localparam int PERIOD = 5000;
  localparam int CYCLES = 100000;
  localparam int SHOWN  = 20;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       pd;
  logic [3:0] seg;
  logic       fine;
  logic       att;
  logic       bias_en, model_bias_en;
  logic [4:0] en, model_en;
  logic       fine_en, model_fine_en;
  logic       att_en, model_att_en;

  int seed = 11;

  // design and reference
  sequencer #(.WAIT(WAIT)) dut (
    .clk, .rst_n, .pd, .seg, .fine, .att, .bias_en, .en, .fine_en, .att_en
  );

  sequencer_model #(.WAIT(WAIT)) model (
    .clk, .rst_n, .pd, .seg, .fine, .att,
    .bias_en(model_bias_en), .en(model_en), .fine_en(model_fine_en), .att_en(model_att_en)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ==========================================================================
  // Gain of the controls
  // ==========================================================================
  // Controls are written {att_en, fine_en, en[4:1]} as the outputs carry them.
  // Segments 1 to 4 hold 5, 7, 8 and 10 cells beside the 20 fixed ones, the
  // fine state keeps 8 of 9 sections and the attenuator takes 8 dB.
  function automatic real gain_db(input logic [5:0] controls);
    int cells;
    cells   = 20 + 5 * controls[0] + 7 * controls[1] + 8 * controls[2] + 10 * controls[3];
    gain_db = 20.0 * $log10(cells / 50.0);
    if (controls[4])
      gain_db += 20.0 * $log10(8.0 / 9.0);
    if (controls[5])
      gain_db -= 8.0;
  endfunction

  // every bit in the sense of more gain
  function automatic logic [5:0] gain_sense(input logic [5:0] controls);
    gain_sense = {~controls[5:4], controls[3:0]};
  endfunction

  // ==========================================================================
  // Comparison
  // ==========================================================================
  // Outputs move only on a rising clock edge or on reset, and the stimulus
  // never changes on a clock edge, so every output is compared on the falling
  // edge, once a cycle.
  int cycles;
  int mismatches;
  int unguarded;
  int holes;

  task automatic compare(input string name, input logic [4:0] value, input logic [4:0] expected);
    if (value !== expected) begin
      mismatches++;
      if (mismatches <= SHOWN)
        $display("%0t ps: %s %b, model %b (pd %b seg %b fine %b att %b rst_n %b)",
                 $time, name, value, expected, pd, seg, fine, att, rst_n);
    end
  endtask

  always @(negedge clk) begin
    cycles++;
    compare("bias_en", 5'(bias_en), 5'(model_bias_en));
    compare("en", en, model_en);
    compare("fine_en", 5'(fine_en), 5'(model_fine_en));
    compare("att_en", 5'(att_en), 5'(model_att_en));
    if (en !== 5'b00000 && bias_en !== 1'b1) begin
      unguarded++;
      if (unguarded <= SHOWN)
        $display("%0t ps: en %b with bias_en %b", $time, en, bias_en);
    end
  end

  // ==========================================================================
  // Gain order of the design
  // ==========================================================================
  // While unmuted, no cycle may raise one control and lower another, a raise
  // may not follow a lowering by less than two cycles, and the gain may not
  // exceed the highest state asked for since the controls last settled. The
  // request is the reference's accepted bus, which the design does not see.
  int          mixed_moves;
  int          early_raises;
  int          above_ceiling;
  logic [5:0]  held      = '0;
  logic        held_up   = 1'b0;
  logic        fell_last = 1'b0;
  logic [5:0]  asked, asked_1, asked_2, asked_3;
  real         ceiling;

  always @(negedge clk) begin
    logic [5:0] controls, now, rose, fell;
    logic       up;
    up       = en[0] === 1'b1;
    controls = {att_en, fine_en, en[4:1]};
    now      = gain_sense(controls);

    if (up && held_up) begin
      rose = now & ~held;
      fell = ~now & held;
      if (rose != 0 && fell != 0) begin
        mixed_moves++;
        if (mixed_moves <= SHOWN)
          $display("%0t ps: controls %b to %b in one cycle", $time, held, now);
      end
      if (rose != 0 && fell_last) begin
        early_raises++;
        if (early_raises <= SHOWN)
          $display("%0t ps: raise to %b one cycle after a lowering", $time, now);
      end
      fell_last = fell != 0;
    end else begin
      fell_last = 1'b0;
    end

    asked_3 = asked_2;
    asked_2 = asked_1;
    asked_1 = asked;
    asked   = model.code;
    if ((asked == asked_1 && asked == asked_2 && asked == asked_3) || (up && controls == asked))
      ceiling = gain_db(asked);
    else if (gain_db(asked) > ceiling)
      ceiling = gain_db(asked);
    if (up && gain_db(controls) > ceiling + 1e-9) begin
      above_ceiling++;
      if (above_ceiling <= SHOWN)
        $display("%0t ps: gain %.2f dB above the highest state asked, %.2f dB",
                 $time, gain_db(controls), ceiling);
    end

    held    = now;
    held_up = up;
  end

  // ==========================================================================
  // Coverage of the reference
  // ==========================================================================
  int          power_ups;
  int          aborted_waits;
  int          mutes;
  int          code_changes;
  int          mid_resets;
  int          short_pulses;
  int          gain_moves_down;
  int          gain_moves_waiting;
  int          gain_moves_up;
  int          gain_moves_muted;
  int          window_changes;
  int          window_returns;
  logic [63:0] values_on     = '0;
  logic        last_bias_en  = 1'b0;
  logic [4:0]  last_en       = '0;
  logic [1:0]  last_gain     = '0;
  logic        unmuted       = 1'b0;
  logic        was_reset     = 1'b0;
  int          bias_cycles;
  logic [7:0]  aborted_after = '0;

  always @(negedge clk) begin
    if (model_en[0] && !last_en[0])
      power_ups++;
    if (model_en[0] && last_en[0] && model_en != last_en)
      code_changes++;
    if (!model_en[0] && last_en[0] && model_bias_en)
      mutes++;
    if (!model_bias_en && last_bias_en && !unmuted && !was_reset) begin
      aborted_waits++;
      if (bias_cycles <= WAIT)
        aborted_after[bias_cycles] = 1'b1;
    end
    if ({model_att_en, model_fine_en} != last_gain && rst_n) begin
      if (model_en[0])
        gain_moves_up++;
      else if (!model_bias_en)
        gain_moves_down++;
      else if (unmuted)
        gain_moves_muted++;
      else
        gain_moves_waiting++;
    end
    bias_cycles = model_bias_en ? bias_cycles + 1 : 0;
    if (model_en[0])
      values_on[{model_att_en, model_fine_en, model_en[4:1]}] = 1'b1;
    if (model_en[0])
      unmuted = 1'b1;
    else if (!model_bias_en)
      unmuted = 1'b0;
    last_bias_en = model_bias_en;
    last_en      = model_en;
    last_gain    = {model_att_en, model_fine_en};
    was_reset    = !rst_n;
  end

  // changes of the accepted bus while a raise is still held back
  logic [5:0] code_seen  = '0;
  logic [5:0] code_prior = '0;

  always @(negedge clk) begin
    if (model.code != code_seen && model_en[0] && rst_n
        && {model_att_en, model_fine_en, model_en[4:1]} != code_seen) begin
      window_changes++;
      if (model.code == code_prior)
        window_returns++;
    end
    if (model.code != code_seen) begin
      code_prior = code_seen;
      code_seen  = model.code;
    end
  end

  // pairs of settled controls joined by one clean change
  // A state counts as settled after three equal samples, which the two-cycle
  // intermediate state never reaches. The path between two settled states
  // must be direct or pass through exactly the two-step intermediate.
  logic [63:0] pairs [0:63];
  logic [5:0]  settled;
  logic        have_settled = 1'b0;
  logic [5:0]  sample;
  int          same_samples;
  int          hops;
  logic [5:0]  first_hop;

  initial
    for (int from = 0; from < 64; from++)
      pairs[from] = '0;

  function automatic logic [5:0] two_step(input logic [5:0] from, input logic [5:0] to);
    two_step = {from[5] | to[5], from[4] | to[4], from[3:0] & to[3:0]};
  endfunction

  always @(negedge clk) begin
    logic [5:0] value, middle;
    if (!model_en[0] || !rst_n) begin
      have_settled = 1'b0;
      same_samples = 0;
    end else begin
      value = {model_att_en, model_fine_en, model_en[4:1]};
      if (same_samples > 0 && value == sample) begin
        same_samples++;
      end else begin
        sample       = value;
        same_samples = 1;
        if (have_settled) begin
          if (hops == 0)
            first_hop = value;
          hops++;
        end
      end
      if (same_samples == 3) begin
        if (have_settled && value != settled) begin
          middle = two_step(settled, value);
          if (middle == settled || middle == value) begin
            if (hops == 1)
              pairs[settled][value] = 1'b1;
          end else if (hops == 2 && first_hop == middle) begin
            pairs[settled][value] = 1'b1;
          end
        end
        settled      = value;
        have_settled = 1'b1;
        hops         = 0;
      end
    end
  end

  always @(negedge rst_n) begin
    was_reset = 1'b1;
    if (model_bias_en === 1'b1)
      mid_resets++;
  end

  // ==========================================================================
  // Stimulus helpers
  // ==========================================================================
  function automatic int pick(input int low, input int high);
    pick = low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // A step never ends on a clock edge, where the design and the model could
  // sample the inputs in either order.
  task automatic pause(input int time_ps);
    #(time_ps);
    if ($time % (PERIOD / 2) == 0)
      #1;
  endtask

  task automatic pause_cycles(input int low, input int high);
    pause(pick(low, high) * PERIOD + pick(1, PERIOD - 1));
  endtask

  task automatic set_bus(input logic [5:0] value);
    {att, fine, seg} = value;
  endtask

  // The bits change one at a time within one cycle, so the first stage can
  // catch a mixture of the old and the new value.
  task automatic skew_bus(input logic [5:0] value);
    int         order [0:5];
    int         swap;
    int         kept;
    logic [5:0] bus;
    for (int index = 0; index < 6; index++)
      order[index] = index;
    for (int index = 5; index > 0; index--) begin
      swap         = pick(0, index);
      kept         = order[index];
      order[index] = order[swap];
      order[swap]  = kept;
    end
    for (int step = 0; step < 6; step++) begin
      bus              = {att, fine, seg};
      bus[order[step]] = value[order[step]];
      set_bus(bus);
      if (step < 5)
        pause(pick(1, PERIOD / 6 - 1));
    end
  endtask

  task automatic change_bus(input logic [5:0] value);
    if (pick(0, 1))
      skew_bus(value);
    else
      set_bus(value);
  endtask

  task automatic pulse_pd(input logic level);
    pd = level;
    pause(pick(50, PERIOD - 50));
    pd = ~level;
    short_pulses++;
  endtask

  task automatic pulse_reset();
    rst_n = 1'b0;
    pause(pick(100, 3 * PERIOD));
    rst_n = 1'b1;
  endtask

  // ==========================================================================
  // Stimulus
  // ==========================================================================
  initial begin
    int action;

    void'($value$plusargs("seed=%d", seed));
    rst_n = 1'b1;
    pd    = 1'b1;
    set_bus('0);

    // reset at power-on
    pause(1200);
    rst_n = 1'b0;
    pause_cycles(2, 4);
    rst_n = 1'b1;
    pause_cycles(2, 4);

    // every bus value at power-up
    for (int value = 0; value < 64; value++) begin
      set_bus(value);
      pause_cycles(1, 3);
      pd = 1'b0;
      pause_cycles(12, 16);
      pd = 1'b1;
      pause_cycles(8, 10);
    end

    // every ordered pair of bus values while unmuted, half of them skewed
    pd = 1'b0;
    pause_cycles(12, 14);
    for (int from = 0; from < 64; from++) begin
      change_bus(from);
      pause_cycles(8, 10);
      for (int to = from + 1; to < 64; to++) begin
        change_bus(to);
        pause_cycles(8, 10);
        change_bus(from);
        pause_cycles(8, 10);
      end
    end

    // a second change inside the two-cycle window
    repeat (600) begin
      logic [5:0] first;
      first = pick(0, 63);
      change_bus(first);
      pause_cycles(8, 10);
      change_bus(pick(0, 63));
      pause(pick(PERIOD, 3 * PERIOD));
      if (pick(0, 2) == 0)
        change_bus(first);
      else
        change_bus(pick(0, 63));
      pause_cycles(8, 10);
    end
    pd = 1'b1;
    pause_cycles(8, 10);

    // pd asserted at every point of the wait count, in quarter cycles
    for (int quarter = 0; quarter < 4 * (WAIT + 4); quarter++) begin
      repeat (3) begin
        set_bus(pick(0, 63));
        pd = 1'b0;
        pause(quarter * PERIOD / 4 + pick(1, PERIOD / 4 - 1));
        pd = 1'b1;
        pause_cycles(8, 10);
      end
    end

    // bus changes at every point of power-up and power-down, in quarter cycles
    for (int quarter = 0; quarter < 4 * (WAIT + 8); quarter++) begin
      repeat (3) begin
        set_bus(pick(0, 63));
        pause_cycles(8, 10);
        pd = 1'b0;
        pause(quarter * PERIOD / 4 + pick(1, PERIOD / 4 - 1));
        change_bus(pick(0, 63));
        pause_cycles(14, 16);
        pd = 1'b1;
        pause(quarter * PERIOD / 4 + pick(1, PERIOD / 4 - 1));
        change_bus(pick(0, 63));
        pause_cycles(8, 10);
      end
    end

    // pd pulses shorter than a cycle, while unmuted and while down
    repeat (300) begin
      pd = 1'b0;
      pause_cycles(8, 12);
      pulse_pd(1'b1);
      pause_cycles(1, 12);
    end
    repeat (300) begin
      pd = 1'b1;
      pause_cycles(8, 12);
      pulse_pd(1'b0);
      pause_cycles(1, 12);
    end

    // reset in the middle of a sequence
    repeat (300) begin
      set_bus(pick(0, 63));
      pd = 1'b0;
      pause(pick(1, 10 * PERIOD));
      pulse_reset();
      pause_cycles(0, 12);
      pd = 1'b1;
      pause(pick(1, 4 * PERIOD));
      if (pick(0, 1))
        pulse_reset();
      pause_cycles(0, 3);
    end

    // random sequences
    while (cycles < CYCLES) begin
      action = pick(0, 99);
      if (action < 35)
        pd = ~pd;
      else if (action < 50)
        seg = pick(0, 15);
      else if (action < 55)
        fine = ~fine;
      else if (action < 60)
        att = ~att;
      else if (action < 70)
        skew_bus(pick(0, 63));
      else if (action < 80)
        pulse_pd(~pd);
      else if (action < 82)
        pulse_reset();
      if (pick(0, 3) == 0)
        pause(pick(1, PERIOD - 1));
      else
        pause(pick(1, 20 * PERIOD));
    end

    finish();
  end

  // stalled stimulus
  always @(negedge clk)
    if (cycles > 2 * CYCLES) begin
      $display("stimulus did not finish within %0d cycles", 2 * CYCLES);
      holes++;
      finish();
    end

  // ==========================================================================
  // Result
  // ==========================================================================
  task automatic cover_check(input string name, input int count);
    $display("  %-20s %0d", name, count);
    if (count == 0) begin
      $display("  %s never happened", name);
      holes++;
    end
  endtask

  task automatic cover_all(input string name, input int count, input int total);
    $display("  %-20s %0d of %0d", name, count, total);
    if (count != total)
      holes++;
  endtask

  task automatic finish();
    int bus_pairs;
    int state_pairs;
    bus_pairs   = 0;
    state_pairs = 0;
    for (int from = 0; from < 64; from++)
      for (int to = 0; to < 64; to++)
        if (pairs[from][to]) begin
          bus_pairs++;
          if (thermometer(from[3:0]) && thermometer(to[3:0]))
            state_pairs++;
        end

    $display("cycles %0d, mismatches %0d, en without bias_en %0d", cycles, mismatches, unguarded);
    $display("mixed moves %0d, early raises %0d, above the states asked %0d",
             mixed_moves, early_raises, above_ceiling);
    $display("coverage");
    cover_check("power_ups", power_ups);
    cover_check("aborted_waits", aborted_waits);
    cover_check("mutes", mutes);
    cover_check("code_changes", code_changes);
    cover_check("mid_resets", mid_resets);
    cover_check("short_pulses", short_pulses);
    cover_check("gain_moves_down", gain_moves_down);
    cover_check("gain_moves_waiting", gain_moves_waiting);
    cover_check("gain_moves_muted", gain_moves_muted);
    cover_check("gain_moves_up", gain_moves_up);
    cover_check("window_changes", window_changes);
    cover_check("window_returns", window_returns);
    cover_all("values_on", $countones(values_on), 64);
    cover_all("state_pairs", state_pairs, 20 * 19);
    cover_all("bus_pairs", bus_pairs, 64 * 63);
    for (int count = 1; count <= WAIT; count++) begin
      $display("  aborted after %0d cycle(s) of bias_en: %s", count,
               aborted_after[count] ? "yes" : "no");
      if (!aborted_after[count])
        holes++;
    end
    $display("failures = %0d",
             mismatches + unguarded + mixed_moves + early_raises + above_ceiling + holes);
    $finish;
  endtask

  function automatic logic thermometer(input logic [3:0] segments);
    thermometer = segments == 4'b0000 || segments == 4'b0001 || segments == 4'b0011
               || segments == 4'b0111 || segments == 4'b1111;
  endfunction

endmodule
