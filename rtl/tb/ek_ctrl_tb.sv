// Bench of ek_ctrl (Icarus: iverilog -g2012). No random input: every case is fixed, and every
// wait is bounded by a count of steps or clock cycles. Each case prints PASS or FAIL with its
// reasons; the last line is "failures = N".
//
// Models around the logic:
//   ring     while EN_RING is high, RINJ runs at t_ring from 0.5 ns after the enable and stops
//            at the end of the cycle in which EN_RING falls; RCNT is RINJ 0.2 of a period later
//   crystal  XCLK runs at t_xclk while EN_AMP is high (ek_sq enabled, crystal swinging) and
//            finishes the cycle in which EN_AMP falls
//   driver   counts the rising edges of RINJ while EN_DRV is high (the pulses it passes)
// Monitors that run through every case:
//   drv      EN_DRV changes only at a falling edge of RCNT, with RINJ low (reset excepted)
//   down     never OFF or ASLEEP with SLEEP low and RSTN high
//   outputs  the outputs agree with the state (the state is the logic's own decode)
//   glitch   no output changes twice in one time step (a zero-width pulse)
`timescale 1ns / 1ps

module ek_ctrl_tb;

  // The encoding of ek_ctrl's state_t, for reading dut.state.
  localparam int S_OFF = 0, S_WAKE = 1, S_INJECT = 2, S_RESTORE = 3, S_RUN = 4, S_ASLEEP = 5;

  logic        SLEEP, RSTN, RANGE, TRIM_WE, RCNT, XCLK, AMP_OK;
  logic [8:0]  NINJ;
  logic [11:0] TRIM_IN;
  wire         READY, ASLEEP, TRIM_OK, EN_RING, EN_DRV, EN_AMP, HOLD, RESTORE, DAMP;
  wire  [30:0] TC;
  wire  [6:0]  TF;

  ek_ctrl dut (.*);

  // --- ring and crystal -------------------------------------------------------------------------
  realtime t_ring = 100.0;       // 10 MHz ring
  realtime t_xclk = 100.0123;    // 10 MHz crystal, 123 ppm off the ring
  logic    RINJ;

  initial begin
    RINJ = 1'b0;
    forever begin
      wait (EN_RING === 1'b1);
      #0.5;
      while (EN_RING === 1'b1) begin
        RINJ = 1'b1;
        #(t_ring / 2);
        RINJ = 1'b0;
        #(t_ring / 2);
      end
    end
  end

  initial RCNT = 1'b0;
  always @(RINJ) RCNT <= #(0.2 * t_ring) RINJ;

  initial begin
    XCLK = 1'b0;
    forever begin
      wait (EN_AMP === 1'b1);
      #(t_xclk / 2) XCLK = 1'b1;
      #(t_xclk / 2) XCLK = 1'b0;
    end
  end

  // --- counters and snapshots -------------------------------------------------------------------
  int      n_fall = 0;     // falling edges of RCNT (ring cycles)
  int      n_inj  = 0;     // rising edges of RINJ while EN_DRV is high
  int      n_xclk = 0;     // rising edges of XCLK
  int      n_asleep = 0;   // rises of ASLEEP
  realtime t_fall = -1.0;  // time of the last falling edge of RCNT

  always @(negedge RCNT) begin
    n_fall++;
    t_fall = $realtime;
  end
  always @(posedge RINJ) if (EN_DRV === 1'b1) n_inj++;
  always @(posedge XCLK) n_xclk++;
  always @(posedge ASLEEP) n_asleep++;

  // ring-cycle counts at each transition of the wake (-1: not seen in this case)
  int f_drv_up, f_drv_dn, f_res_up, f_res_dn, f_ring_dn, x_run, x_ready;

  task automatic clear_snapshots();
    f_drv_up = -1; f_drv_dn = -1; f_res_up = -1; f_res_dn = -1; f_ring_dn = -1;
    x_run = -1; x_ready = -1;
  endtask

  always @(posedge EN_DRV)  f_drv_up  = n_fall;
  always @(negedge EN_DRV)  f_drv_dn  = n_fall;
  always @(posedge RESTORE) f_res_up  = n_fall;
  always @(negedge RESTORE) f_res_dn  = n_fall;
  always @(negedge EN_RING) if (EN_AMP === 1'b1) begin f_ring_dn = n_fall; x_run = n_xclk; end
  always @(posedge READY)   x_ready   = n_xclk;

  // --- monitors ---------------------------------------------------------------------------------
  int v_drv = 0, v_down = 0, v_out = 0;

  always @(EN_DRV)
    if (RSTN === 1'b1 && !($realtime == t_fall && RINJ === 1'b0)) begin
      v_drv++;
      $display("  monitor drv: EN_DRV -> %b at %0t ns, last RCNT fall %0t ns, RINJ %b",
               EN_DRV, $realtime, t_fall, RINJ);
    end

  always @(SLEEP, RSTN, dut.state) begin
    #0.001;
    if (RSTN === 1'b1 && SLEEP === 1'b0 && (dut.state == S_OFF || dut.state == S_ASLEEP)) begin
      v_down++;
      $display("  monitor down: state %0d with SLEEP low at %0t ns", dut.state, $realtime);
    end
  end

  function automatic bit outputs_fit(int s);
    logic [8:0] got, want;  // READY ASLEEP EN_RING EN_DRV EN_AMP HOLD RESTORE DAMP, READY free in RUN
    got = {1'b0, ASLEEP, EN_RING, EN_DRV, EN_AMP, HOLD, RESTORE, DAMP, 1'b0};
    case (s)
      S_OFF:     want = 9'b0_0000_0010;
      S_WAKE:    want = 9'b0_0101_1000;
      S_INJECT:  want = 9'b0_0111_1000;
      S_RESTORE: want = 9'b0_0101_1100;
      S_RUN:     want = 9'b0_0001_0000;
      S_ASLEEP:  want = 9'b0_1000_0010;
      default:   return 1'b0;
    endcase
    if (s != S_RUN && READY !== 1'b0) return 1'b0;
    return got === want;
  endfunction

  always @(dut.state, READY, ASLEEP, EN_RING, EN_DRV, EN_AMP, HOLD, RESTORE, DAMP) begin
    #0.001;
    if (RSTN === 1'b1 && !outputs_fit(dut.state)) begin
      v_out++;
      $display("  monitor outputs: state %0d READY %b ASLEEP %b EN_RING %b EN_DRV %b EN_AMP %b HOLD %b RESTORE %b DAMP %b at %0t ns",
               dut.state, READY, ASLEEP, EN_RING, EN_DRV, EN_AMP, HOLD, RESTORE, DAMP, $realtime);
    end
  end

  // Zero-width pulses: an output that changes twice in one time step.
  int v_glitch = 0;
  wire [7:0] outs = {READY, ASLEEP, EN_RING, EN_DRV, EN_AMP, HOLD, RESTORE, DAMP};
  realtime t_out[8];
  initial for (int i = 0; i < 8; i++) t_out[i] = -1.0;

  for (genvar g = 0; g < 8; g++) begin : g_glitch
    always @(outs[g]) begin
      if ($realtime == t_out[g] && $realtime > 0) begin
        v_glitch++;
        $display("  monitor glitch: output %0d (READY ASLEEP EN_RING EN_DRV EN_AMP HOLD RESTORE DAMP from 7) changed twice at %0t ns",
                 g, $realtime);
      end
      t_out[g] = $realtime;
    end
  end

  // --- case bookkeeping -------------------------------------------------------------------------
  int    failures = 0;
  string why;
  int    v_drv0, v_down0, v_out0, v_glitch0;

  task automatic begin_case();
    why = "";
    v_drv0 = v_drv; v_down0 = v_down; v_out0 = v_out; v_glitch0 = v_glitch;
    clear_snapshots();
  endtask

  task automatic check(bit ok, string msg);
    if (!ok) why = {why, (why == "") ? "" : "; ", msg};
  endtask

  task automatic end_case(string name);
    check(v_drv == v_drv0, $sformatf("%0d EN_DRV change(s) off a falling RCNT edge or with RINJ high", v_drv - v_drv0));
    check(v_down == v_down0, $sformatf("%0d time(s) powered down with SLEEP low", v_down - v_down0));
    check(v_out == v_out0, $sformatf("%0d output set(s) not fitting the state", v_out - v_out0));
    check(v_glitch == v_glitch0, $sformatf("%0d zero-width output pulse(s)", v_glitch - v_glitch0));
    if (why == "") $display("PASS %s", name);
    else begin
      $display("FAIL %s: %s", name, why);
      failures++;
    end
  endtask

  // --- actions ----------------------------------------------------------------------------------
  // Wait in 1 ns steps, at most max_steps, until the state is s.
  task automatic wait_state(int s, int max_steps, output bit ok);
    ok = 1'b0;
    for (int i = 0; i <= max_steps; i++) begin
      if (dut.state == s) begin
        ok = 1'b1;
        return;
      end
      #1;
    end
  endtask

  task automatic reset_macro(bit sleep_level);
    SLEEP = sleep_level;
    RSTN = 1'b0;
    #10;
    RSTN = 1'b1;
    #10;
  endtask

  task automatic load_trim(logic [11:0] code);
    TRIM_IN = code;
    #1 TRIM_WE = 1'b1;
    #2 TRIM_WE = 1'b0;
    #1;
  endtask

  // Bounds of the steps of a wake, in 1 ns steps.
  function automatic int wake_steps(int ninj);
    return int'((16 + ninj + 32 + 4) * t_ring) + 10;
  endfunction

  // From a powered-down macro with SLEEP high: SLEEP low, then the checks of a whole wake up to
  // READY. expect_inj: the injection is expected (valid trim, NINJ > 0).
  task automatic wake_and_check(int ninj, bit expect_inj, bit want_ready);
    int f0, i0;
    bit ok;
    check(dut.state == S_OFF || dut.state == S_ASLEEP, "not powered down before the wake");
    NINJ = 9'(ninj);
    f0 = n_fall;
    i0 = n_inj;
    SLEEP = 1'b0;
    #0.001;
    check(EN_RING === 1'b1 && EN_AMP === 1'b1 && HOLD === 1'b1 && DAMP === 1'b0,
          "EN_RING, EN_AMP, HOLD not high (DAMP not low) at once when SLEEP fell");
    wait_state(S_RUN, wake_steps(ninj), ok);
    check(ok, "RUN not reached");
    wake_counts(f0, i0, ninj, expect_inj);
    if (want_ready) begin
      for (int i = 0; i < 40 * int'(t_xclk) && READY !== 1'b1; i++) #1;
      check(READY === 1'b1, "READY not high within 40 XCLK cycles of RUN");
      check(x_ready - x_run >= 16 && x_ready - x_run <= 20,
            $sformatf("READY after %0d XCLK cycles of RUN, not 16 to 20", x_ready - x_run));
    end
  endtask

  // The ring-cycle counts of one wake that started at f0 falling edges and i0 injected pulses.
  task automatic wake_counts(int f0, int i0, int ninj, bit expect_inj);
    int f_end;
    if (expect_inj) begin
      check(f_drv_up - f0 == 16, $sformatf("WAKE lasted %0d ring cycles, not 16", f_drv_up - f0));
      check(f_drv_dn - f_drv_up == ninj, $sformatf("EN_DRV high for %0d ring cycles, not %0d", f_drv_dn - f_drv_up, ninj));
      check(n_inj - i0 == ninj, $sformatf("%0d RINJ rising edges with EN_DRV high, not %0d", n_inj - i0, ninj));
      check(f_res_up == f_drv_dn, "RESTORE did not follow INJECT at once");
    end else begin
      check(f_drv_up == -1 && n_inj == i0, $sformatf("injection seen (%0d pulses) where none is due", n_inj - i0));
      check(f_res_up - f0 == 16, $sformatf("WAKE lasted %0d ring cycles, not 16", f_res_up - f0));
    end
    check(f_res_dn - f_res_up == 32, $sformatf("RESTORE lasted %0d ring cycles, not 32", f_res_dn - f_res_up));
    check(f_ring_dn == f_res_dn, "EN_RING did not fall as RESTORE ended");
    f_end = n_fall;
    #(10 * t_ring);
    check(n_fall == f_end, $sformatf("ring still running in RUN (%0d more cycles)", n_fall - f_end));
    check(n_fall - f0 == 16 + (expect_inj ? ninj : 0) + 32,
          $sformatf("%0d ring cycles in the wake, not %0d", n_fall - f0, 16 + (expect_inj ? ninj : 0) + 32));
  endtask

  // SLEEP high in RUN: ASLEEP within 4 XCLK cycles, the ring and the crystal clock stopped.
  task automatic sleep_and_check();
    int x0, f0;
    x0 = n_xclk;
    SLEEP = 1'b1;
    for (int i = 0; i < 8 * int'(t_xclk) && ASLEEP !== 1'b1; i++) #1;
    check(ASLEEP === 1'b1 && dut.state == S_ASLEEP, "ASLEEP not reached within 8 XCLK cycles of SLEEP");
    check(n_xclk - x0 <= 4, $sformatf("ASLEEP after %0d XCLK cycles, not within 4", n_xclk - x0));
    check(READY === 1'b0 && EN_AMP === 1'b0 && DAMP === 1'b1, "READY, EN_AMP not low or DAMP not high in ASLEEP");
    x0 = n_xclk;
    f0 = n_fall;
    #(20 * t_xclk);
    check(n_xclk - x0 <= 1 && n_fall == f0, "crystal clock or ring still running in ASLEEP");
  endtask

  // Ring cycles from the start of a wake to the SLEEP event: f_at; then SLEEP to `level` for `width`.
  task automatic pulse_sleep_at_ring(int f_at, bit level, realtime width);
    for (int i = 0; i < wake_steps(511) && n_fall < f_at; i++) #1;
    #(0.1 * t_ring);  // between a falling edge of RCNT and the next rising edge of RINJ
    SLEEP = level;
    #(width);
    SLEEP = ~level;
  endtask

  // --- the cases --------------------------------------------------------------------------------
  task automatic case_reset();
    bit ok;
    int f0;
    begin_case();
    SLEEP = 1'b1;
    RSTN = 1'b0;
    #10;
    check(dut.state == S_OFF, "state not OFF in reset");
    check(TRIM_OK === 1'b0, "TRIM_OK not low in reset");
    check(DAMP === 1'b1 && EN_RING === 1'b0 && EN_AMP === 1'b0 && EN_DRV === 1'b0 && HOLD === 1'b0
          && RESTORE === 1'b0 && READY === 1'b0 && ASLEEP === 1'b0, "outputs of OFF wrong in reset");
    check(TF == 7'd64 && TC == {15'd0, 16'hFFFF}, "trim lines not the reset code (coarse 16, fine 64)");
    SLEEP = 1'b0;  // no wake while RSTN is low
    #50;
    check(dut.state == S_OFF && EN_RING === 1'b0 && EN_AMP === 1'b0, "woke while RSTN low");
    SLEEP = 1'b1;
    #10;
    RSTN = 1'b1;  // released with SLEEP high: stays OFF
    f0 = n_fall;
    #(20 * t_ring);
    check(dut.state == S_OFF && EN_RING === 1'b0 && n_fall == f0, "left OFF with SLEEP high after reset");
    RSTN = 1'b0;  // released with SLEEP already low: wakes at once (level)
    SLEEP = 1'b0;
    #10;
    RSTN = 1'b1;
    #0.001;
    check(EN_RING === 1'b1 && EN_AMP === 1'b1 && HOLD === 1'b1, "no wake when RSTN rose with SLEEP low");
    wait_state(S_RUN, wake_steps(0), ok);
    check(ok, "RUN not reached after a reset with SLEEP low");
    end_case("reset: OFF, TRIM_OK low, trim at the reset code, no wake in reset, level wake at release");
  endtask

  task automatic case_reset_in_inject();
    bit ok;
    begin_case();
    reset_macro(1'b1);
    load_trim(12'h840);
    NINJ = 9'd229;
    SLEEP = 1'b0;
    for (int i = 0; i < wake_steps(229) && EN_DRV !== 1'b1; i++) #1;
    #(50 * t_ring);
    check(EN_DRV === 1'b1, "not in INJECT");
    RSTN = 1'b0;
    #0.001;
    check(dut.state == S_OFF && EN_DRV === 1'b0 && EN_RING === 1'b0 && EN_AMP === 1'b0
          && TRIM_OK === 1'b0 && DAMP === 1'b1, "RSTN in INJECT did not give OFF at once");
    #10;
    SLEEP = 1'b1;
    RSTN = 1'b1;
    #10;
    end_case("reset during INJECT: driver, ring and amplifier off at once, TRIM_OK low");
  endtask

  task automatic case_trim_load();
    begin_case();
    reset_macro(1'b1);
    load_trim(12'hA5C);  // coarse 20, fine 92
    check(TRIM_OK === 1'b1, "TRIM_OK not set by TRIM_WE");
    check(TF == 7'h5C, $sformatf("TF = %h, not 5C", TF));
    check(TC == {11'd0, 20'hFFFFF}, $sformatf("TC = %h, not coarse 20", TC));
    TRIM_IN = 12'h000;  // TRIM_IN alone changes nothing
    #5;
    check(TF == 7'h5C && TC == {11'd0, 20'hFFFFF}, "trim followed TRIM_IN without TRIM_WE");
    end_case("TRIM_WE load: TRIM_OK set, TC and TF from TRIM_IN, held without TRIM_WE");
  endtask

  task automatic case_trim_decode();
    int bad = 0;
    logic [30:0] want;
    begin_case();
    for (int code = 0; code < 4096; code++) begin
      load_trim(12'(code));
      for (int i = 0; i < 31; i++) want[i] = ((code >> 7) > i);
      if (TC !== want || TF !== 7'(code)) bad++;
    end
    check(bad == 0, $sformatf("%0d of 4096 codes decoded wrong", bad));
    end_case("trim decode: TC[i] = TRIM[11:7] > i and TF = TRIM[6:0] for all 4096 codes");
  endtask

  task automatic case_wake(int ninj, realtime tr, realtime tx, string name);
    begin_case();
    t_ring = tr;
    t_xclk = tx;
    reset_macro(1'b1);
    load_trim(12'h840);
    AMP_OK = 1'b1;
    wake_and_check(ninj, 1'b1, 1'b1);
    sleep_and_check();
    end_case(name);
    t_ring = 100.0;
    t_xclk = 100.0123;
  endtask

  task automatic case_no_inject_ninj0();
    begin_case();
    reset_macro(1'b1);
    load_trim(12'h840);
    AMP_OK = 1'b1;
    wake_and_check(0, 1'b0, 1'b1);
    sleep_and_check();
    end_case("NINJ = 0: no injection, RESTORE right after 16 ring cycles of WAKE");
  endtask

  task automatic case_no_inject_trim();
    begin_case();
    reset_macro(1'b1);  // TRIM_OK low
    AMP_OK = 1'b1;
    wake_and_check(229, 1'b0, 1'b1);
    sleep_and_check();
    end_case("TRIM_OK low, NINJ = 229: no injection");
  endtask

  // SLEEP rises at ring cycle f_at of the wake; held (served in RUN) or a pulse (dropped).
  task automatic case_sleep_in(int f_at, bit held, string name);
    int f0, i0, a0;
    bit ok;
    begin_case();
    reset_macro(1'b1);
    load_trim(12'h840);
    AMP_OK = 1'b1;
    NINJ = 9'd229;
    f0 = n_fall;
    i0 = n_inj;
    a0 = n_asleep;
    SLEEP = 1'b0;
    if (held) begin
      for (int i = 0; i < wake_steps(511) && n_fall < f0 + f_at; i++) #1;
      #(0.1 * t_ring);
      SLEEP = 1'b1;
      wait_state(S_RUN, wake_steps(229), ok);
      check(ok, "RUN not reached");
      wake_counts(f0, i0, 229, 1'b1);
      for (int i = 0; i < 8 * int'(t_xclk) && dut.state != S_ASLEEP; i++) #1;
      check(dut.state == S_ASLEEP, "request not served: not ASLEEP within 8 XCLK cycles of RUN");
      check(n_xclk - x_run <= 4, $sformatf("served %0d XCLK cycles into RUN, not within 4", n_xclk - x_run));
      check(x_ready == -1, "READY rose although the request was pending");
    end else begin
      pulse_sleep_at_ring(f0 + f_at, 1'b1, 3.0 * t_ring);
      wait_state(S_RUN, wake_steps(229), ok);
      check(ok, "RUN not reached");
      wake_counts(f0, i0, 229, 1'b1);
      for (int i = 0; i < 40 * int'(t_xclk) && READY !== 1'b1; i++) #1;
      check(READY === 1'b1 && dut.state == S_RUN, "request not dropped: not in RUN with READY");
      check(n_asleep == a0, "went to ASLEEP on a dropped request");
      sleep_and_check();
    end
    end_case(name);
  endtask

  // A short SLEEP pulse in OFF (low pulse; SLEEP is high there).
  task automatic case_pulse_off();
    bit ok;
    int f0;
    begin_case();
    reset_macro(1'b1);  // OFF, TRIM_OK low
    f0 = n_fall;
    SLEEP = 1'b0;
    #1 SLEEP = 1'b1;
    wait_state(S_RUN, wake_steps(0), ok);
    check(ok, "a 1 ns low pulse in OFF did not wake to RUN");
    check(n_fall - f0 == 48, $sformatf("%0d ring cycles, not 48 (no trim: no injection)", n_fall - f0));
    for (int i = 0; i < 8 * int'(t_xclk) && dut.state != S_ASLEEP; i++) #1;
    check(dut.state == S_ASLEEP, "not ASLEEP after RUN with SLEEP high");
    f0 = n_fall;
    #(100 * t_ring);
    check(n_fall == f0, "ring running after the return to ASLEEP");
    end_case("SLEEP pulse in OFF (1 ns low): full wake without injection, back to ASLEEP");
  endtask

  // Short high pulses of SLEEP in RUN, over widths and phases against XCLK: whatever is served,
  // the macro ends awake in RUN with READY, since SLEEP ends low.
  task automatic case_pulse_run();
    bit ok;
    int bad = 0, rewakes = 0, a0;
    begin_case();
    reset_macro(1'b1);
    load_trim(12'h840);
    AMP_OK = 1'b1;
    wake_and_check(57, 1'b1, 1'b1);
    for (int k = 0; k < 48; k++) begin
      realtime width, phase;
      width = (0.2 + 0.1 * k) * t_xclk;  // 0.2 to 4.9 XCLK cycles
      phase = (0.37 * k - $floor(0.37 * k)) * t_xclk;
      a0 = n_asleep;
      #(phase);
      SLEEP = 1'b1;
      #(width);
      SLEEP = 1'b0;
      wait_state(S_RUN, wake_steps(57) + 10 * int'(t_xclk), ok);
      for (int i = 0; i < 40 * int'(t_xclk) && READY !== 1'b1; i++) #1;
      if (!(ok && READY === 1'b1 && dut.state == S_RUN)) begin
        bad++;
        $display("  pulse of %.2f XCLK cycles: state %0d READY %b", width / t_xclk, dut.state, READY);
      end
      if (n_asleep != a0) rewakes++;
    end
    check(bad == 0, $sformatf("%0d of 48 pulses did not end in RUN with READY", bad));
    $display("  48 pulses of 0.2 to 4.9 XCLK cycles in RUN: %0d served and woken again, %0d not served",
             rewakes, 48 - rewakes);
    check(rewakes > 0 && rewakes < 48, "the sweep did not cover both served and unserved pulses");
    sleep_and_check();
    end_case("SLEEP pulses in RUN (0.2 to 4.9 XCLK cycles, 48 phases): always back in RUN with READY");
  endtask

  // A low glitch of SLEEP in ASLEEP, shorter than any ring cycle or not: it wakes in full, and
  // the ring stops after 16 + NINJ + 32 cycles; SLEEP being high again, ASLEEP follows RUN.
  task automatic case_glitch_asleep(realtime width, string name);
    bit ok;
    int f0, i0;
    begin_case();
    reset_macro(1'b1);
    load_trim(12'h840);
    AMP_OK = 1'b1;
    wake_and_check(229, 1'b1, 1'b1);
    sleep_and_check();
    clear_snapshots();
    f0 = n_fall;
    i0 = n_inj;
    SLEEP = 1'b0;
    #(width);
    SLEEP = 1'b1;
    wait_state(S_RUN, wake_steps(229), ok);
    check(ok, "RUN not reached after the glitch");
    wake_counts(f0, i0, 229, 1'b1);
    for (int i = 0; i < 8 * int'(t_xclk) && dut.state != S_ASLEEP; i++) #1;
    check(dut.state == S_ASLEEP, "not back in ASLEEP after RUN");
    f0 = n_fall;
    #(1000 * t_ring);
    check(n_fall == f0, $sformatf("ring running after the glitch: %0d cycles in 1000 periods", n_fall - f0));
    end_case(name);
  endtask

  task automatic case_ready_amp_ok();
    int x0;
    begin_case();
    reset_macro(1'b1);
    load_trim(12'h840);
    AMP_OK = 1'b0;
    wake_and_check(229, 1'b1, 1'b0);
    #(200 * t_xclk);
    check(READY === 1'b0, "READY high with AMP_OK low");
    x0 = n_xclk;
    AMP_OK = 1'b1;
    for (int i = 0; i < 10 * int'(t_xclk) && READY !== 1'b1; i++) #1;
    check(READY === 1'b1, "READY not high after AMP_OK rose");
    check(n_xclk - x0 <= 4, $sformatf("READY %0d XCLK cycles after AMP_OK, not within 4", n_xclk - x0));
    AMP_OK = 1'b0;
    #(5 * t_xclk);
    check(READY === 1'b1, "READY fell with AMP_OK in RUN");
    sleep_and_check();
    check(READY === 1'b0, "READY not low after leaving RUN");
    AMP_OK = 1'b1;
    end_case("READY only with AMP_OK: low for 200 XCLK cycles without it, within 4 cycles of it, falls on leaving RUN");
  endtask

  initial begin
    SLEEP = 1'b1;
    RSTN = 1'b0;
    RANGE = 1'b0;
    NINJ = 9'd0;
    TRIM_WE = 1'b0;
    TRIM_IN = 12'h000;
    AMP_OK = 1'b0;
    #1;

    case_reset();
    case_reset_in_inject();
    case_trim_load();
    case_trim_decode();
    case_wake(229, 100.0, 100.0123, "full wake, NINJ = 229, 10 MHz: 16 + 229 + 32 ring cycles, 229 pulses, READY");
    case_wake(57, 100.0, 100.0123, "full wake, NINJ = 57, 10 MHz: 16 + 57 + 32 ring cycles, 57 pulses, READY");
    case_wake(220, 20.0, 20.0017, "full wake, NINJ = 220, 50 MHz: 16 + 220 + 32 ring cycles, 220 pulses, READY");
    case_no_inject_ninj0();
    case_no_inject_trim();
    case_sleep_in(5, 1'b1, "SLEEP rises in WAKE, held: the wake runs in full, served on reaching RUN");
    case_sleep_in(16 + 100, 1'b1, "SLEEP rises in INJECT, held: the injection runs in full, served on reaching RUN");
    case_sleep_in(16 + 229 + 10, 1'b1, "SLEEP rises in RESTORE, held: served on reaching RUN");
    case_sleep_in(5, 1'b0, "SLEEP pulse in WAKE (3 ring cycles): dropped, RUN with READY");
    case_sleep_in(16 + 100, 1'b0, "SLEEP pulse in INJECT (3 ring cycles): dropped, RUN with READY");
    case_sleep_in(16 + 229 + 10, 1'b0, "SLEEP pulse in RESTORE (3 ring cycles): dropped, RUN with READY");
    case_pulse_off();
    case_pulse_run();
    case_glitch_asleep(0.01, "SLEEP low glitch in ASLEEP (10 ps): full wake, ring stops, back to ASLEEP");
    case_glitch_asleep(1.0, "SLEEP low pulse in ASLEEP (1 ns): full wake, ring stops, back to ASLEEP");
    case_glitch_asleep(30.0, "SLEEP low pulse in ASLEEP (0.3 ring cycle): full wake, ring stops, back to ASLEEP");
    case_ready_amp_ok();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
