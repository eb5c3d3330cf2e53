// MIYO wake-up sequencer

module miyo_wake (
  input  logic CLK,    // sequencer clock
  input  logic RST_N,  // asynchronous reset, active low
  input  logic SLEEP,  // 1 requests power-down, 0 requests wake-up
  output logic HW_N,   // weak header leg gate, active low
  output logic HM_N,   // main header gate, active low
  output logic CLAMP,  // VDDP-domain clamps, active high
  output logic EN,     // access enable: READY retimed on the falling edge
  output logic READY   // VDDP is up and the macro accepts accesses
);

  // Reset synchroniser: RST_N clears both flops at once (no clock needed),
  // and its release reaches the state flops only two rising edges later, so
  // it never falls inside their recovery window.
  logic rst_q1, rst_n_s;
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {rst_n_s, rst_q1} <= 2'b00;
    else        {rst_n_s, rst_q1} <= {rst_q1, 1'b1};

  // The state code is the output vector {HW_N, HM_N, CLAMP, READY}: each
  // output comes straight from its own flop, so no decode glitch can reach a header gate or a
  // clamp. HM_N and CLAMP hold the same value in every state; keep stops
  // synthesis from merging their flops, so each net has its own driver.
  typedef enum logic [3:0] {
    OFF   = 4'b1110,
    WEAK  = 4'b0110,
    ON    = 4'b0001,
    DRAIN = 4'b0000
  } state_t;

  logic [3:0] next;  // next {HW_N, HM_N, CLAMP, READY}
  logic hw_n_q, hm_n_q, clamp_q, ready_q;

  // OFF to WEAK at the first edge with SLEEP = 0 (edge w), WEAK to ON at w + 1.
  // EN rises at the falling edge after w + 1, so the macro takes its first
  // access at w + 2. SLEEP = 1 in ON moves to DRAIN at edge s, which lets the
  // access of cycle s complete, and OFF follows at s + 1. CLK may stop in OFF.
  always_comb begin
    case ({hw_n_q, hm_n_q, clamp_q, ready_q})
      OFF:     next = SLEEP ? OFF   : WEAK;
      WEAK:    next = SLEEP ? OFF   : ON;
      ON:      next = SLEEP ? DRAIN : ON;
      DRAIN:   next = OFF;
      default: next = OFF;  // an unused code (upset) recovers through OFF
    endcase
  end

  // Headers off and clamps on are the reset values: HW_N, HM_N, CLAMP are set
  // flops, READY a cleared one.
  (* keep *)
  always_ff @(posedge CLK or negedge rst_n_s)
    if (!rst_n_s) {hw_n_q, hm_n_q, clamp_q, ready_q} <= OFF;
    else          {hw_n_q, hm_n_q, clamp_q, ready_q} <= next;

  // EN changes half a period after READY, so it is stable around the rising
  // edge at which the macro takes it.
  logic en_q;
  always_ff @(negedge CLK or negedge rst_n_s)
    if (!rst_n_s) en_q <= 1'b0;
    else          en_q <= ready_q;

  assign HW_N  = hw_n_q;
  assign HM_N  = hm_n_q;
  assign CLAMP = clamp_q;
  assign READY = ready_q;
  assign EN    = en_q;

endmodule
