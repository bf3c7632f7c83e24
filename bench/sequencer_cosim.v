// ----------------------------------------------------------------------------
// sequencer_cosim.v          Sequencer with scalar ports for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_cosim (
  input  wire clk,
  input  wire rst_n,
  input  wire pd,
  input  wire seg0,
  input  wire seg1,
  input  wire seg2,
  input  wire seg3,
  input  wire fine,
  input  wire att,
  output wire bias_en,
  output wire en0,
  output wire en1,
  output wire en2,
  output wire en3,
  output wire en4,
  output wire fine_en,
  output wire att_en
);

  sequencer core (
    .clk     (clk),
    .rst_n   (rst_n),
    .pd      (pd),
    .seg     ({seg3, seg2, seg1, seg0}),
    .fine    (fine),
    .att     (att),
    .bias_en (bias_en),
    .en      ({en4, en3, en2, en1, en0}),
    .fine_en (fine_en),
    .att_en  (att_en)
  );

endmodule
