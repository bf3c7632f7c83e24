// ----------------------------------------------------------------------------
// reset_tb.sv                Unknown outputs of the sequencer around reset
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module reset_tb;

  localparam int PERIOD = 5000;
  localparam int RESETS = 500;

  logic       clk = 1'b0;
  logic       running = 1'b0;
  logic       rst_n;
  logic       pd;
  logic [3:0] seg;
  logic       fine;
  logic       att;
  logic       bias_en;
  logic [4:0] en;
  logic       fine_en;
  logic       att_en;

  int reset_seed = 23;
  int input_seed = 29;

  sequencer dut (
    .clk, .rst_n, .pd, .seg, .fine, .att, .bias_en, .en, .fine_en, .att_en
  );

  always begin
    #(PERIOD / 2);
    if (running)
      clk = ~clk;
  end

  // ==========================================================================
  // Unknown bits
  // ==========================================================================
  // Each output is tested on its own and bit by bit, because Icarus 13 finds
  // a concatenation of known bits unknown.
  int   unknown_outputs;
  int   samples;
  logic checking = 1'b0;

  function automatic int unknown_bits(input logic [4:0] value, input int width);
    unknown_bits = 0;
    for (int index = 0; index < width; index++)
      if (value[index] !== 1'b0 && value[index] !== 1'b1)
        unknown_bits++;
  endfunction

  task automatic check(input string moment);
    int found;
    found = unknown_bits(bias_en, 1) + unknown_bits(en, 5)
          + unknown_bits(fine_en, 1) + unknown_bits(att_en, 1);
    samples++;
    if (found > 0 && unknown_outputs < 20)
      $display("%0t ps (%s): bias_en %b en %b fine_en %b att_en %b",
               $time, moment, bias_en, en, fine_en, att_en);
    unknown_outputs += found;
  endtask

  // every quarter cycle once reset has been asserted, the clock stopped or not
  always #(PERIOD / 4)
    if (checking)
      check("running");

  // ==========================================================================
  // Inputs
  // ==========================================================================
  function automatic int pick_input(input int low, input int high);
    pick_input = low + int'($unsigned($random(input_seed)) % (high - low + 1));
  endfunction

  function automatic int pick_reset(input int low, input int high);
    pick_reset = low + int'($unsigned($random(reset_seed)) % (high - low + 1));
  endfunction

  initial begin
    pd   = 1'b1;
    seg  = 4'b0000;
    fine = 1'b0;
    att  = 1'b0;
    forever begin
      #(pick_input(1, 8 * PERIOD));
      case (pick_input(0, 3))
        0: pd = ~pd;
        1: seg = pick_input(0, 15);
        2: fine = ~fine;
        3: att = ~att;
      endcase
    end
  end

  // ==========================================================================
  // Resets
  // ==========================================================================
  // The clock starts only after the first reset, because the state decoder's
  // default branch would otherwise clear the unknown registers in simulation.
  // Later resets are asserted and released at random points of the cycle, and
  // half the time the clock stops during reset.
  initial begin
    void'($value$plusargs("seed=%d", reset_seed));
    rst_n = 1'b1;

    for (int count = 0; count < RESETS; count++) begin
      #(1 + pick_reset(0, 40) * PERIOD / 2 + pick_reset(0, 1) * pick_reset(1, PERIOD / 2 - 1));
      rst_n = 1'b0;
      #1;
      checking = 1'b1;
      check("asserted");
      if (pick_reset(0, 1))
        running = 1'b0;
      #(pick_reset(1, 3 * PERIOD));
      check("held");
      rst_n = 1'b1;
      #1;
      check("released");
      running = 1'b1;
    end

    #(20 * PERIOD);
    $display("resets %0d, samples %0d", RESETS, samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
