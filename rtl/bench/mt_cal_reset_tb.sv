`timescale 1ns / 1ps

module mt_cal_reset_tb;

  localparam real CLOCK_PERIOD = 16.026;
  localparam real RING_PERIOD = 5.3;
  localparam int  CYCLE_LIMIT = 200;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       ring_div;
  logic [3:0] code;
  logic       cal;
  logic       mute;
  logic       done;

  int unknowns = 0;

  mt_cal dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .ring_div (ring_div),
    .code     (code),
    .cal      (cal),
    .mute     (mute),
    .done     (done)
  );

  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  // ring_div starts unknown and toggles from then on
  initial begin
    #(3.1);
    ring_div = 1'b0;
    forever #(RING_PERIOD / 2.0) ring_div = ~ring_div;
  end

  // a bit at the wrong level is counted as well as an x or z
  task automatic check_outputs(input string instant);
    logic [6:0] outputs;
    logic [6:0] expected;
    outputs  = {code, cal, mute, done};
    expected = {4'b1000, 1'b0, 1'b1, 1'b0};
    for (int i = 0; i < 7; i++)
      if (outputs[i] !== expected[i]) begin
        unknowns++;
        $display("BAD %0.3f ns, %s: outputs %b, expected %b", $realtime, instant,
                 outputs, expected);
      end
  endtask

  // checks while held in reset and in the two synchroniser cycles after release
  task automatic reset_pulse(input real low_time, input string name);
    rst_n = 1'b0;
    #(1.0);
    check_outputs({name, ", asserted"});
    #(low_time - 1.0);
    check_outputs({name, ", before release"});
    rst_n = 1'b1;
    #(0.5);
    check_outputs({name, ", released"});
    @(negedge clk);
    check_outputs({name, ", first cycle"});
    @(negedge clk);
    check_outputs({name, ", second cycle"});
  endtask

  task automatic wait_cycles(input int cycles);
    for (int cycle = 0; cycle < cycles; cycle++)
      @(negedge clk);
  endtask

  task automatic wait_done();
    for (int cycle = 0; cycle < CYCLE_LIMIT && done !== 1'b1; cycle++)
      @(negedge clk);
  endtask

  initial begin
    // power-up with every flop unknown
    #(40.0);
    reset_pulse(3.0 * CLOCK_PERIOD + 2.3, "power-up");

    // in the middle of the search
    wait_cycles(60);
    #(5.7);
    reset_pulse(2.0 * CLOCK_PERIOD, "mid-search");

    // after done, with the clock gated off
    wait_done();
    if (done !== 1'b1) begin
      unknowns++;
      $display("BAD %0.3f ns: done not set before the after-done case", $realtime);
    end
    wait_cycles(5);
    #(11.2);
    reset_pulse(4.0 * CLOCK_PERIOD + 3.9, "after done");

    // short pulse between clock edges
    wait_cycles(90);
    @(posedge clk);
    #(2.0);
    reset_pulse(4.0, "short pulse");

    wait_done();
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
