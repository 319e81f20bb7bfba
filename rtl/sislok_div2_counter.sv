`timescale 1ps/1ps

module sislok_div2_counter (
  input  logic       div2,
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       reset_n,
  output logic [5:0] delta
);

  // Six bits resolve up to 63 edges a reference cycle, nearly five times
  // the fastest band's 13 (6.55 GHz at ff and -40 C).
  logic       div2_reset_n;
  logic [5:0] binary;
  logic [5:0] gray;
  logic [5:0] sampled;
  logic [5:0] synced;
  logic [5:0] decoded;
  logic [5:0] previous;

  // div2 domain
  sislok_reset_sync div2_reset (
    .clock  (div2),
    .rst_n  (rst_n),
    .reset_n(div2_reset_n)
  );

  always_ff @(posedge div2 or negedge div2_reset_n) begin
    if (!div2_reset_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 6'd1;
      gray   <= binary ^ (binary >> 1);
    end
  end

  // into ref_clk
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      sampled <= '0;
      synced  <= '0;
    end else begin
      sampled <= gray;
      synced  <= sampled;
    end
  end

  assign decoded = synced ^ (synced >> 1) ^ (synced >> 2) ^ (synced >> 3) ^ (synced >> 4)
                 ^ (synced >> 5);

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      previous <= '0;
      delta    <= '0;
    end else begin
      previous <= decoded;
      delta    <= decoded - previous;
    end
  end

endmodule
