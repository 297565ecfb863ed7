Laoris calibrated, step 1: the whole circuit calibrates itself (4 ms, no tone)
* The same circuit as benches/calibration.spice, inputs at their common mode; at 4 ms (done is
* due at 3.63 ms) it prints done and the six code lines for calibrated.py.
.include circuits/filter.spice
.include circuits/replica.spice
.include circuits/laoris.spice
.include benches/laoris_sar.inc
Vdd   vdd 0 pwl(0 0 20u {vdd})          ; the chip's supply, up in 20 us (a fixed supply can leave
*                                         the DC point unsolved at ss_cold)
Iref  iref 0 {iref_na*1n}                ; the chip sinks Iref (100 nA; iref_na from calibrated.py) out of the iref pin
Xip   vdd 0 inp inn outp outn iref b5 b4 b3 b2 b1 b0 cal_en int_rst chop cmp laoris
Xsar  vdd 0 cmp b5 b4 b3 b2 b1 b0 cal_en int_rst chop done laoris_sar t_rst=0.1m
Vcms  cms 0 pwl(0 0 20u {vdd/2})                     ; the preamplifier at rest: CM vdd/2 behind 10 kOhm a side
Rsp   cms inp 10k
Rsn   cms inn 10k
Clp   outp 0 0.5p                       ; the next stage, 0.5 pF a side
Cln   outn 0 0.5p
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(done)
tran 1u 4m 0 10u
meas tran done_v find v(done) at=3.99m
meas tran b5_v find v(b5) at=3.99m
meas tran b4_v find v(b4) at=3.99m
meas tran b3_v find v(b3) at=3.99m
meas tran b2_v find v(b2) at=3.99m
meas tran b1_v find v(b1) at=3.99m
meas tran b0_v find v(b0) at=3.99m
.endc
.end
