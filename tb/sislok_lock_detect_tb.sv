`timescale 1ps/1ps

module sislok_lock_detect_tb;

  localparam int PHASES = 50;
  localparam int CYCLES = 400;
  localparam int LOCK_AFTER = 191;

  logic       ref_clk = 1'b0;
  logic       reset_n = 1'b0;
  logic       released = 1'b0;
  logic [5:0] delta = '0;
  logic [3:0] half_n = 4'd5;
  wire        lock;
  wire        lock_fail;

  sislok_lock_detect dut (
    .ref_clk  (ref_clk),
    .reset_n  (reset_n),
    .released (released),
    .delta    (delta),
    .half_n   (half_n),
    .lock     (lock),
    .lock_fail(lock_fail)
  );

  always #2000 ref_clk = ~ref_clk;

  real offsets[5];
  int  failures = 0;
  int  seed = 7;
  real phase;
  int  counted;
  int  now_counted;
  int  first_lock;
  bit  lost;

  // one run, div2 edges counted with a sampling jitter of 0.05 edge
  task automatic run(input int n, input real offset, input real start);
    half_n = 4'(n / 2);
    phase = start;
    counted = $floor(phase);
    first_lock = -1;
    lost = 1'b0;
    reset_n = 1'b0;
    released = 1'b0;
    @(negedge ref_clk);
    reset_n = 1'b1;
    @(negedge ref_clk);
    released = 1'b1;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      phase += n / 2.0 * (1.0 + offset);
      now_counted = $floor(phase + ($random(seed) % 50) / 1000.0);
      delta = 6'(now_counted - counted);
      counted = now_counted;
      @(negedge ref_clk);
      if (lock && first_lock < 0) first_lock = cycle;
      if (first_lock >= 0 && !lock) lost = 1'b1;
    end
  endtask

  initial begin
    offsets[0] = 0.0;
    offsets[1] = 0.003;
    offsets[2] = -0.003;
    offsets[3] = 0.005;
    offsets[4] = -0.01;
    foreach (offsets[o]) begin
      for (int n = 10; n <= 16; n += 2) begin
        int locked;
        locked = 0;
        for (int p = 0; p < PHASES; p++) begin
          run(n, offsets[o], 0.98 + p / (PHASES * 25.0) + p % 2 * 0.5);
          if (first_lock >= 0) locked++;
          if (offsets[o] == 0.0 && (first_lock != LOCK_AFTER || lost || lock_fail)) failures++;
          if (offsets[o] != 0.0 && (first_lock >= 0 || !lock_fail)) failures++;
        end
        $display("offset %6.2f%%, N=%0d: lock in %0d of %0d runs", offsets[o] * 100.0, n, locked,
                 PHASES);
      end
    end
    $display("lock_detect_failures = %0d", failures);
    if (failures != 0) $fatal(1, "lock detector check failed");
    $finish;
  end

endmodule
