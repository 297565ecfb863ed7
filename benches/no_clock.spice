Laoris with no clock: the SAR never clocked, the filter untrimmed at code 32, a 150 Hz tone
* The analog IP (circuits/laoris.spice and the levels below) on transistors, the SAR
* (rtl/laoris_cal.sv) in d_cosim through kit buffers (benches/laoris_sar.inc), as in the
* calibration deck, but the clock makes one pulse at t = 0, while rst_n is still low, and never
* rises again (n_clk = 1): the SAR's outputs stay at their reset values (code 32, cal_en = 0)
* after rst_n rises at 0.1 ms (design review R23). The tone runs from t = 0; tstop 20 ms = three
* whole 150 Hz periods.
* Figures: the code lines at tstop (b5_v..b0_v: code 32 is b5 high, the rest low); cal_en_v and
* done_v at tstop; gain_150_db, the peak-to-peak of v(outp,outn) over that of v(inp,inn) on the last
* whole period (the filter's response at 150 Hz with the untrimmed code); power_uw, vdd times the
* mean supply current over that period.
.include circuits/filter.spice
.include circuits/replica.spice
.include circuits/laoris.spice
.include benches/laoris_sar.inc
Vdd   vdd 0 pwl(0 0 20u {vdd})          ; the chip's supply, up in 20 us (as the calibration deck)
Biref iref 0 i = 100n*min(1, v(vdd)/vdd)*(1 - exp(-max(v(iref), 0)/25m))   ; the chip's sink, as the calibration deck
Xip   vdd 0 inp inn outp outn iref b5 b4 b3 b2 b1 b0 cal_en int_rst chop cmp laoris
Xsar  vdd 0 cmp b5 b4 b3 b2 b1 b0 cal_en int_rst chop done err laoris_sar t_rst=0.1m n_clk=1
* -- the ECG preamplifier: 100 mVpp differential at 150 Hz, CM vdd/2, 10 kOhm a side -------------
Vcms  cms 0 pwl(0 0 20u {vdd/2})
Vtp   inp_s cms sin(0 25m 150)
Vtn   inn_s cms sin(0 -25m 150)
Rsp   inp_s inp 10k
Rsn   inn_s inn 10k
* -- the next stage: 0.5 pF a side ----------------------------------------------------------------
Clp   outp 0 0.5p
Cln   outn 0 0.5p
.option method=gear reltol=1e-4 rshunt=1e12   ; as the calibration deck
.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(outp) v(outn) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(done) v(cal_en) i(vdd)
tran 1u 20m 0 10u
let vdd0 = v(vdd)[length(v(vdd)) - 1]
meas tran b5_v find v(b5) at=19.99m
meas tran b4_v find v(b4) at=19.99m
meas tran b3_v find v(b3) at=19.99m
meas tran b2_v find v(b2) at=19.99m
meas tran b1_v find v(b1) at=19.99m
meas tran b0_v find v(b0) at=19.99m
meas tran cal_en_v find v(cal_en) at=19.99m
meas tran done_v find v(done) at=19.99m
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
meas tran vo_max max vo from=13.3333m to=20m
meas tran vo_min min vo from=13.3333m to=20m
meas tran vi_max max vi from=13.3333m to=20m
meas tran vi_min min vi from=13.3333m to=20m
let gain_150_db = 20*log10((vo_max - vo_min)/(vi_max - vi_min))
echo "gain_150_db = $&gain_150_db"
meas tran idd avg i(vdd) from=13.3333m to=20m
let power_uw = -idd * vdd0 * 1e6
echo "power_uw = $&power_uw"
.endc
.end
