`timescale 1ps/1ps

module sislok_sequencer #(
  // 8 div2 edges in the 8-cycle activity check is a ring at 0.5 GHz
  parameter int unsigned ACTIVE_MIN   = 8,
  // a third of dcount at the lowest budgeted Kvco, 5 GHz/V at 0.665 V
  parameter int unsigned DCOUNT_FLOOR = 32,
  // Taps and window edges are per mille of VDD. The window's edges, 0.30 V
  // and VDD - 0.20 V, are 451 and 699 per mille at 0.665 V, where the window
  // is narrowest, and 10 per mille more on each side covers the
  // extrapolation from the taps to the lock point.
  parameter int unsigned TAP_LOW      = 486,
  parameter int unsigned TAP_HIGH     = 629,
  parameter int unsigned WINDOW_LOW   = 461,
  parameter int unsigned WINDOW_HIGH  = 689
) (
  input  logic               ref_clk,
  input  logic               reset_n,
  input  logic               restart,
  input  logic [5:0]         delta,
  input  logic               mode,
  input  logic [1:0]         nsel_register,
  input  logic [5:0]         fallback_code,
  input  logic               decoder_valid,
  input  logic [5:0]         decoder_code,
  input  logic               decoder_clamp,
  output logic               decoder_start,
  output logic [4:0]         n,
  output logic [12:0]        dcount_positive,
  output logic [2:0]         band,
  output logic [5:0]         code,
  output logic [1:0]         nsel,
  output logic               pre_en,
  output logic [1:0]         sel,
  output logic               cp_en,
  output logic               en,
  output logic               done,
  output logic               search_fail,
  output logic               cal_fail,
  output logic               osc_fail,
  output logic               clamp,
  output logic signed [13:0] dcount
);

  localparam logic [1:0] SEL_MID  = 2'b00;
  localparam logic [1:0] SEL_LOW  = 2'b01;
  localparam logic [1:0] SEL_HIGH = 2'b10;

  // reference cycles of each step
  localparam logic [6:0] KICK_CYCLES     = 7'd4;
  localparam logic [6:0] BIAS_CYCLES     = 7'd20;
  localparam logic [6:0] ACTIVITY_CYCLES = 7'd8;
  localparam logic [6:0] BAND_SETTLE     = 7'd4;
  localparam logic [6:0] BAND_COUNT      = 7'd32;
  localparam logic [6:0] TAP_SETTLE      = 7'd16;
  localparam logic [6:0] TAP_COUNT       = 7'd96;
  localparam logic [6:0] MID_TAP_CYCLES  = 7'd16;
  localparam logic [1:0] LAST_TRY        = 2'd2;

  typedef enum logic [3:0] {
    KICK,
    BIAS,
    ACTIVITY,
    SEARCH_SETTLE,
    SEARCH_COUNT,
    NEIGHBOUR_SETTLE,
    NEIGHBOUR_COUNT,
    LOW_SETTLE,
    LOW_COUNT,
    HIGH_SETTLE,
    HIGH_COUNT,
    RANGE,
    DECODE,
    MID_TAP,
    RELEASED,
    FAILED
  } state_t;

  state_t      state;
  logic [6:0]  timer;
  logic [1:0]  tries;
  logic [2:0]  step;
  logic [2:0]  kept;
  logic [2:0]  last_band;
  logic [12:0] last_count;
  logic [12:0] low_count;
  logic [12:0] count;
  logic [12:0] count_next;
  logic        calibrated;
  logic [5:0]  fallback;
  logic [8:0]  target_band;
  logic [9:0]  target_tap;
  logic        last_cycle;
  logic        slow;
  logic        neighbour_nearer;
  logic        in_window;

  assign n               = 5'd10 + {2'd0, nsel, 1'b0};
  assign target_band     = {n, 4'd0};
  assign target_tap      = {n, 5'd0} + {1'b0, n, 4'd0};
  assign count_next      = count + {7'd0, delta};
  assign last_cycle      = timer == 7'd0;
  assign slow            = count_next < {4'd0, target_band};
  assign dcount_positive = dcount[12:0];

  // nearer of the last searched band and its neighbour at the mid tap
  logic [12:0] neighbour_distance;
  logic [12:0] last_distance;

  always_comb begin
    neighbour_distance = slow ? {4'd0, target_band} - count_next
                              : count_next - {4'd0, target_band};
    last_distance = last_count < {4'd0, target_band} ? {4'd0, target_band} - last_count
                                                     : last_count - {4'd0, target_band};
    neighbour_nearer = neighbour_distance < last_distance;
  end

  // The lock point, TAP_LOW + (target - low count) / dcount * SPAN, is
  // checked against the window by multiplying through by dcount, so no
  // division is needed.
  localparam int SPAN  = int'(TAP_HIGH) - int'(TAP_LOW);
  localparam int BELOW = int'(WINDOW_LOW) - int'(TAP_LOW);
  localparam int ABOVE = int'(WINDOW_HIGH) - int'(TAP_LOW);

  logic signed [14:0] tap_error;
  logic signed [24:0] scaled_error;
  logic signed [24:0] bottom;
  logic signed [24:0] top;

  always_comb begin
    tap_error    = $signed({5'd0, target_tap}) - $signed({2'd0, low_count});
    scaled_error = 25'(tap_error) * 25'(SPAN);
    bottom       = 25'(dcount) * 25'(BELOW);
    top          = 25'(dcount) * 25'(ABOVE);
    in_window    = scaled_error >= bottom && scaled_error <= top;
  end

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      state         <= KICK;
      timer         <= KICK_CYCLES - 7'd1;
      tries         <= '0;
      step          <= 3'b100;
      kept          <= '0;
      last_band     <= '0;
      last_count    <= '0;
      low_count     <= '0;
      count         <= '0;
      calibrated    <= 1'b1;
      fallback      <= '0;
      nsel          <= '0;
      dcount        <= '0;
      decoder_start <= 1'b0;
      band          <= 3'b100;
      code          <= '0;
      pre_en        <= 1'b1;
      sel           <= SEL_MID;
      cp_en         <= 1'b0;
      en            <= 1'b0;
      done          <= 1'b0;
      search_fail   <= 1'b0;
      cal_fail      <= 1'b0;
      osc_fail      <= 1'b0;
      clamp         <= 1'b0;
    end else if (restart) begin
      state         <= KICK;
      timer         <= KICK_CYCLES - 7'd1;
      tries         <= '0;
      step          <= 3'b100;
      kept          <= '0;
      low_count     <= '0;
      count         <= '0;
      dcount        <= '0;
      decoder_start <= 1'b0;
      band          <= 3'b100;
      code          <= '0;
      pre_en        <= 1'b1;
      sel           <= SEL_MID;
      cp_en         <= 1'b0;
      en            <= 1'b0;
      done          <= 1'b0;
      search_fail   <= 1'b0;
      cal_fail      <= 1'b0;
      osc_fail      <= 1'b0;
      clamp         <= 1'b0;
    end else begin
      decoder_start <= 1'b0;
      timer         <= timer - 7'd1;

      case (state)

        // start-up with the mid tap held onto the filter
        KICK: begin
          nsel       <= nsel_register;
          calibrated <= mode;
          fallback   <= fallback_code;
          if (last_cycle) begin
            en    <= 1'b1;
            state <= BIAS;
            timer <= BIAS_CYCLES - 7'd1;
          end
        end

        BIAS: begin
          nsel       <= nsel_register;
          calibrated <= mode;
          fallback   <= fallback_code;
          count      <= '0;
          if (last_cycle) begin
            state <= ACTIVITY;
            timer <= ACTIVITY_CYCLES - 7'd1;
          end
        end

        ACTIVITY: begin
          count <= count_next;
          if (last_cycle) begin
            count <= '0;
            if (count_next >= 13'(ACTIVE_MIN)) begin
              state <= SEARCH_SETTLE;
              timer <= BAND_SETTLE - 7'd1;
            end else if (tries == LAST_TRY) begin
              osc_fail <= 1'b1;
              state    <= FAILED;
            end else begin
              tries <= tries + 2'd1;
              en    <= 1'b0;
              state <= KICK;
              timer <= KICK_CYCLES - 7'd1;
            end
          end
        end

        // binary search at the mid tap
        SEARCH_SETTLE: begin
          count <= '0;
          if (last_cycle) begin
            state <= SEARCH_COUNT;
            timer <= BAND_COUNT - 7'd1;
          end
        end

        SEARCH_COUNT: begin
          count <= count_next;
          if (last_cycle) begin
            count <= '0;
            if (slow) kept <= band;
            if (step != 3'b001) begin
              step  <= step >> 1;
              band  <= (slow ? band : kept) | (step >> 1);
              state <= SEARCH_SETTLE;
              timer <= BAND_SETTLE - 7'd1;
            end else if (slow && band == 3'd7) begin
              sel   <= SEL_LOW;
              state <= LOW_SETTLE;
              timer <= TAP_SETTLE - 7'd1;
            end else begin
              last_band  <= band;
              last_count <= count_next;
              band       <= slow ? band + 3'd1 : band - 3'd1;
              state      <= NEIGHBOUR_SETTLE;
              timer      <= BAND_SETTLE - 7'd1;
            end
          end
        end

        // neighbour on the target's side
        NEIGHBOUR_SETTLE: begin
          count <= '0;
          if (last_cycle) begin
            state <= NEIGHBOUR_COUNT;
            timer <= BAND_COUNT - 7'd1;
          end
        end

        NEIGHBOUR_COUNT: begin
          count <= count_next;
          if (last_cycle) begin
            count <= '0;
            if (!neighbour_nearer) band <= last_band;
            sel   <= SEL_LOW;
            state <= LOW_SETTLE;
            timer <= TAP_SETTLE - 7'd1;
          end
        end

        // gain at the V1 and V2 taps
        LOW_SETTLE: begin
          count <= '0;
          if (last_cycle) begin
            state <= LOW_COUNT;
            timer <= TAP_COUNT - 7'd1;
          end
        end

        LOW_COUNT: begin
          count <= count_next;
          if (last_cycle) begin
            count     <= '0;
            low_count <= count_next;
            sel       <= SEL_HIGH;
            state     <= HIGH_SETTLE;
            timer     <= TAP_SETTLE - 7'd1;
          end
        end

        HIGH_SETTLE: begin
          count <= '0;
          if (last_cycle) begin
            state <= HIGH_COUNT;
            timer <= TAP_COUNT - 7'd1;
          end
        end

        HIGH_COUNT: begin
          count <= count_next;
          if (last_cycle) begin
            count  <= '0;
            dcount <= $signed({1'b0, count_next}) - $signed({1'b0, low_count});
            sel    <= SEL_MID;
            state  <= RANGE;
          end
        end

        // floor, window and pump code
        RANGE: begin
          if (dcount < $signed(14'(DCOUNT_FLOOR))) begin
            cal_fail <= 1'b1;
            state    <= FAILED;
          end else if (!in_window) begin
            search_fail <= 1'b1;
            state       <= FAILED;
          end else if (calibrated) begin
            decoder_start <= 1'b1;
            state         <= DECODE;
          end else begin
            code  <= fallback;
            state <= MID_TAP;
            timer <= MID_TAP_CYCLES - 7'd1;
          end
        end

        DECODE: begin
          if (decoder_valid) begin
            code  <= decoder_code;
            clamp <= decoder_clamp;
            state <= MID_TAP;
            timer <= MID_TAP_CYCLES - 7'd1;
          end
        end

        // mid tap, then the pump takes over
        MID_TAP: begin
          if (last_cycle) begin
            pre_en <= 1'b0;
            cp_en  <= 1'b1;
            done   <= 1'b1;
            state  <= RELEASED;
          end
        end

        RELEASED: ;

        FAILED: ;

      endcase
    end
  end

endmodule
