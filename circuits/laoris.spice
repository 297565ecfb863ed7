* laoris: the whole analog IP (level above the leaf cells; decks .include it with filter and
* replica, and signoff supplies gm_cell, dac6, comparator and ladder). The SAR (rtl/laoris_cal.sv)
* sits outside: its outputs arrive on b5..b0, cal_en, int_rst, chop from the logic's buffers and
* it reads cmp.
*   inp, inn   from the ECG preamplifier, CM = vdd/2        outp, outn  to the next stage
*   iref       100 nA sunk by the chip                      cmp         to the SAR
.subckt laoris vdd vss inp inn outp outn iref b5 b4 b3 b2 b1 b0 cal_en int_rst chop cmp
Xfilt vdd vss inp inn outp outn vcm pbias nbias filter
Xdac  vdd vss iref b5 b4 b3 b2 b1 b0 cal_en nbias pbias nbias_r pbias_r ibias_cmp dac6
Xrep  vdd vss vip vin vcm pbias_r nbias_r int_rst chop a b replica
Xcmp  vdd vss a b vrefp vrefn ibias_cmp cal_en cmp comparator
Xlad  vdd vss vcm vrefp vrefn vip vin ladder
* -- estimated wire loads between the blocks (schematic only) ------------------------------------
* nbias and vcm run to five gm_cells across the core (about 300 um of Metal2): 30 fF; the ladder
* taps and nbias_r to the replica and comparator beside it: 10 fF; ibias_cmp 5 fF.
* The replica plates a, b carry their wires inside replica (they must match X and OUT).
Xwnb  nbias     vss cparasitic c=40f
Xwvcm vcm       vss cparasitic c=30f
Xwnbr nbias_r   vss cparasitic c=10f
Xwpb  pbias     vss cparasitic c=40f
Xwpbr pbias_r   vss cparasitic c=10f
Xwip  vip       vss cparasitic c=10f
Xwin  vin       vss cparasitic c=10f
Xwrp  vrefp     vss cparasitic c=10f
Xwrn  vrefn     vss cparasitic c=10f
Xwib  ibias_cmp vss cparasitic c=5f
.ends laoris
