* The whole IP as it runs after calibration, for the calibration command's ac, thd and noise decks.
* The top instance comes first, as in the command's tone deck, so every deck of one run
* draws the same devices (mismatch draws follow instance order; design review R18). The code lines
* (params c5..c0) and cal_en = 0 come from DC sources, as the SAR leaves them after done: dac6's
* half unit on, replica and comparator off. The chip's 100 nA reference sink, a 10 kOhm source per
* side and 0.5 pF per side of next-stage load. The differential input is the bench node d (a source
* per deck); the input common mode is vdd/2 from the preamplifier.
.include circuits/filter.spice
.include circuits/replica.spice
.include circuits/laoris.spice
Xip   vdd 0 inp inn outp outn iref b5 b4 b3 b2 b1 b0 cal_en int_rst chop cmp laoris
Vdd   vdd 0 {vdd}
Iref  iref 0 {iref_na*1n}                ; the chip sinks Iref (100 nA; iref_na from calibration.py) out of the iref pin
Vb5   b5 0 {c5*vdd}                     ; code lines, as the SAR leaves them after done
Vb4   b4 0 {c4*vdd}
Vb3   b3 0 {c3*vdd}
Vb2   b2 0 {c2*vdd}
Vb1   b1 0 {c1*vdd}
Vb0   b0 0 {c0*vdd}
Vcal  cal_en 0 0                        ; after done: half unit on, replica and comparator off
Virst int_rst 0 0
Vchop chop 0 0
Vcms  cms 0 {vdd/2}                     ; the preamplifier's output common mode
Einp  inp_s cms d 0 0.5                 ; the differential source v(d) split over the two sides
Einn  inn_s cms d 0 -0.5
Rsp   inp_s inp 10k                     ; the preamplifier's source impedance, each side
Rsn   inn_s inn 10k
Clp   outp 0 0.5p                       ; the next stage, each side
Cln   outn 0 0.5p
.option method=gear reltol=1e-4 rshunt=1e12   ; 1 TOhm from every node: DC points of the MOhm-GOhm nodes (1 pS against 20 nS)
* Starting guesses for the operating point: the ladder taps and the filter nodes at their common
* mode (ngspice's DC solver otherwise can settle on a false point of the MOhm ladder at ss, 0 C;
* the passband check of calibration.py would refuse such a run).
.nodeset v(xip.vcm)={vdd/2} v(xip.vrefp)={13*vdd/24} v(xip.vrefn)={11*vdd/24}
.nodeset v(xip.vip)={49*vdd/96} v(xip.vin)={47*vdd/96}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xip.xfilt.xp)={vdd/2} v(xip.xfilt.xn)={vdd/2}
