// laoris_model: real-number model of the Laoris filter and its calibration.
//
// Its parameters are one corner's or one mismatch sample's transistor measurements, written by
// benches/model.py to laoris_model_params.svh (found with iverilog -I): the replica's chopped
// mean G at every code (cal_en = 1), the filter's G1..G4 and X's own conductance (cal_en = 0,
// half unit on) at the codes where they were measured (has_g), the capacitances with their
// non-MIM loads, the replica input and threshold, the comparator's offset and lag, and the
// residual of the window at zero input.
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

  localparam real PI = 3.14159265358979;
  localparam real T_WIN = 64.0 / 128.0e3;  // the replica's window, s
  localparam real DT = 2.0e-9;  // integration step, s (2 ns)

  // ---- replica --------------------------------------------------------------------------
  // The cell integrates VQ onto the plates (CP) and its own output side (CS) together:
  //     (CP + CS) dv/dt = G_R(code) VQ + I_RES
  // G_R is the mean over the chopped window, (I(+VQ) - I(-VQ)) / (2 VQ): the cell's offset
  // current cancels between the halves. At the chop swap the cell side, holding +v, meets the
  // plates at -v (rule 2):
  //     v <- v (CP - CS) / (CP + CS)
  // so after 64 periods v(T) = G_R VQ T CP / (CP + CS)^2 = G_R VQ T / C_R_eff, with
  // C_R_eff = (CP + CS)^2 / CP ~ CP + 2 CS. I_RES is the residual at zero input (leakage into
  // the plates, charge injection), a constant current that ends the window at RESID VREF:
  //     I_RES = RESID VREF C_R_eff / T
  // int_rst shorts the plates and the cell's outputs: v = 0.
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

  always #(DT * 1.0e9) begin
    if (!cal_en || int_rst) v = 0.0;
    else v = v + (g_r(code) * VQ + I_RES) * DT / (CP + CS);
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
      .code(code),
      .cal_en(cal_en),
      .int_rst(int_rst),
      .chop(chop),
      .done(done)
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
