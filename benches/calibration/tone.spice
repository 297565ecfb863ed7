Laoris calibration, step 1: the whole circuit calibrates itself, then passes a 150 Hz tone at -3 dB
* The analog IP (circuits/laoris.spice and the levels below) on transistors, the SAR
* (rtl/laoris_cal.sv) in d_cosim through kit buffers (benches/laoris_sar.inc). vdd is up from t = 0;
* rst_n is released at 0.1 ms; the tone runs from t = 0; tstop 20 ms = three whole 150 Hz periods.
* benches/calibration.py prepends the corner's header, the cells and iref_na, and reads: time_ms
* from rst_n rising to done rising; done and the six code lines at 19.99 ms (the code); the fourier
* tables of v(outp,outn) and v(inp,inn) on the last whole period (gain_fc_db); power_uw = vdd times
* the mean supply current over that period (iref included: the chip's sink draws it from vdd
* through dac6; replica and comparator are off after done). The logic's own switching power is
* not simulated (d_cosim): the budget holds 0.1 uA for it. done_cm_step_mv is the filter's
* largest output CM error in the 200 us after done (design review R14); each trial's margin is
* v(a,b) over the threshold at its capture edge.
.include circuits/filter.spice
.include circuits/replica.spice
.include circuits/laoris.spice
.include benches/laoris_sar.inc
Vdd   vdd 0 pwl(0 0 20u {vdd})          ; the chip's supply, up in 20 us (a fixed supply can leave
*                                         the DC point unsolved at ss_cold)
Biref iref 0 i = iref_na*1e-9*min(1, v(vdd)/vdd)*(1 - exp(-max(v(iref), 0)/25m))   ; iref_na (100) from calibration.py
*     the chip's sink: Iref, coming up with the supply (the reference is made from vdd), to
*     0.03 % once its output has 0.2 V and nothing below 0 V. An ideal sink from t = 0 drags iref
*     below ground while vdd is off and stalls the time step at ss_cold (vdd 0.59 V, 10.9 us).
Xip   vdd 0 inp inn outp outn iref b5 b4 b3 b2 b1 b0 cal_en int_rst chop cmp laoris
Xsar  vdd 0 cmp b5 b4 b3 b2 b1 b0 cal_en int_rst chop done err laoris_sar t_rst=0.1m n_clk=593
*     the clock stops after 593 periods (4.63 ms), 0.98 ms after done is due at 3.65 ms
* -- the ECG preamplifier: a 150 Hz tone of 100 mVpp differential, CM vdd/2, 10 kOhm a side ------
Vcms  cms 0 pwl(0 0 20u {vdd/2})
Vtp   inp_s cms sin(0 25m 150)
Vtn   inn_s cms sin(0 -25m 150)
Rsp   inp_s inp 10k
Rsn   inn_s inn 10k
* -- the next stage: 0.5 pF a side ----------------------------------------------------------------
Clp   outp 0 0.5p
Cln   outn 0 0.5p
.option method=gear reltol=1e-4 rshunt=1e12   ; 1 TOhm from every node: DC points of the MOhm-GOhm nodes (1 pS against 20 nS)
.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(outp) v(outn) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(done) v(cal_en) v(int_rst) v(chop) v(cmp) v(xip.a) v(xip.b) v(xip.vcm) v(xip.vrefp) v(xip.vrefn) i(vdd)
tran 1u 20m 0 10u
let vdd0 = v(vdd)[length(v(vdd)) - 1]
let vhalf = vdd0 / 2
set vhalfv = "$&vhalf"
meas tran tdone when v(done)=$vhalfv rise=1
let time_ms = (tdone - 0.1m) * 1e3
echo "time_ms = $&time_ms"
* design review R14: no dip of the filter's output CM when cal_en falls at done (break before make)
let ocm = abs((v(outp) + v(outn))/2 - v(xip.vcm))
let dip_mv = 1e3*vecmax(ocm * (time gt tdone) * (time lt tdone + 200u))
echo "done_cm_step_mv = $&dip_mv"
meas tran idd avg i(vdd) from=13.3333m to=20m
let power_uw = -idd * vdd0 * 1e6
echo "power_uw = $&power_uw"
meas tran done_v find v(done) at=19.99m
meas tran b5_v find v(b5) at=19.99m
meas tran b4_v find v(b4) at=19.99m
meas tran b3_v find v(b3) at=19.99m
meas tran b2_v find v(b2) at=19.99m
meas tran b1_v find v(b1) at=19.99m
meas tran b0_v find v(b0) at=19.99m
* each trial's margin: v(a,b) over the threshold at its capture edge, 64 periods (500 us) after
* int_rst falls
let vab = v(xip.a) - v(xip.b) - v(xip.vrefp) + v(xip.vrefn)
let k = 1
while k le 6
  meas tran tfall when v(int_rst)=$vhalfv fall=$&k
  let tcap = tfall + 500e-6
  set tcapv = "$&tcap"
  meas tran vcap find vab at=$tcapv
  let margin = 1e3*vcap
  echo "margin_mv_t$&k = $&margin"
  echo "tfall_t$&k = $&tfall"
  let k = k + 1
end
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
fourier 150 vo vi
* a small record for the demo plot (10 us grid; not a signoff figure)
linearize v(outp) v(outn) v(inp) v(inn) v(xip.a) v(xip.b) v(done) v(chop) v(int_rst)
wrdata calibration_wave.txt v(outp) v(outn) v(inp) v(inn) v(xip.a) v(xip.b) v(done) v(chop) v(int_rst)
.endc
.end
