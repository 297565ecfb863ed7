// sar_tb: the self-checking bench of the calibration SAR (rtl/laoris_cal.sv) around the
// real-number model of the replica and comparator (model/laoris_model.sv).
//
// One run is one case, named by +case=NAME; benches/sar.py compiles the bench once for each set
// of model parameters (tests/cases/sar/*/laoris_model_params.svh, found with iverilog -I) and runs
// the cases. A run prints `note NAME: ...` lines and ends with exactly one line
//     case NAME pass: what was seen          or          case NAME FAIL: what was seen
// The comparator seen by the SAR is the model's, or one that the bench drives itself (stuck, an
// edge at a set time after int_rst falls, unknown), chosen by cmp_mode.
//
// Timing of the SAR (its header): edge 0 is the first rising clock edge after rst_n rises;
// cal_en rises on edge 2; WAIT to edge 34; trial k (bit 5 - k) has RESET from edge 34 + 70 k,
// int_rst falling on 38 + 70 k, chop rising on 70 + 70 k, cmp taken on 102 + 70 k (64 edges after
// int_rst fell), the decision on 104 + 70 k; done rises on edge 454. follow_search checks every
// output against that schedule after every rising edge (sampled on the falling edge that follows).

`timescale 1ns / 1ps

module sar_tb;

  localparam real T_CLK = 1.0e9 / 128.0e3;  // 7812.5 ns, the 128 kHz bench clock
  localparam integer N_DONE = 454;  // edges from edge 0 to done

  // ---- clock: rising edges at t = (k + 0.5) T_CLK while clk_on, else held low --------------
  logic clk = 1'b0;
  bit   clk_on = 1'b1;
  initial
    forever begin
      #(T_CLK / 2.0);
      if (clk_on) clk = 1'b1;
      #(T_CLK / 2.0);
      clk = 1'b0;
    end

  // index of the rising edge at (or last before) the present time
  function automatic integer edge_now();
    edge_now = $rtoi($floor(($realtime - T_CLK / 2.0) / T_CLK + 1.0e-6));
  endfunction

  // ---- the SAR, the model, and the bench's own comparator ------------------------------------
  logic rst_n = 1'b0;  // low from time 0, with no edge
  logic recal = 1'b0, ovr_en = 1'b0;
  logic [5:0] ovr_code = 6'd0;
  logic [5:0] code;
  logic cal_en, int_rst, chop, done, err;
  logic cmp, cmp_model, cmp_tb = 1'b0;
  integer cmp_mode = 0;  // 0: the model's comparator; 1: the bench's cmp_tb
  assign cmp = (cmp_mode == 0) ? cmp_model : cmp_tb;

  laoris_cal dut (.*);  // every port to the bench's signal of the same name

  laoris_model m (
      .code(code),
      .cal_en(cal_en),
      .int_rst(int_rst),
      .chop(chop),
      .cmp(cmp_model)
  );

  // ---- bookkeeping ----------------------------------------------------------------------------
  string  name;
  integer fails = 0;
  string  first_fail = "";
  string  seen = "";
  integer n_unknown = 0;
  realtime t_unknown = -1.0;

  task automatic fail(input string what);
    if (fails == 0) first_fail = what;
    fails = fails + 1;
    $display("note %s: %s", name, what);
  endtask

  // R13: no output is ever unknown, whatever the comparator does
  always @(code or cal_en or int_rst or chop or done or err)
    if ($realtime > 0.0 && (^{code, cal_en, int_rst, chop, done, err}) === 1'bx) begin
      if (n_unknown == 0) begin
        t_unknown = $realtime;
        $display("note %s: first unknown output at %.1f ns: %b %b %b %b %b %b", name, $realtime, code, cal_en, int_rst, chop, done, err);
      end
      n_unknown = n_unknown + 1;
    end

  function automatic string outs();
    outs = $sformatf("code=%0d cal_en=%b int_rst=%b chop=%b done=%b err=%b", code, cal_en,
                     int_rst, chop, done, err);
  endfunction

  // outputs at their reset values (code 32, the rest 0)
  function automatic bit at_reset();
    at_reset = (code === 6'd32) && (cal_en === 1'b0) && (int_rst === 1'b0) && (chop === 1'b0)
        && (done === 1'b0) && (err === 1'b0);
  endfunction

  // the model's crossing, in code units: the code x at which the window ends exactly on the
  // comparator's threshold (linear between codes), and the largest code that ends below it
  real    x_star;
  integer trunc_code;
  task automatic model_target();
    real v[0:63];
    real thr;
    thr = m.VREF + m.VOS;
    for (int c = 0; c < 64; c++)
      v[c] = m.K_WIN * m.g_r(c) * m.VQ * m.T_WIN / m.CR_EFF + m.RESID * m.VREF;
    trunc_code = 0;
    for (int c = 0; c < 64; c++) if (v[c] <= thr) trunc_code = c;
    x_star = -1.0;
    for (int c = 0; c < 63; c++)
      if (v[c] <= thr && v[c+1] > thr) x_star = c + (thr - v[c]) / (v[c+1] - v[c]);
  endtask

  // ---- the schedule: follow one search from edge e0 ---------------------------------------------
  // first_e: the first edge checked (edges 0 and 1 hold the reset values only after a reset);
  // code_hold: the code during WAIT (32 after a reset, the code before a recalibration);
  // expect_code, expect_err < 0: any. Returns the final code. Stops at the first mismatch.
  task automatic follow_search(input integer e0, input integer first_e, input integer code_hold,
                               input integer expect_code, input integer expect_err,
                               output integer final_code);
    integer e, k, p, bad;
    bit x_cal, x_ir, x_ch, x_dn;
    bad = 0;
    final_code = -1;
    while (edge_now() < e0 + N_DONE + 4 && bad == 0) begin
      @(negedge clk);
      e = edge_now() - e0;
      if (e < first_e) continue;
      x_dn = (e >= N_DONE);
      x_cal = (e >= 2 && e < N_DONE);
      x_ir = 1'b0;
      x_ch = 1'b0;
      if (e >= 2 && e < 34) x_ir = 1'b1;
      if (e >= 34 && e < N_DONE) begin
        k = (e - 34) / 70;
        p = (e - 34) % 70;
        x_ir = (p < 4);
        x_ch = (p >= 36);
        // trial k: its bit set, the bits below it clear
        if (code[5-k] !== 1'b1 || (code & ((6'd1 << (5 - k)) - 6'd1)) !== 6'd0) begin
          fail($sformatf("edge %0d (trial of bit %0d): %s", e, 5 - k, outs()));
          bad = 1;
        end
      end
      if (e < 2 && !at_reset()) begin
        fail($sformatf("edge %0d: not at reset values before edge 2: %s", e, outs()));
        bad = 1;
      end
      if (e >= 2 && e < 34 && code !== code_hold[5:0]) begin
        fail($sformatf("edge %0d (WAIT): code %0d, not the held %0d", e, code, code_hold));
        bad = 1;
      end
      if (!bad && (cal_en !== x_cal || int_rst !== x_ir || chop !== x_ch || done !== x_dn
                   || (e < N_DONE && err !== 1'b0))) begin
        fail($sformatf("edge %0d: %s, schedule wants cal_en=%b int_rst=%b chop=%b done=%b",
                       e, outs(), x_cal, x_ir, x_ch, x_dn));
        bad = 1;
      end
    end
    if (!bad) begin
      final_code = code;
      if (expect_code >= 0 && code !== expect_code[5:0])
        fail($sformatf("search ended at code %0d, wants %0d", code, expect_code));
      if (expect_err >= 0 && err !== expect_err[0])
        fail($sformatf("search ended at code %0d with err=%b, wants %0d", code, err, expect_err));
    end
  endtask

  // release rst_n at phase ph (0..1) of the clock period after rising edge k_at; returns edge 0
  task automatic release_at(input integer k_at, input real ph, output integer e0);
    real t;
    t = (k_at + 0.5 + ph) * T_CLK;
    #(t - $realtime);
    rst_n = 1'b1;
    e0 = (ph == 0.0) ? k_at : k_at + 1;
  endtask

  // the bench's comparator for one search: in trial k its output rises d[k] clock periods after
  // int_rst falls (d[k] < 0: stays low) and falls when int_rst rises again; xwin > 0 makes it
  // unknown for xwin periods around the capture edge instead
  real d[6];
  task automatic drive_cmp(input real xwin);
    for (int k = 0; k < 6; k++) begin
      @(negedge int_rst);
      cmp_tb = 1'b0;
      if (xwin > 0.0) begin
        #((64.0 - xwin / 2.0) * T_CLK) cmp_tb = 1'bx;
        #(xwin * T_CLK) cmp_tb = 1'b0;
      end else if (d[k] >= 0.0) begin
        #(d[k] * T_CLK) cmp_tb = 1'b1;
      end
      @(posedge int_rst or posedge done);
      cmp_tb = 1'b0;
    end
  endtask

  // ---- the cases ------------------------------------------------------------------------------
  integer e0, fc, fc2;

  // a recal request: high from 0.3 to 0.3 + w periods after rising edge k_r; the search it starts
  // has edge 0 at k_r + 1 (WAIT from the third edge after recal rises)
  task automatic request(input integer k_r, input real w, output integer e0);
    #((k_r + 0.8) * T_CLK - $realtime);
    recal = 1'b1;
    if (w > 0.0) #(w * T_CLK) recal = 1'b0;
    e0 = k_r + 1;
  endtask

  initial begin
    if (!$value$plusargs("case=%s", name)) begin
      $display("case none FAIL: no +case=NAME given");
      $finish(0);
    end
    model_target();


      // R2: G exactly between two codes (the parameter set places it); the search truncates to
      // the lower code, and dac6's half unit puts the filter on the crossing itself
      if (name == "mid_code") begin
        release_at(20, 0.4, e0);
        follow_search(e0, -1, 32, trunc_code, 0, fc);
        seen = $sformatf("crossing at code %.3f, search ended at %0d (wants %0d), with the half unit %.1f: %+.3f LSB",
                         x_star, fc, trunc_code, fc + 0.5, fc + 0.5 - x_star);
        if (x_star < 0.0) fail("the parameter set has no crossing");
        else if (fc + 0.5 - x_star > 0.5 || fc + 0.5 - x_star < -0.5)
          fail($sformatf("with the half unit %+.3f LSB off the crossing", fc + 0.5 - x_star));
      end

      // the whole schedule once, on the model: WAIT, six trials, done
      else if (name == "schedule") begin
        release_at(20, 0.4, e0);
        follow_search(e0, -1, 32, trunc_code, 0, fc);
        seen = $sformatf("every output on schedule for %0d edges, done on edge %0d, code %0d",
                         N_DONE + 4, N_DONE, fc);
      end

      // R1: a comparator edge 63.5 periods after int_rst falls is taken (bit cleared), one at
      // 64.5 is not (bit kept); set a puts 63.5 on bits 5, 3, 1, set b on bits 4, 2, 0
      else if (name == "edge_63p5_64p5_a" || name == "edge_63p5_64p5_b") begin
        bit a;
        a = (name == "edge_63p5_64p5_a");
        for (int k = 0; k < 6; k++) d[k] = ((k % 2 == 0) == a) ? 63.5 : 64.5;
        cmp_mode = 1;
        release_at(20, 0.4, e0);
        fork
          drive_cmp(0.0);
        join_none
        follow_search(e0, -1, 32, a ? 21 : 42, 0, fc);
        seen = $sformatf("edges at 63.5 on bits %s, 64.5 on the others: code %0d (wants %0d: the 63.5 bits cleared)",
                         a ? "5 3 1" : "4 2 0", fc, a ? 21 : 42);
      end

      // R13: the comparator unknown for the whole search, unknown for half a period around each
      // capture edge, or changing exactly on the capture edge
      else if (name == "cmp_unknown") begin
        cmp_mode = 1;
        cmp_tb = 1'bx;
        release_at(20, 0.4, e0);
        follow_search(e0, -1, 32, -1, -1, fc);
        seen = $sformatf("cmp = x throughout: done on edge %0d, code %0d err %b", N_DONE, fc, err);
        // an unknown cmp is read as 0 (no output unknown): every bit kept, code 63, err
        if (fc != 63 || err !== 1'b1) fail($sformatf("cmp = x read otherwise than 0: %s", outs()));
      end
      else if (name == "cmp_unknown_at_capture") begin
        cmp_mode = 1;
        for (int k = 0; k < 6; k++) d[k] = -1.0;
        release_at(20, 0.4, e0);
        fork
          drive_cmp(0.5);
        join_none
        follow_search(e0, -1, 32, -1, -1, fc);
        seen = $sformatf("cmp = x from 63.75 to 64.25 periods: done on edge %0d, code %0d err %b",
                         N_DONE, fc, err);
      end
      else if (name == "cmp_edge_on_capture") begin
        cmp_mode = 1;
        for (int k = 0; k < 6; k++) d[k] = 64.0;
        release_at(20, 0.4, e0);
        fork
          drive_cmp(0.0);
        join_none
        follow_search(e0, -1, 32, -1, -1, fc);
        seen = $sformatf("cmp rising on the capture edge: done on edge %0d, code %0d err %b", N_DONE,
                         fc, err);
      end

      // R7, R19: rst_n released at each phase of the clock; for the release on the edge either
      // that edge or the next is edge 0, and the whole SAR moves on the same one
      else if (name == "release_ph000" || name == "release_ph001" || name == "release_ph125"
               || name == "release_ph250" || name == "release_ph375" || name == "release_ph500"
               || name == "release_ph625" || name == "release_ph750" || name == "release_ph875"
               || name == "release_ph999") begin
        real ph;
        string digits;
        digits = name.substr(10, 12);
        if (name == "release_ph000") ph = 0.0;
        else if (name == "release_ph001") ph = 0.001 / T_CLK;  // 1 ps after the edge
        else if (name == "release_ph999") ph = 1.0 - 0.001 / T_CLK;  // 1 ps before the next
        else ph = digits.atoi() / 1000.0;
        release_at(20, ph, e0);
        if (ph == 0.0) begin
          // released on edge 20: that edge or the next is edge 0, as cal_en shows two edges on
          while (edge_now() < 21) begin
            @(negedge clk);
            if (!at_reset()) fail($sformatf("edge %0d: not at reset values: %s", edge_now(), outs()));
          end
          @(negedge clk);  // edge 22
          if (cal_en !== 1'b1) e0 = 21;
          follow_search(e0, -1, 32, trunc_code, 0, fc);
        end else follow_search(e0, -1, 32, trunc_code, 0, fc);
        seen = $sformatf("released %.3f ns after edge 20: edge 0 is edge %0d, done on edge %0d, code %0d",
                         ph * T_CLK, e0, e0 + N_DONE, fc);
      end

      // R7, R19: rst_n pulsed low in the middle of the search (0.3 periods, between two edges;
      // 3.2 periods, across edges) and after done: reset values at once, then a whole new search
      else if (name == "reset_pulse_short" || name == "reset_pulse_long"
               || name == "reset_pulse_after_done") begin
        real w;
        integer k_at;
        w = (name == "reset_pulse_long") ? 3.2 : 0.3;
        release_at(20, 0.4, e0);
        k_at = (name == "reset_pulse_after_done") ? e0 + N_DONE + 20 : e0 + 34 + 70 * 2 + 50;
        #((k_at + 0.6) * T_CLK - $realtime);  // in trial 2's ramp with chop high, or after done
        rst_n = 1'b0;
        #0.001;
        if (!at_reset()) fail($sformatf("1 ps after rst_n fell: %s", outs()));
        #(w * T_CLK - 0.001);
        if (!at_reset()) fail($sformatf("rst_n low %.1f periods: %s", w, outs()));
        rst_n = 1'b1;
        e0 = edge_now() + 1;
        follow_search(e0, -1, 32, trunc_code, 0, fc);
        seen = $sformatf("rst_n low %.1f periods from 0.6 after edge %0d: reset values at once; a new search from edge %0d, code %0d",
                         w, k_at, e0, fc);
      end

      // no clock at all: the reset values from the level of rst_n, low and released
      else if (name == "no_clock") begin
        clk_on = 1'b0;
        #5000;
        if (!at_reset()) fail($sformatf("rst_n low, no clock: %s", outs()));
        rst_n = 1'b1;
        #5000;
        if (!at_reset()) fail($sformatf("rst_n released, no clock, 5 us: %s", outs()));
        #1.0e6;
        if (!at_reset()) fail($sformatf("rst_n released, no clock, 1 ms: %s", outs()));
        seen = $sformatf("rst_n low, then released 1 ms, no clock edge: %s", outs());
      end

      // a comparator stuck high or low: the search ends at 0 or 63 with err
      else if (name == "cmp_stuck_high" || name == "cmp_stuck_low") begin
        bit hi;
        hi = (name == "cmp_stuck_high");
        cmp_mode = 1;
        cmp_tb = hi;
        release_at(20, 0.4, e0);
        follow_search(e0, -1, 32, hi ? 0 : 63, 1, fc);
        seen = $sformatf("cmp = %b throughout: code %0d, err %b", hi, fc, err);
      end

      // recalibration: after done, recal rises and stays high; done and err fall on the third
      // edge after, WAIT holds the code, a whole search follows, and recal held high asks once.
      // Then with the comparator stuck high, a second request: err; a third on the model again
      // clears it.
      else if (name == "recal") begin
        integer n_again;
        release_at(20, 0.4, e0);
        follow_search(e0, -1, 32, trunc_code, 0, fc);
        request(e0 + N_DONE + 10, 0.0, e0);  // recal rises and stays high
        follow_search(e0, 2, fc, trunc_code, 0, fc2);
        n_again = 0;
        for (int i = 0; i < 600; i++) begin
          @(negedge clk);
          if (done !== 1'b1 || cal_en !== 1'b0) n_again = n_again + 1;
        end
        if (n_again != 0) fail($sformatf("recal held high asked again (%0d edges off done)", n_again));
        seen = $sformatf("search %0d; recal held high: one more search, %0d, then done held 600 edges", fc, fc2);
        recal = 1'b0;
        cmp_mode = 1;
        cmp_tb = 1'b1;  // the comparator stuck high from now on
        request(edge_now() + 20, 1.2, e0);  // a request 1.2 periods long
        follow_search(e0, 2, fc2, 0, 1, fc);
        cmp_mode = 0;
        request(edge_now() + 5, 1.2, e0);
        if (err !== 1'b1) fail("err fell before the request was taken");
        follow_search(e0, 2, 0, trunc_code, 0, fc2);
        seen = {seen, $sformatf("; stuck high: %0d with err; on the model again: %0d, err %b", fc, fc2, err)};
      end

      // test override: mid-search ovr_en rises with ovr_code 45; from the third edge code = 45 and
      // cal_en, int_rst, chop, done, err = 0; ovr_code moves to 7; ovr_en falls: a whole search
      else if (name == "override") begin
        integer k_on;
        release_at(20, 0.4, e0);
        k_on = e0 + 34 + 70 * 3 + 20;
        #((k_on + 0.3) * T_CLK - $realtime);
        ovr_code = 6'd45;
        ovr_en   = 1'b1;
        repeat (2) @(negedge clk);
        if (cal_en !== 1'b1) fail($sformatf("2 edges after ovr_en: search stopped already: %s", outs()));
        @(negedge clk);
        for (int i = 0; i < 200; i++) begin
          if (i == 100) ovr_code = 6'd7;
          if (code !== ((i > 100) ? 6'd7 : 6'd45) || cal_en !== 1'b0 || int_rst !== 1'b0
              || chop !== 1'b0 || done !== 1'b0 || err !== 1'b0) begin
            fail($sformatf("override, edge %0d after ovr_en: %s", i + 3, outs()));
            break;
          end
          @(negedge clk);
        end
        #(0.3 * T_CLK) ovr_en = 1'b0;
        e0 = edge_now() + 1;  // WAIT from the third edge after ovr_en falls
        follow_search(e0, 2, 7, trunc_code, 0, fc);
        seen = $sformatf("ovr_code 45 then 7 taken with cal_en 0; after ovr_en falls a search ends at %0d", fc);
      end

      // override held through a reset: the reset values while rst_n is low, then the given code
      // with cal_en never rising
      else if (name == "override_in_reset") begin
        integer n_cal;
        ovr_en   = 1'b1;
        ovr_code = 6'd45;
        #(10.0 * T_CLK);
        if (!at_reset()) fail($sformatf("rst_n low, ovr_en high: %s", outs()));
        release_at(20, 0.4, e0);
        n_cal = 0;
        repeat (2) begin
          @(negedge clk);
          if (!at_reset()) fail($sformatf("before edge 2: %s", outs()));
        end
        repeat (100) begin
          @(negedge clk);
          if (cal_en !== 1'b0) n_cal = n_cal + 1;
        end
        if (code !== 6'd45 || n_cal != 0 || done !== 1'b0)
          fail($sformatf("100 edges after release: %s, cal_en high on %0d edges", outs(), n_cal));
        seen = $sformatf("reset values while rst_n low; after release %s, cal_en high on %0d edges", outs(), n_cal);
      end

      else begin
        $display("case %s FAIL: no such case", name);
        $finish(0);
      end

    if (n_unknown != 0)
      fail($sformatf("an output was unknown %0d times, first at %.1f ns", n_unknown, t_unknown));
    if (fails == 0) $display("case %s pass: %s", name, seen);
    else $display("case %s FAIL: %s (%0d checks failed; first: %s)", name, seen, fails, first_fail);
    $finish(0);
  end

  // watchdog: no case runs past 3000 clock periods
  initial begin
    #(3000.0 * T_CLK);
    $display("case %s FAIL: watchdog at 3000 clock periods (%0d checks failed so far)", name, fails);
    $finish(0);
  end

endmodule
