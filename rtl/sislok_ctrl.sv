`timescale 1ps/1ps

module sislok_ctrl #(
  parameter int unsigned GAIN             = 382,
  parameter logic [5:0]  FALLBACK_DEFAULT = 6'd26
) (
  input  logic        ref_clk,
  input  logic        div2,
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [2:0]  reg_address,
  input  logic [15:0] reg_write_data,
  output logic [15:0] reg_read_data,
  output logic [2:0]  band,
  output logic [5:0]  code,
  output logic [1:0]  nsel,
  output logic        pre_en,
  output logic [1:0]  sel,
  output logic        cp_en,
  output logic        en,
  output logic        lock,
  output logic        search_fail,
  output logic        cal_fail,
  output logic        lock_fail,
  output logic        osc_fail,
  output logic        clamp,
  output logic        done
);

  logic               reset_n;
  logic [5:0]         delta;
  logic               mode;
  logic [1:0]         nsel_register;
  logic [5:0]         fallback_code;
  logic               restart;
  logic               decoder_start;
  logic               decoder_valid;
  logic [5:0]         decoder_code;
  logic               decoder_clamp;
  logic [4:0]         n;
  logic [12:0]        dcount_positive;
  logic signed [13:0] dcount;

  sislok_reset_sync reset_sync (
    .clock  (ref_clk),
    .rst_n  (rst_n),
    .reset_n(reset_n)
  );

  sislok_div2_counter div2_counter (
    .div2   (div2),
    .ref_clk(ref_clk),
    .rst_n  (rst_n),
    .reset_n(reset_n),
    .delta  (delta)
  );

  sislok_registers #(
    .FALLBACK_DEFAULT(FALLBACK_DEFAULT)
  ) registers (
    .ref_clk      (ref_clk),
    .reset_n      (reset_n),
    .write        (reg_write),
    .address      (reg_address),
    .write_data   (reg_write_data),
    .read_data    (reg_read_data),
    .mode         (mode),
    .nsel         (nsel_register),
    .fallback_code(fallback_code),
    .restart      (restart),
    .band         (band),
    .code         (code),
    .dcount       (dcount),
    .lock         (lock),
    .search_fail  (search_fail),
    .cal_fail     (cal_fail),
    .lock_fail    (lock_fail),
    .osc_fail     (osc_fail),
    .clamp        (clamp),
    .done         (done)
  );

  sislok_sequencer sequencer (
    .ref_clk        (ref_clk),
    .reset_n        (reset_n),
    .restart        (restart),
    .delta          (delta),
    .mode           (mode),
    .nsel_register  (nsel_register),
    .fallback_code  (fallback_code),
    .decoder_valid  (decoder_valid),
    .decoder_code   (decoder_code),
    .decoder_clamp  (decoder_clamp),
    .decoder_start  (decoder_start),
    .n              (n),
    .dcount_positive(dcount_positive),
    .band           (band),
    .code           (code),
    .nsel           (nsel),
    .pre_en         (pre_en),
    .sel            (sel),
    .cp_en          (cp_en),
    .en             (en),
    .done           (done),
    .search_fail    (search_fail),
    .cal_fail       (cal_fail),
    .osc_fail       (osc_fail),
    .clamp          (clamp),
    .dcount         (dcount)
  );

  sislok_decoder #(
    .GAIN(GAIN)
  ) decoder (
    .ref_clk(ref_clk),
    .reset_n(reset_n),
    .restart(restart),
    .start  (decoder_start),
    .n      (n),
    .dcount (dcount_positive),
    .valid  (decoder_valid),
    .code   (decoder_code),
    .clamp  (decoder_clamp)
  );

  sislok_lock_detect lock_detect (
    .ref_clk  (ref_clk),
    .reset_n  (reset_n),
    .released (done),
    .delta    (delta),
    .half_n   (n[4:1]),
    .lock     (lock),
    .lock_fail(lock_fail)
  );

endmodule
