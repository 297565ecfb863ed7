* replica: chopped gm-C integrator that the calibration compares with Vref (level above gm_cell;
* decks .include it, signoff supplies gm_cell).
* One gm_cell, biased by pbias_r and nbias_r (dac6, while cal_en = 1), integrates the ladder step
* vip - vin = vdd/48 = Vref/4 onto C_R = 2.5 pF between plates a and b for T = 64 clock periods
* (500 us); the comparator judges v(a,b) against vrefp - vrefn = Vref. The ramp reaches Vref when
* G (Vref/4) T / C_R = Vref: the SAR sets G = 4 C_R / T = 20 nS, and the filter's w0 =
* sqrt(2) G / C1 = 0.4714 / T. The cell works at a quarter of Vref, where its mean G stays within
* 0.5 % of its small-signal G over process x supply x temperature (gm_code.compress_pct), while the
* comparator's offset still counts against the whole Vref.
* chop = 0: inp = vip, inn = vin, outp -> a, outn -> b. chop = 1: inputs crossed and plates crossed:
*   the cell's offset reverses with the input swap while the signal does not, so after 32 + 32
*   cycles the offset charge cancels and the signal charge adds (design review R3).
* int_rst = 1: a shorted to b and outp to outn, nothing tied to vcm: the cell's own CMFB holds the
*   common mode through WAIT and RESET (second review, case 3).
* Effective capacitance: capacitance on the plates (bottom plates, wiring, the comparator) adds to
* C_R; capacitance on the cell side of the output chop switches (cell outputs, switch junctions)
* counts twice, since its charge reverses at the swap: C_eff = C_R + C_plate,diff + 2 (Cs / 2).
.subckt replica vdd vss vip vin vcm pbias_r nbias_r int_rst chop a b
* -- the integrating cell; cmcr is its own CMFB node ---------------------------------------------
XG   vdd vss inp inn outp outn vcm pbias_r nbias_r cmcr gm_cell
* -- control complements: static inverters; minimum length, so the straight and crossed switches
* overlap for tens of ps only (a-b shorted through 2 x ~100 kOhm for 100 ps loses 0.01 % of the ramp)
XIcn chopb chop    vss vss sg13_lv_nmos w=0.3u l=0.13u
XIcp chopb chop    vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIrn rstb  int_rst vss vss sg13_lv_nmos w=0.3u l=0.13u
XIrp rstb  int_rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* -- input chop: transmission gates from the ladder taps to the cell's gates; they only settle the
* gates' capacitance. At the swap the gates' charge moves between vip and vin: the differential tap
* impedance (~250 kOhm) times that charge is 0.05 % of the window's integral.
XSip1n inp  chopb vip vss sg13_lv_nmos w=0.5u l=0.13u
XSip1p inp  chop  vip vdd sg13_lv_pmos w=0.5u l=0.13u
XSin1n inn  chopb vin vss sg13_lv_nmos w=0.5u l=0.13u
XSin1p inn  chop  vin vdd sg13_lv_pmos w=0.5u l=0.13u
XSip2n inp  chop  vin vss sg13_lv_nmos w=0.5u l=0.13u
XSip2p inp  chopb vin vdd sg13_lv_pmos w=0.5u l=0.13u
XSin2n inn  chop  vip vss sg13_lv_nmos w=0.5u l=0.13u
XSin2p inn  chopb vip vdd sg13_lv_pmos w=0.5u l=0.13u
* -- output chop: minimum-size transmission gates (they carry the cell's 0.5 nA): small junctions
* on the cell side, which count twice in C_eff; their channel charge at the swap is alike on a, b.
XSoa1n outp chopb a vss sg13_lv_nmos w=0.3u l=0.13u
XSoa1p outp chop  a vdd sg13_lv_pmos w=0.3u l=0.13u
XSob1n outn chopb b vss sg13_lv_nmos w=0.3u l=0.13u
XSob1p outn chop  b vdd sg13_lv_pmos w=0.3u l=0.13u
XSoa2n outp chop  b vss sg13_lv_nmos w=0.3u l=0.13u
XSoa2p outp chopb b vdd sg13_lv_pmos w=0.3u l=0.13u
XSob2n outn chop  a vss sg13_lv_nmos w=0.3u l=0.13u
XSob2p outn chopb a vdd sg13_lv_pmos w=0.3u l=0.13u
* -- reset: a to b (C_R empties within RESET, 31 us, to 0.1 % of Vref: R_on well under 0.8 MOhm)
* and outp to outn (the cell-side capacitance only, minimum size)
XSrabn a    int_rst b    vss sg13_lv_nmos w=2u l=0.13u
XSrabp a    rstb    b    vdd sg13_lv_pmos w=2u l=0.13u
XSronn outp int_rst outn vss sg13_lv_nmos w=0.3u l=0.13u
XSronp outp rstb    outn vdd sg13_lv_pmos w=0.3u l=0.13u
* -- C_R = 2.5 pF differential between a and b: a unit top on a, a trimmed unit (26.72 um square,
* 1.07 pF) top on b, and 0.25 pF of MIM from each plate to vss (0.125 pF differential). The grounded
* pieces give the replica's CM loop a load (the comparator's bootstrapped inputs alone left it
* short of phase margin at ff_hot; cmfb bench). The trim takes the plates' extra load (the
* extracted cell's outputs, the comparator) off C_R's MIM, so X, OUT and C_R carry the same share
* beyond their nominal units within 1 % (caps bench) and the cutoff keeps the 24 : 24 : 2 ratio.
XCRa a b cap_cmim w=28.87u l=28.87u
XCRb b a cap_cmim w=26.72u l=26.72u
XCga a vss cap_cmim w=12.91u l=12.91u
XCgb b vss cap_cmim w=12.91u l=12.91u
* -- estimated wire loads (schematic only; this level is not drawn): a, b run from the C_R array to
* the switches and the comparator beside it (about 150 um of Metal2); the cell's outputs to the
* switches next to it; the inputs and cmcr are short.
Xwa    a    vss cparasitic c=15f
Xwb    b    vss cparasitic c=15f
Xwop   outp vss cparasitic c=5f
Xwon   outn vss cparasitic c=5f
Xwip   inp  vss cparasitic c=2f
Xwin   inn  vss cparasitic c=2f
Xwcm   cmcr vss cparasitic c=5f
.ends replica
