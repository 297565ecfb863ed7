Laoris comparator: lag on a 0.2 mV/us ramp through the threshold, supply current, plate capacitance, off state, start-up
* What each run proves (v(a,b) is v(a) - v(b); the threshold is Vref = vdd/12 from the taps):
*  1. cal_en = 1 from the start: v(a,b) ramps at 0.2 mV/us from Vref - 16 mV up to Vref + 16 mV
*     (160 us) and back down; both crossings come 80 us after the ramp starts. lag_us, lag_fall_us:
*     cmp crossing vdd/2 after v(a,b) crosses Vref, rising and falling. icmp_na: supply current
*     while on, bias leg included, taken 40-70 us into the run (well before the crossing).
*  2. .ac at 1 kHz, cal_en = 1: cin_a_ff, cin_b_ff, the capacitance that the comparator adds to
*     each plate with v(a,b) 16 mV below Vref; cin_mean_ff, the mean over both plates and over
*     v(a,b) = 0, Vref/4, Vref/2, 3 Vref/4 and Vref (the ramp the replica integrates), the figure
*     for C_R's budget. 1 kHz, because the replica's ramp integrates over a 500 us window; the
*     bootstrapping (well followers) acts below ~100 kHz.
*     ileak_diff_pa: at the same five points, by .op, the differential DC current the comparator
*     pushes into the plates, (i_a - i_b)/2 (gate tunnelling of the input devices), averaged: it
*     adds to the replica's integrated charge (the common part goes to the replica's CM loop).
*  3. cal_en = 0 with the same ramp, 200 us later: off_ok = 1 when cmp stays below 0.1 V from
*     then on; icmp_off_na, the comparator's supply current off, bias leg included.
*  4. start-up: cal_en rises at 200 us from the off state, v(a,b) held at Vref + 1 mV, then at
*     Vref - 1 mV: settle_us, from cal_en rising to the last crossing of cmp (it must end high,
*     then low), or to supply current within 5 % of its final value, whichever is later.
* Runs 3 and 4 start from a zero supply (their operating point is the circuit at 0 V): the supply,
* the taps and the plates ramp up in 20 us, the reference following the supply, and the off state
* settles for 180 us (the taps in about 6 us). An operating point of the off state itself leaves
* the comparator's inner nodes to leakage: gmin and source stepping failed there at ss_cold, and
* ngspice's 10 us transient fallback left the taps at 75 % of their voltage.
.param vref={vdd/12} sr=200 tr=160u nleg=8
* -- supplies -----------------------------------------------------------------------------------
Vsup  vsup vramp {vdd}                   ; on from the start (runs 1 and 2)
Vramp vramp 0 pwl(0 0 20u 0 1 0)        ; or 0 and a ramp from 0 in 20 us (runs 3 and 4)
Vdd   vdd vsup 0                        ; supply of the bias copy (dac6's side)
Vddc  vddc vsup 0                       ; the comparator's own supply, metered
* -- bias: a bench copy of dac6's reference and its comparator leg -------------------------------
* the chip's 100 nA reference, sunk from dac6's diode; it follows the supply, and its soft limit
* keeps iref from being dragged below ground while the supply is low (start-up bench)
Biref iref 0 i = 100n*min(1, v(vdd)/{vdd})*(1 - exp(-max(v(iref), 0)/25m))
XPr   iref iref vdd vdd sg13_lv_pmos w=32u l=8u ng=32               ; dac6's reference diode, 32 units
XPc   ileg iref vdd vdd sg13_lv_pmos w={nleg*1u} l=8u ng={nleg}     ; dac6's comparator leg, nleg units
Vim   ileg ibias_cmp 0                  ; meters the leg
* -- cal_en: from the SAR through a kit buffer; a 20 ns edge through 1 kOhm ---------------------
Vcal  calsrc 0 pwl(0 {vdd} 1 {vdd} 2 {vdd})   ; on from the start; runs 3 and 4 alter it
Rcal  calsrc cal_en 1k
* -- references: each ladder tap as its Thevenin source: 3.5 MOhm of rhigh (the ladder's tap
*    impedance at typical; it follows the res corner) with the tap's 1.25 pF MIM decoupling -------
Brp   vrpsrc 0 V = v(vsup)*13/24        ; vrefp, unloaded
Brn   vrnsrc 0 V = v(vsup)*11/24        ; vrefn, unloaded
XRrp  vrpsrc vrefp 0 rhigh w=0.5u l=1183u
XRrn  vrnsrc vrefn 0 rhigh w=0.5u l=1183u
XCrp  vrefp 0 cap_cmim w=28.87u l=28.87u
XCrn  vrefn 0 cap_cmim w=28.87u l=28.87u
* -- plates: v(a,b) = Vref - 16 mV + sr t up to tr, then back down; or held at Vref + v(hold) ------
Vhold hold 0 0                          ; 0: ramp; +-1 mV: held overdrive (start-up run)
Vt0   t0 0 0                            ; the ramp's start (run 3: 200 us)
Bd    dsrc 0 V = v(hold) != 0 ? {vref} + v(hold) : {vref} - 16m + {sr}*(time - v(t0) < {tr} ? max(time - v(t0), 0) : 2*{tr} - time + v(t0))
Bap   asrc 0 V = v(vsup)/2 + v(dsrc)/2  ; a, b symmetric about vcm = vdd/2
Bbn   bsrc 0 V = v(vsup)/2 - v(dsrc)/2
Vaac  asrc asrc2 dc 0 ac 0              ; small-signal probes for the plate capacitance
Vbac  bsrc bsrc2 dc 0 ac 0
Ra    asrc2 a 10k                       ; the plates' drive, through 10 kOhm
Rb    bsrc2 b 10k
Xcmp  vddc 0 a b vrefp vrefn ibias_cmp cal_en cmp comparator
Ccmp  cmp 0 2f                          ; the SAR's synchroniser input
.control
set num_threads=1
option method=gear reltol=1e-4
* -- 1. lag, both ways, and supply while on ------------------------------------------------------
tran 20n 320u
let dd = v(dsrc) - v(vrpsrc) + v(vrnsrc)
let hv = v(cmp) - 0.5*v(vdd)
meas tran tx_r when dd=0 rise=1
meas tran tc_r when hv=0 rise=1
meas tran tx_f when dd=0 fall=1
meas tran tc_f when hv=0 fall=1
let vddn = v(vdd)[0]
set vddv = $&vddn
meas tran ivdd avg i(vddc) from=40u to=70u
meas tran ileg avg i(vim) from=40u to=70u
let icmp_na = (ileg - ivdd)*1e9
let lag_us = (tc_r - tx_r)*1e6
let lag_fall_us = (tc_f - tx_f)*1e6
echo "lag_us = $&lag_us"
echo "lag_fall_us = $&lag_fall_us"
echo "icmp_na = $&icmp_na"
* -- 2. capacitance each plate sees, 1 kHz, at the start point -----------------------------------
alter @vaac[acmag] = 1
ac lin 1 1k 1k
let cin_a_ff = -imag(i(vaac))/(2*pi*1e3)*1e15
echo "cin_a_ff = $&cin_a_ff"
alter @vaac[acmag] = 0
alter @vbac[acmag] = 1
ac lin 1 1k 1k
let cin_b_ff = -imag(i(vbac))/(2*pi*1e3)*1e15
echo "cin_b_ff = $&cin_b_ff"
alter @vbac[acmag] = 0
set csum = 0
set lsum = 0
foreach frac 0 0.25 0.5 0.75 0.99999
  let hv = ($frac - 1)*$vddv/12
  alter @vhold[dc] = $&hv
  op
  let lx = (i(vbac) - i(vaac))/2*1e12
  set lsum = "$lsum + $&lx"
  alter @vaac[acmag] = 1
  ac lin 1 1k 1k
  let cx = -imag(i(vaac))/(2*pi*1e3)*1e15
  set csum = "$csum + $&cx"
  alter @vaac[acmag] = 0
  alter @vbac[acmag] = 1
  ac lin 1 1k 1k
  let cx = -imag(i(vbac))/(2*pi*1e3)*1e15
  set csum = "$csum + $&cx"
  alter @vbac[acmag] = 0
end
alter @vhold[dc] = 0
let cin_mean_ff = ($csum)/10
let ileak_diff_pa = ($lsum)/5
echo "cin_mean_ff = $&cin_mean_ff"
echo "ileak_diff_pa = $&ileak_diff_pa"
* -- 3. off: cal_en = 0, same ramp; cmp must stay low and the comparator draw nothing -------------
alter @vcal[pwl] = [ 0 0 1 0 2 0 ]
alter @vt0[dc] = 200u
alter @vsup[dc] = 0
alter @vramp[pwl] = [ 0 0 20u $vddv 1 $vddv ]
tran 20n 520u 0 0.5u
meas tran cmpmax max v(cmp) from=200u to=520u
meas tran ivddoff avg i(vddc) from=205u to=500u
meas tran ilegoff avg i(vim) from=205u to=500u
let icmp_off_na = (ilegoff - ivddoff)*1e9
let off_ok = 0
if cmpmax < 0.1
  let off_ok = 1
end
echo "off_ok = $&off_ok"
echo "icmp_off_na = $&icmp_off_na"
* -- 4. start-up from the off state, 1 mV overdrive of each sign ---------------------------------
alter @vcal[pwl] = [ 0 0 200u 0 200.02u $vddv ]
set settle = 200e-6
set k = 0
foreach odv 1e-3 -1e-3
  if $odv > 0
    set k = 1
  else
    set k = 2
  end
  alter @vhold[dc] = $odv
  tran 20n 400u 0 0.5u
  let vhalf = 0.5*v(vdd)[length(v(vdd)) - 1]
  let hs = v(cmp) - vhalf
  let icc = -i(vddc)
  meas tran iccfin$k avg icc from=380u to=400u
  meas tran smax$k max v(cmp) from=200u to=400u
  meas tran send$k avg v(cmp) from=390u to=400u
  let tlast = 200e-6
  if smax$k > vhalf
    meas tran tcx$k when hs=0 cross=LAST
    let tlast = tcx$k
  end
  if $odv > 0
    if send$k < vhalf
      let tlast = 1
    end
  else
    if send$k > vhalf
      let tlast = 1
    end
  end
  let ilo = icc - 0.95*iccfin$k
  let ihi = icc - 1.05*iccfin$k
  meas tran tilo$k when ilo=0 cross=LAST
  if tilo$k > tlast
    let tlast = tilo$k
  end
  meas tran ihimax$k max ihi from=200u to=400u
  if ihimax$k > 0
    meas tran tihi$k when ihi=0 cross=LAST
    if tihi$k > tlast
      let tlast = tihi$k
    end
  end
  if tlast > $settle
    set settle = $&tlast
  end
end
let settle_us = ($settle - 200e-6)*1e6
echo "settle_us = $&settle_us"
.endc
.end
