// MIYO wake sequencer testbench

`timescale 1ps / 1fs

module tb_seq;

  localparam real PERIOD_PS     = 10000.0;
  localparam real HALF_PS       = PERIOD_PS / 2.0;
  localparam real FIRST_EDGE_PS = 20000.0;
  localparam real EARLY_PS      = 1000.0;
  localparam real LATE_PS       = 6000.0;
  localparam real LIMIT_PS      = 200.0e6;
  localparam int  STOPPED       = 100;

  // state codes {HW_N, HM_N, CLAMP, READY}
  localparam logic [3:0] OFF = 4'b1110, WEAK = 4'b0110, ON = 4'b0001, DRAIN = 4'b0000;

  logic       clk = 1'b0, ce = 1'b0, we = 1'b0, fast = 1'b1, sleep = 1'b1, rst_n;
  logic [5:0] a = '0;
  logic [3:0] d = '0, q;
  logic       ready;
  bit         running = 1'b0;

  miyo_model dut (
    .CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .Q(q),
    .FAST(fast), .SLEEP(sleep), .RST_N(rst_n), .READY(ready)
  );

  // clock on a fixed grid, rising edge k at FIRST_EDGE + k * PERIOD
  // It stops only while low, so a restart begins with a full high phase.
  initial begin
    #(FIRST_EDGE_PS - HALF_PS);
    forever begin
      #(HALF_PS);
      if (running || clk) clk = ~clk;
    end
  end

  function automatic logic [3:0] outputs();
    return {dut.hw_n, dut.hm_n, dut.clamp, ready};
  endfunction

  // sample 1 ns after each rising edge
  int         edge_count = 0;
  logic [3:0] code_early;
  logic       en_early;
  realtime    last_rise = -1.0, last_fall = -1.0, last_reset = -1.0;

  always @(posedge clk) begin
    edge_count++;
    last_rise = $realtime;
    #(EARLY_PS);
    code_early = outputs();
    en_early = dut.en;
  end

  always @(negedge clk) last_fall = $realtime;
  always @(negedge rst_n) last_reset = $realtime;

  // count failed checks
  int    scenarios = 0, failures = 0, errors = 0;
  string scenario = "start", reason = "";

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      errors++;
      if (errors == 1) reason = what;
      $display("seq_bench: %s: %.0f ps, edge %0d: %s", scenario, $realtime, edge_count, what);
    end
  endtask

  task automatic start(input string name);
    scenario = name;
    errors = 0;
    reason = "";
  endtask

  task automatic finish();
    scenarios++;
    if (errors == 0) $display("seq_bench: PASS %s", scenario);
    else $display("seq_bench: FAIL %s: %0d checks failed, first: %s", scenario, errors, reason);
    scenario = "between scenarios";
  endtask

  // The state outputs change only at a rising edge or at reset, EN only at a falling edge or at reset.
  bit armed = 1'b0;
  always @(dut.hw_n or dut.hm_n or dut.clamp or ready)
    if (armed) check($realtime == last_rise || $realtime == last_reset,
                     "HW_N, HM_N, CLAMP or READY changed away from a rising edge and reset");
  always @(dut.en)
    if (armed) check($realtime == last_fall || $realtime == last_reset,
                     "EN changed away from a falling edge and reset");

  // Check the invariants 1 ps after any change, once every assign has settled.
  always @(dut.hw_n or dut.hm_n or dut.clamp or ready or dut.en or q) begin
    #1;
    if (armed) begin
      check((^{outputs(), dut.en, q}) !== 1'bx, $sformatf("unknown output: code %b EN %b Q %b", outputs(), dut.en, q));
      check(!(dut.clamp === 1'b1 && q !== 4'b0000), $sformatf("Q is %b while CLAMP is high", q));
      check(!(dut.clamp === 1'b0 && dut.hm_n !== 1'b0), "CLAMP released with the main header off");
      check(!(dut.hm_n === 1'b0 && dut.hw_n !== 1'b0), "main header on with the weak leg off");
      check(!(ready === 1'b1 && outputs() !== ON), $sformatf("READY high with code %b", outputs()));
    end
  end

  // step through the edges
  logic [3:0] expected = OFF;

  task automatic tick();
    @(posedge clk);
    #(LATE_PS);
  endtask

  // Check one edge: EN at the edge is still the previous state's READY.
  task automatic step(input string where, input logic [3:0] code);
    tick();
    check(code_early === code, $sformatf("%s: {HW_N,HM_N,CLAMP,READY} %b after the edge, expected %b",
                                         where, code_early, code));
    check(outputs() === code, $sformatf("%s: {HW_N,HM_N,CLAMP,READY} %b late in the cycle, expected %b",
                                        where, outputs(), code));
    check(en_early === expected[0], $sformatf("%s: EN %b at the edge, expected %b", where, en_early, expected[0]));
    check(dut.en === code[0], $sformatf("%s: EN %b after the falling edge, expected %b", where, dut.en, code[0]));
    if (code[1]) check(q === 4'b0000, $sformatf("%s: Q %b while CLAMP is high", where, q));
    expected = code;
  endtask

  task automatic steps(input string where, input logic [3:0] code, input int n);
    for (int i = 0; i < n; i++) step(where, code);
  endtask

  // Assert RST_N between edges: every output must be at its reset value at once.
  task automatic reset_now(input string where);
    rst_n = 1'b0;
    #(1000);
    check(outputs() === OFF, $sformatf("%s: code %b 1 ns after RST_N fell, expected %b", where, outputs(), OFF));
    check(dut.en === 1'b0, $sformatf("%s: EN %b 1 ns after RST_N fell", where, dut.en));
    check(q === 4'b0000, $sformatf("%s: Q %b 1 ns after RST_N fell", where, q));
    expected = OFF;
  endtask

  // Release RST_N with SLEEP low: the state flops leave OFF at the third edge.
  task automatic release_and_wake(input string where);
    sleep = 1'b0;
    rst_n = 1'b1;
    steps({where, ", synchroniser"}, OFF, 2);
    step({where, ", third edge after release"}, WEAK);
    step({where, ", READY"}, ON);
  endtask

  // track the array, check accesses
  logic [3:0] image [64];

  function automatic logic [3:0] pattern(input int addr, input int salt);
    return 4'((addr * 5 + salt) % 16);
  endfunction

  task automatic check_array(input string where);
    int wrong = 0;
    for (int i = 0; i < 64; i++)
      if (dut.memory[i] !== image[i]) wrong++;
    check(wrong == 0, $sformatf("%s: %0d words of the array differ from what was written", where, wrong));
  endtask

  // An access presented now, taken at the next edge, which must reach code.
  task automatic access(input string where, input bit write, input int addr, input logic [3:0] data,
                        input logic [3:0] code);
    int reads = dut.reads, writes = dut.writes, refusals = dut.refused;
    ce = 1'b1;
    we = write;
    a = 6'(addr);
    if (write) d = data;
    step(where, code);
    ce = 1'b0;
    check(dut.refused == refusals, $sformatf("%s: access refused", where));
    if (write) begin
      check(dut.writes == writes + 1 && dut.reads == reads, $sformatf("%s: write not counted once", where));
      image[addr] = data;
      check(dut.memory[addr] === data, $sformatf("%s: word %0d holds %b, written %b", where, addr,
                                                 dut.memory[addr], data));
    end else begin
      check(dut.reads == reads + 1 && dut.writes == writes, $sformatf("%s: read not counted once", where));
      check(q === image[addr], $sformatf("%s: read of word %0d gave %b, expected %b", where, addr, q, image[addr]));
    end
  endtask

  // An access presented now that the next edge must refuse.
  task automatic refused(input string where, input bit write, input int addr, input logic [3:0] data,
                         input logic [3:0] code);
    int reads = dut.reads, writes = dut.writes, count = dut.refused;
    logic [3:0] q_before = q;
    ce = 1'b1;
    we = write;
    a = 6'(addr);
    if (write) d = data;
    step(where, code);
    ce = 1'b0;
    check(dut.refused == count + 1, $sformatf("%s: access not refused", where));
    check(dut.reads == reads && dut.writes == writes, $sformatf("%s: refused access counted", where));
    check(dut.memory[addr] === image[addr], $sformatf("%s: refused write changed word %0d to %b",
                                                      where, addr, dut.memory[addr]));
    if (code[1]) check(q === 4'b0000, $sformatf("%s: Q %b while CLAMP is high", where, q));
    else check(q === q_before, $sformatf("%s: refused access changed Q from %b to %b", where, q_before, q));
  endtask

  task automatic read_all(input string where);
    for (int i = 0; i < 64; i++) begin
      fast = i[0];
      access($sformatf("%s, word %0d", where, i), 1'b0, i, 4'b0000, ON);
    end
    fast = 1'b1;
  endtask

  // Sleep from ON with nothing in flight.
  task automatic sleep_from_on(input string where);
    sleep = 1'b1;
    step({where, ", DRAIN"}, DRAIN);
    step({where, ", OFF"}, OFF);
  endtask

  task automatic wake_from_off(input string where);
    sleep = 1'b0;
    step({where, ", edge w"}, WEAK);
    step({where, ", edge w+1"}, ON);
  endtask

  // stop a hung run
  initial begin
    #(LIMIT_PS);
    $fatal(1, "tb_seq: time limit reached in %s", scenario);
  end

  // run the scenarios
  initial begin
    int count;

    // reset, then RST_N pulses
    start("reset");
    #(1000);
    rst_n = 1'b0;
    #(1000);
    check(outputs() === OFF, $sformatf("RST_N low, no clock: code %b, expected %b", outputs(), OFF));
    check(dut.en === 1'b0 && q === 4'b0000, $sformatf("RST_N low, no clock: EN %b Q %b", dut.en, q));
    armed = 1'b1;
    running = 1'b1;
    sleep = 1'b0;
    steps("in reset, SLEEP low", OFF, 3);
    sleep = 1'b1;
    steps("in reset, SLEEP high", OFF, 2);
    rst_n = 1'b1;
    steps("released, SLEEP high", OFF, 4);
    wake_from_off("first wake");
    reset_now("RST_N pulse in ON");
    rst_n = 1'b1;
    #(1000);
    check(outputs() === OFF && dut.en === 1'b0, "RST_N pulse in ON: outputs left OFF after the release");
    release_and_wake("after the pulse");
    reset_now("RST_N across an edge");
    steps("RST_N across an edge", OFF, 1);
    release_and_wake("after the long pulse");
    sleep_from_on("to OFF");
    finish();

    // wake twice, data kept across sleep
    start("wake");
    for (int i = 0; i < 64; i++) image[i] = 4'bxxxx;
    wake_from_off("from OFF");
    access("edge w+2, first access", 1'b1, 0, pattern(0, 3), ON);
    for (int i = 1; i < 64; i++)
      access($sformatf("write word %0d", i), 1'b1, i, pattern(i, 3), ON);
    check_array("after the writes");
    read_all("before sleep");
    sleep_from_on("sleep");
    steps("asleep", OFF, 3);
    check_array("asleep");
    wake_from_off("wake again");
    access("edge w+2, first read after sleep", 1'b0, 0, 4'b0000, ON);
    read_all("after sleep");
    finish();

    // sleep with a read at edge s
    start("sleep with a read in flight");
    access("write word 10", 1'b1, 10, 4'b0101, ON);
    access("write word 11", 1'b1, 11, 4'b1010, ON);
    access("read word 10", 1'b0, 10, 4'b0000, ON);
    sleep = 1'b1;
    access("edge s, read of word 11", 1'b0, 11, 4'b0000, DRAIN);
    refused("edge s+1", 1'b0, 11, 4'b0000, OFF);
    check(dut.hw_n === 1'b1 && dut.hm_n === 1'b1 && dut.clamp === 1'b1 && q === 4'b0000,
          "edge s+1: headers, clamps or Q not in sleep");
    steps("asleep", OFF, 2);
    check_array("asleep");
    wake_from_off("wake");
    access("edge w+2, read of word 11", 1'b0, 11, 4'b0000, ON);
    finish();

    // sleep with a write at edge s
    start("sleep with a write in flight");
    sleep = 1'b1;
    access("edge s, write of word 12", 1'b1, 12, 4'b1001, DRAIN);
    refused("edge s+1, write of word 13", 1'b1, 13, ~image[13], OFF);
    steps("asleep", OFF, 2);
    check_array("asleep");
    wake_from_off("wake");
    access("edge w+2, read of word 12", 1'b0, 12, 4'b0000, ON);
    access("read word 13", 1'b0, 13, 4'b0000, ON);
    finish();

    // abort the wake from WEAK
    start("SLEEP seen in WEAK");
    sleep_from_on("to OFF");
    sleep = 1'b0;
    step("edge w", WEAK);
    sleep = 1'b1;
    step("SLEEP high at edge w+1", OFF);
    steps("held in OFF", OFF, 3);
    for (int i = 0; i < 3; i++) begin
      sleep = 1'b0;
      step("SLEEP toggling, low", WEAK);
      sleep = 1'b1;
      step("SLEEP toggling, high", OFF);
    end
    wake_from_off("SLEEP low for good");
    access("edge w+2, read of word 12", 1'b0, 12, 4'b0000, ON);
    finish();

    // pulse SLEEP for one cycle
    start("one-cycle SLEEP pulse in ON");
    access("read word 11", 1'b0, 11, 4'b0000, ON);
    sleep = 1'b1;
    step("edge s, DRAIN", DRAIN);
    sleep = 1'b0;
    step("edge s+1, OFF though SLEEP is low", OFF);
    check(q === 4'b0000, "edge s+1: Q not isolated");
    step("edge s+2, WEAK", WEAK);
    step("edge s+3, READY", ON);
    access("edge s+4, read of word 10", 1'b0, 10, 4'b0000, ON);
    check_array("after the pulse");
    finish();

    // reset in each powered state
    start("RST_N in WEAK");
    sleep_from_on("to OFF");
    sleep = 1'b0;
    step("edge w", WEAK);
    reset_now("RST_N in WEAK");
    steps("held in reset, SLEEP low", OFF, 2);
    release_and_wake("released");
    access("first access, read of word 12", 1'b0, 12, 4'b0000, ON);
    finish();

    start("RST_N in ON");
    access("read word 11", 1'b0, 11, 4'b0000, ON);
    check(q === 4'b1010, "Q does not show word 11 before the reset");
    reset_now("RST_N in ON");
    steps("held in reset, SLEEP low", OFF, 2);
    check_array("in reset");
    release_and_wake("released");
    access("first access, read of word 11", 1'b0, 11, 4'b0000, ON);
    read_all("after the reset");
    finish();

    start("RST_N in DRAIN");
    sleep = 1'b1;
    access("edge s, read of word 10", 1'b0, 10, 4'b0000, DRAIN);
    reset_now("RST_N in DRAIN");
    steps("held in reset", OFF, 1);
    release_and_wake("released");
    access("first access, read of word 10", 1'b0, 10, 4'b0000, ON);
    finish();

    // access before READY, writes then reads
    start("accesses before READY refused");
    sleep_from_on("to OFF");
    refused("OFF, write of word 20", 1'b1, 20, ~image[20], OFF);
    refused("OFF, read of word 21", 1'b0, 21, 4'b0000, OFF);
    sleep = 1'b0;
    refused("edge w, write of word 22", 1'b1, 22, ~image[22], WEAK);
    refused("edge w+1, write of word 23", 1'b1, 23, ~image[23], ON);
    access("edge w+2, read of word 23", 1'b0, 23, 4'b0000, ON);
    sleep_from_on("to OFF");
    sleep = 1'b0;
    refused("edge w, read of word 21", 1'b0, 21, 4'b0000, WEAK);
    refused("edge w+1, read of word 21", 1'b0, 21, 4'b0000, ON);
    access("edge w+2, read of word 20", 1'b0, 20, 4'b0000, ON);
    access("read word 22", 1'b0, 22, 4'b0000, ON);
    check_array("after the refused accesses");
    finish();

    // stop the clock in OFF, inputs moving
    start("clock stopped in OFF");
    sleep_from_on("to OFF");
    running = 1'b0;
    count = edge_count;
    for (int i = 0; i < STOPPED; i++) begin
      #(PERIOD_PS / 2.0);
      sleep = i[0];
      ce = i[1];
      we = 1'b1;
      d = 4'(i);
      #(PERIOD_PS / 2.0);
      check(outputs() === OFF && dut.en === 1'b0 && q === 4'b0000,
            $sformatf("clock stopped: code %b EN %b Q %b", outputs(), dut.en, q));
    end
    check(edge_count == count, "clock stopped: rising edges counted");
    check_array("clock stopped");
    ce = 1'b0;
    sleep = 1'b0;
    running = 1'b1;
    step("first edge after the restart", WEAK);
    step("edge w+1", ON);
    access("edge w+2, read of word 22", 1'b0, 22, 4'b0000, ON);
    read_all("after the restart");
    finish();

    // print the figures
    $display("scenarios = %0d", scenarios);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
