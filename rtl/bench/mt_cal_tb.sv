`timescale 1ns / 1ps

module mt_cal_tb;

  parameter int TARGET = 131;

  localparam real CLOCK_PERIOD = 16.026;
  localparam int  WINDOW = 32;
  localparam int  STEP_CYCLES = WINDOW + 4;
  localparam int  BUDGET = 147;
  localparam int  CYCLE_LIMIT = 200;
  localparam int  HOLD_CYCLES = 20;
  localparam int  REPEATS = 3;

  // The count must stand still for this long before each compare. It is the
  // sum of the flow's bounds on the window crossing (3.7 ns) and on the count
  // bus (10 ns), which the zero-delay simulation does not see.
  localparam real COUNT_MARGIN = 13.7;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       ring_div = 1'b0;
  logic [3:0] code;
  logic       cal;
  logic       mute;
  logic       done;

  int  seed = 1234;
  int  failures = 0;
  bit  verbose = 0;
  real period_zero = 10.0;
  real period_step = 0.3;
  real start_phase = 0.0;
  real shortest_period = 1.0e6;
  real longest_period = 0.0;
  bit  [15:0] answers = '0;

  mt_cal #(.TARGET(TARGET)) dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .ring_div (ring_div),
    .code     (code),
    .cal      (cal),
    .mute     (mute),
    .done     (done)
  );

  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  function automatic real ring_period(input logic [3:0] value);
    return period_zero - value * period_step;
  endfunction

  // both edges of ring_div are counted
  function automatic real ideal_count(input logic [3:0] value);
    return 2.0 * WINDOW * CLOCK_PERIOD / ring_period(value);
  endfunction

  // the rtl count is the floor or the ceiling of the ideal count, so a trial
  // within 1 of TARGET can go either way and is not judged
  function automatic bit judged(input logic [3:0] value);
    real distance;
    distance = ideal_count(value) - TARGET;
    return distance > 1.0 || distance < -1.0;
  endfunction

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) % 10000) / 10000.0;
  endfunction

  function automatic int lowest_set(input logic [3:0] value);
    for (int i = 0; i < 4; i++)
      if (value[i])
        return i;
    return -1;
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0.3f ns: %s (P0 %0.3f ns, step %0.4f ns)", $realtime, message,
             period_zero, period_step);
  endtask

  // ring model, running only while cal closes the ring
  initial begin : ring
    forever begin
      wait (cal === 1'b1);
      #(start_phase);
      while (cal === 1'b1) begin
        #(ring_period(code) / 2.0);
        ring_div = ~ring_div;
      end
    end
  end

  // output edges are timed where they happen, not at the sampling edge
  real change_time;
  real done_time;

  // counter stopped before each compare and until the next window
  real  last_increment = -1.0;
  bit   compared = 0;
  logic previous_calibrating = 1'b0;

  always @(code, cal) begin
    change_time = $realtime;
    if (previous_calibrating === 1'b1) begin
      if (change_time - last_increment < COUNT_MARGIN)
        fail($sformatf("ring count moved %0.3f ns before the compare",
                       change_time - last_increment));
      compared = 1;
    end
    previous_calibrating = cal;
  end

  // each counter restarts at 1 when its window opens
  task automatic count_moved(input logic [7:0] value, input string counter);
    if (value === 8'd1)
      compared = 0;
    else if (value !== 8'd0) begin
      last_increment = $realtime;
      if (compared)
        fail($sformatf("%s count moved after the compare", counter));
    end
  endtask

  always @(dut.rise_count)
    count_moved(dut.rise_count, "rising-edge");

  always @(dut.fall_count)
    count_moved(dut.fall_count, "falling-edge");

  always @(posedge done)
    done_time = $realtime;

  // window length
  real window_rise = -1.0;

  // each window opens one cycle after the code change or cal
  always @(posedge dut.window) begin
    window_rise = $realtime;
    if (window_rise - change_time > CLOCK_PERIOD + 0.01 ||
        window_rise - change_time < CLOCK_PERIOD - 0.01)
      fail($sformatf("window opened %0.3f ns after the change", window_rise - change_time));
  end

  always @(negedge dut.window)
    if (window_rise >= 0.0) begin
      if ($realtime - window_rise > WINDOW * CLOCK_PERIOD + 0.01 ||
          $realtime - window_rise < WINDOW * CLOCK_PERIOD - 0.01)
        fail($sformatf("window lasted %0.3f ns", $realtime - window_rise));
      window_rise = -1.0;
    end

  // ideal search
  task automatic ideal_search(output logic [3:0] trial, output bit ambiguous);
    trial = 4'b1000;
    ambiguous = 0;
    for (int i = 3; i >= 0; i--) begin
      trial[i] = 1'b1;
      if (!judged(trial))
        ambiguous = 1;
      if (ideal_count(trial) > TARGET)
        trial[i] = 1'b0;
    end
  endtask

  // with an unjudged trial on the way, the final code only has to bracket
  // TARGET within the same tolerance
  function automatic bit brackets(input logic [3:0] value);
    bit low_side;
    bit high_side;
    low_side  = value == 4'd0 || ideal_count(value) <= TARGET + 1.0;
    high_side = value == 4'd15 || ideal_count(value + 4'd1) >= TARGET - 1.0;
    return low_side && high_side;
  endfunction

  task automatic run_case(input real zero, input real step_size);
    real        release_time;
    real        cal_rise;
    real        last_decision;
    real        done_rise;
    logic [3:0] trial;
    logic [3:0] expected;
    logic [3:0] final_code;
    logic       previous_cal;
    logic       previous_done;
    bit         ambiguous;
    bit         kept;
    int         bit_index;
    int         decisions;
    int         gated_edges;

    period_zero = zero;
    period_step = step_size;
    start_phase = uniform(0.0, ring_period(4'b1000));

    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #(uniform(0.05, 0.95) * CLOCK_PERIOD);
    rst_n = 1'b1;
    release_time = $realtime;

    cal_rise = -1.0;
    last_decision = -1.0;
    done_rise = -1.0;
    decisions = 0;
    previous_cal = cal;
    previous_done = done;
    trial = code;

    for (int cycle = 0; cycle < CYCLE_LIMIT && done_rise < 0.0; cycle++) begin
      @(negedge clk);

      if (cal === 1'b1 && mute !== 1'b1)
        fail("mute low while cal is high");

      if (cal === 1'b1 && previous_cal !== 1'b1) begin
        cal_rise = change_time;
        if (cal_rise - release_time < 2.0 * CLOCK_PERIOD ||
            cal_rise - release_time > 3.0 * CLOCK_PERIOD)
          fail($sformatf("cal set %0.3f ns after release", cal_rise - release_time));
      end

      // a decision changes code, or drops cal after the last bit
      if (previous_cal === 1'b1 && (code !== trial || cal !== 1'b1)) begin
        decisions++;
        last_decision = change_time;
        bit_index = lowest_set(trial);
        kept = code[bit_index];

        if (ring_period(trial) < shortest_period)
          shortest_period = ring_period(trial);
        if (ring_period(trial) > longest_period)
          longest_period = ring_period(trial);

        if ($isunknown(dut.ring_count))
          fail("ring count unknown at the decision");
        if (bit_index < 0)
          fail($sformatf("trial code %b has no bit under test", trial));
        else begin
          expected = trial;
          expected[bit_index] = kept;
          if (bit_index > 0)
            expected[bit_index - 1] = 1'b1;
          if (code !== expected)
            fail($sformatf("code went from %b to %b", trial, code));
          if ((bit_index == 0) != (cal !== 1'b1))
            fail($sformatf("cal is %b after deciding bit %0d", cal, bit_index));
          if (judged(trial) && kept != (ideal_count(trial) <= TARGET))
            fail($sformatf("code %0d: ideal count %0.2f, bit %0d %s", trial,
                           ideal_count(trial), bit_index, kept ? "kept" : "cleared"));
          if (verbose)
            $display("  trial %2d  P %6.3f ns  ideal %6.2f  count %3d  %s%s", trial,
                     ring_period(trial), ideal_count(trial), dut.ring_count,
                     kept ? "kept" : "cleared", judged(trial) ? "" : "  (not judged)");
        end
        if (cal_rise >= 0.0 &&
            (last_decision - cal_rise - decisions * STEP_CYCLES * CLOCK_PERIOD > 0.01 ||
             last_decision - cal_rise - decisions * STEP_CYCLES * CLOCK_PERIOD < -0.01))
          fail($sformatf("decision %0d came %0.3f ns after cal", decisions,
                         last_decision - cal_rise));
      end

      if (done === 1'b1 && previous_done !== 1'b1)
        done_rise = done_time;

      previous_cal = cal;
      previous_done = done;
      trial = code;
    end

    final_code = code;
    if (!$isunknown(final_code))
      answers[final_code] = 1'b1;
    ideal_search(expected, ambiguous);

    if (done_rise < 0.0)
      fail("done never set");
    if (decisions != 4)
      fail($sformatf("%0d decisions instead of 4", decisions));
    if (last_decision < 0.0 ||
        last_decision - release_time > BUDGET * CLOCK_PERIOD)
      fail($sformatf("final code held %0.3f ns after release",
                     last_decision - release_time));
    if (done_rise >= 0.0 && done_rise <= last_decision)
      fail("done set before the final code");
    if (done_rise >= 0.0 && done_rise - last_decision > 3.0 * CLOCK_PERIOD)
      fail($sformatf("done set %0.3f ns after the final code", done_rise - last_decision));
    if (done === 1'b1 && (cal !== 1'b0 || mute !== 1'b0))
      fail("cal or mute still set with done");
    if (!ambiguous && final_code !== expected)
      fail($sformatf("final code %0d, ideal search gives %0d", final_code, expected));
    if (ambiguous && !brackets(final_code))
      fail($sformatf("final code %0d does not bracket TARGET", final_code));

    // outputs hold and the gated clock stays off
    gated_edges = 0;
    fork
      begin : watch
        forever begin
          @(posedge dut.gated_clk);
          gated_edges++;
        end
      end
    join_none
    for (int cycle = 0; cycle < HOLD_CYCLES; cycle++) begin
      @(negedge clk);
      if (code !== final_code || done !== 1'b1 || cal !== 1'b0 || mute !== 1'b0)
        fail("outputs moved after done");
    end
    disable watch;
    if (gated_edges != 0)
      fail($sformatf("%0d gated clock edges after done", gated_edges));

    if (verbose)
      $display("P0 %6.3f step %6.4f: code %2d (ideal %2d%s), held %5.1f cycles, done +%0.1f",
               zero, step_size, final_code, expected, ambiguous ? ", not judged" : "",
               (last_decision - release_time) / CLOCK_PERIOD,
               (done_rise - last_decision) / CLOCK_PERIOD);
  endtask

  // cases as (P0, step) in ns, every visited period between 3.7 and 16 ns
  real zeros[$] = '{6.7, 14.0, 6.9, 14.0, 16.3, 7.7012, 8.3762, 8.9762,
                    9.5762, 9.8762, 11.0762, 11.6762, 9.7262, 10.0, 18.4, 16.4};
  real steps[$] = '{0.2, 0.4, 0.4, 0.686667, 0.3, 0.25, 0.3, 0.3,
                    0.3, 0.3, 0.3, 0.3, 0.3, 0.45, 0.3, 0.05};

  initial begin
    if ($test$plusargs("verbose"))
      verbose = 1;

    for (int i = 0; i < zeros.size(); i++)
      for (int repeat_index = 0; repeat_index < REPEATS; repeat_index++)
        run_case(zeros[i], steps[i]);

    // coverage of the cases themselves
    if (!answers[0] || !answers[15] || $countones(answers) < 6)
      fail($sformatf("cases reached codes %b only", answers));
    if (shortest_period < 3.7 - 1.0e-6 || shortest_period > 3.75 ||
        longest_period > 16.0 + 1.0e-6 || longest_period < 15.9)
      fail($sformatf("visited ring_div periods %0.3f to %0.3f ns", shortest_period,
                     longest_period));

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
