Laoris calibrated, step 1: the whole circuit calibrates itself (4 ms, no tone)
* The same circuit as benches/calibration.spice, inputs at their common mode; at 4 ms (done is
* due at 3.65 ms) it prints done and the six code lines for calibrated.py.
.include circuits/filter.spice
.include circuits/replica.spice
.include circuits/laoris.spice
.include benches/laoris_sar.inc
Vdd   vdd 0 pwl(0 0 20u {vdd})          ; the chip's supply, up in 20 us (a fixed supply can leave
*                                         the DC point unsolved at ss_cold)
Biref iref 0 i = iref_na*1e-9*min(1, v(vdd)/vdd)*(1 - exp(-max(v(iref), 0)/25m))   ; iref_na (100) from calibrated.py
*     the chip's sink: Iref, coming up with the supply (the reference is made from vdd), to
*     0.03 % once its output has 0.2 V and nothing below 0 V. An ideal sink from t = 0 drags iref
*     below ground while vdd is off and stalls the time step at ss_cold (vdd 0.59 V, 10.9 us).
Xip   vdd 0 inp inn outp outn iref b5 b4 b3 b2 b1 b0 cal_en int_rst chop cmp laoris
Xsar  vdd 0 cmp b5 b4 b3 b2 b1 b0 cal_en int_rst chop done err laoris_sar t_rst=0.1m
Vcms  cms 0 pwl(0 0 20u {vdd/2})                     ; the preamplifier at rest: CM vdd/2 behind 10 kOhm a side
Rsp   cms inp 10k
Rsn   cms inn 10k
Clp   outp 0 0.5p                       ; the next stage, 0.5 pF a side
Cln   outn 0 0.5p
.option method=gear reltol=1e-4 rshunt=1e12   ; 1 TOhm from every node: DC points of the MOhm-GOhm nodes (1 pS against 20 nS)
.control
set num_threads=1
save v(vdd) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(done) v(int_rst) v(xip.a) v(xip.b) v(xip.vrefp) v(xip.vrefn)
tran 1u 4m 0 10u
meas tran done_v find v(done) at=3.99m
meas tran b5_v find v(b5) at=3.99m
meas tran b4_v find v(b4) at=3.99m
meas tran b3_v find v(b3) at=3.99m
meas tran b2_v find v(b2) at=3.99m
meas tran b1_v find v(b1) at=3.99m
meas tran b0_v find v(b0) at=3.99m
* each trial's margin: v(a,b) over the threshold at its capture edge, 64 periods (500 us) after
* int_rst falls
let vh = v(vdd)[length(v(vdd)) - 1] / 2
set vhv = "$&vh"
let vab = v(xip.a) - v(xip.b) - v(xip.vrefp) + v(xip.vrefn)
let k = 1
while k le 6
  meas tran tfall when v(int_rst)=$vhv fall=$&k
  let tcap = tfall + 500e-6
  set tcapv = "$&tcap"
  meas tran vcap find vab at=$tcapv
  let margin = 1e3*vcap
  echo "margin_mv_t$&k = $&margin"
  echo "tfall_t$&k = $&tfall"
  let k = k + 1
end
.endc
.end
