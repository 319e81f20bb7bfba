`timescale 1ps/1ps

module sislok_decoder #(
  parameter int unsigned GAIN = 382
) (
  input  logic        ref_clk,
  input  logic        reset_n,
  input  logic        restart,
  input  logic        start,
  input  logic [4:0]  n,
  input  logic [12:0] dcount,
  output logic        valid,
  output logic [5:0]  code,
  output logic        clamp
);

  // The quotient takes ten bits because the sequencer never passes a dcount
  // under 32, and GAIN * 16 + dcount / 2 stays under 32 * 2^10 for any GAIN
  // below 1024.
  localparam int unsigned QUOTIENT_BITS = 10;

  logic        busy;
  logic [3:0]  index;
  logic [14:0] remainder;
  logic [21:0] divisor;
  logic [9:0]  quotient;
  logic        fits;

  assign fits = {7'd0, remainder} >= divisor;

  // restoring division, one quotient bit a cycle
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      busy      <= 1'b0;
      valid     <= 1'b0;
      index     <= '0;
      remainder <= '0;
      divisor   <= '0;
      quotient  <= '0;
    end else if (restart) begin
      busy  <= 1'b0;
      valid <= 1'b0;
    end else if (start) begin
      busy      <= 1'b1;
      valid     <= 1'b0;
      index     <= 4'(QUOTIENT_BITS - 1);
      remainder <= 15'(GAIN * n) + 15'(dcount >> 1);
      divisor   <= {dcount, 9'd0};
      quotient  <= '0;
    end else if (busy) begin
      if (fits) remainder <= remainder - divisor[14:0];
      quotient <= {quotient[8:0], fits};
      divisor  <= divisor >> 1;
      index    <= index - 4'd1;
      if (index == 4'd0) begin
        busy  <= 1'b0;
        valid <= 1'b1;
      end
    end
  end

  // clamp to 1..63
  logic high;
  logic zero;

  assign high  = |quotient[9:6];
  assign zero  = quotient == 10'd0;
  assign clamp = high || zero;
  assign code  = high ? 6'd63 : zero ? 6'd1 : quotient[5:0];

endmodule
