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
  // it never falls inside their recovery window. The first flop takes RST_N
  // as its D, which is 1 whenever the flop is out of reset, to save a tie cell.
  logic rst_q1, rst_n_s;
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {rst_n_s, rst_q1} <= 2'b00;
    else        {rst_n_s, rst_q1} <= {rst_q1, RST_N};

  // The state code is the output vector {HW_N, HM_N, CLAMP, READY}. HM_N and
  // CLAMP hold the same value in every state, so one flop drives both nets,
  // which saves a flop's leakage in sleep. Each output still comes straight
  // from a flop, so no decode glitch can reach a header gate or a clamp.
  typedef enum logic [2:0] {
    OFF   = 3'b110,
    WEAK  = 3'b010,
    ON    = 3'b001,
    DRAIN = 3'b000
  } state_t;

  logic [2:0] next;  // next {HW_N, HM_N and CLAMP, READY}
  logic hw_n_q, main_off_q, ready_q;

  // OFF to WEAK at the first edge with SLEEP = 0 (edge w), WEAK to ON at w + 1.
  // EN rises at the falling edge after w + 1, so the macro takes its first
  // access at w + 2. SLEEP = 1 in ON moves to DRAIN at edge s, which lets the
  // access of cycle s complete, and OFF follows at s + 1. CLK may stop in OFF.
  always_comb begin
    case ({hw_n_q, main_off_q, ready_q})
      OFF:     next = SLEEP ? OFF   : WEAK;
      WEAK:    next = SLEEP ? OFF   : ON;
      ON:      next = SLEEP ? DRAIN : ON;
      DRAIN:   next = OFF;
      default: next = OFF;  // an unused code (upset) recovers through OFF
    endcase
  end

  // Headers off and clamps on are the reset values: HW_N and the HM_N, CLAMP
  // flop are set flops, READY a cleared one. Every flop whose Q_N is unused
  // maps to the Q-only sg13g2_dfrbpq_1, because it leaks about a tenth less.
  always_ff @(posedge CLK or negedge rst_n_s)
    if (!rst_n_s) {hw_n_q, main_off_q, ready_q} <= OFF;
    else          {hw_n_q, main_off_q, ready_q} <= next;

  // EN changes half a period after READY, so it is stable around the rising
  // edge at which the macro takes it.
  logic en_q;
  always_ff @(negedge CLK or negedge rst_n_s)
    if (!rst_n_s) en_q <= 1'b0;
    else          en_q <= ready_q;

  assign HW_N  = hw_n_q;
  assign HM_N  = main_off_q;
  assign CLAMP = main_off_q;
  assign READY = ready_q;
  assign EN    = en_q;

endmodule
