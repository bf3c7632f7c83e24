// ----------------------------------------------------------------------------
// sequencer.sv               Power-up sequencer and segment enables
// ----------------------------------------------------------------------------

module sequencer #(
  parameter int WAIT = 3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic [3:0] seg,
  output logic       bias_en,
  output logic [4:0] en
);

  localparam int COUNT_BITS = (WAIT > 1) ? $clog2(WAIT) : 1;

  typedef enum logic [1:0] {
    DOWN,
    SETTLE,
    UP,
    MUTED
  } state_t;

  // pd synchroniser
  // The inverse of pd is synchronised, so the reset value of both flip-flops
  // means "stay down" and bias_en cannot pulse while pd is still high.
  logic up_meta, up_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      up_meta <= 1'b0;
      up_sync <= 1'b0;
    end else begin
      up_meta <= ~pd;
      up_sync <= up_meta;
    end
  end

  // seg synchroniser and bus acceptance
  // Bits may resolve one cycle apart, so a code is accepted only after two
  // equal synchronised samples. A skewed mixture never lasts that long.
  logic [3:0] seg_meta, seg_sync, seg_last, seg_accepted;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seg_meta     <= '0;
      seg_sync     <= '0;
      seg_last     <= '0;
      seg_accepted <= '0;
    end else begin
      seg_meta <= seg;
      seg_sync <= seg_meta;
      seg_last <= seg_sync;
      if (seg_sync == seg_last)
        seg_accepted <= seg_sync;
    end
  end

  // power sequence
  state_t                state;
  logic [COUNT_BITS-1:0] count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= DOWN;
      count   <= '0;
      bias_en <= 1'b0;
      en      <= '0;
    end else begin
      case (state)
        DOWN: begin
          en <= '0;
          if (up_sync) begin
            state   <= SETTLE;
            count   <= '0;
            bias_en <= 1'b1;
          end else begin
            bias_en <= 1'b0;
          end
        end

        SETTLE: begin
          if (!up_sync) begin
            state   <= DOWN;
            bias_en <= 1'b0;
          end else if (count == COUNT_BITS'(WAIT - 1)) begin
            state <= UP;
            en    <= {seg_accepted, 1'b1};
          end else begin
            count <= count + 1'b1;
          end
        end

        UP: begin
          if (up_sync) begin
            en <= {seg_accepted, 1'b1};
          end else begin
            state <= MUTED;
            en    <= '0;
          end
        end

        MUTED: begin
          state   <= DOWN;
          bias_en <= 1'b0;
        end

        default: begin
          state   <= DOWN;
          bias_en <= 1'b0;
          en      <= '0;
        end
      endcase
    end
  end

endmodule
