* replica v2 (draft): chopped gm-C integrator, input vip - vin = Vref/4, C_R = 2 units (2.5 pF).
.subckt replica vdd vss vip vin vcm pbias_r nbias_r int_rst chop a b
XG   vdd vss inp inn outp outn vcm pbias_r nbias_r cmcr gm_cell
XIcn chopb chop    vss vss sg13_lv_nmos w=0.3u l=0.13u
XIcp chopb chop    vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIrn rstb  int_rst vss vss sg13_lv_nmos w=0.3u l=0.13u
XIrp rstb  int_rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XSip1n inp  chopb vip vss sg13_lv_nmos w=0.5u l=0.13u
XSip1p inp  chop  vip vdd sg13_lv_pmos w=0.5u l=0.13u
XSin1n inn  chopb vin vss sg13_lv_nmos w=0.5u l=0.13u
XSin1p inn  chop  vin vdd sg13_lv_pmos w=0.5u l=0.13u
XSip2n inp  chop  vin vss sg13_lv_nmos w=0.5u l=0.13u
XSip2p inp  chopb vin vdd sg13_lv_pmos w=0.5u l=0.13u
XSin2n inn  chop  vip vss sg13_lv_nmos w=0.5u l=0.13u
XSin2p inn  chopb vip vdd sg13_lv_pmos w=0.5u l=0.13u
XSoa1n outp chopb a vss sg13_lv_nmos w=0.3u l=0.13u
XSoa1p outp chop  a vdd sg13_lv_pmos w=0.3u l=0.13u
XSob1n outn chopb b vss sg13_lv_nmos w=0.3u l=0.13u
XSob1p outn chop  b vdd sg13_lv_pmos w=0.3u l=0.13u
XSoa2n outp chop  b vss sg13_lv_nmos w=0.3u l=0.13u
XSoa2p outp chopb b vdd sg13_lv_pmos w=0.3u l=0.13u
XSob2n outn chop  a vss sg13_lv_nmos w=0.3u l=0.13u
XSob2p outn chopb a vdd sg13_lv_pmos w=0.3u l=0.13u
XSrabn a    int_rst b    vss sg13_lv_nmos w=2u l=0.13u
XSrabp a    rstb    b    vdd sg13_lv_pmos w=2u l=0.13u
XSronn outp int_rst outn vss sg13_lv_nmos w=0.3u l=0.13u
XSronp outp rstb    outn vdd sg13_lv_pmos w=0.3u l=0.13u
XCRa a b cap_cmim w=28.87u l=28.87u
XCRb b a cap_cmim w=28.87u l=28.87u
Xwa    a    vss cparasitic c=15f
Xwb    b    vss cparasitic c=15f
Xwop   outp vss cparasitic c=5f
Xwon   outn vss cparasitic c=5f
Xwip   inp  vss cparasitic c=2f
Xwin   inn  vss cparasitic c=2f
Xwcm   cmcr vss cparasitic c=5f
.ends replica
