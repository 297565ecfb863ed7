// reset_tb: the Icarus reset test of the calibration SAR (rtl/laoris_cal.sv; design review R19,
// R23). rst_n is low from time 0 with no edge of it, every other input is unknown (x) and no clock
// edge ever comes; rst_n is released at 10 us. The outputs are read while rst_n is low (5 us),
// just after the release (10.001 us) and with the clock still stopped (20 us, 1 ms). Prints one
// line a check and then
//     unknown_outputs = N    output bits (code[5:0], cal_en, int_rst, chop, done, err) that are x
//                            or z at one check or more
//     iverilog -g2012 -o reset.vvp benches/reset_tb.sv rtl/laoris_cal.sv && vvp -n reset.vvp

`timescale 1ns / 1ps

module reset_tb;

  logic       clk = 1'bx, cmp = 1'bx, recal = 1'bx, ovr_en = 1'bx;
  logic [5:0] ovr_code = 6'bxxxxxx;
  logic       rst_n = 1'b0;  // low from time 0, with no edge
  logic [5:0] code;
  logic cal_en, int_rst, chop, done, err;

  laoris_cal dut (.*);  // every port to the bench's signal of the same name

  logic [10:0] bad = '0;  // a bit for each output bit unknown at some check

  task automatic check(input string when);
    logic [10:0] o;
    o = {code, cal_en, int_rst, chop, done, err};
    for (int i = 0; i < 11; i++) if (o[i] !== 1'b0 && o[i] !== 1'b1) bad[i] = 1'b1;
    $display("check %s: code=%b cal_en=%b int_rst=%b chop=%b done=%b err=%b", when, code, cal_en,
             int_rst, chop, done, err);
  endtask

  initial begin
    #5000 check("rst_n low, inputs x, no clock (5 us)");
    #5000 rst_n = 1'b1;
    #1 check("1 ns after rst_n rises, no clock");
    #9999 check("10 us after rst_n rises, no clock");
    #980000 check("990 us after rst_n rises, no clock");
    $display("unknown_outputs = %0d", $countones(bad));
    $finish(0);
  end

endmodule
