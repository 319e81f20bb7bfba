`timescale 1ps/1ps

module sislok_reset_sync (
  input  logic clock,
  input  logic rst_n,
  output logic reset_n
);

  logic stage;

  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      stage   <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      stage   <= 1'b1;
      reset_n <= stage;
    end
  end

endmodule
