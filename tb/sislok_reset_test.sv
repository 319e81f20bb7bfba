`timescale 1ps/1ps

module sislok_reset_test;

  int seeds[6] = '{11, 23, 37, 41, 53, 67};

  logic        ref_clk = 1'b0;
  logic        div2 = 1'b0;
  logic        rst_n = 1'b1;
  logic        running = 1'b0;
  logic        reg_write = 1'b0;
  logic [2:0]  reg_address = '0;
  logic [15:0] reg_write_data = '0;
  logic [9:0]  settings = '0;

  wire  [15:0] reg_read_data;
  wire  [2:0]  band;
  wire  [5:0]  code;
  wire  [1:0]  nsel;
  wire         pre_en;
  wire  [1:0]  sel;
  wire         cp_en;
  wire         en;
  wire         lock;
  wire         search_fail;
  wire         cal_fail;
  wire         lock_fail;
  wire         osc_fail;
  wire         clamp;
  wire         done;
  wire  [23:0] dout;

  sislok_ctrl ctrl (
    .ref_clk       (ref_clk),
    .div2          (div2),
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

  sislok_ctrl_cosim cosim (
    .din ({3'b000, settings, rst_n, div2, ref_clk}),
    .dout(dout)
  );

  always #2000 if (running) ref_clk = ~ref_clk;
  always #137 if (running) div2 = ~div2;

  int unknowns = 0;
  int run_unknowns;
  bit seen[64];

  // each output bit counts once a run
  task automatic look(input string name, input logic [23:0] value, input int width,
                      input int first);
    for (int i = 0; i < width; i++) begin
      if ($isunknown(value[i]) && !seen[first + i]) begin
        seen[first + i] = 1'b1;
        run_unknowns++;
        $display("  unknown %s[%0d] at %0t", name, i, $time);
      end
    end
  endtask

  task automatic look_all();
    look("reg_read_data", 24'(reg_read_data), 16, 0);
    look("band", 24'(band), 3, 16);
    look("code", 24'(code), 6, 19);
    look("nsel", 24'(nsel), 2, 25);
    look("pre_en", 24'(pre_en), 1, 27);
    look("sel", 24'(sel), 2, 28);
    look("cp_en", 24'(cp_en), 1, 30);
    look("en", 24'(en), 1, 31);
    look("lock", 24'(lock), 1, 32);
    look("search_fail", 24'(search_fail), 1, 33);
    look("cal_fail", 24'(cal_fail), 1, 34);
    look("lock_fail", 24'(lock_fail), 1, 35);
    look("osc_fail", 24'(osc_fail), 1, 36);
    look("clamp", 24'(clamp), 1, 37);
    look("done", 24'(done), 1, 38);
    look("dout", dout, 24, 39);
  endtask

  task automatic cycles(input int count);
    repeat (count) begin
      @(negedge ref_clk);
      look_all();
    end
  endtask

  // Reset is asserted with the clocks stopped, then held over running
  // clocks, then released, and the outputs are read at every step.
  task automatic reset_run(input string name);
    foreach (seen[i]) seen[i] = 1'b0;
    run_unknowns = 0;
    #1000;
    rst_n = 1'b0;
    #1000;
    look_all();
    running = 1'b1;
    cycles(8);
    rst_n = 1'b1;
    cycles(40);
    for (int address = 0; address < 8; address++) begin
      reg_address = 3'(address);
      cycles(2);
    end
    running = 1'b0;
    #5000;
    $display("%s: %0d unknown output bits", name, run_unknowns);
    unknowns += run_unknowns;
  endtask

  initial begin
    int filled;

    reset_run("unknown start");

    foreach (seeds[i]) begin
      filled = $sislok_randomise(ctrl, seeds[i]) + $sislok_randomise(cosim, seeds[i] + 1000);
      if (filled == 0) $fatal(1, "no state was randomised");
      reset_run($sformatf("random start, seed %0d, %0d variables", seeds[i], filled));
    end

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
