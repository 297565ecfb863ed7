* laoris_sar.inc: the calibration logic (rtl/laoris_cal.sv) as the whole-circuit decks see it.
* The SAR runs in Icarus through ngspice's d_cosim; the bench supplies its clock and rst_n and
* reads its outputs through the kit's sg13g2_buf_1, which drive b5..b0, cal_en, int_rst, chop, done
* and err as real CMOS edges. Needs the compiled RTL:
*   iverilog -g2012 -o build/rtl/laoris_cal.vvp rtl/laoris_cal.sv
* and, in a signoff configuration, sg13g2_buf_1 listed as a [[cell]] from the kit's
* sg13g2_stdcell.spice (a plain ngspice run .includes that file itself).
* One line in the deck places it (ground of the logic is the deck's vss net):
*   Xsar vdd vss cmp b5 b4 b3 b2 b1 b0 cal_en int_rst chop done err laoris_sar t_rst=0.1m
* Parameters:
*   t_rst  rst_n release (default 0.1 ms: 12.8 clock periods, in the clock's low half, away
*          from an edge as the chip's reset generator releases it; see the RTL's header)
*   fclk   clock frequency (default 128 kHz: the 64-cycle window is T = 500 us)
*   t_rlo, t_rhi  a second rst_n pulse, low from t_rlo to t_rhi (default: none within a run)
*   t_edge rst_n edges, 0-100 % linear ramps (default 20 ns)
*   t_rise the clock's rising edge, 0-100 % (default 0.5 us)
*   t_recal  recal rises (in t_edge) at t_recal and stays high: a recalibration request
*          (default 1 s: after any run)
*   ovr_en, ovr_code  the test override, held for the whole run (default 0: off; ovr_code 0..63)
*   n_clk  clock periods before the clock stops low (default 1e9: never). The calibration deck
*          stops it about 1 ms after done is due: from then on the SAR holds its outputs whatever the
*          clock does, and the 16 ms of tone after done run on the filter's own time steps.
* The clock is a sawtooth: it rises in t_rise at t = k / fclk and falls linearly over the rest of
* the period (through vdd/2 about 53 % into it). The logic uses the rising edge alone. Each corner
* of a source waveform is a simulator breakpoint, after which ngspice restarts its time step at a
* tenth of the gap to the next corner and doubles it a step: a square wave with 20 ns edges cost
* 33 time points a period (four corners, two of them 20 ns apart), this waveform 13-15, which is
* most of a calibration run's time. It is one PULSE source with n_clk pulses, so its breakpoints
* end with the clock: a clock gated by a behavioural source after a free-running one keeps the
* free-running source's breakpoints to the end of the run (the calibration deck timed out so).
* The PULSE's flat top is 1 ps wide: a width of 0 is taken as "not given" and replaced by the
* default, which holds the clock high. The rising crossing of vdd/2 is found within the 0.2 us
* step that follows the same corner in every period, so the 64-period window is exact to that.
* Timing from the RTL (architecture, "SAR"; the RTL's header): edge 0 is the first rising clock
* edge after rst_n rises; the reset synchroniser passes the release on edges 0 and 1, WAIT starts
* on edge 2 (32 cycles), then six trials of RESET 4 + RAMP 64 + RESOLVE 2; done rises on edge 454
* (3.55 ms after edge 0 at 128 kHz).
.subckt laoris_sar vdd vss cmp b5 b4 b3 b2 b1 b0 cal_en int_rst chop done err
+ params: t_rst=0.1m fclk=128k t_edge=20n t_rise=0.5u t_rlo=1 t_rhi=1.1 n_clk=1e9
+ t_recal=1 ovr_en=0 ovr_code=0
* -- bench clock and reset: ideal sources behind 1 kOhm, real edges -----------------------------
* The clock rises at t = k / fclk (k < n_clk) and is 0 after n_clk periods, as above; rst_n is
* low from t = 0 until t_rst, then rises in t_edge. A second reset pulse (design review R7:
* rst_n in the middle of the search) falls at t_rlo and rises at t_rhi (defaults: after any run).
Vclk  clk_src vss PULSE(0 {vdd} 0 {t_rise} {1/fclk - t_rise - 1p} 1p {1/fclk} {n_clk})
Rclk  clk_src clk 1k
Vrst  rst_src vss PWL(0 0 {t_rst} 0 {t_rst + t_edge} {vdd} {t_rlo} {vdd} {t_rlo + t_edge} 0
+     {t_rhi} 0 {t_rhi + t_edge} {vdd})
Rrst  rst_src rst_n 1k
* The chip's other logic inputs, tied by parameter: recal low until t_recal; ovr_en and the six
* ovr_code bits (MSB first) held at their levels.
Vrcl  recal_src vss PWL(0 0 {t_recal} 0 {t_recal + t_edge} {vdd})
Rrcl  recal_src recal 1k
Vovr  ovr_src vss {vdd*ovr_en}
Rovr  ovr_src ovr_en 1k
Vov5  ov5_src vss {vdd*(floor(ovr_code/32) - 2*floor(ovr_code/64))}
Rov5  ov5_src ov5 1k
Vov4  ov4_src vss {vdd*(floor(ovr_code/16) - 2*floor(ovr_code/32))}
Rov4  ov4_src ov4 1k
Vov3  ov3_src vss {vdd*(floor(ovr_code/8) - 2*floor(ovr_code/16))}
Rov3  ov3_src ov3 1k
Vov2  ov2_src vss {vdd*(floor(ovr_code/4) - 2*floor(ovr_code/8))}
Rov2  ov2_src ov2 1k
Vov1  ov1_src vss {vdd*(floor(ovr_code/2) - 2*floor(ovr_code/4))}
Rov1  ov1_src ov1 1k
Vov0  ov0_src vss {vdd*(ovr_code - 2*floor(ovr_code/2))}
Rov0  ov0_src ov0 1k
* -- analog to logic ---------------------------------------------------------------------------
* One threshold at vdd/2 (in_low = in_high): an input is 0 or 1, never X, so a comparator output
* caught mid-swing at the capture edge is resolved by the synchroniser, as on chip (design
* review, R13): cmp exactly at vdd/2 reads 0. 100 ps delay, the order of a kit input gate's.
Ain   [clk rst_n cmp recal ovr_en ov5 ov4 ov3 ov2 ov1 ov0]
+     [clk_d rst_n_d cmp_d recal_d ovr_en_d ov5_d ov4_d ov3_d ov2_d ov1_d ov0_d] laoris_sar_in
.model laoris_sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
* -- the SAR: rtl/laoris_cal.sv, ports in declaration order (inputs, then outputs; code and
* ovr_code MSB first).
* $ROOT is the project's root (signoff runs each deck in its own folder and puts a copy of the
* .vvp there; a plain ngspice run needs the path written out). One instance a deck: Icarus's
* engine loads once per ngspice process, and a second d_cosim instance gets no ports.
Acal  [clk_d rst_n_d cmp_d recal_d ovr_en_d ov5_d ov4_d ov3_d ov2_d ov1_d ov0_d]
+     [c5_d c4_d c3_d c2_d c1_d c0_d cal_en_d int_rst_d chop_d done_d err_d] laoris_sar_rtl
.model laoris_sar_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/laoris_cal.vvp"]
* -- logic to analog: flop outputs, 150 ps edges (a kit flop's Q into one buffer) --------------
Aout  [c5_d c4_d c3_d c2_d c1_d c0_d cal_en_d int_rst_d chop_d done_d err_d]
+     [c5 c4 c3 c2 c1 c0 cal_en_q int_rst_q chop_q done_q err_q] laoris_sar_out
.model laoris_sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=150p t_fall=150p
* -- the logic's output buffers (kit cells): the analog sees their real edges and drive --------
Xbuf5  b5      c5       vdd vss sg13g2_buf_1
Xbuf4  b4      c4       vdd vss sg13g2_buf_1
Xbuf3  b3      c3       vdd vss sg13g2_buf_1
Xbuf2  b2      c2       vdd vss sg13g2_buf_1
Xbuf1  b1      c1       vdd vss sg13g2_buf_1
Xbuf0  b0      c0       vdd vss sg13g2_buf_1
Xbufce cal_en  cal_en_q vdd vss sg13g2_buf_1
Xbufir int_rst int_rst_q vdd vss sg13g2_buf_1
Xbufch chop    chop_q   vdd vss sg13g2_buf_1
Xbufdn done    done_q   vdd vss sg13g2_buf_1
Xbufer err     err_q    vdd vss sg13g2_buf_1
.ends laoris_sar
