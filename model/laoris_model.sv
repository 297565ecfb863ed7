// laoris_model: real-number model of the Laoris filter and its calibration.
//
// Its parameters are one corner's or one mismatch sample's transistor measurements, written by
// benches/model.py to laoris_model_params.svh (found with iverilog -I): the replica's chopped
// mean G at every code (cal_en = 1), the filter's G1..G4 and X's own conductance (cal_en = 0,
// half unit on) at the codes where they were measured (has_g), the capacitances with their
// non-MIM loads, the replica input and threshold, the comparator's offset and lag, the residual
// of the window at zero input, and the bias settling after a code step (LAORIS_F_SETTLE).
// Rules it follows: model/README.md.
//
// laoris_model_run runs it against rtl/laoris_cal.sv (the SAR as it is) with a 128 kHz clock and
// prints each trial, the final code (code = N) and the filter's cutoff at that code (fc_hz = F),
// or a note instead of the cutoff where the parameters hold no filter G at that code (the bench's
// first run, which only asks for the code).
//
//   iverilog -g2012 -I DIR -s laoris_model_run -o m.vvp model/laoris_model.sv rtl/laoris_cal.sv

`timescale 1ns / 1ps

module laoris_model (
    input  logic [5:0] code,
    input  logic       cal_en,
    input  logic       int_rst,
    input  logic       chop,
    output logic       cmp
);

  `include "laoris_model_params.svh"
  // the replica's bias settling (below); parameter sets that do not define it (the SAR bench's
  // test inputs) have none
`ifdef LAORIS_F_SETTLE
  localparam real F_SETTLE = `LAORIS_F_SETTLE;
