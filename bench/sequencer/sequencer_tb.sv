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
  logic       bias_en, model_bias_en;
  logic [4:0] en, model_en;

  int seed = 11;

  // design and reference
  sequencer #(.WAIT(WAIT)) dut (
    .clk, .rst_n, .pd, .seg, .bias_en, .en
  );

  sequencer_model #(.WAIT(WAIT)) model (
    .clk, .rst_n, .pd, .seg, .bias_en(model_bias_en), .en(model_en)
  );

  always #(PERIOD / 2) clk = ~clk;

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

  always @(negedge clk) begin
    cycles++;
    if (bias_en !== model_bias_en) begin
      mismatches++;
      if (mismatches <= SHOWN)
        $display("%0t ps: bias_en %b, model %b (pd %b seg %b rst_n %b)",
                 $time, bias_en, model_bias_en, pd, seg, rst_n);
    end
    if (en !== model_en) begin
      mismatches++;
      if (mismatches <= SHOWN)
        $display("%0t ps: en %b, model %b (pd %b seg %b rst_n %b)",
                 $time, en, model_en, pd, seg, rst_n);
    end
    if (en !== 5'b00000 && bias_en !== 1'b1) begin
      unguarded++;
      if (unguarded <= SHOWN)
        $display("%0t ps: en %b with bias_en %b", $time, en, bias_en);
    end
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
  logic [15:0] codes_on      = '0;
  logic        last_bias_en  = 1'b0;
  logic [4:0]  last_en       = '0;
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
    bias_cycles = model_bias_en ? bias_cycles + 1 : 0;
    if (model_en[0])
      codes_on[model_en[4:1]] = 1'b1;
    if (model_en[0])
      unmuted = 1'b1;
    else if (!model_bias_en)
      unmuted = 1'b0;
    last_bias_en = model_bias_en;
    last_en      = model_en;
    was_reset    = !rst_n;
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

  // The bits change one at a time within one cycle, so the first stage can
  // catch a mixture of the old and the new code.
  task automatic skew_seg(input logic [3:0] code);
    logic [3:0] order [0:3];
    int         swap;
    logic [3:0] held;
    order = '{4'd0, 4'd1, 4'd2, 4'd3};
    for (int bit_index = 3; bit_index > 0; bit_index--) begin
      swap              = pick(0, bit_index);
      held              = order[bit_index];
      order[bit_index]  = order[swap];
      order[swap]       = held;
    end
    for (int step = 0; step < 4; step++) begin
      seg[order[step]] = code[order[step]];
      if (step < 3)
        pause(pick(1, PERIOD / 4 - 1));
    end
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
    seg   = 4'b0000;

    // reset at power-on
    pause(1200);
    rst_n = 1'b0;
    pause_cycles(2, 4);
    rst_n = 1'b1;
    pause_cycles(2, 4);

    // every code at power-up
    for (int code = 0; code < 16; code++) begin
      seg = code[3:0];
      pause_cycles(1, 3);
      pd = 1'b0;
      pause_cycles(12, 16);
      pd = 1'b1;
      pause_cycles(8, 10);
    end

    // every code change while unmuted, half of them skewed
    pd = 1'b0;
    pause_cycles(12, 14);
    for (int from = 0; from < 16; from++) begin
      for (int to = 0; to < 16; to++) begin
        seg = from[3:0];
        pause_cycles(4, 6);
        if (pick(0, 1))
          skew_seg(to[3:0]);
        else
          seg = to[3:0];
        pause_cycles(4, 6);
      end
    end
    pd = 1'b1;
    pause_cycles(8, 10);

    // pd asserted at every point of the wait count, in quarter cycles
    for (int quarter = 0; quarter < 4 * (WAIT + 4); quarter++) begin
      repeat (3) begin
        seg = pick(0, 15);
        pd  = 1'b0;
        pause(quarter * PERIOD / 4 + pick(1, PERIOD / 4 - 1));
        pd = 1'b1;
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
      seg = pick(0, 15);
      pd  = 1'b0;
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
      if (action < 40)
        pd = ~pd;
      else if (action < 60)
        seg = pick(0, 15);
      else if (action < 70)
        skew_seg(pick(0, 15));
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
    $display("  %-16s %0d", name, count);
    if (count == 0) begin
      $display("  %s never happened", name);
      holes++;
    end
  endtask

  task automatic finish();
    int codes;
    codes = $countones(codes_on);
    $display("cycles %0d, mismatches %0d, en without bias_en %0d", cycles, mismatches, unguarded);
    $display("coverage");
    cover_check("power_ups", power_ups);
    cover_check("aborted_waits", aborted_waits);
    cover_check("mutes", mutes);
    cover_check("code_changes", code_changes);
    cover_check("mid_resets", mid_resets);
    cover_check("short_pulses", short_pulses);
    $display("  %-16s %0d of 16", "codes_on", codes);
    if (codes != 16)
      holes++;
    for (int count = 1; count <= WAIT; count++) begin
      $display("  aborted after %0d cycle(s) of bias_en: %s", count,
               aborted_after[count] ? "yes" : "no");
      if (!aborted_after[count])
        holes++;
    end
    $display("failures = %0d", mismatches + unguarded + holes);
    $finish;
  endtask

endmodule
