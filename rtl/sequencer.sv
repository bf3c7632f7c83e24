// ----------------------------------------------------------------------------
// sequencer.sv               Power-up sequencer and gain controls
// ----------------------------------------------------------------------------

module sequencer #(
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

  // gain bus synchroniser and acceptance
  // {att, fine, seg} is one bus. Bits may resolve one cycle apart, so a value
  // is accepted only after two equal synchronised samples. A skewed mixture
  // never lasts that long.
  logic [5:0] bus_meta, bus_sync, bus_last, bus_accepted;
  logic [1:0] window;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bus_meta     <= '0;
      bus_sync     <= '0;
      bus_last     <= '0;
      bus_accepted <= '0;
      window       <= '0;
    end else begin
      bus_meta <= {att, fine, seg};
      bus_sync <= bus_meta;
      bus_last <= bus_sync;
      if (bus_sync == bus_last && bus_sync != bus_accepted) begin
        bus_accepted <= bus_sync;
        window       <= 2'd2;
      end else if (window != 2'd0) begin
        window <= window - 2'd1;
      end
    end
  end

  // two-step gain change
  // Bits in gain sense, 1 = more gain: {attenuator out, fine off, seg}. While
  // the window is open a bit may only fall, and it takes the accepted value
  // once the window has closed. A change inside the window opens it again, so
  // a raise waits for two quiet cycles and the gain never exceeds a state
  // that the bus has passed through.
  logic [3:0] segments;
  logic [5:0] gain_wanted, gain_held, gain_next;

  assign gain_wanted = {~bus_accepted[5:4], bus_accepted[3:0]};
  assign gain_held   = {~att_en, ~fine_en, segments};
  assign gain_next   = (window == 2'd0) ? gain_wanted : (gain_held & gain_wanted);

  // gain controls
  // fine_en and att_en follow the bus in every state, so their paths have
  // settled before unmute. segments keeps the segment state while en[4:1] is
  // cleared.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      segments <= '0;
      fine_en  <= 1'b0;
      att_en   <= 1'b0;
    end else begin
      segments <= gain_next[3:0];
      fine_en  <= ~gain_next[4];
      att_en   <= ~gain_next[5];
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
            en    <= {gain_next[3:0], 1'b1};
          end else begin
            count <= count + 1'b1;
          end
        end

        UP: begin
          if (up_sync) begin
            en <= {gain_next[3:0], 1'b1};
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
