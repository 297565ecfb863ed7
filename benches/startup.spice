Laoris startup: every gm_cell's output common mode settles on vcm, from power-up and from cal_en
* Budget (architecture, "Budgets", start-up): the filter cells' output CM within 20 mV of vcm by
* 250 us after vdd reaches 90 %; the replica's from cal_en rising with its outputs preset to either
* rail (design review R7), within WAIT (32 cycles, 250 us).
* vdd ramps from 0 to full in 20 us (90 % at 18 us) with the clock running; rst_n is released at
* 0.1 ms, pulsed low again from 0.6 ms (in the first trial's ramp: a reset in the middle of the
* search, R7) to 0.7 ms. While cal_en is low, two bench switches hold both replica outputs at a
* preset rail: vdd before the first release, vss before the second; they open as cal_en rises.
* int_rst shorts the replica's outputs and plates without tying them to vcm: its own CMFB must
* bring them there (second review, case 3).
* settle_us is the worst of: each filter node's (X, OUT) last time outside the 20 mV band after
* vdd reaches 90 % and before the first ramp, and the replica's after each cal_en rise and before
* the next fall of int_rst (its first ramp); a node still outside the band when its window closes
* reads as the whole window. One ngspice run: the co-simulated SAR cannot be run twice in a session.
.include circuits/filter.spice
.include circuits/replica.spice
.include circuits/laoris.spice
.include benches/laoris_sar.inc
Vdd   vdd 0 pwl(0 0 20u {vdd})          ; the chip's supply coming up in 20 us
Biref iref 0 i = 100n*min(1, v(vdd)/vdd)*(1 - exp(-max(v(iref), 0)/25m))   ; the chip's sink: Iref, coming up with the supply
*     (the reference is made from vdd), to 0.03 % once its output has 0.2 V and nothing below 0 V.
*     An ideal 100 nA sink from t = 0 drags iref below ground while vdd is off and stalls the
*     time step at ss_cold (vdd 0.59 V, 10.9 us).
Xip   vdd 0 inp inn outp outn iref b5 b4 b3 b2 b1 b0 cal_en int_rst chop cmp laoris
Xsar  vdd 0 cmp b5 b4 b3 b2 b1 b0 cal_en int_rst chop done err laoris_sar t_rst=0.1m t_rlo=0.6m
+     t_rhi=0.7m
Vcms  cms 0 pwl(0 0 20u {vdd/2})        ; the preamplifier's output CM follows the supply
Rsp   cms inp 10k
Rsn   cms inn 10k
Clp   outp 0 0.5p                       ; the next stage, 0.5 pF a side
Cln   outn 0 0.5p
* -- bench preset of the replica's outputs while cal_en is low ---------------------------------
Vpre  pre 0 pwl(0 {vdd} 0.55m {vdd} 0.551m 0)
Vswr  swr 0 {vdd}                       ; the switches' own control level, fixed: a control taken from the
*                                         ramping vdd crosses vt at 10 us and stalls the time step
Esw   swc 0 swr cal_en 1                ; high while cal_en is low
Spp   xip.xrep.outp pre swc 0 spre
Spn   xip.xrep.outn pre swc 0 spre
.model spre sw vt={vdd/2} vh=0.05 ron=1k roff=1e13
.option method=gear reltol=1e-4 rshunt=1e12   ; 1 TOhm from every node: DC points of the MOhm-GOhm nodes (1 pS against 20 nS)
.control
set num_threads=1
save v(vdd) v(cal_en) v(int_rst) v(xip.vcm) v(xip.xfilt.xp) v(xip.xfilt.xn) v(outp) v(outn) v(xip.xrep.outp) v(xip.xrep.outn)
* tstop 1.1 ms: after the second release (0.7 ms) cal_en rises two clock edges later (the reset
* synchroniser), and int_rst falls 36 cycles after that, at about 1.0 ms
* From zero (uic), as the chip powers up. An operating point at vdd = 0 is not a plain one here
* (the SAR's bridges drive the buffers' inputs at full level while their supply is 0): at ss_cold
* gmin and source stepping failed there, and ngspice's 10 us transient fallback stood in.
tran 0.2u 1.1m 0 1u uic
let vh = v(vdd)[length(v(vdd)) - 1] / 2
set vhv = "$&vh"
meas tran tcal1 when v(cal_en)=$vhv rise=1
meas tran tend1 when v(int_rst)=$vhv fall=1
meas tran tcal2 when v(cal_en)=$vhv rise=2
meas tran tend2 when v(int_rst)=$vhv fall=2
let tt = time
let ex = abs((v(xip.xfilt.xp) + v(xip.xfilt.xn))/2 - v(xip.vcm))
let eo = abs((v(outp) + v(outn))/2 - v(xip.vcm))
let er = abs((v(xip.xrep.outp) + v(xip.xrep.outn))/2 - v(xip.vcm))
let sx = 1e6*(vecmax((ex gt 0.02) * (tt lt tend1) * tt) - 18u)
let so = 1e6*(vecmax((eo gt 0.02) * (tt lt tend1) * tt) - 18u)
let s1 = 1e6*vecmax((er gt 0.02) * (tt gt tcal1) * (tt lt tend1) * (tt - tcal1))
let s2 = 1e6*vecmax((er gt 0.02) * (tt gt tcal2) * (tt lt tend2) * (tt - tcal2))
let sx = (sx + abs(sx))/2
let so = (so + abs(so))/2
echo "settle_x_us = $&sx"
echo "settle_out_us = $&so"
echo "settle_rep_vdd_us = $&s1"
echo "settle_rep_vss_us = $&s2"
let w = (sx + so + abs(sx - so))/2
let w = (w + s1 + abs(w - s1))/2
let w = (w + s2 + abs(w - s2))/2
echo "settle_us = $&w"
.endc
.end
