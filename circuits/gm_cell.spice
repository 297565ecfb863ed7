* gm_cell: current-division and cancellation OTA, 20 nS, with an internal Gm cell as source
* degeneration, a folded output and a DDA CMFB.
* Technique: "A low power low transconductance OTA in 180 nm CMOS process for biomedical
* applications", section 2.2, equation 3: G = (1-N)/(1+N+M) Gs/(1+Gs/Gmi). Here each side's input
* array is M : 1 : N = 8 : 16 : 1 units: the 16 straight units feed one output, the crossed unit
* the other, 8 units dump to vss, so G = (16-1)/25 of the current that the degenerated pair steers.
* G = 20 nS near code 22, where the calibration lands at every corner. Every current comes from
* dac6's pbias (PMOS unit: one 0.5u x 40u finger) or nbias, so G follows the code; G goes as I^0.7,
* since MB is a strong-inversion resistor. Currents quoted below are design values at code 22, tt;
* the cell's measured figures (G against code, gain, noise, matching, compression) are in the
* datasheet with the runs that made them.
* Noise: the output branch (arrays' output units, fold sinks, tops) sets it, so the cell is folded
* with a small top current (1.6 nA against the 5.3 nA the arrays deliver); the tails' noise is
* split by MB.
* Matching: the division arrays set most of G's sigma, then the I_r sink, the tails, MB and MR.
* Linearity: the replica integrates Vref/4 (vdd/48), where its mean G must stay within 0.5 % of the
* small-signal G at every corner (gm_code.compress_pct): MB is a MOS resistor (square law, nearly
* linear) referred to its own midpoint, not a nulled curvature.
* Device form: a group of like units is one multi-finger instance (its mismatch is the group's
* average); groups that must mismatch on their own (sides, M, 1, N, pairs) are separate instances.
* NMOS mirrors are stacks of 5 um units (a longer lv NMOS channel does not scale), and every NMOS
* mirror pair has the same stack length and finger width, so ratios hold from ss, 0 C to ff, 70 C.
.subckt gm_cell vdd vss inp inn outp outn vcm pbias nbias cmc
* -- tails: 7 pbias units each (9.3 nA); PMOS, l=40u like dac6's pbias diode ---------------------
* VSD = vdd - vcm - VSG(arrays) >= 0.2 V at ss, 1.08 V, 0 C. A tail carries the side's arrays
* (6.6 nA) and half of MR's current (2.6 nA).
XPta sa pbias vdd vdd sg13_lv_pmos w=3.5u l=40u ng=7
XPtb sb pbias vdd vdd sg13_lv_pmos w=3.5u l=40u ng=7
* -- input arrays, wells on the side's own source (no body effect, gate-to-well C bootstrapped) ---
* Unit w=0.5u l=16u (8 um2) at 0.27 nA: deep weak inversion. W/L 1/32 raises VSG so the output
* units keep VSD = sa - fold node >= 0.5 V; 25 units x 8 um2 a side holds the division ratio to
* 0.28 % of G (sigma); gate to well ~2.5 fF/um2, about half bootstrapped.
XPad vss  inp sa sa sg13_lv_pmos w=4u l=16u ng=8     ; M = 8 units: division, to vss (2.1 nA)
XPas fn   inp sa sa sg13_lv_pmos w=8u l=16u ng=16    ; 1 = 16 units: straight, to outn's fold
XPac fp   inp sa sa sg13_lv_pmos w=0.5u l=16u ng=1   ; N = 1 unit: crossed (cancellation)
XPbd vss  inn sb sb sg13_lv_pmos w=4u l=16u ng=8     ; side n: M
XPbs fp   inn sb sb sg13_lv_pmos w=8u l=16u ng=16    ; 1
XPbc fn   inn sb sb sg13_lv_pmos w=0.5u l=16u ng=1   ; N
* -- internal Gm cell: MB, a PMOS resistor between the sides' sources ---------------------------
* Four units w=1u l=90u in series (W/L 1/360), gate g: strong inversion (VSG - VT ~0.15 V), so MB
* is a square-law triode device, linear for a drive symmetric about its midpoint sm. Each half's
* well is on its own outer source (sa, sb): wells on sm compressed more at Vref/4.
* w=1u: the kit's 4 nm width sigma is 0.4 % a unit, 0.2 % over the chain (0.05 % of G).
XMB1 sa  g mb1 sa sg13_lv_pmos w=1u l=90u
XMB2 mb1 g sm  sa sg13_lv_pmos w=1u l=90u
XMB3 sm  g mb3 sb sg13_lv_pmos w=1u l=90u
XMB4 mb3 g sb  sb sg13_lv_pmos w=1u l=90u
* MR: a diode from MB's midpoint sm to g (2 units w=1u l=160u, well on sm), carrying I_r: MB's
* gate sits VSG(MR) below the midpoint whatever the input common mode, and MB's overdrive follows
* the code through I_r (G_MB ~ sqrt(I_r)). I_r reaches sm through the two MB halves (2.5 nA each).
* About 0.9 nA of MB's and MR's gate tunnelling also flows into g (sink 5.2 nA, MR 4.3 nA).
XMR1 sm  g mr1 sm sg13_lv_pmos w=1u l=160u
XMR2 mr1 g g   sm sg13_lv_pmos w=1u l=160u
* -- I_r sink: 16 series units w=6u l=5u (480 um2) from nbias, the same stack as dac6's diode ----
* G moves 0.39 % for 1 % of I_r; 480 um2 keeps that to 0.2 % of G. Drain g >= 0.25 V.
XNg1  g   nbias g2  vss sg13_lv_nmos w=6u l=5u ng=2
XNg2  g2  nbias g3  vss sg13_lv_nmos w=6u l=5u ng=2
XNg3  g3  nbias g4  vss sg13_lv_nmos w=6u l=5u ng=2
XNg4  g4  nbias g5  vss sg13_lv_nmos w=6u l=5u ng=2
XNg5  g5  nbias g6  vss sg13_lv_nmos w=6u l=5u ng=2
XNg6  g6  nbias g7  vss sg13_lv_nmos w=6u l=5u ng=2
XNg7  g7  nbias g8  vss sg13_lv_nmos w=6u l=5u ng=2
XNg8  g8  nbias g9  vss sg13_lv_nmos w=6u l=5u ng=2
XNg9  g9  nbias g10 vss sg13_lv_nmos w=6u l=5u ng=2
XNg10 g10 nbias g11 vss sg13_lv_nmos w=6u l=5u ng=2
XNg11 g11 nbias g12 vss sg13_lv_nmos w=6u l=5u ng=2
XNg12 g12 nbias g13 vss sg13_lv_nmos w=6u l=5u ng=2
XNg13 g13 nbias g14 vss sg13_lv_nmos w=6u l=5u ng=2
XNg14 g14 nbias g15 vss sg13_lv_nmos w=6u l=5u ng=2
XNg15 g15 nbias g16 vss sg13_lv_nmos w=6u l=5u ng=2
XNg16 g16 nbias vss vss sg13_lv_nmos w=6u l=5u ng=2
* -- folded output ------------------------------------------------------------------------------
* Fold sinks (6.1 nA): 4 series units w=3u l=5u (60 um2, for their flicker), gate nf. A non-folded
* output (arrays straight into the outputs) left the output units short of 4 UT + 50 mV of VSD at
* ff_hot with 50 mV inputs; folding costs the top current's noise.
XNfp1 fp  nf fp2 vss sg13_lv_nmos w=3u l=5u ng=3
XNfp2 fp2 nf fp3 vss sg13_lv_nmos w=3u l=5u ng=3
XNfp3 fp3 nf fp4 vss sg13_lv_nmos w=3u l=5u ng=3
XNfp4 fp4 nf vss vss sg13_lv_nmos w=3u l=5u ng=3
XNfn1 fn  nf fn2 vss sg13_lv_nmos w=3u l=5u ng=3
XNfn2 fn2 nf fn3 vss sg13_lv_nmos w=3u l=5u ng=3
XNfn3 fn3 nf fn4 vss sg13_lv_nmos w=3u l=5u ng=3
XNfn4 fn4 nf vss vss sg13_lv_nmos w=3u l=5u ng=3
* nf: 6 pbias units into a local 4-stack diode (w=4u, ratio 3/4) under a cascode on vcn, so the
* fold current follows the tails' pbias at every corner (a fold from nbias moved the output CM by
* tens of mV between ff_hot and ss_cold, and the CMFB's range was spent on the ratio's drift).
XPfd nf  pbias vdd vdd sg13_lv_pmos w=3u l=40u ng=6
XNdc nf  vcn   nd1 vss sg13_lv_nmos w=4u l=1u
XNd1 nd1 nf    nd2 vss sg13_lv_nmos w=4u l=5u ng=4
XNd2 nd2 nf    nd3 vss sg13_lv_nmos w=4u l=5u ng=4
XNd3 nd3 nf    nd4 vss sg13_lv_nmos w=4u l=5u ng=4
XNd4 nd4 nf    vss vss sg13_lv_nmos w=4u l=5u ng=4
* NMOS cascodes fold -> output (1.6 nA): wide (W/L 4) so VGS is small and the fold node sits ~0.26 V.
XNcp outp vcn fp vss sg13_lv_nmos w=4u l=1u
XNcn outn vcn fn vss sg13_lv_nmos w=4u l=1u
* Top sources on cmc straight to the outputs (no cascode: W/L 1/40 at 1.6 nA keeps the DC gain
* above 40 dB). Small (10 um2) so cmc's pole stays above the CM loop's crossover; their flicker is
* below the arrays' at 10 Hz.
XPtp outp cmc vdd vdd sg13_lv_pmos w=0.5u l=20u
XPtn outn cmc vdd vdd sg13_lv_pmos w=0.5u l=20u
* vcn: two pbias units into two stacked NMOS diodes of W/L 1/40 (density ~100x the cascodes' and
* 8x the fold sinks'): the fold sinks keep VDS = nUT ln(800) above the cascodes' needs.
XPvc vcn pbias vdd vdd sg13_lv_pmos w=1u l=40u ng=2
XNv1 vcn vcn nv  vss sg13_lv_nmos w=0.5u l=20u
XNv2 nv  nv  vss vss sg13_lv_nmos w=0.5u l=20u
* -- DDA CMFB: NMOS pairs (outp, vcm) and (outn, vcm), reference drains into the PMOS diode cmc -
* Output CM high -> the sense halves take more -> less current in cmc -> less top current. Tails:
* 4 series units w=4u l=5u from nbias (11.6 nA each); pairs w=2u l=2u in weak inversion (their
* sources ~0.46 V leave the tails 0.3 V). The diode (W/L 0.18) carries ~10 nA, 5.5x a top's
* current, so cmc's pole is ~4x the loop's crossover with two and four cells on a node (cmfb
* bench); the tops span 0 to 2x their nominal current, which holds the output CM on vcm over
* process x supply x temperature.
XNt1a c1  nbias c1b vss sg13_lv_nmos w=4u l=5u ng=4
XNt1b c1b nbias c1c vss sg13_lv_nmos w=4u l=5u ng=4
XNt1c c1c nbias c1d vss sg13_lv_nmos w=4u l=5u ng=4
XNt1d c1d nbias vss vss sg13_lv_nmos w=4u l=5u ng=4
XNt2a c2  nbias c2b vss sg13_lv_nmos w=4u l=5u ng=4
XNt2b c2b nbias c2c vss sg13_lv_nmos w=4u l=5u ng=4
XNt2c c2c nbias c2d vss sg13_lv_nmos w=4u l=5u ng=4
XNt2d c2d nbias vss vss sg13_lv_nmos w=4u l=5u ng=4
XNs1 vdd outp c1 vss sg13_lv_nmos w=2u l=2u       ; sense, outp
XNr1 cmc vcm  c1 vss sg13_lv_nmos w=2u l=2u       ; reference
XNs2 vdd outn c2 vss sg13_lv_nmos w=2u l=2u       ; sense, outn
XNr2 cmc vcm  c2 vss sg13_lv_nmos w=2u l=2u       ; reference
XPm  cmc cmc  vdd vdd sg13_lv_pmos w=2.7u l=15u   ; cmc diode; two cells on one cmc simply add
.ends gm_cell
