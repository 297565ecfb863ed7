// Laoris model parameters for the SAR bench (benches/sar_tb.sv): a test input, not a corner.
// The replica ends its 64-period window (T = 500 us) exactly on the comparator's threshold when
// G T / C_R = 1: G* = 5 pF / 500 us = 10 nS. Here G runs 2 % of G* a code and reaches G* at code
// 42.5, exactly between codes 42 and 43 (design review R2): code 42 ends 1 % below the threshold,
// code 43 1 % above. The search must end at 42, and dac6's half unit puts the filter at 42.5.
// No offset, lag, residual or cell-side capacitance; the filter's G are not used (has_g = 0).
  localparam real VQ = 0.1;        // replica input, V
  localparam real VREF = 0.1;      // comparator threshold, V
  localparam real CP = 5.0e-12;    // C_R, F
  localparam real CS = 0.0;        // cell side of the output chop, F
  localparam real C1 = 15.0e-12;   // X, F
  localparam real C2 = 7.5e-12;    // OUT, F
  localparam real VOS = 0.0;       // comparator offset, V
  localparam real LAG = 0.0;       // comparator lag, s
  localparam real RESID = 0.0;     // window residual at zero input, / VREF
  localparam real K_WIN = 1.0;     // the window's own gain
  localparam real X_MID = 42.5;    // the code at which G = G*
  function automatic real g_r(input logic [5:0] c);
    g_r = 10.0e-9 * (1.0 + 0.02 * (c - X_MID));
  endfunction
  function automatic logic has_g(input logic [5:0] c);
    has_g = 1'b0;
  endfunction
  function automatic real g1(input logic [5:0] c);
    g1 = 0.0;
  endfunction
  function automatic real g2(input logic [5:0] c);
    g2 = 0.0;
  endfunction
  function automatic real g3(input logic [5:0] c);
    g3 = 0.0;
  endfunction
  function automatic real g4(input logic [5:0] c);
    g4 = 0.0;
  endfunction
  function automatic real gx(input logic [5:0] c);
    gx = 0.0;
  endfunction
