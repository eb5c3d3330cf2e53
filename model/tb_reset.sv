// MIYO wake sequencer reset test

`timescale 1ps / 1fs

module tb_reset;

  localparam real PERIOD_PS  = 10000.0;
  localparam real HALF_PS    = PERIOD_PS / 2.0;
  localparam real SAMPLE_PS  = 1000.0;
  localparam real SETUP_PS   = 4000.0;
  localparam real TOGGLE_PS  = 3700.0;
  localparam int  MIN_SAMPLES = 60;

  logic       clk, ce, we, fast, sleep, rst_n;
  logic [5:0] a;
  logic [3:0] d, q;
  logic       ready;

  miyo_model dut (
    .CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .Q(q),
    .FAST(fast), .SLEEP(sleep), .RST_N(rst_n), .READY(ready)
  );

  int seed = 20240601;

  function automatic logic level();
    int r;
    r = $random(seed);
    case (r[1:0])
      2'd0:    return 1'b0;
      2'd1:    return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  // count every output bit that is not 0 or 1
  int samples = 0, unknown = 0, missed = 0;

  task automatic sample(input string where);
    logic [9:0] bits;
    int n = 0;
    bits = {dut.sequencer.HW_N, dut.sequencer.HM_N, dut.sequencer.CLAMP, dut.sequencer.EN,
            dut.sequencer.READY, ready, q};
    for (int i = 0; i < 10; i++)
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1) n++;
    samples++;
    unknown += n;
    if (n > 0)
      $display("seq_reset: %.0f ps, %s: %0d unknown bits in HW_N HM_N CLAMP EN READY, READY, Q: %b",
               $realtime, where, n, bits);
  endtask

  // sample 1 ns after every clock edge once RST_N has fallen
  bit    sampling = 1'b0;
  string phase = "reset";

  always @(clk)
    if (sampling && (clk === 1'b0 || clk === 1'b1)) begin
      #(SAMPLE_PS);
      sample(phase);
    end

  // Toggle the data-side inputs off the clock grid, through 0, 1 and X.
  bit scramble_access = 1'b1, scramble_sleep = 1'b1;

  initial begin
    #(TOGGLE_PS);
    forever begin
      we = level();
      fast = level();
      for (int i = 0; i < 6; i++) a[i] = level();
      for (int i = 0; i < 4; i++) d[i] = level();
      if (scramble_access) ce = level();
      if (scramble_sleep) sleep = level();
      #(TOGGLE_PS);
    end
  end

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  // Drive an input SETUP before the next rising edge.
  task automatic before_edge();
    @(posedge clk);
    #(PERIOD_PS - SETUP_PS);
  endtask

  // Change RST_N SETUP before an edge, then run n edges. Released, the inputs
  // stop moving and SLEEP takes sleep_level; in reset they all move.
  task automatic phase_step(input string name, input logic rst_level, input logic sleep_level, input int n);
    before_edge();
    phase = name;
    scramble_sleep = !rst_level;
    scramble_access = !rst_level;
    if (rst_level) begin
      sleep = sleep_level;
      ce = 1'b0;
    end
    rst_n = rst_level;
    $display("seq_reset: %s", phase);
    cycles(n);
  endtask

  // leave the clock at X, then run it from 5 ns
  initial begin
    #(5000);
    clk = 1'b0;
    forever #(HALF_PS) clk = ~clk;
  end

  initial begin
    // assert RST_N before the clock runs
    #(2000);
    rst_n = 1'b0;
    #(SAMPLE_PS);
    sample("RST_N low, clock unknown");
    sampling = 1'b1;

    // hold reset, every input moving
    $display("seq_reset: reset with the inputs at X and toggling");
    cycles(6);

    // release with SLEEP high, reset again, release with SLEEP low
    phase_step("released, SLEEP high", 1'b1, 1'b1, 8);
    phase_step("reset again", 1'b0, 1'bx, 4);
    phase_step("released, SLEEP low", 1'b1, 1'b0, 6);
    if (ready !== 1'b1) begin
      missed++;
      $display("seq_reset: READY is %b six edges after the release with SLEEP low", ready);
    end

    // write and read one word, so that Q comes from the array
    scramble_access = 1'b0;
    before_edge();
    force we = 1'b1;
    force a = 6'd5;
    force d = 4'b0110;
    force fast = 1'b1;
    ce = 1'b1;
    before_edge();
    force we = 1'b0;
    before_edge();
    ce = 1'b0;
    release we;
    release a;
    release d;
    release fast;
    cycles(2);
    if (q !== 4'b0110) begin
      missed++;
      $display("seq_reset: Q is %b after the read of word 5, expected 0110", q);
    end

    // go back to sleep
    before_edge();
    phase = "asleep";
    sleep = 1'b1;
    $display("seq_reset: %s", phase);
    cycles(6);
    #(SAMPLE_PS * 2);
    sampling = 1'b0;

    // A sequence that went astray with every output known means the test did not run as meant.
    if (missed > 0 && unknown == 0) $fatal(1, "tb_reset: the wake or the read did not happen");
    if (samples < MIN_SAMPLES) $fatal(1, "tb_reset: %0d samples, expected at least %0d", samples, MIN_SAMPLES);
    $display("seq_reset: %0d samples", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

  // stop a hung run
  initial begin
    #(10.0e6);
    $fatal(1, "tb_reset: time limit reached in %s", phase);
  end

endmodule
