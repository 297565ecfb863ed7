Laoris slow power-up: the bias and every filter output common mode from a slow supply and a late reference
* Design review R26: the chip's supply may rise slowly and its reference may arrive after it. The
* whole circuit, code 32 and cal_en = 0 (the SAR in reset), from zero (uic: no operating point, no
* source stepping), three runs in one session:
*   fast  vdd over 20 us, Iref following it: the reference point
*   slow  vdd over 10 ms, Iref following it
*   late  vdd over 20 us, Iref from 1 ms after vdd, over 1 ms
* Each run ends 1 ms after vdd and Iref are both full.
*  bias_dev_mv: the largest difference of nbias or pbias at the end of the slow and late runs from
*   the fast run's (mean over each run's last 100 us); a second bias point would show here.
*  settle_slow_us, settle_late_us: the filter's X and OUT common mode, the last time outside 20 mV
*   of vcm after vdd and Iref have both reached 90 %, as the start-up row counts from vdd at 90 %;
*   a node still outside at the end reads as the whole window.
*  cm_err_mv: the largest of those CM errors from 250 us after that time to the end, slow and late.
*  last_out_slow_ms, last_out_late_ms: the last time any of them was outside the band, from t = 0.
* No SAR here (the co-simulated SAR runs once a process): the code lines are the SAR's reset levels.
.include circuits/filter.spice
.include circuits/replica.spice
.include circuits/laoris.spice
* -- supply and reference, set by run: vdd's ramp time, Iref's delay and ramp time -------------
Vtr   tr 0 20u
Vtd   td 0 0
Vti   ti 0 1u
Bvdd  vdd 0 v = {vdd}*min(max(time/v(tr), 0), 1)
Bien  ien 0 v = min(v(vdd)/{vdd}, 1)*min(max((time - v(td))/v(ti), 0), 1)
Biref iref 0 i = 100n*v(ien)*(1 - exp(-max(v(iref), 0)/25m))   ; the chip's sink, as the start-up bench's
*     The soft limit keeps iref from being dragged below ground while vdd is low (start-up bench).
* code 32 (b5 on vdd, b4..b0 low), cal_en, int_rst, chop low: the SAR's reset levels
Xip   vdd 0 inp inn outp outn iref vdd 0 0 0 0 0 0 0 0 cmp laoris
Bcms  cms 0 v = v(vdd)/2                ; the preamplifier's output CM follows the supply
Rsp   cms inp 10k
Rsn   cms inn 10k
Clp   outp 0 0.5p                       ; the next stage, 0.5 pF a side
Cln   outn 0 0.5p
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(vdd) v(ien) v(xip.nbias) v(xip.pbias) v(xip.vcm) v(xip.xfilt.xp) v(xip.xfilt.xn) v(outp) v(outn)

* -- FAST: the reference point ---------------------------------------------------------------
tran 0.2u 1m 0 2u uic
meas tran nb_fast avg v(xip.nbias) from=0.9m to=1m
meas tran pb_fast avg v(xip.pbias) from=0.9m to=1m
set nbf = "$&nb_fast"
set pbf = "$&pb_fast"
let tt = time
let ex = abs((v(xip.xfilt.xp) + v(xip.xfilt.xn))/2 - v(xip.vcm))
let eo = abs((v(outp) + v(outn))/2 - v(xip.vcm))
let e = (ex + eo + abs(ex - eo))/2
let s = abs(1e6*vecmax((e gt 0.02) * (tt gt 18u) * (tt - 18u)))
let nbmv = 1e3*nb_fast
let pbmv = 1e3*pb_fast
echo "nbias_fast_mv = $&nbmv"
echo "pbias_fast_mv = $&pbmv"
echo "settle_fast_us = $&s"

* -- SLOW: vdd over 10 ms ----------------------------------------------------------------------
alter vtr dc = 10m
tran 0.2u 11m 0 10u uic
meas tran nb_slow avg v(xip.nbias) from=10.9m to=11m
meas tran pb_slow avg v(xip.pbias) from=10.9m to=11m
let tt = time
let ex = abs((v(xip.xfilt.xp) + v(xip.xfilt.xn))/2 - v(xip.vcm))
let eo = abs((v(outp) + v(outn))/2 - v(xip.vcm))
let e = (ex + eo + abs(ex - eo))/2
let s = abs(1e6*vecmax((e gt 0.02) * (tt gt 9m) * (tt - 9m)))
let cs = 1e3*vecmax(e * (tt gt 9.25m))
let lo = 1e3*vecmax((e gt 0.02) * tt)
let dn = 1e3*abs(nb_slow - $nbf)
let dp = 1e3*abs(pb_slow - $pbf)
set dns = "$&dn"
set dps = "$&dp"
set css = "$&cs"
let nbmv = 1e3*nb_slow
let pbmv = 1e3*pb_slow
echo "nbias_slow_mv = $&nbmv"
echo "pbias_slow_mv = $&pbmv"
echo "settle_slow_us = $&s"
echo "last_out_slow_ms = $&lo"

* -- LATE: Iref from 1 ms after vdd, over 1 ms -------------------------------------------------
alter vtr dc = 20u
alter vtd dc = 1.02m
alter vti dc = 1m
tran 0.2u 3.02m 0 5u uic
meas tran nb_late avg v(xip.nbias) from=2.92m to=3.02m
meas tran pb_late avg v(xip.pbias) from=2.92m to=3.02m
let tt = time
let ex = abs((v(xip.xfilt.xp) + v(xip.xfilt.xn))/2 - v(xip.vcm))
let eo = abs((v(outp) + v(outn))/2 - v(xip.vcm))
let e = (ex + eo + abs(ex - eo))/2
let s = abs(1e6*vecmax((e gt 0.02) * (tt gt 1.92m) * (tt - 1.92m)))
let cl = 1e3*vecmax(e * (tt gt 2.17m))
let lo = 1e3*vecmax((e gt 0.02) * tt)
let dn2 = 1e3*abs(nb_late - $nbf)
let dp2 = 1e3*abs(pb_late - $pbf)
let nbmv = 1e3*nb_late
let pbmv = 1e3*pb_late
echo "nbias_late_mv = $&nbmv"
echo "pbias_late_mv = $&pbmv"
echo "settle_late_us = $&s"
echo "last_out_late_ms = $&lo"

let w = $dns
let w = (w + $dps + abs(w - $dps))/2
let w = (w + dn2 + abs(w - dn2))/2
let w = (w + dp2 + abs(w - dp2))/2
echo "bias_dev_mv = $&w"
let c = ($css + cl + abs($css - cl))/2
echo "cm_err_mv = $&c"
.endc
.end
