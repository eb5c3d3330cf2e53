// MIYO model, access testbench

`timescale 1ps / 1fs
`include "miyo_params.svh"

module tb_access;

  localparam real PERIOD_PS     = 10000.0;
  localparam real FIRST_EDGE_PS = 5000.0;
  localparam real SETUP_PS      = 4000.0;
  localparam real RESET_PS      = 12000.0;

  logic       clk = 1'b0, ce = 1'b0, we = 1'b0, fast, sleep = 1'b0, rst_n = 1'b0;
  logic [5:0] a = '0;
  logic [3:0] d = '0, q;
  logic       ready;

  miyo_model #(`MIYO_PARAMS) dut (
    .CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .Q(q),
    .FAST(fast), .SLEEP(sleep), .RST_N(rst_n), .READY(ready)
  );

  // schedule: one access a line, "edge op addr data fast tag"; op "p" puts
  // the word into the model's array before the run, as a deck's .ic does
  int    edges[$], addrs[$], datas[$], fasts[$];
  string ops[$], tags[$];
  int    mode;

  initial begin
    int    fd, n, edge_number, addr, data, fast_level;
    string path, op, tag;
    if (!$value$plusargs("pattern=%s", path)) $fatal(1, "tb_access: no +pattern");
    if (!$value$plusargs("fast=%d", mode)) $fatal(1, "tb_access: no +fast");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb_access: cannot open %s", path);
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%d %s %d %d %d %s\n", edge_number, op, addr, data, fast_level, tag);
      if (n == 6 && op == "p") begin
        if (addr < 0 || addr > 63) $fatal(1, "tb_access: no word %0d", addr);
        dut.memory[addr] = data;
      end else if (n == 6) begin
        edges.push_back(edge_number); ops.push_back(op); addrs.push_back(addr);
        datas.push_back(data); fasts.push_back(fast_level); tags.push_back(tag);
      end else if (n > 0) $fatal(1, "tb_access: unreadable line in %s", path);
    end
    $fclose(fd);
    if (edges.size() == 0) $fatal(1, "tb_access: empty schedule");
  end

  // clock: rising edge k at FIRST_EDGE + k * PERIOD
  initial begin
    #(FIRST_EDGE_PS - PERIOD_PS / 2.0);
    forever #(PERIOD_PS / 2.0) clk = ~clk;
  end

  initial #(RESET_PS) rst_n = 1'b1;

  // drive each access SETUP before its edge
  initial begin
    #1;
    fast = mode[0];
    for (int i = 0; i < edges.size(); i++) begin
      #(FIRST_EDGE_PS + edges[i] * PERIOD_PS - SETUP_PS - $realtime);
      ce   = ops[i] != "n";
      we   = ops[i] == "w";
      a    = addrs[i];
      if (ops[i] == "w") d = datas[i];
      fast = fasts[i];
    end
    #(PERIOD_PS) ce = 1'b0;
  end

  // time each read from its edge to the last change of Q
  real energy_start_pj, start_ps, t_edge, t_last;
  int  wrong = 0;
  logic [3:0] expected;
  initial begin
    #1;
    for (int i = 0; i < edges.size(); i++) begin
      t_edge = FIRST_EDGE_PS + edges[i] * PERIOD_PS;
      #(t_edge - 1.0 - $realtime);
      if (i == 0) begin
        energy_start_pj = dut.energy_now_pj();
        start_ps = $realtime;
      end
      #1.0;
      t_last = t_edge;
      fork
        begin
          forever begin
            @(q);
            t_last = $realtime;
          end
        end
        #(PERIOD_PS - 300.0);
      join_any
      disable fork;
      if (ops[i] == "r") begin
        expected = datas[i];
        if (q !== expected) begin
          wrong++;
          $display("tb_access: read at edge %0d gave %b, expected %b", edges[i], q, expected);
        end
        if (tags[i] == "measure")
          $display("read %0d %0d %.4f", edges[i], mode, (t_last - t_edge) / 1000.0);
      end
    end
    #299.0;
    $display("wrong %0d", wrong);
    $display("power_uw %.6f", (dut.energy_now_pj() - energy_start_pj) / ($realtime - start_ps) * 1.0e6);
    $finish;
  end

endmodule
