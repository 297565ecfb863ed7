* filter v2 (draft): G1, G2 on X; G3 and G4 each two cells in parallel on OUT; C1 = C2 = 24 units.
.subckt filter vdd vss inp inn outp outn vcm pbias nbias
XG1  vdd vss inp  inn  xp   xn   vcm pbias nbias cmcx gm_cell
XG2  vdd vss outn outp xp   xn   vcm pbias nbias cmcx gm_cell
XG3a vdd vss xp   xn   outp outn vcm pbias nbias cmco gm_cell
XG3b vdd vss xp   xn   outp outn vcm pbias nbias cmco gm_cell
XG4a vdd vss outn outp outp outn vcm pbias nbias cmco gm_cell
XG4b vdd vss outn outp outp outn vcm pbias nbias cmco gm_cell
XC1a1  xp xn cap_cmim w=28.87u l=28.87u
XC1a2  xp xn cap_cmim w=28.87u l=28.87u
XC1a3  xp xn cap_cmim w=28.87u l=28.87u
XC1a4  xp xn cap_cmim w=28.87u l=28.87u
XC1a5  xp xn cap_cmim w=28.87u l=28.87u
XC1a6  xp xn cap_cmim w=28.87u l=28.87u
XC1a7  xp xn cap_cmim w=28.87u l=28.87u
XC1a8  xp xn cap_cmim w=28.87u l=28.87u
XC1a9  xp xn cap_cmim w=28.87u l=28.87u
XC1a10 xp xn cap_cmim w=28.87u l=28.87u
XC1a11 xp xn cap_cmim w=28.87u l=28.87u
XC1a12 xp xn cap_cmim w=28.87u l=28.87u
XC1b1  xn xp cap_cmim w=28.87u l=28.87u
XC1b2  xn xp cap_cmim w=28.87u l=28.87u
XC1b3  xn xp cap_cmim w=28.87u l=28.87u
XC1b4  xn xp cap_cmim w=28.87u l=28.87u
XC1b5  xn xp cap_cmim w=28.87u l=28.87u
XC1b6  xn xp cap_cmim w=28.87u l=28.87u
XC1b7  xn xp cap_cmim w=28.87u l=28.87u
XC1b8  xn xp cap_cmim w=28.87u l=28.87u
XC1b9  xn xp cap_cmim w=28.87u l=28.87u
XC1b10 xn xp cap_cmim w=28.87u l=28.87u
XC1b11 xn xp cap_cmim w=28.87u l=28.87u
XC1b12 xn xp cap_cmim w=28.87u l=28.87u
XC2a1  outp outn cap_cmim w=28.87u l=28.87u
XC2a2  outp outn cap_cmim w=28.87u l=28.87u
XC2a3  outp outn cap_cmim w=28.87u l=28.87u
XC2a4  outp outn cap_cmim w=28.87u l=28.87u
XC2a5  outp outn cap_cmim w=28.87u l=28.87u
XC2a6  outp outn cap_cmim w=28.87u l=28.87u
XC2a7  outp outn cap_cmim w=28.87u l=28.87u
XC2a8  outp outn cap_cmim w=28.87u l=28.87u
XC2a9  outp outn cap_cmim w=28.87u l=28.87u
XC2a10 outp outn cap_cmim w=28.87u l=28.87u
XC2a11 outp outn cap_cmim w=28.87u l=28.87u
XC2a12 outp outn cap_cmim w=28.87u l=28.87u
XC2b1  outn outp cap_cmim w=28.87u l=28.87u
XC2b2  outn outp cap_cmim w=28.87u l=28.87u
XC2b3  outn outp cap_cmim w=28.87u l=28.87u
XC2b4  outn outp cap_cmim w=28.87u l=28.87u
XC2b5  outn outp cap_cmim w=28.87u l=28.87u
XC2b6  outn outp cap_cmim w=28.87u l=28.87u
XC2b7  outn outp cap_cmim w=28.87u l=28.87u
XC2b8  outn outp cap_cmim w=28.87u l=28.87u
XC2b9  outn outp cap_cmim w=28.87u l=28.87u
XC2b10 outn outp cap_cmim w=28.87u l=28.87u
XC2b11 outn outp cap_cmim w=28.87u l=28.87u
XC2b12 outn outp cap_cmim w=28.87u l=28.87u
XC1p  xp vss cap_cmim w=18.22u l=18.22u
XC1n  xn vss cap_cmim w=18.22u l=18.22u
Xwxp   xp   vss cparasitic c=20f
Xwxn   xn   vss cparasitic c=20f
Xwop   outp vss cparasitic c=25f
Xwon   outn vss cparasitic c=25f
Xwcx   cmcx vss cparasitic c=5f
Xwco   cmco vss cparasitic c=10f
.ends filter
