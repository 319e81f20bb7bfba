`timescale 1ps/1ps

module sislok_lock_detect #(
  parameter int unsigned SETTLE_CYCLES  = 48,
  // A miss restarts the comparison just after a count step, so a loop off by
  // r counts a cycle can pass for 2/r cycles. Qualifying for 144 cycles keeps
  // an offset of 0.28% at N = 10 (0.18% at N = 16) from raising the flag.
  parameter int unsigned QUALIFY_CYCLES = 144,
  parameter int unsigned LOCK_TIMEOUT   = 256
) (
  input  logic       ref_clk,
  input  logic       reset_n,
  input  logic       released,
  input  logic [5:0] delta,
  input  logic [3:0] half_n,
  output logic       lock,
  output logic       lock_fail
);

  localparam logic [8:0] SETTLE_END   = 9'(SETTLE_CYCLES);
  localparam logic [8:0] TIMEOUT      = 9'(LOCK_TIMEOUT);
  localparam logic [7:0] QUALIFY_LAST = 8'(QUALIFY_CYCLES - 1);

  logic [8:0]        since_release;
  logic [7:0]        qualified;
  logic signed [7:0] error;
  logic signed [7:0] error_next;
  logic              in_bounds;

  // The error is the div2 count since the comparison began less N/2 a
  // reference cycle. It is kept while locked, so a slow slip adds up until
  // it drops the flag instead of hiding in the rounding of one window.
  assign error_next = error + $signed({2'd0, delta}) - $signed({4'd0, half_n});
  assign in_bounds  = error_next >= -8'sd1 && error_next <= 8'sd1;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      since_release <= '0;
      qualified     <= '0;
      error         <= '0;
      lock          <= 1'b0;
      lock_fail     <= 1'b0;
    end else if (!released) begin
      since_release <= '0;
      qualified     <= '0;
      error         <= '0;
      lock          <= 1'b0;
      lock_fail     <= 1'b0;
    end else if (!lock_fail) begin
      if (since_release != TIMEOUT) since_release <= since_release + 9'd1;

      if (since_release < SETTLE_END) begin
        error     <= '0;
        qualified <= '0;
      end else if (lock) begin
        error <= error_next;
        if (!in_bounds) begin
          lock      <= 1'b0;
          lock_fail <= 1'b1;
        end
      end else if (since_release == TIMEOUT) begin
        lock_fail <= 1'b1;
      end else if (!in_bounds) begin
        error     <= '0;
        qualified <= '0;
      end else begin
        error     <= error_next;
        qualified <= qualified + 8'd1;
        if (qualified == QUALIFY_LAST) lock <= 1'b1;
      end
    end
  end

endmodule
