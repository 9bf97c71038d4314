// tb_test_ctrl: self-checking bench of the test-mode controller (rtl/test_ctrl.sv), for Icarus.
//
// A reference model of the sequence (architecture.md and the controller's interface), written from the
// sequence and not from the RTL, runs beside the DUT: rst_n's release passes the reset synchroniser's
// two flops, so the synchronised reset lets go at the second falling edge of clk after rst_n rises and
// the controller runs from the next one, the third; from then on the model samples strobe at each
// falling edge, sees a rise two samples later and starts a hold at the next falling edge, then derives
// the step from the clocks since the start (boundaries at d, 2d, 2d+c, 3d+c, 4d+c, 5d+c). Every output
// is compared with it 1 ns after each clock edge, both edges. Cases: dwell and count of 0, 1, 2, small,
// 255 and one count of 32767 (the 15-bit word's longest, R33); strobes at random phases (fixed seed),
// short strobes, a second strobe while busy, a strobe held high past the hold, a strobe right after a hold, a reset in the middle of a
// hold and a strobe held high across a reset's release; then strobes around a reset's release (R29):
// releases at ten phases against clk's falling edge, from 1 ps after one to 1 ps before the next, each
// with strobes that rise before the first falling edge after it (E1), inside each clock from E1 to E4,
// and 1 ps, 20 ps and 1 ns before and after each of E1 to E4, plus strobes held high across the
// release that fall and rise again at such times. Strobe and rst_n never change at the very instant
// of a falling edge (docs/design-notes.md: in zero-delay simulation that is a race between the model
// and the flops); 1 ps apart is no race. Any change of hold while clk is not low (rst_n high) is a
// failure. reset_unknowns counts output bits that are X or Z while rst_n is low and in the four clocks
// after the controller starts to run. Prints `failures = N` and `reset_unknowns = N`.
`timescale 1ns / 1ps

module tb_test_ctrl;

  localparam real TCLK = 50.0;  // 20 MHz: high = track, low = hold

  logic        clk = 1'b1, rst_n = 1'b1, strobe = 1'b0;
  logic [14:0] count = 15'd1;
  logic [7:0]  dwell = 8'd1;
  logic        hold, ten, busy;
  logic [1:0]  tsel;
  logic [2:0]  step;

  test_ctrl dut (.clk, .rst_n, .strobe, .count, .dwell, .hold, .ten, .tsel, .busy, .step);

  always #(TCLK / 2) clk = ~clk;  // falling edges at 25, 75, ... ns

  integer seed = 20261220;
  integer failures = 0, reset_unknowns = 0, checks = 0, shown = 0;
  bit     armed = 1'b0;  // checks start with the first reset

  // ---------------- reference model ----------------
  localparam integer SYNC_EDGES = 2;  // the reset synchroniser's flops: falling edges until it lets go
  integer rel = 0;          // falling edges of clk since rst_n rose (0 while rst_n is low)
  bit     smp1 = 1, smp2 = 1, smp3 = 1;  // strobe sampled at the last three edges (1 while in reset)
  integer t = -1;           // clocks since the hold started, -1 idle
  integer md = 1, mc = 1;   // dwell and count of the running hold (0 acts as 1)
  integer starts = 0;       // holds started

  function automatic integer model_step(input integer tt);
    if (tt < 0)                  return 0;
    else if (tt < md)            return 1;
    else if (tt < 2 * md)        return 2;
    else if (tt < 2 * md + mc)   return 3;
    else if (tt < 3 * md + mc)   return 4;
    else if (tt < 4 * md + mc)   return 5;
    else                         return 6;
  endfunction

  function automatic logic [1:0] model_tsel(input integer s);
    case (s)
      2, 5:    return 2'b01;
      6:       return 2'b10;
      default: return 2'b00;
    endcase
  endfunction

  always @(negedge rst_n) begin
    rel = 0; t = -1; smp1 = 1; smp2 = 1; smp3 = 1;
  end

  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      rel = rel + 1;
      // the controller runs at the edges after the one at which the synchronised reset lets go
      if (rel > SYNC_EDGES) begin
        // the strobe's rise: sampled high two edges ago and low three edges ago
        if (t < 0) begin
          if (smp2 && !smp3) begin
            t = 0; starts = starts + 1;
            md = (dwell == 0) ? 1 : dwell;
            mc = (count == 0) ? 1 : count;
          end
        end else begin
          t = t + 1;
          if (t >= 5 * md + mc) t = -1;
        end
        smp3 = smp2; smp2 = smp1; smp1 = strobe;
      end
    end
    #1 check();
  end

  always @(posedge clk) #1 check();
  always @(negedge rst_n) #1 check();

  // ---------------- checks ----------------
  task automatic check();
    integer s, n, i;
    logic [1:0] ts;
    logic [7:0] outs;
    if (!armed) return;
    checks = checks + 1;
    s = model_step(t);
    ts = model_tsel(s);
    outs = {hold, ten, busy, tsel, step};
    if (rst_n !== 1'b1 || rel < SYNC_EDGES + 5) begin
      n = 0;
      for (i = 0; i < 8; i++) if (outs[i] !== 1'b0 && outs[i] !== 1'b1) n++;
      reset_unknowns = reset_unknowns + n;
    end
    if (hold !== (t >= 0) || ten !== (t >= 0) || busy !== (t >= 0) || tsel !== ts || step !== s[2:0]) begin
      failures = failures + 1;
      if (shown < 12) begin
        shown++;
        $display("mismatch at %0.2f ns: hold ten busy tsel step = %b %b %b %b %0d, expected %b %b %b %b %0d (t %0d, d %0d, c %0d)",
                 $realtime, hold, ten, busy, tsel, step, t >= 0, t >= 0, t >= 0, ts, s, t, md, mc);
      end
    end
  endtask

  // hold changes only while clk is low (a reset may clear it at any time)
  always @(hold)
    if (armed && rst_n === 1'b1 && clk !== 1'b0) begin
      failures = failures + 1;
      if (shown < 12) begin
        shown++;
        $display("hold changed to %b at %0.2f ns with clk %b", hold, $realtime, clk);
      end
    end

  // ---------------- stimulus ----------------
  // a random phase after a falling edge, clear of both edges by 2 ns: 2-23 or 27-48 ns
  task automatic to_random_phase();
    integer r;
    real off;
    @(negedge clk);
    r = $unsigned($random(seed)) % 4200;
    off = 2.0 + r / 100.0;
    if (off > 23.0) off = off + 4.0;
    #(off);
  endtask

  task automatic clocks(input integer n);
    repeat (n) @(negedge clk);
  endtask

  task automatic wait_idle();
    @(negedge clk);
    while (t >= 0) @(negedge clk);
    clocks(2);
  endtask

  task automatic expect_starts(input integer starts0, input integer n, input logic [8*28-1:0] what);
    if (starts != starts0 + n) begin
      failures = failures + 1;
      $display("%0s: the model started %0d holds, expected %0d (bench error)", what, starts - starts0, n);
    end
  endtask

  // mode 0: a strobe of 1-6 clocks; 1: a second strobe while busy; 2: the strobe held past the hold;
  // 3: a short strobe (2-30 ns), caught or not as the model finds; 4: a second strobe right after the hold
  task automatic one_test(input integer d, input integer c, input integer mode);
    integer starts0, wait_c;
    real len, ph;
    wait_idle();
    dwell = d[7:0]; count = c[14:0];
    clocks(1 + ($unsigned($random(seed)) % 4));
    starts0 = starts;
    to_random_phase();
    strobe = 1'b1;
    case (mode)
      0: begin
        clocks($unsigned($random(seed)) % 6); to_random_phase(); strobe = 1'b0;
        wait_idle(); expect_starts(starts0, 1, "single strobe");
      end
      1: begin
        clocks(1); to_random_phase(); strobe = 1'b0;
        while (t < 0) @(negedge clk);
        // the second rise must reach the edge detector while busy: at most total - 5 clocks in
        wait_c = $unsigned($random(seed)) % (5 * md + mc - 4);
        clocks(wait_c);
        to_random_phase(); strobe = 1'b1;
        clocks(1); to_random_phase(); strobe = 1'b0;
        wait_idle(); expect_starts(starts0, 1, "strobe while busy");
      end
      2: begin
        clocks(4);
        while (t >= 0) @(negedge clk);
        clocks(3); to_random_phase(); strobe = 1'b0;
        wait_idle(); expect_starts(starts0, 1, "strobe held high");
      end
      3: begin
        // its fall kept 1 ns clear of either clock edge too
        len = 2.0 + ($unsigned($random(seed)) % 2800) / 100.0;
        ph = ($realtime + len) - (TCLK / 2) * $floor(($realtime + len) / (TCLK / 2));
        if (ph < 1.0 || ph > TCLK / 2 - 1.0) len = len + 2.0;
        #(len);
        strobe = 1'b0;
        wait_idle();
      end
      4: begin
        clocks(1); to_random_phase(); strobe = 1'b0;
        while (t < 0) @(negedge clk);
        while (t >= 0) @(negedge clk);
        to_random_phase(); strobe = 1'b1;
        clocks(2); to_random_phase(); strobe = 1'b0;
        wait_idle(); expect_starts(starts0, 2, "strobe right after a hold");
      end
      default: ;
    endcase
  endtask

  task automatic reset_at_random_phase(input integer n_clocks);
    to_random_phase(); rst_n = 1'b0;
    clocks(n_clocks);
    to_random_phase(); rst_n = 1'b1;
  endtask

  // ---------------- strobes around a reset's release (R29) ----------------
  // One case: rst_n low for one or two clocks, strobe low (or high) through it; from the falling edge E0
  // before the release, times in ps: the release at rel (0 < rel < TPS), so the first falling edges after
  // it, E1..E4, are at TPS, 2 TPS, 3 TPS, 4 TPS. A strobe high across the release falls at tf0; strobe
  // rises at tr and falls at tf. No change at a falling edge or at another change's instant.
  localparam integer TPS = 50000;  // clk's period in ps
  integer rel_cases = 0;

  // strobe's level at t ps from E0
  function automatic bit level_at(input integer t, input bit hi0, input integer tf0, input integer tr,
                                  input integer tf);
    return (hi0 && t < tf0) || (t > tr && t < tf);
  endfunction

  // the holds the schedule starts by the datasheet's rules alone, apart from the model: strobe is first
  // sampled at the third falling edge after the release (E3), and a hold starts where a sample is high
  // and the one before it low. The schedules here have at most one such pair.
  function automatic integer holds_of(input bit hi0, input integer tf0, input integer tr, input integer tf);
    integer n, k;
    n = 0;
    for (k = 1 + SYNC_EDGES + 1; k <= 40; k++)
      if (level_at(k * TPS, hi0, tf0, tr, tf) && !level_at((k - 1) * TPS, hi0, tf0, tr, tf)) n++;
    return n;
  endfunction

  // a fall that follows the n-th falling edge after t by 1 ps to 1 ps short of a clock
  function automatic integer fall_after(input integer t, input integer n);
    integer r, off;
    r = $unsigned($random(seed)) % 7;
    case (r)
      0: off = 1;
      1: off = 20;
      2: off = 1000;
      3: off = TPS - 1000;
      4: off = TPS - 20;
      5: off = TPS - 1;
      default: off = 2000 + $unsigned($random(seed)) % (TPS - 4000);
    endcase
    return (t / TPS + n) * TPS + off;
  endfunction

  task automatic release_case(input integer rel, input bit hi0, input integer tf0, input integer tr,
                              input integer tf);
    integer starts0, ev_t[4], ev_k[4], n, i, j, tmp, cur;
    wait_idle();
    dwell = 8'd1 + $unsigned($random(seed)) % 2;
    count = 15'd1 + $unsigned($random(seed)) % 4;
    to_random_phase(); rst_n = 1'b0;
    to_random_phase(); strobe = hi0;
    clocks(1 + $unsigned($random(seed)) % 2);  // now at E0, rst_n low
    starts0 = starts;
    rel_cases++;
    // the events in time order: 0 release, 1 strobe's fall from across the release, 2 rise, 3 fall
    n = 0;
    ev_t[n] = rel; ev_k[n] = 0; n++;
    if (hi0) begin ev_t[n] = tf0; ev_k[n] = 1; n++; end
    ev_t[n] = tr; ev_k[n] = 2; n++;
    ev_t[n] = tf; ev_k[n] = 3; n++;
    for (i = 1; i < n; i++)
      for (j = i; j > 0 && ev_t[j] < ev_t[j - 1]; j--) begin
        tmp = ev_t[j]; ev_t[j] = ev_t[j - 1]; ev_t[j - 1] = tmp;
        tmp = ev_k[j]; ev_k[j] = ev_k[j - 1]; ev_k[j - 1] = tmp;
      end
    for (i = 0; i < n; i++)
      if (ev_t[i] <= 0 || ev_t[i] % TPS == 0 || (i > 0 && ev_t[i] == ev_t[i - 1])
          || (hi0 && tf0 >= tr) || tr >= tf || rel >= TPS) begin
        failures = failures + 1;
        $display("release case %0d: an event at a falling edge or out of order (bench error)", rel_cases);
      end
    cur = 0;
    for (i = 0; i < n; i++) begin
      #((ev_t[i] - cur) / 1000.0);
      cur = ev_t[i];
      case (ev_k[i])
        0:    rst_n = 1'b1;
        1, 3: strobe = 1'b0;
        2:    strobe = 1'b1;
      endcase
    end
    clocks(4);
    wait_idle();
    expect_starts(starts0, holds_of(hi0, tf0, tr, tf), "strobe near a release");
  endtask

  // the rise targets in ps from E0, in time order: before E1 (after the release when there is room,
  // else 1 ps before it), inside each of the first three clocks, 1 ps, 20 ps and 1 ns either side of
  // E1..E4
  integer tg[28];
  task automatic rise_targets(input integer rel);
    integer k, i, j, d, tmp;
    integer deltas[3];
    deltas[0] = 1; deltas[1] = 20; deltas[2] = 1000;
    tg[0] = (TPS - rel >= 2) ? rel + 1 + $unsigned($random(seed)) % (TPS - rel - 1) : rel - 1;
    for (k = 1; k <= 3; k++) tg[k] = k * TPS + 1 + $unsigned($random(seed)) % (TPS - 1);
    i = 4;
    for (k = 1; k <= 4; k++)
      for (d = 0; d < 3; d++) begin
        tg[i] = k * TPS - deltas[d]; tg[i + 1] = k * TPS + deltas[d]; i = i + 2;
      end
    for (i = 1; i < 28; i++)
      for (j = i; j > 0 && tg[j] < tg[j - 1]; j--) begin
        tmp = tg[j]; tg[j] = tg[j - 1]; tg[j - 1] = tmp;
      end
  endtask

  task automatic release_cases();
    integer rels[10], r, i, a, b, tf0, tr, tf, n_hi;
    // releases 1 ps, 20 ps, 1 ns after a falling edge, in the low phase, 1 ps either side of the
    // rising edge, in the high phase, 1 ns, 20 ps, 1 ps before the next falling edge
    rels[0] = 1; rels[1] = 20; rels[2] = 1000; rels[3] = 2000 + $unsigned($random(seed)) % 21000;
    rels[4] = TPS / 2 - 1; rels[5] = TPS / 2 + 1; rels[6] = 27000 + $unsigned($random(seed)) % 21000;
    rels[7] = TPS - 1000; rels[8] = TPS - 20; rels[9] = TPS - 1;
    for (r = 0; r < 10; r++) begin
      // strobe low across the release, rising at each target, high over 1, 2 or 5 falling edges
      rise_targets(rels[r]);
      for (i = 0; i < 28; i++) begin
        tr = tg[i];
        if (tr == rels[r]) tr = tr - 1;
        tf = fall_after(tr, (i % 3 == 0) ? 1 : (i % 3 == 1) ? 2 : 5);
        release_case(rels[r], 1'b0, 0, tr, tf);
      end
      // strobe high across the release, low from one target to a later one, then high over 1 or 2 edges
      for (n_hi = 0; n_hi < 8; n_hi++) begin
        rise_targets(rels[r]);
        a = $unsigned($random(seed)) % 27;
        b = a + 1 + $unsigned($random(seed)) % (27 - a);
        tf0 = (tg[a] == rels[r]) ? tg[a] - 1 : tg[a];
        tr = (tg[b] == rels[r]) ? tg[b] - 1 : tg[b];
        if (tr <= tf0) tr = tf0 + 2;  // the targets before E1 and near it may meet
        tf = fall_after(tr, 1 + n_hi % 2);
        release_case(rels[r], 1'b1, tf0, tr, tf);
      end
    end
  endtask

  integer k, starts0;
  integer dwells[10] = '{1, 1, 2, 2, 3, 0, 5, 0, 255, 7};
  integer counts[10] = '{1, 2, 1, 2, 5, 0, 0, 7, 3, 300};

  initial begin
    // power-on: the outputs may be unknown until the first reset
    #5 rst_n = 1'b0;
    armed = 1'b1;
    clocks(3);
    to_random_phase(); rst_n = 1'b1;
    clocks(6);

    // every dwell and count pair in every mode
    for (k = 0; k < 10; k++) begin
      one_test(dwells[k], counts[k], 0);
      one_test(dwells[k], counts[k], 1);
      one_test(dwells[k], counts[k], 2);
      one_test(dwells[k], counts[k], 4);
    end
    // short strobes at random phases
    for (k = 0; k < 40; k++) one_test(1 + k % 3, 1 + k % 4, 3);
    // random small words
    for (k = 0; k < 30; k++)
      one_test($unsigned($random(seed)) % 9, $unsigned($random(seed)) % 40, $unsigned($random(seed)) % 5);

    // a reset in the middle of a hold, at a random phase, then a test
    for (k = 0; k < 6; k++) begin
      wait_idle();
      dwell = 8'd3; count = 15'd40;
      to_random_phase(); strobe = 1'b1;
      clocks(1); to_random_phase(); strobe = 1'b0;
      while (t < 0) @(negedge clk);
      clocks($unsigned($random(seed)) % 50);
      reset_at_random_phase(1 + k % 3);
      clocks(4);
      one_test(2, 3, 0);
    end

    // a strobe held high across a reset's release starts no hold
    wait_idle();
    starts0 = starts;
    to_random_phase(); strobe = 1'b1;
    reset_at_random_phase(2);
    clocks(10);
    expect_starts(starts0, 0, "strobe high across reset");
    to_random_phase(); strobe = 1'b0;
    clocks(4);
    one_test(1, 1, 0);

    // strobes around a reset's release (R29), then a test
    release_cases();
    one_test(2, 3, 0);

    // the longest count (a 15-bit word, R33)
    one_test(2, 32767, 0);

    wait_idle();
    clocks(4);
    $display("test_ctrl bench: %0d checks, %0d holds, %0d release cases", checks, starts, rel_cases);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
