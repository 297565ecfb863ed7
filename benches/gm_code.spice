Laoris gm_cell: G versus DAC code, compression at the replica's input, DC gain, headroom
* Proves the gm_cell budget lines (architecture, "Budgets"; design review R5, R6, R16): G tracks the
* DAC current (G(62)/G(22) >= 1.6, G(1)/G(22) <= 0.66); compress_pct, the replica's mean G at its
* input Vref/4 against the small-signal G, within +-0.5 %; DC gain >= 40 dB; saturation margin
* |VDS| - 4 UT >= 50 mV with inputs at vdd/2 +- 50 mV.
* Three gm_cells, each biased by its own dac6 at code 22, 62 and 1 (cal_en = 0, as after done), from
* the chip's 100 nA reference. Inputs at vdd/2 +- vd/2; outputs held at vcm by sources that read the
* output current (i = G vd out of outp). The replica's cell integrates a constant vd = Vref/4 =
* vdd/48 (ladder taps vip, vin): its mean G there, I(Vref/4) / (Vref/4), is what the calibration
* trims, so compress_pct = 100 (1 - I(Vref/4) / (G Vref/4)) at code 22.
Vcm   vcm 0 {vdd/2}                   ; the ladder's vcm
Vd    dp 0 0                            ; differential input
Einp  inp vcm dp 0 0.5
Einn  inn vcm dp 0 -0.5
Vdo   do 0 0                            ; differential output (DC gain)
Bte   ut 0 v = 8.617333e-5*(temper+273.15)   ; UT at the run's temperature
Vq    vq 0 {vdd/48}                     ; the replica's input, Vref/4 = vdd/48
Vcal  cal_en 0 0                        ; after done: half unit on
Vhi   hi 0 {vdd}
Vdd22 vdd22 0 {vdd}                     ; the code-22 cell's supply alone: idd
Vb    vddb 0 {vdd}                      ; dac6s and the other two cells
* -- code 22 = 010110 ---------------------------------------------------------------------------
Ir22  ir22 0 100n
Xd22  vddb 0 ir22 0 hi 0 hi hi 0 cal_en nb22 pb22 nr22 pr22 ic22 dac6
X22   vdd22 0 inp inn op22 on22 vcm pb22 nb22 cmc22 gm_cell
Vop22 op22 opx22 0                      ; reads the current out of outp
Von22 on22 onx22 0
Eop22 opx22 vcm do 0 0.5
Eon22 onx22 vcm do 0 -0.5
* -- code 62 = 111110 ---------------------------------------------------------------------------
Ir62  ir62 0 100n
Xd62  vddb 0 ir62 hi hi hi hi hi 0 cal_en nb62 pb62 nr62 pr62 ic62 dac6
X62   vddb 0 inp inn op62 on62 vcm pb62 nb62 cmc62 gm_cell
Vop62 op62 vcm 0
Von62 on62 vcm 0
* -- code 1 = 000001 ----------------------------------------------------------------------------
Ir1   ir1 0 100n
Xd1   vddb 0 ir1 0 0 0 0 0 hi cal_en nb1 pb1 nr1 pr1 ic1 dac6
X1    vddb 0 inp inn op1 on1 vcm pb1 nb1 cmc1 gm_cell
Vop1  op1 vcm 0
Von1  on1 vcm 0
* the comparator legs of the three dac6s go into a fixed 0.4 V (the comparator's diode level)
Vic   icl 0 0.4
Ric22 ic22 icl 1
Ric62 ic62 icl 1
Ric1  ic1  icl 1
* Each dac6's break-before-make latch starts at the levels that cal_en = 0 holds. Without these
* hints gmin and source stepping failed at ss_cold and the first point of each sweep came from
* ngspice's transient fallback, unsettled (nbias 35 mV against 213 mV).
.nodeset v(xd22.g_on)=0 v(xd22.g_gnd)={vdd} v(xd22.d_on)=0 v(xd22.d_gnd)={vdd} v(xd22.x_on)={vdd} v(xd22.x_gnd)=0
.nodeset v(xd62.g_on)=0 v(xd62.g_gnd)={vdd} v(xd62.d_on)=0 v(xd62.d_gnd)={vdd} v(xd62.x_on)={vdd} v(xd62.x_gnd)=0
.nodeset v(xd1.g_on)=0 v(xd1.g_gnd)={vdd} v(xd1.d_on)=0 v(xd1.d_gnd)={vdd} v(xd1.x_on)={vdd} v(xd1.x_gnd)=0
.option method=gear reltol=1e-4
.control
  set num_threads=1
  dc Vd -0.12 0.12 0.0025
  let i22 = (i(vop22)-i(von22))/2
  let i62 = (i(vop62)-i(von62))/2
  let i1  = (i(vop1)-i(von1))/2
  * G: the slope over vd = +-2.5 mV (the grid's neighbours of 0)
  meas dc i22p find i22 at=0.0025
  meas dc i22m find i22 at=-0.0025
  meas dc i62p find i62 at=0.0025
  meas dc i62m find i62 at=-0.0025
  meas dc i1p find i1 at=0.0025
  meas dc i1m find i1 at=-0.0025
  let g22 = (i22p - i22m)/0.005
  let g62 = (i62p - i62m)/0.005
  let g1 = (i1p - i1m)/0.005
  let g22_ns = g22*1e9
  let g_ratio_62 = g62/g22
  let g_ratio_1 = g1/g22
  echo "g22_ns = $&g22_ns"
  echo "g_ratio_62 = $&g_ratio_62"
  echo "g_ratio_1 = $&g_ratio_1"
  * compression at the replica's input Vref/4, and (for information) at +-50 mV and 100 mV
  let vq = v(vq)[0]
  meas dc i22q find i22 at=$&vq
  meas dc i22_50 find i22 at=0.05
  meas dc i22_100 find i22 at=0.1
  let compress_pct = 100*(1 - i22q/(g22*vq))
  let compress50_pct = 100*(1 - i22_50/(g22*0.05))
  let compress100_pct = 100*(1 - i22_100/(g22*0.1))
  echo "compress_pct = $&compress_pct"
  echo "compress50_pct = $&compress50_pct"
  echo "compress100_pct = $&compress100_pct"
  meas dc idd find i(vdd22) at=0
  let idd_na = -idd*1e9
  echo "idd_na = $&idd_na"
  set g22v = "$&g22"
  * DC gain at code 22: output conductance against the differential output voltage
  dc Vdo -0.02 0.02 0.002
  let io22 = (i(vop22)-i(von22))/2
  meas dc iop find io22 at=0.004
  meas dc iom find io22 at=-0.004
  let gout = (iop - iom)/0.008
  let gain_db = 20*log10(abs($g22v/gout))
  echo "gain_db = $&gain_db"
  * headroom at code 22: inputs at vdd/2 +- 50 mV (both signs), outputs at vcm; every saturated
  * device: tails, array output units (VSD = sa - fold), fold sinks and NMOS cascodes, top sources,
* I_r sink, DDA pairs and tails.
  dc Vd -0.05 0.05 0.1
  let u4 = 4*vecmax(v(ut))
  let m1 = vecmin(v(vdd22)-v(x22.sa)) - u4
  let m2 = vecmin(v(vdd22)-v(x22.sb)) - u4
  let m3 = vecmin(v(x22.sa)-v(x22.fn)) - u4
  let m4 = vecmin(v(x22.sa)-v(x22.fp)) - u4
  let m5 = vecmin(v(x22.sb)-v(x22.fp)) - u4
  let m6 = vecmin(v(x22.sb)-v(x22.fn)) - u4
  let m7 = vecmin(v(x22.fp)) - u4
  let m8 = vecmin(v(x22.fn)) - u4
  let m9 = vecmin(v(op22)-v(x22.fp)) - u4
  let m10 = vecmin(v(on22)-v(x22.fn)) - u4
  let m17 = vecmin(v(vdd22)-v(op22)) - u4
  let m18 = vecmin(v(vdd22)-v(on22)) - u4
  let m19 = vecmin(v(x22.c1)) - u4
  let m20 = vecmin(v(x22.c2)) - u4
  let m11 = vecmin(v(x22.g)) - u4
  let m12 = vecmin(v(cmc22)-v(x22.c1)) - u4
  let m13 = vecmin(v(cmc22)-v(x22.c2)) - u4
  let m14 = vecmin(v(vdd22)-v(x22.c1)) - u4
  let m15 = vecmin(v(vdd22)-v(x22.c2)) - u4
  let m16 = vecmin(v(vdd22)-v(x22.vcn)) - u4
  print m1 m2 m3 m4 m5 m6 m7 m8
  print m9 m10 m11 m12 m13 m14 m15 m16
  print m17 m18 m19 m20
  let mg = m1
  let mg = (mg + m2 - abs(mg - m2))/2
  let mg = (mg + m3 - abs(mg - m3))/2
  let mg = (mg + m4 - abs(mg - m4))/2
  let mg = (mg + m5 - abs(mg - m5))/2
  let mg = (mg + m6 - abs(mg - m6))/2
  let mg = (mg + m7 - abs(mg - m7))/2
  let mg = (mg + m8 - abs(mg - m8))/2
  let mg = (mg + m9 - abs(mg - m9))/2
  let mg = (mg + m10 - abs(mg - m10))/2
  let mg = (mg + m11 - abs(mg - m11))/2
  let mg = (mg + m12 - abs(mg - m12))/2
  let mg = (mg + m13 - abs(mg - m13))/2
  let mg = (mg + m14 - abs(mg - m14))/2
  let mg = (mg + m15 - abs(mg - m15))/2
  let mg = (mg + m16 - abs(mg - m16))/2
  let mg = (mg + m17 - abs(mg - m17))/2
  let mg = (mg + m18 - abs(mg - m18))/2
  let mg = (mg + m19 - abs(mg - m19))/2
  let mg = (mg + m20 - abs(mg - m20))/2
  let margin_mv = mg*1000
  echo "margin_mv = $&margin_mv"
.endc
.end
