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
  output logic       bias_en,
  output logic [4:0] en
);

  // pd and seg samples, highest index oldest
  // pd resets to its power-down value, so no output moves until two samples
  // of pd low have arrived after reset.
  logic [1:0]      pd_samples;
  logic [2:0][3:0] seg_samples;
  logic [3:0]      code;

  // sequence
  int unsigned cycle;
  int unsigned bias_cycle;
  logic        muting;

  wire pd_synced = pd_samples[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd_samples  <= 2'b11;
      seg_samples <= '0;
      code        <= 4'b0000;
      cycle       <= 0;
      bias_cycle  <= 0;
      muting      <= 1'b0;
      bias_en     <= 1'b0;
      en          <= 5'b00000;
    end else begin
      pd_samples  <= {pd_samples[0], pd};
      seg_samples <= {seg_samples[1:0], seg};
      if (seg_samples[1] == seg_samples[2])
        code <= seg_samples[1];
      cycle <= cycle + 1;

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
        en <= {code, 1'b1};
      end
    end
  end

endmodule
