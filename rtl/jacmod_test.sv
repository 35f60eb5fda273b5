// JACMOD self-test controller.
// A synchronized rising edge of TEST starts one test. Every input unit is held
// at VCM for 16 clocks and the ones of DOUT are counted over 128 (count A), then
// unit 0 is switched to the references as well and the ones are counted again
// (count B). A start bit, A, B and PASS then leave on SO, and PASS stays on SO
// until TEST falls. TEST low clears the controller at once, and its release
// is synchronized to CLK, so a test restarts cleanly from any state.

module jacmod_test (
  input  logic clk,
  input  logic test,
  input  logic dout,
  output logic hold,
  output logic unit,
  output logic so
);

  localparam int SETTLE = 16;
  localparam int COUNT = 128;
  localparam int FRAME = 18;
  localparam logic signed [8:0] PASS_MIN = 9'sd12;
  localparam logic signed [8:0] PASS_MAX = 9'sd20;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE_A,
    COUNT_A,
    SETTLE_B,
    COUNT_B,
    SHIFT,
    DONE
  } state_t;

  logic [1:0]       release_sync;
  logic             run;
  state_t           state;
  logic [7:0]       cycle;
  logic [7:0]       count_a;
  logic [7:0]       count_b;
  logic signed [8:0] difference;
  logic             pass;
  logic [FRAME-1:0] frame;
  logic [4:0]       frame_index;
  logic             so_next;

  // reset release
  always_ff @(posedge clk or negedge test)
    if (!test) release_sync <= '0;
    else       release_sync <= {release_sync[0], 1'b1};

  assign run = release_sync[1];

  // sequence and counts
  // DOUT changes on the falling edge of CLK, so the rising edge samples it
  // half a clock after it settles.
  always_ff @(posedge clk or negedge run)
    if (!run) begin
      state   <= IDLE;
      cycle   <= '0;
      count_a <= '0;
      count_b <= '0;
      hold    <= 1'b0;
      unit    <= 1'b0;
    end else begin
      cycle <= cycle + 8'd1;
      case (state)
        IDLE: begin
          state <= SETTLE_A;
          cycle <= '0;
          hold  <= 1'b1;
        end
        SETTLE_A:
          if (cycle == 8'(SETTLE - 1)) begin
            state <= COUNT_A;
            cycle <= '0;
          end
        COUNT_A: begin
          count_a <= count_a + {7'd0, dout};
          if (cycle == 8'(COUNT - 1)) begin
            state <= SETTLE_B;
            cycle <= '0;
            unit  <= 1'b1;
          end
        end
        SETTLE_B:
          if (cycle == 8'(SETTLE - 1)) begin
            state <= COUNT_B;
            cycle <= '0;
          end
        COUNT_B: begin
          count_b <= count_b + {7'd0, dout};
          if (cycle == 8'(COUNT - 1)) begin
            state <= SHIFT;
            cycle <= '0;
            hold  <= 1'b0;
            unit  <= 1'b0;
          end
        end
        SHIFT:
          if (cycle == 8'(FRAME - 1)) begin
            state <= DONE;
            cycle <= '0;
          end
        default: begin
          state <= DONE;
          cycle <= '0;
        end
      endcase
    end

  // verdict and frame
  assign difference = $signed({1'b0, count_b}) - $signed({1'b0, count_a});
  assign pass = difference >= PASS_MIN && difference <= PASS_MAX;
  assign frame = {1'b1, count_a, count_b, pass};

  assign frame_index = 5'(FRAME - 1) - cycle[4:0];

  always_comb
    case (state)
      SHIFT:   so_next = frame[frame_index];
      DONE:    so_next = pass;
      default: so_next = 1'b0;
    endcase

  // serial output on the falling edge
  always_ff @(negedge clk or negedge run)
    if (!run) so <= 1'b0;
    else      so <= so_next;

endmodule
