// ek_ctrl: the logic of ermkick, the fast-restart Pierce crystal oscillator macro.
//
// States (architecture, "ek_ctrl"; ports and signals as in "ermkick blocks and their ports"):
//   OFF      after RSTN, until SLEEP is low
//   WAKE     16 ring cycles of settling                    (ring clock)
//   INJECT   NINJ ring cycles, driver on                   (ring clock)
//   RESTORE  32 ring cycles, XI and XO tied to the bias     (ring clock)
//   RUN      amplifier alone, READY after 16 XCLK cycles   (crystal clock)
//   ASLEEP   analog off, damper on
// CAL (the trim search) and DAMP (damper for 3 time constants before ASLEEP) are not built in
// this cut: a sleep request served in RUN goes straight to ASLEEP. See "Extension point" below.
//
// Clock domains, each named here and crossing only where marked:
//   power    a reset latch and one flop with SLEEP as its asynchronous reset: no clock runs
//            while powered down, so the wake acts on the level of SLEEP (no edge is needed)
//   ring     clk_ring = NOT RCNT: the ring runs only while EN_RING is high; every ring-clocked
//            flop changes on a FALLING edge of RCNT
//   crystal  XCLK, the squared crystal clock, runs while EN_AMP is high and the crystal swings
//   trim     the rising edge of TRIM_WE (the test load of the trim register)
// Static inputs: NINJ and RANGE are set once per crystal and change only while powered down;
// TRIM_IN is sampled by TRIM_WE alone. They cross no domain while it runs.
//
// Synthesis: no initial blocks, no delays; one latch with reset (the kit's sg13g2_dlhrq_1,
// instantiated under SYNTHESIS, see ek_ctrl_wake_latch) and flops with one asynchronous reset
// each (sg13g2_dfrbpq). A flop with both set and reset is avoided: the kit marks sg13g2_sdfbbp
// dont_use.
`timescale 1ns / 1ps

module ek_ctrl #(
    parameter logic [11:0] TRIM_RESET = 12'h840  // coarse 16, fine 64: the middle of the ring's range
) (
    input  logic        SLEEP,    // high: power down; low: wake (level)
    input  logic        RSTN,     // asynchronous reset, active low: OFF, TRIM_OK low
    input  logic        RANGE,    // 0: 10 MHz, 1: 50 MHz; for the DAMP count (not built yet)
    input  logic [8:0]  NINJ,     // injection length in ring cycles; 0 skips the injection
    input  logic        TRIM_WE,  // rising edge loads TRIM_IN and sets TRIM_OK
    input  logic [11:0] TRIM_IN,
    input  logic        RCNT,     // the ring, 0.2 of a period after RINJ, same polarity
    input  logic        XCLK,     // the squared crystal clock
    input  logic        AMP_OK,   // ek_reg: detector above 80 % of its set point
    output logic        READY,
    output logic        ASLEEP,
    output logic        TRIM_OK,
    output logic        EN_RING,
    output logic        EN_DRV,
    output logic        EN_AMP,
    output logic        HOLD,
    output logic        RESTORE,
    output logic        DAMP,
    output logic [30:0] TC,       // coarse trim, thermometer: TC[i] = TRIM[11:7] > i
    output logic [6:0]  TF        // fine trim, binary: TRIM[6:0]
);

  localparam int unsigned WAKE_CYCLES    = 16;
  localparam int unsigned RESTORE_CYCLES = 32;
  localparam int unsigned READY_CYCLES   = 16;

  // ---------------------------------------------------------------------------------------------
  // Trim register (trim domain: rising edge of TRIM_WE)
  // ---------------------------------------------------------------------------------------------
  logic [11:0] trim_q;
  logic        trim_ok_q;

  always_ff @(posedge TRIM_WE or negedge RSTN)
    if (!RSTN) begin
      trim_q    <= TRIM_RESET;
      trim_ok_q <= 1'b0;
    end else begin
      trim_q    <= TRIM_IN;
      trim_ok_q <= 1'b1;
    end

  logic [4:0] coarse;
  assign coarse = trim_q[11:7];

  for (genvar i = 0; i < 31; i++) begin : g_tc
    assign TC[i] = (coarse > 5'(i));
  end

  assign TF      = trim_q[6:0];
  assign TRIM_OK = trim_ok_q;

  // ---------------------------------------------------------------------------------------------
  // Power state (no clock while powered down)
  // ---------------------------------------------------------------------------------------------
  // woken_l: SLEEP has been low since the last reset. A latch with reset and its data tied
  // high, transparent while SLEEP is low: it is 0 in OFF only. It needs no edge of SLEEP, so a
  // release of RSTN while SLEEP is already low wakes as well (level, not edge), and a release of
  // RSTN while SLEEP is high leaves it closed, with no race between its data and its gate.
  logic woken_l;

  ek_ctrl_wake_latch u_wake_latch (.rst_n(RSTN), .gate(~SLEEP), .q(woken_l));

  // down_q: a power-down has been served (ASLEEP). Set in the crystal domain when a sleep
  // request is served in RUN. SLEEP low resets it asynchronously, so the macro can never be
  // asleep while SLEEP is low: a low SLEEP of any length that reaches this reset wakes it, and
  // the wake then runs to RUN in full (see the wake sequencer below). OFF (woken_l low) resets
  // it too, so that it is 0 whenever woken_l rises: otherwise woken_l rising and a stale down_q
  // falling at the same wake would pulse ASLEEP. RSTN reaches it only through woken_l, after
  // woken_l itself has fallen, so awake cannot pulse high either when RSTN falls in ASLEEP.
  logic down_q;
  logic down_rst_n;
  logic sleep_go;  // crystal domain: serve a sleep request now

  assign down_rst_n = SLEEP & woken_l;

  // SLEEP is this flop's asynchronous reset and, through u_sync_sleep, a synchronous input of
  // the crystal domain: both on purpose.
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge XCLK or negedge down_rst_n)
    if (!down_rst_n)   down_q <= 1'b0;
    else if (sleep_go) down_q <= 1'b1;
  /* verilator lint_on SYNCASYNCNET */

  // awake: WAKE, INJECT, RESTORE or RUN. It rises asynchronously when SLEEP falls while powered
  // down (through the latch's gate or down_q's reset), and it is the asynchronous reset of the
  // ring and crystal domains. Its inputs never move against each other at once: down_q rises
  // only while woken_l is 1, falls with SLEEP low (woken_l then 1 or rising with it) or after
  // woken_l has fallen; so awake does not glitch, and neither does ASLEEP.
  logic awake;
  assign awake = woken_l & ~down_q;

  // ---------------------------------------------------------------------------------------------
  // Wake sequencer (ring domain): WAKE -> INJECT -> RESTORE -> RUN, on falling edges of RCNT
  // ---------------------------------------------------------------------------------------------
  // RCNT is the ring node 0.2 of a period after RINJ, with RINJ's polarity. A falling edge of
  // RCNT therefore comes 0.2 of a period after RINJ fell and 0.3 of a period before RINJ rises:
  // RINJ is low whenever EN_DRV changes. The driver passes RINJ gated by EN_DRV, so it passes
  // whole RINJ cycles only, and EN_DRV, high for exactly NINJ ring cycles, spans exactly NINJ
  // rising edges of RINJ. The reset (awake low) is released before the ring, enabled by the same
  // signal, gives its first edge.
  logic clk_ring;
  assign clk_ring = ~RCNT;

  logic       inj_q, res_q, run_q;  // one-hot with WAKE = none of them
  logic [8:0] cnt_q;                // ring cycles left in the current state, minus one
  logic       trim_ok_r;            // TRIM_OK synchronised to the ring domain

  ek_ctrl_sync2 u_sync_trim_ok (.clk(clk_ring), .rst_n(awake), .d(trim_ok_q), .q(trim_ok_r));

  always_ff @(posedge clk_ring or negedge awake)
    if (!awake) begin
      inj_q <= 1'b0;
      res_q <= 1'b0;
      run_q <= 1'b0;
      cnt_q <= 9'(WAKE_CYCLES - 1);
    end else if (!run_q) begin  // RUN is final for the ring domain; the ring is off there
      if (cnt_q != 9'd0) begin
        cnt_q <= cnt_q - 9'd1;
      end else if (!inj_q && !res_q) begin  // end of WAKE
        if (NINJ != 9'd0 && trim_ok_r) begin
          inj_q <= 1'b1;
          cnt_q <= NINJ - 9'd1;
        end else begin  // no injection: no valid trim, or NINJ = 0
          res_q <= 1'b1;
          cnt_q <= 9'(RESTORE_CYCLES - 1);
        end
      end else if (inj_q) begin  // end of INJECT
        inj_q <= 1'b0;
        res_q <= 1'b1;
        cnt_q <= 9'(RESTORE_CYCLES - 1);
      end else begin  // end of RESTORE
        res_q <= 1'b0;
        run_q <= 1'b1;
      end
    end

  // ---------------------------------------------------------------------------------------------
  // RUN (crystal domain: XCLK)
  // ---------------------------------------------------------------------------------------------
  // The crossing from the ring domain into the crystal domain: run_q only, through two flops.
  // SLEEP and AMP_OK come in through two flops each. All are reset while not awake; at the
  // release of that reset each flop's input equals its reset value (run_q is reset alongside,
  // SLEEP is low, and AMP_OK is only used behind run_x), so the release cannot make them
  // metastable.
  logic run_x, sleep_x, amp_ok_x;

  ek_ctrl_sync2 u_sync_run   (.clk(XCLK), .rst_n(awake), .d(run_q),  .q(run_x));
  ek_ctrl_sync2 u_sync_sleep (.clk(XCLK), .rst_n(awake), .d(SLEEP),  .q(sleep_x));
  ek_ctrl_sync2 u_sync_amp   (.clk(XCLK), .rst_n(awake), .d(AMP_OK), .q(amp_ok_x));

  // A sleep request raised during WAKE, INJECT or RESTORE is served here, on reaching RUN, if
  // SLEEP is still high; if SLEEP has fallen again by then, there is nothing left to serve. The
  // request is SLEEP's level itself, held by the input: a separate flag would equal SLEEP
  // whenever it could be served. A request that meets SLEEP falling at the serving edge loses:
  // down_q's reset holds it at 0.
  //
  // Extension point: CAL and DAMP go between RUN and ASLEEP. sleep_go will start CAL (the ring
  // on again, search in a shadow register); SLEEP falling in CAL aborts to RUN; CAL ends in DAMP,
  // counted on the ring (RANGE sets the count), and DAMP's end sets down_q in place of sleep_go.
  assign sleep_go = run_x & sleep_x;

  // READY: 16 XCLK cycles seen in RUN, then AMP_OK high. It stays until RUN is left.
  logic [4:0] xcnt_q;
  logic       ready_q;

  always_ff @(posedge XCLK or negedge awake)
    if (!awake) begin
      xcnt_q  <= 5'd0;
      ready_q <= 1'b0;
    end else if (run_x) begin
      if (xcnt_q != 5'(READY_CYCLES)) xcnt_q <= xcnt_q + 5'd1;
      else if (amp_ok_x)              ready_q <= 1'b1;
    end

  // ---------------------------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------------------------
  // EN_RING and HOLD fall with awake directly; run_q is reset by awake through its flop, later
  // than awake itself reaches the gate, so neither glitches when the macro powers down.
  assign EN_AMP  = awake;            // from the wake to RUN inclusive
  assign EN_RING = awake & ~run_q;   // WAKE, INJECT, RESTORE
  assign HOLD    = awake & ~run_q;   // WAKE, INJECT, RESTORE
  assign EN_DRV  = inj_q;            // INJECT: a flop output, changed on falling edges of RCNT
  assign RESTORE = res_q;            // RESTORE
  assign DAMP    = ~awake;           // OFF and ASLEEP
  assign ASLEEP  = woken_l & down_q; // ASLEEP (not OFF)
  assign READY   = ready_q;

  // The state, decoded for benches and waveforms; nothing uses it.
  typedef enum logic [2:0] {
    S_OFF, S_WAKE, S_INJECT, S_RESTORE, S_RUN, S_ASLEEP
  } state_t;
  /* verilator lint_off UNUSEDSIGNAL */
  state_t state;

  always_comb
    if (!woken_l)    state = S_OFF;
    else if (down_q) state = S_ASLEEP;
    else if (run_q)  state = S_RUN;
    else if (res_q)  state = S_RESTORE;
    else if (inj_q)  state = S_INJECT;
    else             state = S_WAKE;

  logic unused;
  assign unused = RANGE;  // kept for DAMP
  /* verilator lint_on UNUSEDSIGNAL */

endmodule

// Two-flop synchroniser with asynchronous reset: the only way a signal enters a clock domain.
/* verilator lint_off DECLFILENAME */
module ek_ctrl_sync2 (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);
  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {q, meta} <= 2'b00;
    else        {q, meta} <= {meta, d};
endmodule

// The wake latch: reset by rst_n, then set while gate is high; its data input is tied high.
// Synthesis gets the kit's latch with reset itself: written as a behavioural latch, synthesis
// folds the reset into the gate and the data (gate = !rst_n | gate, data = rst_n), and that
// latch captures a 1 when RSTN rises while SLEEP is high, its data arriving before its gate
// closes: a spurious wake.
module ek_ctrl_wake_latch (
    input  logic rst_n,
    input  logic gate,
    output logic q
);
`ifdef SYNTHESIS
  sg13g2_dlhrq_1 u_latch (.D(1'b1), .GATE(gate), .RESET_B(rst_n), .Q(q));
`else
  always_latch
    if (!rst_n)    q = 1'b0;
    else if (gate) q = 1'b1;
`endif
endmodule
