* filter: second-order Butterworth gm-C low-pass, fc = 150 Hz, fully differential (level above the
* leaf cells; decks .include it, signoff supplies gm_cell).
* Sign: a gm_cell sources G (v(inp) - v(inn)) out of outp. G1 charges X from the input; G2 takes OUT
* with crossed inputs (-G Vout onto X); G3 charges OUT from X; G4 takes OUT with crossed inputs onto
* OUT (the damping). C1 dX/dt = G1 Vin - G2 Vout, C2 dVout/dt = G3 X - G4 Vout: H(0) = +1,
* w0 = sqrt(G2 G3 / (C1 C2)), Q = sqrt(G2 G3 C2 / C1) / G4.
* G3 and G4 are each two cells in parallel (2G) and C2 = C1: w0 = sqrt(2) G / C1, Q = 0.707 with
* G = 20 nS, C1 = C2 = 30 pF: f0 = 150.05 Hz. The output cells' noise is referred to the input
* through C1 s / G and dominates above 106 Hz; two cells each halve its power, and their mismatch
* averages (architecture, "Revision after the first cut"). Twice the first cut's G and capacitance
* (kT/C) halve the noise power referred to the input.
* Capacitors: unit 1.25 pF of cap_cmim, 28.87 um square (0.035 % mismatch a unit), each
* differential capacitor half with its top plate on either side so both nodes see the same bottom-
* plate load; separate instances, each its own draw. C1 : C2 : C_R = 24 : 24 : 2 units is the ratio
* the calibration transfers (w0 = 0.4714 / T; replica, C_R).
.subckt filter vdd vss inp inn outp outn vcm pbias nbias
* -- the cells; cmcx is shared by G1, G2 (both drive X), cmco by G3a, G3b, G4a, G4b (OUT): one CM
* loop a node, its sense gain the sum of the cells' (design review R8)
XG1  vdd vss inp  inn  xp   xn   vcm pbias nbias cmcx gm_cell   ; input integrator
XG2  vdd vss outn outp xp   xn   vcm pbias nbias cmcx gm_cell   ; -G Vout onto X (inputs crossed)
XG3a vdd vss xp   xn   outp outn vcm pbias nbias cmco gm_cell   ; second integrator, 2 cells
XG3b vdd vss xp   xn   outp outn vcm pbias nbias cmco gm_cell
XG4a vdd vss outn outp outp outn vcm pbias nbias cmco gm_cell   ; damping, 2 cells (inputs crossed)
XG4b vdd vss outn outp outp outn vcm pbias nbias cmco gm_cell
* -- C1 = 30 pF differential between xp and xn: 12 units top on xp, 12 top on xn -----------------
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
* -- C2 = 30 pF differential between outp and outn: 12 units top on outp, 12 top on outn ----------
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
* -- X's common-mode load: 0.5 pF of MIM from each of xp, xn to vss (0.25 pF differential, part of
* C1's total, 0.8 %). C1 floats, so X's CM loop would see only junctions, G3's gates and wiring;
* the grounded pieces keep its crossover low (cmfb bench). All MIM, so the ratio tracks.
XC1p  xp vss cap_cmim w=18.22u l=18.22u
XC1n  xn vss cap_cmim w=18.22u l=18.22u
* -- estimated wire loads (schematic; this level is not drawn): X runs between three cells and the
* C1 array (about 200 um of Metal2 at 0.1 fF/um), OUT between five cells and C2; cmc nodes join two
* and four cells side by side.
Xwxp   xp   vss cparasitic c=20f
Xwxn   xn   vss cparasitic c=20f
Xwop   outp vss cparasitic c=25f
Xwon   outn vss cparasitic c=25f
Xwcx   cmcx vss cparasitic c=5f
Xwco   cmco vss cparasitic c=10f
.ends filter