`else
  localparam real F_SETTLE = 0.0;
`endif

  localparam real PI = 3.14159265358979;
  localparam real T_WIN = 64.0 / 128.0e3;  // the replica's window, s
  localparam real DT = 2.0e-9;  // integration step, s (2 ns)

  // ---- replica --------------------------------------------------------------------------
  // The cell integrates VQ onto the plates (CP) and its own output side (CS) together:
  //     (CP + CS) dv/dt = G_R(code) VQ + I_RES           (with K_WIN below)
  // G_R is the mean over the chopped window, (I(+VQ) - I(-VQ)) / (2 VQ): the cell's offset
  // current cancels between the halves. At the chop swap the cell side, holding +v, meets the
  // plates at -v (rule 2):
  //     v <- v (CP - CS) / (CP + CS)
  // so after 64 periods v(T) = G_R VQ T CP / (CP + CS)^2 = G_R VQ T / C_R_eff, with
  // C_R_eff = (CP + CS)^2 / CP ~ CP + 2 CS. I_RES is the residual at zero input (leakage into
  // the plates, charge injection), a constant current that ends the window at RESID VREF:
  //     I_RES = RESID VREF C_R_eff / T
  // K_WIN is the window's own gain on its signal: the transistor window at one code ends at
  // K_WIN G_R VQ T / C_R_eff + RESID VREF (the ramp moves the cell's outputs, and the
  // comparator loads the plates, which no DC or small-signal point shows); the model scales
  // G_R by it at every code:
  //     (CP + CS) dv/dt = K_WIN G_WIN VQ + I_RES
  // int_rst shorts the plates and the cell's outputs: v = 0.
  // F_SETTLE is the replica's bias settling: the SAR changes the code at the start of RESET, 4
  // periods before the window, and nbias, pbias and the cell have not settled when it starts. A
  // window after a step from code p to code c ends as one at the fixed
  //     G_WIN = G_R(c) + F_SETTLE (G_R(p) - G_R(c))
  // (measured on the transistors at the model's code after one code step; the settling after
  // cal_en rises, before the first trial, is left out: that trial is far from its threshold).
  localparam real CR_EFF = (CP + CS) * (CP + CS) / CP;
  localparam real I_RES = RESID * VREF * CR_EFF / T_WIN;

  // ---- comparator -------------------------------------------------------------------------
  // cmp = 1 when v - VREF > VOS, seen LAG later (its lag on the 0.2 mV/us ramp that the window
  // ends on; a transport delay); held low while cal_en = 0.
  real  v;  // v(a) - v(b), V
  logic above, seen;
  initial begin
    v     = 0.0;
    above = 1'b0;
    seen  = 1'b0;
  end

  logic [5:0] last_code;  // the previous window's code
  real g_win;
  initial begin
    last_code = 6'd32;
    g_win = g_r(6'd32);
  end
  always @(negedge int_rst)
    if (cal_en) begin
      g_win = g_r(code) + F_SETTLE * (g_r(last_code) - g_r(code));
      last_code = code;
    end

  always #(DT * 1.0e9) begin
    if (!cal_en || int_rst) v = 0.0;
    else v = v + (K_WIN * g_win * VQ + I_RES) * DT / (CP + CS);
    above = (v - VREF) > VOS;
  end

  always @(chop) if (cal_en && !int_rst) v = v * (CP - CS) / (CP + CS);

  always @(above) seen <= #(LAG * 1.0e9) above;
  assign cmp = cal_en & seen;

  // ---- filter -----------------------------------------------------------------------------
  //     C1 dX/dt    = G1 Vin - G2 Vout - GX X
  //     C2 dVout/dt = G3 X   - G4 Vout
  // G1..G4 and GX at the code with the half unit (cal_en = 0); G4 holds OUT's own conductance.
  //     H(s) = G1 G3 / ((s C1 + GX)(s C2 + G4) + G2 G3)
  //     w0 = sqrt(G2 G3 / (C1 C2)), Q = sqrt(G2 G3 C2 / C1) / G4 (for GX = 0)
  function automatic real h_mag(input real f, input logic [5:0] c);
    real w, re, im;
    w  = 2.0 * PI * f;
    re = gx(c) * g4(c) - w * w * C1 * C2 + g2(c) * g3(c);
    im = w * (C1 * g4(c) + C2 * gx(c));
    h_mag = g1(c) * g3(c) / $sqrt(re * re + im * im);
  endfunction

  // the cutoff: |H(j 2 pi fc)| = H(0) / sqrt(2), by bisection in log f (one crossing, also when
  // Q > 0.707 peaks the response below it)
  function automatic real cutoff(input logic [5:0] c);
    real lo, hi, mid, target;
    target = h_mag(0.0, c) / $sqrt(2.0);
    lo = 1.0e-3;
    hi = 1.0e9;
    repeat (200) begin
      mid = $sqrt(lo * hi);
      if (h_mag(mid, c) > target) lo = mid;
      else hi = mid;
    end
    cutoff = $sqrt(lo * hi);
  endfunction

endmodule


// laoris_model_run: the SAR and the model, 128 kHz clock, reset released on a falling edge.
module laoris_model_run;

  localparam real T_CLK = 1.0e9 / 128.0e3;  // ns

  logic clk = 1'b0, rst_n = 1'b0;
  logic cmp;
  logic [5:0] code;
  logic cal_en, int_rst, chop, done;

  always #(T_CLK / 2.0) clk = ~clk;

  laoris_cal sar (
      .clk(clk),
      .rst_n(rst_n),
      .cmp(cmp),
      .recal(1'b0),
      .ovr_en(1'b0),
      .ovr_code(6'd0),
      .code(code),
      .cal_en(cal_en),
      .int_rst(int_rst),
      .chop(chop),
      .done(done),
      .err()
  );

  laoris_model m (
      .code(code),
      .cal_en(cal_en),
      .int_rst(int_rst),
      .chop(chop),
      .cmp(cmp)
  );

  // each trial: the SAR takes cmp on the 64th rising edge after int_rst falls
  integer edges = 0;
  always @(negedge int_rst) edges = 0;
  always @(posedge clk)
    if (cal_en && !int_rst) begin
      edges = edges + 1;
      if (edges == 64)
        $display("trial code=%0d v_mv=%.5f thr_mv=%.5f cmp=%b", code, m.v * 1.0e3,
                 (m.VREF + m.VOS) * 1.0e3, cmp);
    end

  initial begin
    #(10.0 * T_CLK) rst_n = 1'b1;  // on a falling edge of clk
    fork
      begin
        wait (done);
        #(T_CLK);
        $display("code = %0d", code);
        if (m.has_g(code)) $display("fc_hz = %.9g", m.cutoff(code));
        else $display("note: no filter G at code %0d in the parameters: no cutoff", code);
        $display("cr_eff_pf = %.6g", m.CR_EFF * 1.0e12);
      end
      begin
        #(600.0 * T_CLK);
        $display("error: done did not rise within 600 clock periods");
      end
    join_any
    $finish;
  end

endmodule


// laoris_filter: the biquad's signal path in the time domain, at the one code SP_CODE whose
// large-signal currents and noise the parameters hold (deck a of benches/model.py at the model's
// code: a slow transient with X and OUT held by sources, and .noise). Vin, X and Vout are differential voltages; the
// step task advances the state by DT.
//     C1 dX/dt    = I1(Vin) - I2(Vout) - IX(X) + nX(t)
//     C2 dVout/dt = I3(X)   - I4(Vout)         + nO(t)
// I1..I4 are the cells' differential output currents against their differential input (G1 on
// Vin, G2 on Vout into X; G3 on X, G4 with OUT's own conductance on Vout into OUT), IX is X's own
// conductance, each a table on VD0 + k VDS (k = 0 .. NVD-1), linear between points and along the
// end segment beyond them. The two cells on a node share one output and one CMFB, so only their
// sum at zero input is seen: I1 and I3 carry their node's offset current (I1(0) = ix(0, 0, 0),
// I3(0) = io(0, 0, 0)), and I2(0) = I4(0) = IX(0) = 0. Each table's slope at zero equals the
// small-signal G1..G4, gX of the parameters (the bench scales each table about its zero point to
// the .ac holds' G and checks that the two agreed).
// Noise (noise_on = 1): currents into X and OUT, each white plus 1/f,
//     S_X(f) = SX_W + SX_F / f,   S_O(f) = SO_W + SO_F / f   (A^2/Hz, one-sided)
// fitted by the bench to ngspice's output density with |Vout/iX| = G3 / |D| and
// |Vout/iO| = |j w C1 + gX| / |D|, D = (j w C1 + gX)(j w C2 + G4) + G2 G3. The white part is one
// normal sample a step, variance S_W / (2 DT). The 1/f part is the sum of NSEC first-order
// (Ornstein-Uhlenbeck) sections at F_SEC(k) = 0.02 Hz x sqrt(10)^k, each of variance
// S_F ln(10) / M (M = 2 sections a decade): sum_k (2 v / (pi f_k)) / (1 + (f / f_k)^2) = S_F / f
// between the ends, and each section steps exactly over its own step h_k,
//     y <- a y + sqrt(v (1 - a^2)) n,   a = exp(-2 pi f_k h_k),   n ~ N(0, 1) ($dist_normal, seed SEED),
// h_k = DT, or N_SLOW DT for the sections below F_SLOW (held between their steps: they carry
// nothing near the rate 1 / h_k).
// Integration: Heun's method (second order), the input linear over the step, the noise held.
module laoris_filter #(
    parameter real    DT   = 10.0e-6,
    parameter integer SEED = 1
);

  `include "laoris_model_params.svh"

  localparam real PI = 3.14159265358979;
  localparam integer NSEC = 13;
  localparam real M_SEC = 2.0;
  localparam integer N_SLOW = 100;
  localparam real F_SLOW = 10.0;  // Hz: 2 pi F_SLOW N_SLOW DT = 0.06 at 10 us

  real x, vout;  // V(X), V(OUT), differential
  logic noise_on;
  integer seed;
  real nx, no;  // this step's noise currents into X and OUT, A
  real yx[0:NSEC-1], yo[0:NSEC-1];
  real a_sec[0:NSEC-1], bx_sec[0:NSEC-1], bo_sec[0:NSEC-1], sx_sec, so_sec, sx_w, so_w;
  integer slow[0:NSEC-1], n_step;
  real ti1[0:NVD-1], ti2[0:NVD-1], ti3[0:NVD-1], ti4[0:NVD-1], tix[0:NVD-1];  // the tables

  initial begin
    x = 0.0;
    vout = 0.0;
    noise_on = 1'b0;
    seed = SEED;
    nx = 0.0;
    no = 0.0;
    sx_sec = $sqrt(SX_F * $ln(10.0) / M_SEC);
    so_sec = $sqrt(SO_F * $ln(10.0) / M_SEC);
    for (int k = 0; k < NVD; k++) begin
      ti1[k] = t_i1(k);
      ti2[k] = t_i2(k);
      ti3[k] = t_i3(k);
      ti4[k] = t_i4(k);
      tix[k] = t_ix(k);
    end
    sx_w = $sqrt(SX_W / (2.0 * DT));
    so_w = $sqrt(SO_W / (2.0 * DT));
    n_step = 0;
    for (int k = 0; k < NSEC; k++) begin
      slow[k] = (f_sec(k) < F_SLOW);
      a_sec[k] = $exp(-2.0 * PI * f_sec(k) * DT * (slow[k] ? N_SLOW : 1));
      bx_sec[k] = sx_sec * $sqrt(1.0 - a_sec[k] * a_sec[k]);
      bo_sec[k] = so_sec * $sqrt(1.0 - a_sec[k] * a_sec[k]);
      yx[k] = sx_sec * normal();  // each section starts in its steady state
      yo[k] = so_sec * normal();
    end
  end

  function automatic real f_sec(input integer k);
    f_sec = 0.02 * (10.0 ** (k / M_SEC));
  endfunction

  function real normal();
    normal = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // a table at v: its segment k and the fraction u - k along it
  integer lk;
  real lu;
  task seg(input real v);
    lu = (v - VD0) / VDS;
    lk = $floor(lu);
    if (lk < 0) lk = 0;
    if (lk > NVD - 2) lk = NVD - 2;
    lu = lu - lk;
  endtask

  real dx, dout;  // dX/dt, dVout/dt
  task deriv(input real vin, input real xv, input real ov);
    real i1, i2, i3, i4, ix;
    seg(vin);
    i1 = ti1[lk] + (ti1[lk+1] - ti1[lk]) * lu;
    seg(ov);
    i2 = ti2[lk] + (ti2[lk+1] - ti2[lk]) * lu;
    i4 = ti4[lk] + (ti4[lk+1] - ti4[lk]) * lu;
    seg(xv);
    i3 = ti3[lk] + (ti3[lk+1] - ti3[lk]) * lu;
    ix = tix[lk] + (tix[lk+1] - tix[lk]) * lu;
    dx = (i1 - i2 - ix + nx) / C1;
    dout = (i3 - i4 + no) / C2;
  endtask

  // one step of DT with the input going from vin0 to vin1
  task step(input real vin0, input real vin1);
    real kx1, ko1, kx2, ko2;
    if (noise_on) begin
      nx = (sx_w > 0.0) ? sx_w * normal() : 0.0;
      no = (so_w > 0.0) ? so_w * normal() : 0.0;
      for (int k = 0; k < NSEC; k++) begin
        if (!slow[k] || n_step % N_SLOW == 0) begin
          if (sx_sec > 0.0) yx[k] = a_sec[k] * yx[k] + bx_sec[k] * normal();
          if (so_sec > 0.0) yo[k] = a_sec[k] * yo[k] + bo_sec[k] * normal();
        end
        nx = nx + yx[k];
        no = no + yo[k];
      end
      n_step = n_step + 1;
    end else begin
      nx = 0.0;
      no = 0.0;
    end
    deriv(vin0, x, vout);
    kx1 = dx;
    ko1 = dout;
    deriv(vin1, x + DT * kx1, vout + DT * ko1);
    kx2 = dx;
    ko2 = dout;
    x = x + DT * (kx1 + kx2) / 2.0;
    vout = vout + DT * (ko1 + ko2) / 2.0;
  endtask

  // the DC state at Vin = vin (no noise): the state equations relaxed to rest
  task automatic settle(input real vin);
    repeat (integer'(20.0 * (C1 + C2) / (g2(SP_CODE) + g4(SP_CODE)) / DT)) step(vin, vin);
  endtask

endmodule


// laoris_record_run: a record through laoris_filter. The input file holds one "t vin" pair a line
// (s, V differential; equal steps); the output file gets "t vout" at the same instants (or, with
// +avg=1, the mean of vout over the interval ending there, for noise records). The filter starts
// at its DC state for the record's first value (offsets included). +noise=1 adds the noise
// currents. Prints the number of samples (samples = N) and the DC output at zero input.
//
//   iverilog -g2012 -I DIR -s laoris_record_run -o r.vvp model/laoris_model.sv
//   vvp -n r.vvp +in=REC +out=OUT [+noise=1] [+avg=1] [+seed=N]
module laoris_record_run;

  localparam real DT = 10.0e-6;

  laoris_filter #(.DT(DT)) f ();

  string fin, fout;
  integer fi, fo, n, rc, noise, avg, seed, sub;
  real t0, v0, t1, v1, h, acc;

  initial begin
    if (!$value$plusargs("in=%s", fin) || !$value$plusargs("out=%s", fout)) begin
      $display("error: +in=FILE and +out=FILE are required");
      $finish;
    end
    if (!$value$plusargs("noise=%d", noise)) noise = 0;
    if (!$value$plusargs("avg=%d", avg)) avg = 0;
    if ($value$plusargs("seed=%d", seed)) f.seed = seed;
    fi = $fopen(fin, "r");
    fo = $fopen(fout, "w");
    if (fi == 0 || fo == 0) begin
      $display("error: cannot open %s or %s", fin, fout);
      $finish;
    end
    f.settle(0.0);
    $display("vout_dc_zero_in_mv = %.6g", f.vout * 1.0e3);
    rc = $fscanf(fi, "%f %f\n", t0, v0);
    if (rc != 2) begin
      $display("error: %s: no first sample", fin);
      $finish;
    end
    f.settle(v0);
    f.noise_on = (noise != 0);
    $fwrite(fo, "%.9e %.9e\n", t0, f.vout);
    n = 1;
    while (!$feof(fi)) begin
      rc = $fscanf(fi, "%f %f\n", t1, v1);
      if (rc != 2) begin
        $display("error: %s: line %0d unreadable", fin, n + 1);
        $finish;
      end
      // the interval in sub-steps of at most DT, the input linear across it
      sub = $ceil((t1 - t0) / DT - 1.0e-6);
      if (sub < 1) begin
        $display("error: %s: time does not rise at line %0d", fin, n + 1);
        $finish;
      end
      h = (t1 - t0) / sub;
      if (h < DT * (1.0 - 1.0e-9) || h > DT * (1.0 + 1.0e-9)) begin
        $display("error: %s: sample step %.6g s is not a multiple of %.6g s", fin, t1 - t0, DT);
        $finish;
      end
      acc = 0.0;
      for (int k = 0; k < sub; k++) begin
        f.step(v0 + (v1 - v0) * k / sub, v0 + (v1 - v0) * (k + 1) / sub);
        acc = acc + f.vout;
      end
      $fwrite(fo, "%.9e %.9e\n", t1, avg ? acc / sub : f.vout);
      t0 = t1;
      v0 = v1;
      n = n + 1;
    end
    $fclose(fi);
    $fclose(fo);
    $display("samples = %0d", n);
    $finish;
  end

endmodule


// laoris_sweep_run: the biquad's cutoff (laoris_model's) at every code whose filter G the
// parameters hold: one "sweep code=C fc_hz=F" line a code.
//
//   iverilog -g2012 -I DIR -s laoris_sweep_run -o s.vvp model/laoris_model.sv
module laoris_sweep_run;

  logic cmp;
  laoris_model m (
      .code(6'd0),
      .cal_en(1'b0),
      .int_rst(1'b1),
      .chop(1'b0),
      .cmp(cmp)
  );

  initial begin
    for (int c = 0; c < 64; c++)
      if (m.has_g(c)) $display("sweep code=%0d fc_hz=%.9g", c, m.cutoff(c));
    $finish;
  end

endmodule
