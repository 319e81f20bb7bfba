`timescale 1ps/1fs

module sislok_ctrl_sequence_tb;

  localparam real REF_PERIOD_PS = 4000.0;
  localparam real VDD           = 0.7;
  localparam real MID_TAP       = 0.571;
  localparam real WINDOW_BOTTOM = 0.30;
  localparam real WINDOW_TOP    = VDD - 0.20;
  localparam int  GAIN          = 382;
  localparam int  CYCLE_LIMIT   = 1400;
  localparam int  LOCK_BUDGET   = 750;

  // band frequency halfway across the window and gain, ring bench at tt and 25 C
  real mid_hz[8]    = '{2.26e9, 2.40e9, 2.585e9, 2.77e9, 3.066e9, 3.33e9, 3.70e9, 4.09e9};
  real gain_hz_v[8] = '{4.62e9, 4.85e9, 5.16e9, 5.45e9, 5.89e9, 6.25e9, 6.73e9, 7.17e9};

  logic        ref_clk = 1'b0;
  logic        div2 = 1'b0;
  logic        rst_n = 1'b0;
  logic        restart = 1'b0;
  logic        mode = 1'b1;
  logic [1:0]  nsel = 2'd3;
  logic [5:0]  fallback_code = 6'd26;
  wire  [23:0] dout;

  sislok_ctrl_cosim dut (
    .din ({3'b000, fallback_code, nsel, mode, restart, rst_n, div2, ref_clk}),
    .dout(dout)
  );

  wire [2:0] band        = dout[2:0];
  wire [5:0] code        = dout[8:3];
  wire [1:0] nsel_out    = dout[10:9];
  wire       pre_en      = dout[11];
  wire [1:0] sel         = dout[13:12];
  wire       cp_en       = dout[14];
  wire       en          = dout[15];
  wire       lock        = dout[16];
  wire       search_fail = dout[17];
  wire       cal_fail    = dout[18];
  wire       lock_fail   = dout[19];
  wire       osc_fail    = dout[20];
  wire       clamp       = dout[21];
  wire       done        = dout[22];

  // case knobs
  real frequency_scale = 1.0;
  real gain_scale      = 1.0;
  real loop_offset     = 0.0;
  bit  dead            = 1'b0;
  real vctrl           = MID_TAP * VDD;

  int failures = 0;
  int cases = 0;

  // flags seen since the last clear
  bit lock_seen;
  bit en_low_seen;
  int lock_from = 0;

  always @(posedge ref_clk) begin
    if (lock) lock_seen <= 1'b1;
    if (!en) en_low_seen <= 1'b1;
  end

  always #(REF_PERIOD_PS / 2.0) ref_clk = ~ref_clk;

  function automatic real tap_volts(input logic [1:0] select);
    case (select)
      2'b01:   return 0.486 * VDD;
      2'b10:   return 0.629 * VDD;
      default: return MID_TAP * VDD;
    endcase
  endfunction

  function automatic real band_hz(input int index, input real volts);
    return frequency_scale * (mid_hz[index] + gain_scale * gain_hz_v[index]
                              * (volts - MID_TAP * VDD));
  endfunction

  // Once the pump runs, vctrl goes straight to the lock point of an ideal
  // loop, or to the nearer window edge where the lock point lies outside.
  function automatic real ring_hz();
    real target;
    if (dead || !en) return 0.0;
    if (pre_en) begin
      vctrl = tap_volts(sel);
    end else if (cp_en) begin
      target = (10 + 2 * nsel_out) * 250.0e6 * (1.0 + loop_offset);
      vctrl = MID_TAP * VDD + (target / frequency_scale - mid_hz[band])
              / (gain_scale * gain_hz_v[band]);
      if (vctrl < WINDOW_BOTTOM) vctrl = WINDOW_BOTTOM;
      if (vctrl > WINDOW_TOP) vctrl = WINDOW_TOP;
    end
    return band_hz(band, vctrl);
  endfunction

  // behavioural div2, one toggle a ring period
  initial begin
    real frequency;
    #37.0;
    forever begin
      frequency = ring_hz();
      if (frequency <= 0.0) #(REF_PERIOD_PS / 8.0);
      else begin
        #(1.0e12 / frequency);
        div2 = ~div2;
      end
    end
  end

  // step lengths from the sequencer's state
  int cycle;
  int lock_cycle;
  int failure_cycle;
  int entered[16];
  int lengths[16];
  logic [3:0] state_before;

  always @(posedge ref_clk) begin
    cycle <= cycle + 1;
    if (lock && lock_cycle < 0) lock_cycle <= cycle;
    if ((search_fail || cal_fail || lock_fail || osc_fail) && failure_cycle < 0)
      failure_cycle <= cycle;
    state_before <= dut.ctrl.sequencer.state;
    if (dut.ctrl.sequencer.state != state_before) begin
      lengths[state_before] <= lengths[state_before] + cycle - entered[state_before];
      entered[dut.ctrl.sequencer.state] <= cycle;
    end
  end

  task automatic check(input string name, input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s", name, what);
    end
  endtask

  task automatic start_case(input logic [1:0] n_select, input logic calibrated);
    rst_n = 1'b0;
    restart = 1'b0;
    nsel = n_select;
    mode = calibrated;
    repeat (3) @(posedge ref_clk);
    #100.0;
    rst_n = 1'b1;
    cycle = 0;
    lock_cycle = -1;
    failure_cycle = -1;
    foreach (entered[i]) begin
      entered[i] = 0;
      lengths[i] = 0;
    end
  endtask

  task automatic settings(input real scale, input real slope, input real offset, input bit stop);
    frequency_scale = scale;
    gain_scale = slope;
    loop_offset = offset;
    dead = stop;
  endtask

  bit tied;

  function automatic int nearest_band(input int n);
    real best;
    real second;
    int index;
    best = 1.0e12;
    second = 1.0e12;
    index = 0;
    for (int b = 0; b < 8; b++) begin
      real distance;
      distance = (band_hz(b, MID_TAP * VDD) - n * 250.0e6) * 128.0e-9;
      if (distance < 0) distance = -distance;
      if (distance < best) begin
        second = best;
        best = distance;
        index = b;
      end else if (distance < second) second = distance;
    end
    tied = second - best < 2.0;
    return index;
  endfunction

  function automatic int expected_code(input int n, input int index);
    real dcount;
    real quotient;
    dcount = (band_hz(index, 0.629 * VDD) - band_hz(index, 0.486 * VDD)) * 192.0e-9;
    quotient = GAIN * n / dcount;
    if (quotient > 63.0) return 63;
    return int'(quotient);
  endfunction

  task automatic run_to(input int cycles);
    repeat (cycles) @(posedge ref_clk);
    #1.0;
  endtask

  task automatic expect_lock(input string name, input int n, input logic calibrated);
    int index;
    int wanted;
    cases++;
    index = nearest_band(n);
    check(name, lock && done && cp_en && !pre_en, "no lock");
    check(name, !(search_fail || cal_fail || lock_fail || osc_fail), "failure flag");
    check(name, band == index || tied, $sformatf("band %0d, nearest %0d", band, index));
    check(name, lock_cycle >= 0 && lock_cycle - lock_from <= LOCK_BUDGET,
          $sformatf("lock at cycle %0d, %0d after the start", lock_cycle, lock_cycle - lock_from));
    if (calibrated) begin
      wanted = expected_code(n, band);
      check(name, code >= wanted - 1 && code <= wanted + 1,
            $sformatf("code %0d, expected %0d", code, wanted));
    end else begin
      check(name, code == fallback_code, $sformatf("code %0d in fallback", code));
    end
    $display("%-28s N=%0d band=%0d code=%0d clamp=%0d dcount=%0d lock at cycle %0d", name, n,
             band, code, clamp, $signed(dut.ctrl.dcount), lock_cycle);
  endtask

  task automatic expect_failure(input string name, input bit search, input bit calibration,
                                input bit looped, input bit oscillator);
    cases++;
    check(name, !lock, "lock flag");
    check(name, search_fail == search && cal_fail == calibration && lock_fail == looped
          && osc_fail == oscillator,
          $sformatf("flags search %b cal %b lock %b osc %b", search_fail, cal_fail, lock_fail,
                    osc_fail));
    check(name, looped || (!cp_en && !done), "pump released");
    $display("%-28s search=%b cal=%b lock_fail=%b osc=%b band=%0d dcount=%0d at cycle %0d",
             name, search_fail, cal_fail, lock_fail, osc_fail, band, $signed(dut.ctrl.dcount),
             failure_cycle);
  endtask

  initial begin
    int n;

    for (int s = 0; s < 4; s++) begin
      n = 10 + 2 * s;
      settings(1.0, 1.0, 0.0, 1'b0);
      start_case(2'(s), 1'b1);
      run_to(CYCLE_LIMIT);
      expect_lock($sformatf("in band, N=%0d", n), n, 1'b1);
      if (s == 3) begin
        $display({"step cycles: start-up %0d, search %0d, neighbour %0d, gain %0d, ",
                  "range and decode %0d, mid tap %0d, lock after release %0d"},
                 lengths[0] + lengths[1] + lengths[2], lengths[3] + lengths[4],
                 lengths[5] + lengths[6], lengths[7] + lengths[8] + lengths[9] + lengths[10],
                 lengths[11] + lengths[12], lengths[13], lock_cycle - entered[14]);
      end
    end

    // target just above band 4 at the mid tap, where the neighbour compare decides
    settings(3.0e9 / 3.066e9 * 1.02, 1.0, 0.0, 1'b0);
    start_case(2'd1, 1'b1);
    run_to(CYCLE_LIMIT);
    expect_lock("neighbour compare, N=12", 12, 1'b1);

    settings(1.0, 1.0, 0.0, 1'b0);
    start_case(2'd3, 1'b0);
    run_to(CYCLE_LIMIT);
    expect_lock("fallback, N=16", 16, 1'b0);

    // Kvco of 4 GHz/V at N = 16 and 0.665 V gives a code over 63
    settings(1.0, 4.0e9 / 7.17e9 * 0.665 / 0.7, 0.0, 1'b0);
    start_case(2'd3, 1'b1);
    run_to(CYCLE_LIMIT);
    expect_lock("clamp, N=16", 16, 1'b1);
    check("clamp, N=16", clamp && code == 6'd63, "clamp flag");

    // ring starts only after the second kick
    settings(1.0, 1.0, 0.0, 1'b1);
    start_case(2'd3, 1'b1);
    run_to(40);
    dead = 1'b0;
    run_to(CYCLE_LIMIT);
    expect_lock("start-up retry", 16, 1'b1);

    settings(1.0, 1.0, 0.0, 1'b0);
    start_case(2'd3, 1'b1);
    run_to(250);
    restart = 1'b1;
    run_to(3);
    restart = 1'b0;
    en_low_seen = 1'b0;
    run_to(20);
    check("restart", en_low_seen, "en not toggled");
    lock_from = cycle;
    run_to(CYCLE_LIMIT);
    expect_lock("restart in gain count", 16, 1'b1);
    lock_from = 0;

    settings(0.7, 1.0, 0.0, 1'b0);
    start_case(2'd3, 1'b1);
    lock_seen = 1'b0;
    run_to(CYCLE_LIMIT);
    expect_failure("above every band, N=16", 1'b1, 1'b0, 1'b0, 1'b0);
    check("above every band, N=16", !lock_seen, "lock seen");

    settings(1.0, 1.0, 0.0, 1'b0);
    start_case(2'd3, 1'b0);
    frequency_scale = 0.7;
    lock_seen = 1'b0;
    run_to(CYCLE_LIMIT);
    expect_failure("above every band, fallback", 1'b1, 1'b0, 1'b0, 1'b0);
    check("above every band, fallback", !lock_seen, "lock seen");

    settings(1.6, 1.0, 0.0, 1'b0);
    start_case(2'd0, 1'b1);
    lock_seen = 1'b0;
    run_to(CYCLE_LIMIT);
    expect_failure("below every band, N=10", 1'b1, 1'b0, 1'b0, 1'b0);
    check("below every band, N=10", !lock_seen, "lock seen");

    // band 7 reaches 1% under 4.0 GHz at the window top
    settings(0.99 * 4.0e9 / band_hz(7, WINDOW_TOP), 1.0, 0.0, 1'b0);
    start_case(2'd3, 1'b1);
    lock_seen = 1'b0;
    run_to(CYCLE_LIMIT);
    expect_failure("1% above the window", 1'b1, 1'b0, 1'b0, 1'b0);
    check("1% above the window", !lock_seen, "lock seen");

    settings(1.0, 1.0, 0.0, 1'b1);
    start_case(2'd3, 1'b1);
    run_to(CYCLE_LIMIT);
    expect_failure("no div2 edges", 1'b0, 1'b0, 1'b0, 1'b1);

    settings(1.0, 0.0, 0.0, 1'b0);
    start_case(2'd3, 1'b1);
    run_to(CYCLE_LIMIT);
    expect_failure("no gain", 1'b0, 1'b1, 1'b0, 1'b0);

    settings(1.0, 1.0, 0.01, 1'b0);
    start_case(2'd3, 1'b1);
    lock_seen = 1'b0;
    run_to(CYCLE_LIMIT);
    expect_failure("loop 1% off", 1'b0, 1'b0, 1'b1, 1'b0);
    check("loop 1% off", !lock_seen, "lock seen");

    settings(1.0, 1.0, 0.01, 1'b0);
    start_case(2'd3, 1'b0);
    lock_seen = 1'b0;
    run_to(CYCLE_LIMIT);
    expect_failure("loop 1% off, fallback", 1'b0, 1'b0, 1'b1, 1'b0);
    check("loop 1% off, fallback", !lock_seen, "lock seen");

    for (int s = 0; s < 4; s += 3) begin
      string name;
      name = $sformatf("loop 0.3%% off, N=%0d", 10 + 2 * s);
      settings(1.0, 1.0, 0.003, 1'b0);
      start_case(2'(s), 1'b1);
      lock_seen = 1'b0;
      run_to(CYCLE_LIMIT);
      expect_failure(name, 1'b0, 1'b0, 1'b1, 1'b0);
      check(name, !lock_seen, "lock seen");
    end

    settings(1.0, 1.0, 0.0, 1'b0);
    start_case(2'd3, 1'b1);
    run_to(700);
    check("slip after lock", lock, "no lock before the slip");
    loop_offset = 0.01;
    run_to(100);
    loop_offset = 0.0;
    run_to(100);
    expect_failure("slip after lock", 1'b0, 1'b0, 1'b1, 1'b0);

    $display("sequence_cases = %0d", cases);
    $display("sequence_failures = %0d", failures);
    if (failures != 0) $fatal(1, "sequence check failed");
    $finish;
  end

endmodule
