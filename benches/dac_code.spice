Laoris dac6: nbias current against code, half step, comparator leg, DNL and monotonicity
* The chip sinks Iref = 100 nA from iref; logic levels are DC sources at 0 / vdd.
* nbias is read through a bench copy of its diode (16 series units) with the top drain forced to
* v(nbias) by an ideal VCVS, so the copy carries exactly I(nbias) at nominal; these gates are the
* bench load on nbias (with Cnb, about seven gm_cells' gates).
Vdd   vdd 0 {vdd}
Iref  iref 0 100n                      ; the chip's reference sink
Vcode code 0 0                        ; the code, swept 0..63; Bb. decode it to 0 / vdd levels
Bb5 b5 0 V = {vdd}*(floor(v(code)/32+1e-3) - 2*floor(v(code)/64+1e-3))
Bb4 b4 0 V = {vdd}*(floor(v(code)/16+1e-3) - 2*floor(v(code)/32+1e-3))
Bb3 b3 0 V = {vdd}*(floor(v(code)/8+1e-3) - 2*floor(v(code)/16+1e-3))
Bb2 b2 0 V = {vdd}*(floor(v(code)/4+1e-3) - 2*floor(v(code)/8+1e-3))
Bb1 b1 0 V = {vdd}*(floor(v(code)/2+1e-3) - 2*floor(v(code)/4+1e-3))
Bb0 b0 0 V = {vdd}*(floor(v(code)/1+1e-3) - 2*floor(v(code)/2+1e-3))
Vcal  cal_en 0 dc {vdd} pulse({vdd} 0 20u 20n 20n 40u 1)   ; DC: cal_en = 1; tran: falls at 20 us, rises at 60 us
Xdac  vdd 0 iref b5 b4 b3 b2 b1 b0 cal_en nbias pbias nbias_r pbias_r ibias_cmp dac6
* -- nbias meter: exact copy of the diode (16 series units w=111u l=5u), its top drain forced ---
XNm0 dm nbias m1 0 sg13_lv_nmos w=111u l=5u ng=37
XNm1 m1 nbias m2 0 sg13_lv_nmos w=111u l=5u ng=37
XNm2 m2 nbias m3 0 sg13_lv_nmos w=111u l=5u ng=37
XNm3 m3 nbias m4 0 sg13_lv_nmos w=111u l=5u ng=37
XNm4 m4 nbias m5 0 sg13_lv_nmos w=111u l=5u ng=37
XNm5 m5 nbias m6 0 sg13_lv_nmos w=111u l=5u ng=37
XNm6 m6 nbias m7 0 sg13_lv_nmos w=111u l=5u ng=37
XNm7 m7 nbias m8 0 sg13_lv_nmos w=111u l=5u ng=37
XNm8 m8 nbias m9 0 sg13_lv_nmos w=111u l=5u ng=37
XNm9 m9 nbias m10 0 sg13_lv_nmos w=111u l=5u ng=37
XNm10 m10 nbias m11 0 sg13_lv_nmos w=111u l=5u ng=37
XNm11 m11 nbias m12 0 sg13_lv_nmos w=111u l=5u ng=37
XNm12 m12 nbias m13 0 sg13_lv_nmos w=111u l=5u ng=37
XNm13 m13 nbias m14 0 sg13_lv_nmos w=111u l=5u ng=37
XNm14 m14 nbias m15 0 sg13_lv_nmos w=111u l=5u ng=37
XNm15 m15 nbias 0 0 sg13_lv_nmos w=111u l=5u ng=37
Em    dm 0 nbias 0 1
* -- pbias meter: a copy of the PMOS diode (28 fingers w=0.5u l=40u), drain forced to v(pbias): it
* carries the pbias branch's current (design review R10: one bias per code, so the replica and the
* filter must see the same pbias for the same nbias whether cal_en is 1 or 0) ---------------------
XPm   dpm pbias vdd vdd sg13_lv_pmos w=14u l=40u ng=28
Epm   dpm 0 pbias 0 1
Cnb   nbias 0 1p                       ; gates of the filter's gm_cells (order of magnitude)
Cnr   nbias_r 0 0.2p                   ; gates of the replica's gm_cell
* -- comparator leg into a fixed 0.4 V (the comparator's NMOS diode level) -------------------
Vicmp ibias_cmp 0 0.4
.option rshunt=1e12                   ; 1 TOhm from every node: without it the code sweep settled on a false
*                                       point at code 42 (tt) and the half-unit point at ss_cold (0 A)
.control
set num_threads=1
dc vcode 0 63 1
let inb = -i(em)
let icmp = i(vicmp)
let lsb = (inb[63] - inb[0])/63
let st = (inb[1,63] - inb[0,62])/lsb
let smin = minimum(st)
let dmax = maximum(abs(st - 1))
let i0_na = inb[0]*1e9
let i1_na = inb[1]*1e9
let i22_na = inb[22]*1e9
let i32_na = inb[32]*1e9
let i62_na = inb[62]*1e9
let i63_na = inb[63]*1e9
let i_cmp_na = icmp[22]*1e9
let lsb_na = lsb*1e9
let dnl_max_lsb = dmax
let step_min_lsb = smin
let monotonic = 0
if smin > 0
  let monotonic = 1
end
echo "i0_na = $&i0_na"
echo "i1_na = $&i1_na"
echo "i22_na = $&i22_na"
echo "i32_na = $&i32_na"
echo "i62_na = $&i62_na"
echo "i63_na = $&i63_na"
echo "i_cmp_na = $&i_cmp_na"
echo "lsb_na = $&lsb_na"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "monotonic = $&monotonic"
set i22v = $&i22_na
let ip22 = i(epm)
let ip22_na = ip22[22]*1e9
set ip22v = $&ip22_na
echo "ip22_na = $&ip22_na"
alter @vcal[dc] = 0
dc vcode 22 22 1
let half_na = -i(em)*1e9 - $i22v
* pbias against nbias across cal_en at code 22: the ratio of the pbias branch's currents over that
* of nbias's, cal_en = 0 over cal_en = 1; 0 when pbias is made from nbias alone in both states
let ipc0_na = i(epm)*1e9
let inc0_na = -i(em)*1e9
let pbias_track_pct = 100*((ipc0_na/$ip22v)/(inc0_na/$i22v) - 1)
echo "pbias_track_pct = $&pbias_track_pct"
let vnbias_r_off = v(nbias_r)
echo "half_na = $&half_na"
echo "vnbias_r_off = $&vnbias_r_off"
* break before make (design review R14): the pass and ground gates never high together, nbias never
* pulled towards vss; code 22 held, cal_en falls at 20 us and rises at 60 us (20 ns edges)
tran 5n 100u
let gon = v(xdac.g_on)
let ggnd = v(xdac.g_gnd)
let both = (gon + ggnd - abs(gon - ggnd))/2
let overlap_v = maximum(both)
meas tran vnb0 find v(nbias) at=19u
meas tran vnbmin min v(nbias) from=19u to=59u
meas tran vnbmin2 min v(nbias) from=59u to=100u
meas tran tbreak when v(xdac.g_on)=0.6 fall=1
meas tran tmake when v(xdac.g_gnd)=0.6 rise=1
meas tran tbreak2 when v(xdac.g_gnd)=0.6 fall=1
meas tran tmake2 when v(xdac.g_on)=0.6 rise=1
let nbias_dip_done_mv = (vnb0 - vnbmin)*1e3
let nbias_dip_start_mv = (vnb0 - vnbmin2)*1e3
let bbm_fall_ns = (tmake - tbreak)*1e9
let bbm_rise_ns = (tmake2 - tbreak2)*1e9
let bbm_ok = 0
if overlap_v < 0.1 and bbm_fall_ns > 0 and bbm_rise_ns > 0
  let bbm_ok = 1
end
echo "overlap_v = $&overlap_v"
echo "bbm_fall_ns = $&bbm_fall_ns"
echo "bbm_rise_ns = $&bbm_rise_ns"
echo "nbias_dip_done_mv = $&nbias_dip_done_mv"
echo "nbias_dip_start_mv = $&nbias_dip_start_mv"
echo "bbm_ok = $&bbm_ok"
.endc
.end
