// ----------------------------------------------------------------------------
// controller.sv   chop and RZ phases, CCIA reset, offset search
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module controller #(
  parameter int HOLD_CLOCKS  = 10,  // CCIA reset after rst_n, one chop period
  parameter int FIRST_SETTLE = 20,  // loop start-up before the first decision
  parameter int STEP_SETTLE  = 10,  // one chop period after each code change
  parameter int HALF_WINDOW  = 40,  // M: the window is two boxcars of M clocks
  parameter int HALF_LSB     = 36   // LSB/2 = 0.0222 of VDFS, times M*M
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       search,
  input  logic       bitstream,
  output logic       chop,
  output logic       rz,
  output logic       reset,
  output logic [4:0] offset_code,
  output logic       done
);

  localparam int                 WINDOW    = 2 * HALF_WINDOW;
  localparam logic signed [12:0] THRESHOLD = 13'(-HALF_LSB);

  typedef enum logic [1:0] {HOLD, SETTLE, MEASURE, CONVERT} state_t;

  state_t             state;
  logic [3:0]         hold_count;
  logic [2:0]         chop_count;
  logic [6:0]         timer;
  logic [2:0]         step;
  logic signed [12:0] sum;
  logic               sign;
  logic [3:0]         magnitude;

  // ----------------------------------------------------------------------------
  // Triangular window weight: 0, 1 .. M, M-1 .. 1
  // ----------------------------------------------------------------------------
  logic [6:0] weight;
  always_comb begin
    if (timer == 0)
      weight = '0;
    else if (timer <= HALF_WINDOW)
      weight = timer;
    else
      weight = 7'(WINDOW) - timer;
  end

  logic signed [12:0] total;
  assign total = bitstream ? sum + 13'(weight) : sum - 13'(weight);

  // trial magnitude of the current step; step 0 decides the sign
  logic [3:0] trial;
  assign trial = (step == 0) ? 4'd0 : magnitude | (4'b1000 >> (step - 1));

  logic keep;
  assign keep = (sign ? total : -total) >= THRESHOLD;

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= HOLD;
      hold_count <= '0;
      timer      <= '0;
      step       <= '0;
      sum        <= '0;
      sign       <= 1'b0;
      magnitude  <= '0;
      done       <= 1'b0;
    end else begin
      case (state)
        // search is sampled once, as the hold ends; the code and done then
        // stay until rst_n, so a search request may fall after done
        HOLD: begin
          hold_count <= hold_count + 1'b1;
          if (hold_count == 4'(HOLD_CLOCKS - 1)) begin
            timer <= '0;
            done  <= !search;
            if (search)
              state <= SETTLE;
            else
              state <= CONVERT;
          end
        end

        SETTLE: begin
          timer <= timer + 1'b1;
          if (timer == 7'((step == 0 ? FIRST_SETTLE : STEP_SETTLE) - 1)) begin
            timer <= '0;
            sum   <= '0;
            state <= MEASURE;
          end
        end

        MEASURE: begin
          timer <= timer + 1'b1;
          sum   <= total;
          if (timer == 7'(WINDOW - 1)) begin
            timer <= '0;
            if (step == 0)
              sign <= total > 0;
            else if (keep)
              magnitude <= trial;
            if (step == 4) begin
              state <= CONVERT;
              done  <= 1'b1;
            end else begin
              step  <= step + 1'b1;
              state <= SETTLE;
            end
          end
        end

        default: ;
      endcase
    end
  end

  // ----------------------------------------------------------------------------
  // Chop: toggles every fifth falling edge once the reset is released
  // ----------------------------------------------------------------------------
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      chop       <= 1'b0;
      chop_count <= '0;
    end else if (state != HOLD) begin
      chop_count <= (chop_count == 3'd4) ? 3'd0 : chop_count + 1'b1;
      if (chop_count == 3'd4)
        chop <= !chop;
    end
  end

  // ----------------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------------
  assign reset = (state == HOLD);

  // The DAC carries no charge while clk is low or while the loop is held.
  assign rz = !clk || reset;

  always_comb begin
    if (state == CONVERT)
      offset_code = {sign && magnitude != 0, magnitude};
    else if (state == HOLD || step == 0)
      offset_code = '0;
    else
      offset_code = {sign, trial};
  end

endmodule
