// ----------------------------------------------------------------------------
// sequencer_model.sv         Reference model of the power-up sequencer
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module sequencer_model #(
  parameter int WAIT = 3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic [3:0] seg,
  input  logic       fine,
  input  logic       att,
  output logic       bias_en,
  output logic [4:0] en,
  output logic       fine_en,
  output logic       att_en
);

  // pd and bus samples, highest index oldest
  // pd resets to its power-down value, so no output moves until two samples
  // of pd low have arrived after reset. The bus is {att, fine, seg[3:0]}.
  logic [1:0]      pd_samples;
  logic [2:0][5:0] bus_samples;
  logic [5:0]      code;
  logic [1:0][5:0] code_before;

  // controls in effect
  // A control that lowers the gain follows the code at once. One that raises
  // it waits until the code has been the same at the last three edges.
  logic [3:0] segments;
  wire        quiet         = code == code_before[0] && code == code_before[1];
  wire  [3:0] segments_next = quiet ? code[3:0] : segments & code[3:0];
  wire        fine_next     = quiet ? code[4] : fine_en | code[4];
  wire        att_next      = quiet ? code[5] : att_en | code[5];

  // sequence
  int unsigned cycle;
  int unsigned bias_cycle;
  logic        muting;

  wire pd_synced = pd_samples[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd_samples  <= 2'b11;
      bus_samples <= '0;
      code        <= '0;
      code_before <= '0;
      segments    <= 4'b0000;
      fine_en     <= 1'b0;
      att_en      <= 1'b0;
      cycle       <= 0;
      bias_cycle  <= 0;
      muting      <= 1'b0;
      bias_en     <= 1'b0;
      en          <= 5'b00000;
    end else begin
      pd_samples  <= {pd_samples[0], pd};
      bus_samples <= {bus_samples[1:0], {att, fine, seg}};
      if (bus_samples[1] == bus_samples[2])
        code <= bus_samples[1];
      code_before <= {code_before[0], code};
      segments    <= segments_next;
      fine_en     <= fine_next;
      att_en      <= att_next;
      cycle       <= cycle + 1;

      if (muting) begin
        bias_en <= 1'b0;
        muting  <= 1'b0;
      end else if (pd_synced) begin
        if (en[0]) begin
          en     <= 5'b00000;
          muting <= 1'b1;
        end else begin
          bias_en <= 1'b0;
        end
      end else if (!bias_en) begin
        bias_en    <= 1'b1;
        bias_cycle <= cycle;
      end else if (en[0] || cycle - bias_cycle == WAIT) begin
        en <= {segments_next, 1'b1};
      end
    end
  end

endmodule
