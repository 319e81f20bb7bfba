`timescale 1ps/1ps

module sislok_registers #(
  parameter logic [5:0] FALLBACK_DEFAULT = 6'd26
) (
  input  logic        ref_clk,
  input  logic        reset_n,
  input  logic        write,
  input  logic [2:0]  address,
  // verilator lint_off UNUSEDSIGNAL
  // bits above the control fields are ignored on a write
  input  logic [15:0] write_data,
  // verilator lint_on UNUSEDSIGNAL
  output logic [15:0] read_data,
  output logic        mode,
  output logic [1:0]  nsel,
  output logic [5:0]  fallback_code,
  output logic        restart,
  input  logic [2:0]  band,
  input  logic [5:0]  code,
  input  logic [13:0] dcount,
  input  logic        lock,
  input  logic        search_fail,
  input  logic        cal_fail,
  input  logic        lock_fail,
  input  logic        osc_fail,
  input  logic        clamp,
  input  logic        done
);

  localparam logic [2:0] CONTROL = 3'd0;
  localparam logic [2:0] COMMAND = 3'd1;
  localparam logic [2:0] STATUS  = 3'd2;
  localparam logic [2:0] CODE    = 3'd3;
  localparam logic [2:0] DCOUNT  = 3'd4;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      mode          <= 1'b1;
      nsel          <= '0;
      fallback_code <= FALLBACK_DEFAULT;
      restart       <= 1'b0;
    end else begin
      restart <= write && address == COMMAND && write_data[0];
      if (write && address == CONTROL) begin
        mode          <= write_data[0];
        nsel          <= write_data[2:1];
        fallback_code <= write_data[8:3];
      end
    end
  end

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      read_data <= '0;
    end else begin
      case (address)
        CONTROL: read_data <= {7'd0, fallback_code, nsel, mode};
        STATUS:  read_data <= {5'd0, band, 1'b0, done, clamp, osc_fail, lock_fail, cal_fail,
                               search_fail, lock};
        CODE:    read_data <= {10'd0, code};
        DCOUNT:  read_data <= {2'd0, dcount};
        default: read_data <= '0;
      endcase
    end
  end

endmodule
