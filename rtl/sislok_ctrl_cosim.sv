`timescale 1ps/1ps

module sislok_ctrl_cosim #(
  parameter int unsigned GAIN = 382
) (
  // verilator lint_off UNUSEDSIGNAL
  // din[15:13] are tied low by the interface
  input  wire [15:0] din,
  // verilator lint_on UNUSEDSIGNAL
  output wire [23:0] dout
);

  localparam logic [2:0] CONTROL = 3'd0;
  localparam logic [2:0] COMMAND = 3'd1;

  logic        ref_clk;
  logic        rst_n;
  logic        reset_n;
  logic [9:0]  sampled;
  logic [9:0]  settings;
  logic        restart_before;
  logic        restart_rise;
  logic        reg_write;
  logic [2:0]  reg_address;
  logic [15:0] reg_write_data;
  // verilator lint_off UNUSEDSIGNAL
  // status leaves through dout, so the read port is left open
  logic [15:0] reg_read_data;
  // verilator lint_on UNUSEDSIGNAL
  logic [2:0]  band;
  logic [5:0]  code;
  logic [1:0]  nsel;
  logic        pre_en;
  logic [1:0]  sel;
  logic        cp_en;
  logic        en;
  logic        lock;
  logic        search_fail;
  logic        cal_fail;
  logic        lock_fail;
  logic        osc_fail;
  logic        clamp;
  logic        done;

  assign ref_clk = din[0];
  assign rst_n   = din[2];

  sislok_reset_sync reset_sync (
    .clock  (ref_clk),
    .rst_n  (rst_n),
    .reset_n(reset_n)
  );

  // host writes from the static inputs
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      sampled        <= '0;
      settings       <= '0;
      restart_before <= 1'b0;
    end else begin
      sampled        <= din[12:3];
      settings       <= sampled;
      restart_before <= settings[0];
    end
  end

  assign restart_rise   = settings[0] && !restart_before;
  assign reg_write      = 1'b1;
  assign reg_address    = restart_rise ? COMMAND : CONTROL;
  assign reg_write_data = restart_rise ? 16'd1 : {7'd0, settings[9:1]};

  sislok_ctrl #(
    .GAIN(GAIN)
  ) ctrl (
    .ref_clk       (ref_clk),
    .div2          (din[1]),
    .rst_n         (rst_n),
    .reg_write     (reg_write),
    .reg_address   (reg_address),
    .reg_write_data(reg_write_data),
    .reg_read_data (reg_read_data),
    .band          (band),
    .code          (code),
    .nsel          (nsel),
    .pre_en        (pre_en),
    .sel           (sel),
    .cp_en         (cp_en),
    .en            (en),
    .lock          (lock),
    .search_fail   (search_fail),
    .cal_fail      (cal_fail),
    .lock_fail     (lock_fail),
    .osc_fail      (osc_fail),
    .clamp         (clamp),
    .done          (done)
  );

  assign dout = {1'b0, done, clamp, osc_fail, lock_fail, cal_fail, search_fail, lock, en, cp_en,
                 sel, pre_en, nsel, code, band};

endmodule
