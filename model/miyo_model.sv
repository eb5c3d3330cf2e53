// MIYO timed model

`timescale 1ps / 1fs

// Defaults: tt, 1.20 V, 25 C, from the model bench (signoff sim, commit 6fb9541).
module miyo_model #(
  // clock path and sense-enable chain
  parameter real T_CLOCK_NS        = 0.194,  // CLK pin to CKW
  parameter real T_SHORT_TAP_NS    = 0.330,  // CKW to the chain's short tap, one stage
  parameter real T_LONG_TAP_NS     = 0.927,  // CKW to its long tap, three stages
  parameter real T_TAP_SAE_NS      = 0.334,  // chosen tap to SAE
  // wordline
  parameter real T_WLEN_NS         = 0.146,  // CKW to WLEN
  parameter real T_DRIVER_NS       = 0.145,  // WLEN to the wordline, less its RC part
  parameter real TAU_WORDLINE_NS   = 0.100,  // one driver leg into the wordline
  // bitline
  parameter real I_CELL_UA         = 41.3,   // cell read current
  parameter real C_BITLINE_FF      = 48.5,   // bitline and data line, the sense input's node
  parameter real T_ONSET_NS        = 0.069,  // wordline to the start of the bitline's fall
  // sense latch and output, for a Q bit that rises and one that falls
  parameter real TAU_LATCH_RISE_NS = 0.057,
  parameter real SWING_RISE_MV     = 3577.1,
  parameter real T_OUT_RISE_NS     = 0.315,  // SO to Q within 10% of VDD
  parameter real FLIP_RISE_MV      = 592.2,  // split that flips SO before SAE
  parameter real T_DIRECT_RISE_NS  = 0.339,  // SAE to Q once SO has flipped
  parameter real TAU_LATCH_FALL_NS = 0.054,
  parameter real SWING_FALL_MV     = 3934.4,
  parameter real T_OUT_FALL_NS     = 0.251,
  parameter real FLIP_FALL_MV      = 592.2,
  parameter real T_DIRECT_FALL_NS  = 0.276,
  // energy per cycle and sleep current
  parameter real E_READ_FAST_PJ    = 1.980,
  parameter real E_READ_LOW_PJ     = 2.035,
  parameter real E_WRITE_FAST_PJ   = 2.087,
  parameter real E_WRITE_LOW_PJ    = 1.983,
  parameter real E_IDLE_PJ         = 0.657,    // clocked, no access
  parameter real I_SLEEP_UA        = 0.0113,
  parameter real VDD_V             = 1.20
) (
  input  logic       CLK,
  input  logic       CE,
  input  logic       WE,
  input  logic [5:0] A,
  input  logic [3:0] D,
  output logic [3:0] Q,
  input  logic       FAST,
  input  logic       SLEEP,
  input  logic       RST_N,
  output logic       READY
);

  localparam real LN2       = 0.693147180559945;

  // wake-up sequencer, the product RTL
  logic hw_n, hm_n, clamp, en;
  miyo_wake sequencer (
    .CLK(CLK), .RST_N(RST_N), .SLEEP(SLEEP),
    .HW_N(hw_n), .HM_N(hm_n), .CLAMP(clamp), .EN(en), .READY(READY)
  );

  // array: 64 words of 4 bits on the always-on supply
  logic [3:0] memory [64];

  // read path, each block's delay
  function automatic real sense_enable_ns(input bit fast);
    return T_CLOCK_NS + (fast ? T_SHORT_TAP_NS : T_LONG_TAP_NS) + T_TAP_SAE_NS;
  endfunction

  function automatic real wordline_ns(input bit fast);
    return T_CLOCK_NS + T_WLEN_NS + T_DRIVER_NS
           + LN2 * TAU_WORDLINE_NS / (fast ? 2.0 : 1.0);
  endfunction

  // bitline slope: I / C in uA / fF is V / ns
  function automatic real split_mv(input bit fast);
    real discharge_ns;
    discharge_ns = sense_enable_ns(fast) - wordline_ns(fast) - T_ONSET_NS;
    return discharge_ns > 0.0 ? 1000.0 * I_CELL_UA / C_BITLINE_FF * discharge_ns : 0.0;
  endfunction

  function automatic real latch_ns(input real tau_ns, input real swing_mv, input real split);
    return tau_ns * $ln(swing_mv / split);
  endfunction

  // a split past the output inverter's threshold has flipped SO before SAE
  function automatic real sense_ns(input real split, input real tau_ns, input real swing_mv,
                                   input real out_ns, input real flip_mv, input real direct_ns);
    if (split >= flip_mv) return direct_ns;
    return latch_ns(tau_ns, swing_mv, split) + out_ns;
  endfunction

  function automatic real bit_access_ns(input bit fast, input bit rises);
    real split;
    split = split_mv(fast);
    if (rises)
      return sense_enable_ns(fast) + sense_ns(split, TAU_LATCH_RISE_NS, SWING_RISE_MV, T_OUT_RISE_NS,
                                              FLIP_RISE_MV, T_DIRECT_RISE_NS);
    return sense_enable_ns(fast) + sense_ns(split, TAU_LATCH_FALL_NS, SWING_FALL_MV, T_OUT_FALL_NS,
                                            FLIP_FALL_MV, T_DIRECT_FALL_NS);
  endfunction

  // output latch, isolated to 0 while CLAMP is high and reset by it.  Each
  // bit lands with the count of CLAMP rises at its read, so a read still in
  // flight when CLAMP rises is dropped, not shown after the wake.
  logic [3:0]  held;
  int unsigned landed [4];
  int unsigned generation = 0;
  logic [3:0]  latch;

  always @(posedge clamp) generation++;

  for (genvar b = 0; b < 4; b++) begin : output_bit
    assign latch[b] = landed[b] == generation ? held[b] : 1'b0;
  end

  assign Q = clamp ? 4'b0000 : latch;

  task automatic settle(input int b, input logic value, input real delay_ns);
    held[b]   <= #(delay_ns * 1000.0) value;
    landed[b] <= #(delay_ns * 1000.0) generation;
  endtask

  // energy, sleep current included
  real energy_pj = 0.0;
  real asleep_since_ps = 0.0;
  int  reads = 0, writes = 0, refused = 0;
  bit  powered;
  assign powered = !hw_n || !hm_n;

  always @(powered) begin
    if (!powered)
      asleep_since_ps = $realtime;
    else
      energy_pj += sleep_energy_pj();
  end

  function automatic real sleep_energy_pj();
    return I_SLEEP_UA * VDD_V * ($realtime - asleep_since_ps) * 1.0e-6;
  endfunction

  // total energy drawn so far
  function automatic real energy_now_pj();
    return energy_pj + (powered ? 0.0 : sleep_energy_pj());
  endfunction

  // one access at each rising edge that EN and CE allow
  always @(posedge CLK) begin
    bit fast;
    logic [3:0] word;
    fast = FAST;
    if (CE !== 1'b1) begin
      if (powered) energy_pj += E_IDLE_PJ;
    end else if (en !== 1'b1) begin
      refused++;
      $display("miyo_model: %.0f ps: access refused, READY low", $realtime);
    end else if ((^{WE, A, FAST}) === 1'bx || (WE && (^D) === 1'bx)) begin
      $display("miyo_model: %.0f ps: unknown input at an access", $realtime);
      if (WE) memory[A] = 4'bxxxx;
      else for (int b = 0; b < 4; b++) settle(b, 1'bx, bit_access_ns(1'b0, 1'b1));
    end else if (WE) begin
      writes++;
      memory[A] = D;
      energy_pj += fast ? E_WRITE_FAST_PJ : E_WRITE_LOW_PJ;
    end else begin
      reads++;
      word = memory[A];
      energy_pj += fast ? E_READ_FAST_PJ : E_READ_LOW_PJ;
      if (split_mv(fast) <= 0.0) begin
        $display("miyo_model: %.0f ps: SAE before the wordline, no split", $realtime);
        for (int b = 0; b < 4; b++) settle(b, 1'bx, sense_enable_ns(fast));
      end else begin
        for (int b = 0; b < 4; b++)
          if (word[b] !== latch[b])
            settle(b, word[b], bit_access_ns(fast, word[b]));
      end
    end
  end

endmodule
